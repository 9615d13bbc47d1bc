import re
import subprocess
import tomllib

import pytest

from conftest import ROOT, need

PATCHES = sorted((ROOT / "tests" / "faults").glob("*/*.patch"))


def named_in_configurations():
    names = set()
    for path in (ROOT / "signoff").glob("*.toml"):
        for fault in tomllib.loads(path.read_text()).get("fault", []):
            if "patch" in fault:
                names.add(fault["patch"])
    return names


@pytest.mark.parametrize("patch", PATCHES, ids=[f"{path.parent.name}/{path.stem}" for path in PATCHES])
def test_a_planted_fault_says_so_and_applies(patch):
    need("patch")
    assert "deliberate test bug" in patch.read_text().split("\n")[0]
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    # a hunk that lands by offset or fuzz may edit another line than the one its fault names
    assert not re.search(r"offset|fuzz", done.stdout), done.stdout


def test_every_patch_is_a_configured_fault():
    assert {str(path.relative_to(ROOT)) for path in PATCHES} <= named_in_configurations()
