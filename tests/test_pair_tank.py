"""The pair_tank bench's swing and growth against a hand calculation, on the committed schematic at ss_hot.

With the tail current switched fully from side to side, the differential swing is (4 / pi) I Rp, where Rp is
one side's parallel loss at the running frequency: the inductor's r_tank as (w L)^2 / r_tank, the lumped
r_band10 and the bias resistor's k^2 / Rbias. Before the swing limits, the envelope grows as
exp(t (G - 1 / Rp) / 2C) per side, with G twice the pair's differential conductance from the pair_y bench at
the same frequency and C = 1 / (w^2 L); a decade takes ln(10) times that time constant.
"""

import math
import re

import pytest

from arlo_bank import cli
from arlo_bank.sim import Job, Runner
from conftest import project_copy

CORNER = "ss_hot"
RBIAS_KOHM, GATE_SHARE = 50.0, 0.956  # k from the coupling MIM and the gate, as in tests/test_pair_gm.py


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    copy = project_copy(tmp_path_factory)
    runner = Runner("sky130", copy)
    tank = runner.run(Job("benches/pair_tank.sp", CORNER, ("cross_pair",)))
    frequency = tank.value("f_mhz") * 1e6
    admittance = runner.run(Job("benches/pair_y.sp", CORNER, ("cross_pair",), at=(("f_q", frequency),)))
    bench = (copy / "benches/pair_tank.sp").read_text()
    lumped = {name: value for name, value in re.findall(r"(\w+)=([\d.]+[pk])", bench.split(".param", 1)[1].split("\n")[0])}
    return runner, tank, admittance, lumped


def spice(text):
    return float(text[:-1]) * {"p": 1e-12, "k": 1e3}[text[-1]]


def test_settled_swing_against_the_hand_figure(runs):
    runner, tank, _, lumped = runs
    params = dict(runner.setup.corner(CORNER).params)
    w = 2 * math.pi * tank.value("f_mhz") * 1e6
    loss = params["r_tank"] / (w * params["l_tank"]) ** 2 + 1 / spice(lumped["r_band10"]) + GATE_SHARE ** 2 / (RBIAS_KOHM * 1e3)
    itail = cli.load_design("sky130", runner.root)["bias"]["pair_itail"]
    hand = 4 / math.pi * itail / loss
    print(f"swing: {tank.value('swing_v'):.4f} V, hand {hand:.4f} V (Rp {1 / loss:.1f} ohm per side)")
    assert tank.value("swing_v") == pytest.approx(hand, rel=0.05)
    assert tank.value("early_swing_v") == pytest.approx(tank.value("swing_v"), rel=0.005)


def test_growth_per_decade_against_the_pair_conductance(runs):
    runner, tank, admittance, lumped = runs
    params = dict(runner.setup.corner(CORNER).params)
    w = 2 * math.pi * tank.value("f_mhz") * 1e6
    tank_loss = params["r_tank"] / (w * params["l_tank"]) ** 2 + 1 / spice(lumped["r_band10"])
    pair = -2 * admittance.value("g_diff_ms") * 1e-3  # per side, the bias resistors' load included
    capacitance = 1 / (w ** 2 * params["l_tank"])
    hand_ns = math.log(10) * 2 * capacitance / (pair - tank_loss) * 1e9
    print(f"decade: {tank.value('decade_ns'):.2f} ns, hand {hand_ns:.2f} ns (C {capacitance * 1e12:.2f} pF, G {pair * 1e3:.3f} mS per side)")
    assert tank.value("decade_ns") == pytest.approx(hand_ns, rel=0.15)
