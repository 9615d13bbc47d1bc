"""arlo_bank.measure.array: the array_q figures on synthetic wrdata files."""

import math

import pytest

from arlo_bank.measure import MeasureError
from arlo_bank.measure.__main__ import main
from arlo_bank.measure.array import UNIT_FILE, array_q
from test_measure import F_Q, W, series_rc_row, write_wrdata

UNIT_HEADER = " frequency v(pu) v(pu) v(nu) v(nu) i(vpu) i(vpu) i(vnu) i(vnu)"
C_UNIT, R_UNIT, C_OFF, R_OFF = 0.7e-12, 43.0, 30e-15, 2e3  # series C and R between P and N of one unit, on and off


def write_array(folder, steps=None, bus=0.0, units=10):
    """k units on: k series RC units in parallel with the rest off, plus bus per side in series."""
    steps = steps or [C_UNIT] * units
    for k in range(units + 1):
        c_on = sum(steps[:k])
        off = units - k
        y = (1 / (R_UNIT / k + 1 / (1j * W * c_on)) if k else 0) + (1 / (R_OFF / off + 1 / (1j * W * C_OFF * off)) if off else 0)
        z = 1 / y + 2 * bus
        write_wrdata(folder / f"array_q_k{k}", [equivalent_row(z)])
    write_wrdata(folder / UNIT_FILE, [series_rc_row(F_Q, R_UNIT, C_UNIT)], UNIT_HEADER)
    return folder


def equivalent_row(z):
    current = 1.0 / z
    return [F_Q, complex(0.5), complex(-0.5), -current, current]


def test_figures_by_hand(tmp_path):
    found = array_q(write_array(tmp_path, bus=0.1))
    assert found["c_k10_ff"] == pytest.approx(2 * (10 * C_UNIT + 0) * 1e15, rel=1e-3)
    assert found["c_k0_ff"] == pytest.approx(2 * 10 * C_OFF * 1e15, rel=1e-3)
    assert found["unit_q"] == pytest.approx(1 / (W * R_UNIT * C_UNIT), rel=1e-6)
    # the bus's 0.1 ohm per side, as the Q at k = 10 sees it
    assert found["bus_r_ohm"] == pytest.approx(0.1, rel=0.02)
    assert found["step_spread"] == pytest.approx(1.0, abs=1e-3)


def test_no_bus_is_zero(tmp_path):
    assert array_q(write_array(tmp_path))["bus_r_ohm"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("small", [0, 9])
def test_spread_and_least_q_in_either_place(tmp_path, small):
    steps = [C_UNIT] * 10
    steps[small] = 0.9 * C_UNIT
    found = array_q(write_array(tmp_path, steps))
    assert found["step_spread"] == pytest.approx((C_UNIT - C_OFF) / (0.9 * C_UNIT - C_OFF), rel=2e-3)
    assert found["q_min"] == min(found[f"q_k{k}"] for k in range(1, 11))


def test_a_falling_step_gives_a_negative_spread(tmp_path):
    steps = [C_UNIT] * 10
    steps[4] = -0.1 * C_UNIT
    assert array_q(write_array(tmp_path, steps))["step_spread"] < 0


@pytest.mark.parametrize("gone", ["array_q_k0", "array_q_k5", UNIT_FILE])
def test_a_missing_file_fails(tmp_path, gone):
    write_array(tmp_path)
    (tmp_path / gone).unlink()
    with pytest.raises(MeasureError, match=r"k = |no such file"):
        array_q(tmp_path)


def test_no_files_and_a_garbled_file_fail(tmp_path):
    with pytest.raises(MeasureError, match="no array_q_k"):
        array_q(tmp_path)
    write_array(tmp_path)
    (tmp_path / "array_q_k3").write_text("frequency v(p)\n2e8 garbage\n")
    with pytest.raises(MeasureError):
        array_q(tmp_path)


def test_the_command_prints_every_figure(tmp_path, capsys):
    assert main(["array_q", str(write_array(tmp_path)), "--f-q", str(F_Q)]) == 0
    printed = capsys.readouterr().out
    for name in ["c_k0_ff", "c_k10_ff", "q_k1", "q_k10", "q_min", "step_spread", "bus_r_ohm"]:
        assert f"\n{name} = " in "\n" + printed
    assert math.isfinite(float(printed.split("q_min = ")[1].split()[0]))
