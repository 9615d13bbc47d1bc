"""One comparison of the switch_q bench's q_on with a second calculation, on the committed band unit.

The bench runs on the committed schematic at tt (kit models, the deck as signoff composes it). The second
calculation takes the switch's on-resistance from a DC operating point of the same device (chord at a
small drain voltage, gate at vdd, source and body at 0) and the plate capacitance from an AC run of the
MIM alone, and gives Q = 2 / (w Ron Cmim) for two plates in series with the switch. The pull-downs add a
path across the switch through ground (2 Rpd), taken in parallel. The two must agree within 5 %, which
catches a factor of 2, a per-side slip or a swapped on and off.
"""

import math
import os
import re
import subprocess

import pytest

from arlo_bank import sizing
from arlo_bank.measure.q import switch_q
from conftest import hand_q_deck, need

F_Q, VDD, W = 200e6, 1.8, 2 * math.pi * 200e6


def models(root):
    return f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt"


def device_line(root, name):
    text = (root / "cells/sky130/band_unit.spice").read_text()
    line = re.search(rf"(?m)^X{name} .*$", text)
    assert line, f"X{name} is not in the committed schematic"
    return line[0]


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset ngbehavior=hsa\n")
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=180,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-2000:]
    return done.stdout


def value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    assert found, f"{name} not printed:\n{log[-2000:]}"
    return float(found[-1])


def test_q_on_against_ron_and_cmim(root, tmp_path):
    need("ngspice")
    params = tmp_path / "sizing.spice"
    params.write_text(sizing.sizing_spice(sizing.load_design("sky130", root), "test"))
    # The bench on the schematic, composed as signoff composes it.
    deck = (root / "benches/switch_q.sp").read_text().split("\n")
    bench = "\n".join(["* switch_q on the schematic", models(root), f".include {root}/cells/sky130/band_unit.spice",
                       f".include {params}", f".param vdd={VDD} f_q={F_Q}", *deck[1:]])
    run(tmp_path / "bench", bench)
    q_bench = switch_q(tmp_path / "bench", f_q=F_Q)["q_on"]

    # The second calculation, on the schematic's own devices, one at a time.
    switch = device_line(root, "MSW").split()
    pulldown = device_line(root, "MPDA").split()
    plate = device_line(root, "CA").split()
    parts, hand_q = hand_q_deck(models(root), VDD, F_Q, switch, pulldown, plate)
    log = run(tmp_path / "hand", parts)
    ron, rpd, cmim = value(log, "ron"), value(log, "rpd"), value(log, "cmim")
    q_hand = hand_q(ron, rpd, cmim)
    assert 1e-12 < cmim < 2e-12 and 5 < ron < 100, (ron, cmim)
    assert q_bench == pytest.approx(q_hand, rel=0.05), f"bench {q_bench:.2f}, second calculation {q_hand:.2f}"
    # The record for the docs: both numbers.
    print(f"q_on bench {q_bench:.3f}; Ron {ron:.3f} ohm, Rpd {rpd:.1f} ohm, Cmim {cmim * 1e12:.4f} pF, Q {q_hand:.3f}")
