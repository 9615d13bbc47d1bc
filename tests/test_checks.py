import pytest

from arlo_bank import kits
from arlo_bank.checks import CheckError
from arlo_bank.checks.__main__ import CHECKS

KIT = kits.get("sky130")


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_missing_gds_cant_run(tmp_path, name):
    check = CHECKS[name][0]
    with pytest.raises(CheckError, match="is missing"):
        check(tmp_path / "cell.gds", "cell", KIT)


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_garbled_gds_cant_run(tmp_path, name):
    check = CHECKS[name][0]
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(CheckError, match="can't be read"):
        check(path, "cell", KIT)
