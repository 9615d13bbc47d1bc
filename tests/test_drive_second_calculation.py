"""drive_check's figures on hand-made runs."""

import dataclasses
import math
import os

import pytest

from arlo_bank.primitives import SizeError
from arlo_bank.sizing import drive, drive_check
from arlo_bank.sizing.drive_check import Critical, Swing

# a square-law pair: -G per side = 2 sqrt(I) - 0.5 mS, I in mA
CURRENTS = (0.25, 1.0, 2.25, 4.0)
SWEEP = drive.Sweep(CURRENTS, tuple(0.5 - 2 * math.sqrt(i) for i in CURRENTS), (10.0,) * 4, (0.4,) * 4)


def critical(gm=None, g_tank=1.0, g_extracted=1.0):
    # G 1 mS, gds 0.2 mS, k = 300 / (300 + 2 x 37.5) = 0.8, Rbias 4 kohm: gm_crit = (1 + 0.2 + 0.16) / 0.8 = 1.7 mS
    return Critical("tt", 9, g_tank, 1.5, 1.7 if gm is None else gm, 0.2, 37.5, 300.0, 4.0, 1.02, g_extracted)


def swing(short=0.0, early=None, current=1e-3):
    # (4 / pi) 1 mA 1 kohm = 1.2732 V
    value = 4 / math.pi * current * 1000.0 * (1 - short)
    return Swing("ss_hot", "schematic", current, value, value if early is None else early, 200.0, 1000.0)


# the critical current


def test_critical_current_at_a_table_point():
    # -G = 2.5 mS at 2.25 mA, exactly the square law's
    assert drive_check.critical_current(SWEEP, 2.5) == pytest.approx(2.25, rel=1e-9)


def test_critical_current_between_table_points():
    # halfway from 1.5 to 2.5 mS, so halfway from 1 to 2.25 mA on the table's line
    assert drive_check.critical_current(SWEEP, 2.0) == pytest.approx(1.625, rel=1e-9)


@pytest.mark.parametrize("g_tank", [0.4, 3.6])
def test_critical_current_outside_the_table_is_refused(g_tank):
    with pytest.raises(SizeError, match="does not cross"):
        drive_check.critical_current(SWEEP, g_tank)


# gm_crit and the tank's loss


def test_gm_crit_by_hand():
    assert drive_check.share(300.0, 37.5) == pytest.approx(0.8)
    assert drive_check.gm_crit(1.0, 0.2, 0.8, 4.0) == pytest.approx(1.7)
    assert critical().gm_crit() == pytest.approx(1.7)
    assert critical().gm_crit(2.0) == pytest.approx(2.95)


def test_inductor_as_a_parallel_conductance():
    # 40 nH at 200 MHz is 50.27 ohm, Q 30 over 1.676 ohm, so Rp = (w L)^2 / r = 1508 ohm
    g = drive_check.inductor_g(40e-9, 1.676, 200.0)
    assert 2 * math.pi * 200e6 * 40e-9 / 1.676 == pytest.approx(30.0, abs=0.01)
    assert 1 / g == pytest.approx(1508, rel=1e-3)


def test_coupling_mim_from_the_table():
    assert drive_check.coupling_ff({"c_area_ff_um2": 2.0, "c_perimeter_ff_um": 0.5}, 10.0) == pytest.approx(220.0)


# the gm band


def test_gm_on_the_critical_value_passes():
    assert drive_check.critical_failures(critical()) == []


@pytest.mark.parametrize("off, fails", [(0.051, True), (0.049, False), (-0.051, True), (-0.049, False)])
def test_gm_band(off, fails):
    failures = drive_check.critical_failures(critical(gm=1.7 * (1 + off)))
    assert bool(failures) == fails
    if fails:
        assert "off gm_crit" in failures[0]


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_in_the_tank_is_caught(factor):
    # the plan's G off by the factor, against an operating point at the true one
    failures = drive_check.critical_failures(critical(g_tank=factor, g_extracted=factor))
    assert "off gm_crit" in failures[0]


def test_a_band_that_cannot_tell_a_factor_of_two_fails():
    # gds and the bias resistor swamp the tank, so half or twice its G moves gm_crit by under 5 %
    one = dataclasses.replace(critical(), gds=20.0, g_tank=0.1, g_extracted=0.1)
    one = dataclasses.replace(one, gm=one.gm_crit())
    failures = drive_check.critical_failures(one)
    assert len(failures) == 2 and all("factor of two" in line for line in failures)


