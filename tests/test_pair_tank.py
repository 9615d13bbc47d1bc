"""The pair_tank bench's swing and growth against a hand calculation, at ss_hot on the committed schematic."""

import math

import pytest

from arlo_bank import sizing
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
    return runner, tank, admittance, sizing.load_design("sky130", copy)["bias"]


def test_settled_swing_against_the_hand_figure(runs):
    runner, tank, _, bias = runs
    params = dict(runner.setup.corner(CORNER).params)
    w = 2 * math.pi * tank.value("f_mhz") * 1e6
    # The tail switches fully from side to side: (4 / pi) I Rp, with one side's parallel loss from the
    # inductor, the lumped array and the bias resistor through the MIM.
    loss = params["r_tank"] / (w * params["l_tank"]) ** 2 + 1 / bias["band10_r"] + GATE_SHARE ** 2 / (RBIAS_KOHM * 1e3)
    hand = 4 / math.pi * bias["pair_itail"] / loss
    print(f"swing: {tank.value('swing_v'):.4f} V, hand {hand:.4f} V (Rp {1 / loss:.1f} ohm per side)")
    assert tank.value("swing_v") == pytest.approx(hand, rel=0.05)
    assert tank.value("early_swing_v") == pytest.approx(tank.value("swing_v"), rel=0.005)


def test_growth_per_decade_against_the_pair_conductance(runs):
    runner, tank, admittance, bias = runs
    params = dict(runner.setup.corner(CORNER).params)
    w = 2 * math.pi * tank.value("f_mhz") * 1e6
    # Small-signal growth goes as exp(t (G - 1 / Rp) / 2C) per side, a decade in ln(10) time constants.
    tank_loss = params["r_tank"] / (w * params["l_tank"]) ** 2 + 1 / bias["band10_r"]
    pair = -2 * admittance.value("g_diff_ms") * 1e-3  # per side, the bias resistors' load included
    capacitance = 1 / (w ** 2 * params["l_tank"])
    hand_ns = math.log(10) * 2 * capacitance / (pair - tank_loss) * 1e9
    print(f"decade: {tank.value('decade_ns'):.2f} ns, hand {hand_ns:.2f} ns (C {capacitance * 1e12:.2f} pF, G {pair * 1e3:.3f} mS per side)")
    assert tank.value("decade_ns") == pytest.approx(hand_ns, rel=0.15)
