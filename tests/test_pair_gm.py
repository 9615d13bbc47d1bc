"""The pair's negative conductance at f_q against gm/2 from its operating point, at tt on the committed schematic."""

import pytest

from arlo_bank import sizing
from arlo_bank.sim import Job, Runner
from conftest import project_copy

MIM_FF_PER_UM2 = 2.0
RBIAS_KOHM = 50.0


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    copy = project_copy(tmp_path_factory)
    runner = Runner("sky130", copy)
    return runner.run(Job("benches/pair_gm.sp", "tt", ("cross_pair",)))


def test_both_devices_sit_at_one_operating_point(result):
    assert result.value("gm_a_ms") == pytest.approx(result.value("gm_b_ms"), rel=1e-6)
    assert 0.2 < result.value("v_tail") < 0.6


def test_conductance_is_negative_and_near_gm_over_two(result):
    gm, g = result.value("gm_a_ms"), result.value("g_diff_ms")
    assert g < 0
    assert 0.8 < -2 * g / gm < 1.0


def test_conductance_against_the_hand_figure(root, result):
    # -(gm k - gds) / 2 between P and N, less the bias resistors' load k^2 / (2 Rbias); k is the gate's
    # share of the opposite drain's swing, from the MIM against a gate of twice cgg.
    sizes = sizing.load_design("sky130", root)["cross_pair"]
    coupling = MIM_FF_PER_UM2 * sizes["coupling_side"] ** 2
    k = coupling / (coupling + 2 * result.value("cgg_a_ff"))
    hand = (result.value("gm_a_ms") * k - result.value("gds_a_ms")) / 2 - k ** 2 / (2 * RBIAS_KOHM)
    print(f"-G: {-result.value('g_diff_ms'):.4f} mS, hand {hand:.4f} mS, gm/2 {result.value('gm_a_ms') / 2:.4f} mS (k {k:.4f})")
    assert -result.value("g_diff_ms") == pytest.approx(hand, rel=0.06)