@pytest.mark.parametrize("off, fails", [(0.031, True), (0.029, False)])
def test_extracted_pair_against_the_table(off, fails):
    failures = drive_check.critical_failures(critical(g_extracted=1.0 * (1 - off)))
    assert bool(failures) == fails


def test_figures_from_the_runs():
    op = {"gm_a_ms": 1.7, "gds_a_ms": 0.2, "cgg_a_ff": 37.5, "g_diff_ms": -0.51}
    one = drive_check.critical_of("tt", 9, 1.0, 1.5, op, {"g_diff_ms": -0.5}, 300.0, 4.0)
    assert one == critical(g_extracted=1.0)
    assert "gm 1.7000 mS (+0.00%)" in drive_check.critical_line("sky130", one)


# the swing


@pytest.mark.parametrize("short, fails", [(0.101, True), (0.099, False), (-0.101, True), (-0.099, False)])
def test_swing_band(short, fails):
    assert bool(drive_check.swing_failures(swing(short))) == fails


def test_an_unsettled_swing_fails():
    one = swing(0.05, early=0.98 * swing(0.05).swing)
    failures = drive_check.swing_failures(one)
    assert len(failures) == 1 and "not settled" in failures[0]
    assert drive_check.unsettled(swing(0.05, early=0.996 * swing(0.05).swing)) == []


def test_swing_from_the_run():
    # band10_r 2 kohm beside the inductor's 1509 ohm (r (1 + Q^2))
    one = drive_check.swing_of("tt", "schematic", 1e-3, {"swing_v": 1.0, "early_swing_v": 1.0, "f_mhz": 200.0}, 2000.0,
                               40e-9, 1.676)
    assert one.rp == pytest.approx(860.1, rel=1e-4)
    assert one.formula == pytest.approx(4 / math.pi * 0.8601, rel=1e-4)
    assert "(-8.69%)" in drive_check.swing_line("sky130", one)


def test_shortfall_narrows_at_twice_the_current():
    assert drive_check.narrowing_failures(swing(0.08), swing(0.04, current=2e-3)) == []
    assert drive_check.narrowing_failures(swing(0.04), swing(0.08, current=2e-3))
    assert drive_check.narrowing_failures(swing(-0.01), swing(-0.02, current=2e-3))


# what is missing


def test_a_missing_figure_is_refused():
    with pytest.raises(SizeError, match="printed no gm_a_ms"):
        drive_check.critical_of("tt", 9, 1.0, 1.5, {"gds_a_ms": 0.2}, None, 300.0, 4.0)
    with pytest.raises(SizeError, match="printed no swing_v"):
        drive_check.swing_of("tt", "schematic", 1e-3, {"f_mhz": 200.0, "early_swing_v": 1.0}, 2000.0, 40e-9, 1.676)
    with pytest.raises(SizeError, match="printed no f_mhz"):
        drive_check.figure({"f_mhz": float("nan")}, "f_mhz", "pair_tank")


def test_a_missing_table_is_refused():
    with pytest.raises(SizeError, match="no table mim"):
        drive_check.row({}, "mim", "tt")
    with pytest.raises(SizeError, match="0 rows at ff_cold"):
        drive_check.row({"mim": [{"corner": "tt"}]}, "mim", "ff_cold")


def test_a_missing_or_stale_netlist_is_refused(tmp_path):
    class Setup:
        kit_name = "sky130"
        root = tmp_path
        config = {"cell": [{"name": "cross_pair", "layout": "build/sky130/gds/cross_pair.gds"}]}

        def extracted(self, cell):
            return tmp_path / "build/extracted" / f"{cell}.spice"

        def expand(self, text):
            return text

    with pytest.raises(SizeError, match="no extracted cross_pair"):
        drive_check.extracted_pair(Setup())
    netlist, layout = Setup().extracted("cross_pair"), tmp_path / "build/sky130/gds/cross_pair.gds"
    for path in (netlist, layout):
        path.parent.mkdir(parents=True)
        path.write_text("x")
    os.utime(netlist, (1000, 1000))
    with pytest.raises(SizeError, match="is older than"):
        drive_check.extracted_pair(Setup())
    os.utime(layout, (500, 500))
    assert drive_check.extracted_pair(Setup()) == netlist
    with pytest.raises(SizeError, match="no schematic of cross_pair"):
        drive_check.schematic_fingers(tmp_path / "cross_pair.spice")
