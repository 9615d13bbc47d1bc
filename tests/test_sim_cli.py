"""python -m arlo_bank.sim run: varied corners and named netlists."""

import os
from pathlib import Path

import pytest

from arlo_bank.sim import Runner
from arlo_bank.sim.__main__ import changed, main, vary
from arlo_bank.sim.deck import model_lines
from conftest import project_copy

DIVIDER = "* divider\nVIN in 0 dc {vdd}\nR1 in out 1k tc1=2e-3\nR2 out 0 1k\n.control\nop\nlet vout = v(out)\nprint vout\n.endc\n.end\n"


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    copy = project_copy(tmp_path_factory)
    (copy / "benches/divider.sp").write_text(DIVIDER)
    return copy


def command(project, *arguments):
    return ["run", "--kit", "sky130", "--corner", "tt", "--bench", "benches/divider.sp", "--root", str(project), *arguments]


@pytest.mark.parametrize("option, message", [
    ("params=1", "'params' is not a corner's condition"),
    ("vdd=1.08V", "vdd takes a number"),
    ("temp=nan", "temp takes a number"),
    ("process=", "KEY=VALUE"),
], ids=["key just outside", "garbled number", "not finite", "no value"])
def test_bad_vary_fails(project, capsys, option, message):
    assert main(command(project, "--vary", option)) == 1
    assert message in capsys.readouterr().err


def test_varied_run_has_its_own_folder(project, capsys):
    assert main(command(project, "--vary", "temp=-40", "--vary", "vdd=2")) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    # R1 = 1k (1 + 2e-3 (T - 27)) against 1k, from 2 V
    assert lines == [str(project / "build/sim/sky130/divider/schematic/tt+temp=-40+vdd=2"), f"  vout = {2 / (2 - 0.134):.6g}"]


def test_varied_corner_model_lines(root):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    setup = Runner("sg13g2", root).setup
    corner = vary(setup, "ss_hot", changed(["process=ff", "res=bcs", "vdd=1.08", "temp=-40"]))
    assert corner.name == "ss_hot+process=ff+res=bcs+vdd=1.08+temp=-40"
    assert setup.corner(corner.name) == corner and (corner.vdd, corner.temp, corner.cap) == (1.08, -40, "wcs")
    sections = [line.split()[-1] for line in model_lines(setup, corner) if line.startswith(".lib")]
    assert sections == ["mos_ff", "mos_ff", "res_bcs", "cap_wcs", "hbt_typ", "dio_ff"]


def test_netlist_must_exist(project, tmp_path, capsys):
    missing = tmp_path / "band_unit.spice"
    assert main(command(project, "--cell", "band_unit", "--extracted", "--netlist", f"band_unit={missing}")) == 1
    assert f"{missing} is missing" in capsys.readouterr().err
    missing.write_text("* band_unit, named on the command line\n")
    assert main(command(project, "--cell", "band_unit", "--netlist", f"band_unit={missing}")) == 1
    assert "needs --extracted" in capsys.readouterr().err
    capsys.readouterr()
    assert main(command(project, "--cell", "band_unit", "--extracted", "--netlist", f"band_unit={missing}")) == 0
    folder = Path(capsys.readouterr().out.split("\n")[0])
    assert folder.parent == project / "build/sim/sky130/divider/extracted" and folder.name.startswith("tt+netlist_band_unit=band_unit.")
    cells = folder / "cells.spice"
    assert "* band_unit, named on the command line" in cells.read_text().split("\n")
