"""The tank_step bench's frequency of an ideal 230 MHz tank against a hand figure, and its error against the step."""

import math

import pytest

from arlo_bank.sim.deck import Setup
from arlo_bank.sim.runner import values
from conftest import ROOT, run_bench

DECK = ROOT / "benches/tank_step.sp"
CORNER = Setup("sky130", ROOT).corner("tt")
TT = {"l_tank": dict(CORNER.params)["l_tank"], "vdd": CORNER.vdd}
C_TANK = 11.97e-12
HAND_MHZ = 1 / (2 * math.pi * math.sqrt(TT["l_tank"] * C_TANK)) / 1e6  # 230.008 MHz with 40 nH


def error(tmp_path, step, **more):
    params = {**TT, "tstep": step, "c_tank": C_TANK, "q_tank": 1e12, **more}
    log = run_bench(tmp_path / str(step), "tank_step test run", params, "", DECK)
    return values(log)["f_mhz"] / HAND_MHZ - 1


def test_fine_step_against_the_hand_frequency(tmp_path):
    assert abs(error(tmp_path, 10e-12)) < 1e-3


def test_check_bites_just_past_the_limit(tmp_path):
    # The trapezoidal rule slows a tank by about (w h)^2 / 12, which crosses 0.1 % near 76 ps at 230 MHz.
    assert abs(error(tmp_path, 70e-12)) < 1e-3
    assert abs(error(tmp_path, 80e-12)) > 1e-3


def test_error_grows_with_the_step(tmp_path):
    assert abs(error(tmp_path, 200e-12)) > abs(error(tmp_path, 50e-12))


def test_missing_step_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_bench(tmp_path, "tank_step test run", {**TT, "c_tank": C_TANK, "q_tank": 1e12}, "", DECK)
