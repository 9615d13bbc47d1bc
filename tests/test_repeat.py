"""Five clean runs of views, tables and plan on one tree give the same committed bytes (design review DR20)."""

import shutil
import subprocess
import sys

from arlo_bank.sizing.tables import COLUMNS, MOVING
from conftest import ROOT, need

RUNS = 5
KIT = "sky130"


def test_five_clean_runs_are_byte_identical(tmp_path):
    for tool in ("signoff", "magic", "ngspice", "git", "setarch"):
        need(tool)
    project = tmp_path / "project"
    project.mkdir()
    for name in ("signoff", "benches", "cells", "designs", "lef"):
        shutil.copytree(ROOT / name, project / name)
    (project / ".venv").symlink_to(ROOT / ".venv")
    for command in (["init", "-q"], ["add", "-A"], ["-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-qm", "tree"]):
        subprocess.run(["git", *command], cwd=project, check=True, capture_output=True)

    outputs = []
    for run in range(RUNS):
        shutil.rmtree(project / "build", ignore_errors=True)
        for step in (["views", "--kit", KIT], ["extracted", "--kit", KIT], ["tables", "--kit", KIT, "--workers", "2"],
                     ["sizing", "--kit", KIT, "--once"]):
            done = subprocess.run([sys.executable, "-m", "arlo_bank", *step], cwd=project, capture_output=True, text=True)
            assert done.returncode == 0, f"run {run + 1}, {step[0]}: {done.stderr[-2000:]}"
        files = sorted((project / "build" / KIT / "tables").glob("*.csv")) + [project / "build" / KIT / "plan.toml"]
        outputs.append({path.name: path.read_bytes() for path in files})
    assert sorted(outputs[0]) == sorted([f"{name}.csv" for name in set(COLUMNS) - set(MOVING)] + ["plan.toml"])
    for run, found in enumerate(outputs[1:], 2):
        changed = [name for name in outputs[0] if found.get(name) != outputs[0][name]]
        assert not changed, f"run {run} differs from run 1 in {changed}"
