import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture
def root():
    return ROOT


def need(tool):
    """A test that needs a tool fails where the tool is missing: it is never skipped."""
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH"
    return path


def run_bench(folder, title, params, cell, deck):
    """A bench deck run by ngspice as signoff lays it out (title, .params, the cell, the deck's body); the log.
    Any error or warning line fails."""
    need("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset ngbehavior=hsa\n")
    lines = [f"* {title}", *(f".param {name}={value}" for name, value in params.items()), cell, *Path(deck).read_text().split("\n")[1:]]
    (folder / "run.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(init)})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?im)^\s*(error|warning)", log), log
    return log


def project_copy(tmp_path_factory):
    """A copy of the project with its sizing.spice, where runs and signoff may write (the project's own build is CI's)."""
    from arlo_bank import kits, sizing

    need("ngspice")
    copy = tmp_path_factory.mktemp("project")
    for name in ("signoff", "benches", "cells", "designs"):
        shutil.copytree(ROOT / name, copy / name)
    (copy / "build/sky130").mkdir(parents=True)
    (copy / "build/sky130/sizing.spice").write_text(sizing.sizing_spice(sizing.load_design("sky130", copy), "test"))
    return copy


def built_copy(tmp_path_factory, cells=("band_array", "band_unit")):
    """A copy of the project with the cells' SKY130 views built, and the project's venv."""
    from arlo_bank import flow

    for tool in ("signoff", "magic", "ngspice"):
        need(tool)
    copy = tmp_path_factory.mktemp("project")
    for name in ("signoff", "benches", "cells", "designs", "lef"):
        shutil.copytree(ROOT / name, copy / name)
    (copy / ".venv").symlink_to(ROOT / ".venv")
    flow.build_views("sky130", copy, list(cells))
    return copy


def hand_q_deck(models, vdd, f_q, switch, pulldown, plate):
    """A deck that prints ron, rpd (gate at vdd, 10 mV across) and cmim (AC at f_q) of a band unit's switch,
    pull-down and MIM lines, each split into words; and Q = 2 / (w R Cmim) from what it prints."""
    omega = 2 * 3.141592653589793 * f_q
    deck = "\n".join([
        "* Ron, Rpd and Cmim of the band unit's devices", models,
        f"Vg g 0 {vdd}", "Vd d 0 0.01", f"XSW d g 0 0 {' '.join(switch[5:])}",
        "Vd2 d2 0 0.01", f"XPD d2 g 0 0 {' '.join(pulldown[5:])}",
        "Vc c 0 dc 0 ac 1", f"XC c 0 {' '.join(plate[3:])}",
        ".control", "op", "let ron = 0.01 / (-i(vd))", "let rpd = 0.01 / (-i(vd2))",
        "print ron rpd", f"ac lin 1 {f_q} {f_q}", f"let cmim = -imag(i(vc)) / {omega}", "print cmim", ".endc", ".end"])

    def q(ron, rpd, cmim):
        # the two pull-downs in series across the switch, through VSS
        across = 1 / (1 / ron + 1 / (2 * rpd))
        return 2 / (omega * across * cmim)

    return deck, q
