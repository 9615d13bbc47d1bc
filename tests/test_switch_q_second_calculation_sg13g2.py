"""The switch_q bench's q_on against a second calculation, on SG13G2's committed band unit at tt."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from arlo_bank import sizing
from arlo_bank.measure.q import switch_q
from conftest import hand_q_deck, need

F_Q, VDD, W = 200e6, 1.2, 2 * math.pi * 200e6
SCHEMATIC = "cells/sg13g2/band_unit.spice"


def models():
    # the sign-off tool's model lines for tt on this kit
    folder = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    return "\n".join([*lines, f".include {folder}/sg13g2_bondpad.lib", ".temp 27"])


def device_line(path, name):
    line = re.search(rf"(?m)^X{name} .*$", Path(path).read_text())
    assert line, f"X{name} is not in {path}"
    return line[0]


def run(folder, text):
    need("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's start-up file loads the OSDI models
    kit_init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit_init + "\nset num_threads=1\nset norefvalue\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=180,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-4000:]
    assert not re.search(r"(?im)^\s*(error|warning)", log), log[-4000:]
    return log


def value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    assert found, f"{name} not printed:\n{log[-2000:]}"
    return float(found[-1])


def bench(root, folder, cell):
    """The switch_q bench on a band_unit netlist, composed as signoff composes it; its figures."""
    params = folder / "sizing.spice"
    folder.mkdir(parents=True, exist_ok=True)
    params.write_text(sizing.sizing_spice(sizing.load_design("sg13g2", root), "test"))
    deck = (root / "benches/switch_q.sp").read_text().split("\n")
    run(folder, "\n".join(["* switch_q on the schematic", models(), f".include {cell}", f".include {params}",
                           f".param vdd={VDD} f_q={F_Q}", *deck[1:]]))
    return switch_q(folder, f_q=F_Q)


def test_q_on_against_ron_and_cmim(root, tmp_path):
    schematic = root / SCHEMATIC
    q_bench = bench(root, tmp_path / "bench", schematic)["q_on"]

    # Ron, Rpd and Cmim from the schematic's own devices, one at a time
    switch = device_line(schematic, "MSW").split()
    pulldown = device_line(schematic, "MPDA").split()
    plate = device_line(schematic, "CA").split()
    parts, hand_q = hand_q_deck(models(), VDD, F_Q, switch, pulldown, plate)
    log = run(tmp_path / "hand", parts)
    ron, rpd, cmim = value(log, "ron"), value(log, "rpd"), value(log, "cmim")

    q_hand = hand_q(ron, rpd, cmim)
    assert 1e-12 < cmim < 2e-12 and 5 < ron < 100, (ron, cmim)
    print(f"q_on bench {q_bench:.3f}; Ron {ron:.3f} ohm, Rpd {rpd:.1f} ohm, Cmim {cmim * 1e12:.4f} pF, Q {q_hand:.3f}")
    assert q_bench == pytest.approx(q_hand, rel=0.05), f"bench {q_bench:.2f}, second calculation {q_hand:.2f}"


def test_schematic_without_switch_fails(tmp_path):
    cell = tmp_path / "band_unit.spice"
    cell.write_text(".subckt band_unit P N B VOFF VSS\nXCA SWA P cap_cmim w=30u l=30u\n.ends band_unit\n")
    with pytest.raises(AssertionError, match="XMSW is not in"):
        device_line(cell, "MSW")


def test_bench_on_a_wrong_model_name_fails(root, tmp_path):
    cell = tmp_path / "band_unit.spice"
    cell.write_text((root / SCHEMATIC).read_text().replace("sg13_lv_nmos", "sg13_lv_nmos_nokit"))
    with pytest.raises(AssertionError):
        bench(root, tmp_path / "bench", cell)
