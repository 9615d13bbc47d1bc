"""The band array's C per side at tt against ten band units plus the wiring read from the extracted netlists.

One signoff sim of array_q and switch_q, in a copy of the project, gives c_k0_ff, c_k10_ff, c_on_ff and c_off_ff
on one Magic rc extraction, and that run's cells.spice gives the wiring: the C elements on every piece of P in
band_array less ten times those in band_unit. Per side a capacitor from P counts:
- twice to N, which swings opposite to P,
- once to VSS, VOFF, a bit or a bias resistor's inner node, all AC ground,
- to a unit's SWA once when the unit is on (the closed switch holds SWA near AC ground) and not at all when off,
  where SWA follows P within 3 % and the capacitor only adds to the 1.4 pF MIM, diluted by about (45 fF / 1.45 pF)^2,
- to a unit's SWB once when on and twice when off, where SWB follows N.
N is read the same way with SWA and SWB swapped. Under differential drive the bench's C per side is the mean of
the two sides, so the prediction adds the mean of the P and N wiring.
"""

import re
import subprocess

import pytest

from arlo_bank.measure.wiring import coupling, subcircuit
from conftest import built_copy

UNITS = 10
SIDES = {"P": ("N", "swa"), "N": ("P", "swb")}
INNER = {"swa", "swb"}


def agrees(predicted, measured, bound=0.03):
    return abs(predicted - measured) <= bound * abs(measured)


def figures(log, bench):
    line = re.search(rf"(?m)^{bench} tt: (.*)$", log)
    assert line, f"signoff printed no {bench} figures:\n{log[-3000:]}"
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?),?(?:\s|$)", line[1])}


def weighted(cells, cell, net, on):
    opposite, own = SIDES[net]
    found = coupling(cells, cell, net)
    nodes = {own} if cell == "band_unit" else {f"xu{k}_{own}" for k in range(UNITS)}
    assert nodes <= set(found), f"{cell}: {net} couples to none of {sorted(nodes - set(found))}; renamed nets?"
    total = 0.0
    for other, farad in found.items():
        other = re.sub(r"^xu\d+_", "", other)
        if other == opposite:
            weight = 2
        elif other == own:
            weight = 1 if on else 0
        elif other in INNER:
            weight = 1 if on else 2
        else:
            weight = 1
        total += weight * farad
    return total


def wiring(cells, net, on):
    """fF per side that band_array adds on net beyond ten band units."""
    return (weighted(cells, "band_array", net, on) - UNITS * weighted(cells, "band_unit", net, on)) * 1e15


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    # a copy, so the project's own build stays CI's
    copy = built_copy(tmp_path_factory)
    # Magic's own rc netlist of the array, not the reduced one that make views writes
    done = subprocess.run(["signoff", "sim", "signoff/lc_core_sky130.toml", "array_q", "switch_q", "--corner", "tt",
                           "-D", "band_array_extracted=", "--out", "run"], cwd=copy, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-3000:]
    array, unit = figures(log, "array_q"), figures(log, "switch_q")

    # both benches on one extraction
    cells = copy / "run/spec/array_q/tt/cells.spice"
    assert subcircuit(cells, "band_unit") == subcircuit(copy / "run/spec/switch_q/tt/cells.spice", "band_unit")

    on = {net: wiring(cells, net, True) for net in SIDES}
    off = {net: wiring(cells, net, False) for net in SIDES}
    record = {
        "k10": (array["c_k10_ff"], UNITS * unit["c_on_ff"] + (on["P"] + on["N"]) / 2),
        "k0": (array["c_k0_ff"], UNITS * unit["c_off_ff"] + (off["P"] + off["N"]) / 2),
        "on": on, "off": off, "unit": unit,
    }
    for k in ("k10", "k0"):
        measured, predicted = record[k]
        print(f"{k}: measured {measured:.1f} fF, predicted {predicted:.1f} fF ({predicted / measured - 1:+.2%})")
    print(f"unit: c_on {unit['c_on_ff']:.1f} fF, c_off {unit['c_off_ff']:.2f} fF")
    for net in SIDES:
        print(f"wiring per side on {net}: {on[net]:.1f} fF with the units on, {off[net]:.1f} fF with them off")
    return record


def test_bound():
    assert agrees(103, 100) and agrees(97, 100)
    assert not agrees(103.1, 100) and not agrees(96.9, 100)


@pytest.mark.parametrize("k", ["k10", "k0"])
def test_array_is_ten_units_plus_wiring(record, k):
    measured, predicted = record[k]
    assert agrees(predicted, measured), f"{k}: measured {measured:.1f} fF, predicted {predicted:.1f} fF"


def test_p_and_n_wiring_agree(record):
    for state in ("on", "off"):
        p, n = record[state]["P"], record[state]["N"]
        assert p > 0 and n > 0 and abs(p - n) <= 0.05 * max(p, n), f"units {state}: P {p:.1f} fF, N {n:.1f} fF"


def test_wrong_predictions_fall_outside(record):
    (k10, right10), (k0, right0), on, off, unit = (record[key] for key in ("k10", "k0", "on", "off", "unit"))
    wrong = {
        "differential k10": right10 / 2, "differential k0": right0 / 2,
        "doubled k10": right10 * 2, "doubled k0": right0 * 2,
    }
    assert not any(agrees(value, k10 if "k10" in name else k0) for name, value in wrong.items()), wrong
    swapped10 = UNITS * unit["c_off_ff"] + (off["P"] + off["N"]) / 2
    swapped0 = UNITS * unit["c_on_ff"] + (on["P"] + on["N"]) / 2
    # SWA and SWB held at AC ground with the units off
    grounded0 = UNITS * unit["c_off_ff"] + (on["P"] + on["N"]) / 2
    assert not agrees(swapped10, k10) and not agrees(swapped0, k0) and not agrees(grounded0, k0), \
        (swapped10, swapped0, grounded0)
