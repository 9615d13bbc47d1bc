import dataclasses
import math

import pytest

from arlo_bank.primitives import SizeError
from arlo_bank.sizing import drive
from arlo_bank.sizing.switch import SwitchCorner, fingers_of, size_switch, switch_deck, switch_line, worst_corner

F_Q = 200e6
CURRENTS = (0.25, 0.5, 2 / 3, 1.0, 1.5, 2.0)  # mA
# a square-law pair: -G = 4 mS at 1 mA, rising as the root of the current
SWEEP = drive.Sweep(CURRENTS, tuple(-4.0 * math.sqrt(i) for i in CURRENTS), tuple(10.0 + 2 * i for i in CURRENTS),
                    tuple(0.45 - 0.1 * i for i in CURRENTS))


def unit(name="ss_hot", q_on=23.0, ron=30.0, bus=0.1):
    return SwitchCorner(name, F_Q, q_on, 1606.9, ron, 22.7, bus)


# the switch


def test_series_resistance_by_hand():
    # Cs = 1606.9 / 2 fF; 1 / (2 pi 200 MHz 803.45 fF 23) = 43.07 ohm
    assert unit().series_r() == pytest.approx(43.07, abs=0.01)
    assert unit().rest_r() == pytest.approx(13.07, abs=0.01)
    # the built switch alone gives the table's Q back; half the fingers double the device's share
    assert unit().q(10, 10) == pytest.approx(23.0)
    assert unit().q(5, 10) == pytest.approx(23.0 * 43.07 / (60 + 13.07), rel=1e-3)
    # ten units on the buses: 2 x 10 x 0.1 ohm more
    assert unit().q(10, 10, 10) == pytest.approx(23.0 * 43.07 / 45.07, rel=1e-3)


def test_a_device_above_the_units_resistance_is_refused():
    with pytest.raises(SizeError, match="tables are not of one unit"):
        unit(ron=50.0).rest_r()


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_in_either_order(reverse):
    corners = [unit("tt", q_on=32.0, ron=21.0), unit("ss_hot")]
    assert worst_corner(corners[::-1] if reverse else corners, 10, 10, 10).name == "ss_hot"


@pytest.mark.parametrize("q_on, kept", [(22.0 * 45.07 / 43.07 * 0.999, False), (22.0 * 45.07 / 43.07 * 1.001, True)])
def test_switch_just_past_its_margin(q_on, kept):
    # Q in the array = q_on x R_unit / (R_unit + 2 ohm); the floor 20 with 10 % is 22
    corner = unit(q_on=q_on, ron=30.0 * 23.0 / q_on)
    found = size_switch([corner], 10, 10, 20.0, 0.1, 1.0)
    assert (found.fingers == 10) is kept
    assert found.fingers >= 10 and found.q >= 22.0 - 1e-9


def test_switch_never_shrinks_and_reports_the_least():
    found = size_switch([unit(q_on=40.0, ron=15.0)], 10, 10, 20.0, 0.1, 1.0)
    assert found.fingers == 10 and found.least < 10


def test_switch_fault_falls_the_stated_amount_below_the_floor():
    found = size_switch([unit()], 10, 10, 20.0, 0.1, 1.0)
    assert found.fault_q <= 19.0
    # the next even count up would not fall that far
    assert unit().q(found.fault_fingers + 2, 10) > 19.0


def test_no_switch_holds_where_the_wiring_alone_loses_q():
    with pytest.raises(SizeError, match="wiring alone"):
        size_switch([unit(q_on=15.0, ron=1.0)], 10, 10, 20.0, 0.1, 1.0)


def test_switch_deck_takes_the_views_line():
    view = ".subckt band_unit P N B VOFF VSS\nXMSW SWA B SWB VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10\n.ends\n"
    deck = switch_deck(view)
    assert "XON DON VDD 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10" in deck
    assert "XOFF DOFF 0 SOFF 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10" in deck
    assert fingers_of(switch_line(view, "XMSW", "DGSB")) == 10
    assert fingers_of("XMSW D G S B sg13_lv_nmos w=36u l=0.13u ng=10") == 10
    with pytest.raises(SizeError):
        switch_deck(view.replace("XMSW", "XMSX"))
    with pytest.raises(SizeError):
        fingers_of("XMSW D G S B nmos w=36u")


# the tank's loss


def loss(name="ss_hot", q_array=30.0, q_var=80.0):
    return drive.Loss(name, F_Q, 40e-9, 1.676, (q_array,) * 11, (q_var, q_var), SWEEP, 1.8, 1.08, 0.55, 0.64, 1.52,
                      {"i_voff_on_ua": 4.0, "voff_off_r_kohm": 250.0, "voff_off_c_pf": 0.9, "vbias_r_kohm": 10.0, "vbias_c_pf": 14.5,
                       "vg_r_kohm": 25.0, "vg_c_pf": 1.4}, 1.26)


def test_tank_loss_by_hand():
    # the inductor alone: Q = wL / r = 30 at 200 MHz, so Rp = Q wL = 1508 ohm
    assert 1 / loss(q_array=1e12, q_var=1e12).g_tank(0, 200.0, 0.0, 0.0, 0) == pytest.approx(1508.0, rel=1e-3)
    # 10 pF of Q 30 at f_q: G = w C / Q = 0.419 mS; at half the frequency a quarter of it
    g = loss().g_tank(0, 200.0, 10000.0, 0.0, 0) - loss().g_tank(0, 200.0, 0.0, 0.0, 0)
    assert g == pytest.approx(2 * math.pi * 200e6 * 10e-12 / 30, rel=1e-9)
    g_half = loss().g_tank(0, 100.0, 10000.0, 0.0, 0) - loss().g_tank(0, 100.0, 0.0, 0.0, 0)
    assert g_half == pytest.approx(g / 4, rel=1e-9)


def point(k, rp, corner="ss_hot", end=0):
    return drive.Point(corner, k, end, 200.0, 1000.0, 2000.0, 12000.0, rp)


@pytest.mark.parametrize("reverse", [False, True])
def test_lossiest_band_in_either_order(reverse):
    points = [point(0, 900.0), point(10, 620.0), point(5, 700.0), point(10, 640.0, "tt")]
    assert drive.lossiest(points[::-1] if reverse else points, "ss_hot").k == 10
    assert drive.least_rp(points[::-1] if reverse else points)[10].rp == 620.0


def test_tail_current_from_the_current_limited_swing():
    # (4 / pi) I Rp = 1.1 V on 700 ohm: I = 1.2342 mA, up to the next uA
    currents = drive.tail_currents([point(0, 1400.0), point(1, 700.0)], 1.1)
    assert currents == (0.618, 1.235)
    assert drive.legs(currents) == (0.618, (0.617,))
    # a built current stays while it is at least the need and within 3 % of it
    assert drive.tail_currents([point(0, 1400.0), point(1, 700.0)], 1.1, [0.63, 1.26])[1] == 1.26
    assert drive.tail_currents([point(0, 1400.0), point(1, 700.0)], 1.1, [0.6, 1.3]) == (0.618, 1.235)
    # never less than the band before
    assert drive.tail_currents([point(0, 600.0), point(1, 700.0)], 1.1) == (1.44, 1.44)
    with pytest.raises(SizeError):
        drive.legs((1.0, 0.9))


def test_sweep_scales_with_fingers():
    assert SWEEP.at("g", 1.25) == pytest.approx(-(4 + 4 * math.sqrt(1.5)) / 2)
    # twice the fingers at twice the current: the built pair's density, twice the conductance
    assert SWEEP.at("g", 2.0, 8, 4) == pytest.approx(2 * SWEEP.at("g", 1.0))
    assert SWEEP.at("v_tail", 2.0, 8, 4) == pytest.approx(0.35)
    with pytest.raises(SizeError, match="outside the pair table"):
        SWEEP.at("g", 0.2)
    with pytest.raises(SizeError):
        drive.sweep_of([{"itail_ma": 1.0, "g_side_ms": -1, "c_side_ff": 1, "v_tail_v": 0.3}] * 2)


@pytest.mark.parametrize("margin, kept", [(2.99, False), (3.01, True)])
def test_startup_margin_just_past_three(margin, kept):
    # band 10 at 1.0 mA: -G = 4 mS, so Rp = margin / 4 mS; six fingers at 1 mA give 1.5 x 4 sqrt(2 / 3) mS
    points = [point(0, 2000.0), point(10, margin / 4e-3)]
    currents = (0.5,) + (1.0,) * 10
    found = drive.startup(points, {"ss_hot": loss()}, currents, 4, 3.0, step=2)
    assert found.fingers == (4 if kept else 6)
    assert found.k == 10 and found.margin >= 3.0
    assert found.margin == pytest.approx(margin if kept else margin * 1.5 * math.sqrt(2 / 3))


def test_no_pair_starts():
    with pytest.raises(SizeError, match="no pair"):
        drive.startup([point(10, 10.0)], {"ss_hot": loss()}, (1.0,) * 11, 4, 3.0)


def test_the_pair_grows_in_the_primitives_steps():
    found = drive.startup([point(0, 2000.0), point(10, 2.99 / 4e-3)], {"ss_hot": loss()}, (0.5,) + (1.0,) * 10, 4, 3.0)
    assert found.fingers == 8
    with pytest.raises(SizeError, match="multiple of 4"):
        drive.startup([point(10, 1000.0)], {"ss_hot": loss()}, (1.0,) * 11, 6, 3.0)


def test_off_node_trough_scales_with_the_swing():
    one = loss()
    # measured at 0.55 V per side: 1.08 V less 0.44 V; at 1.1 V per side twice the drop
    assert one.trough(0.55) == pytest.approx(0.64)
    assert one.trough(1.1) == pytest.approx(0.20)


def test_voff_bound_by_hand():
    swing = drive.Swing("ff_cold", 9, 1.1, 1.1, 0.64, 1.52, 1.9)
    found = drive.bounds({"ff_cold": loss("ff_cold")}, [swing], (1.0,) * 11, 10, 0.0, 0.1, 0.1)
    voff = next(one for one in found if one.port == "VOFF")
    # nine on units of 4 uA against a tenth of 0.64 V: 1778 ohm; settling over ten units: 0.1 x 250 k / 10 = 2.5 kohm
    assert voff.ohm == pytest.approx(0.1 * 0.64 / 36e-6)
    vbias = next(one for one in found if one.port == "VBIAS")
    assert vbias.ohm == pytest.approx(0.1 * 10e3 / 2) and vbias.tau_ns == pytest.approx(145.0)
    with pytest.raises(SizeError, match="no margin"):
        drive.bounds({"ff_cold": loss("ff_cold")}, [dataclasses.replace(swing, trough=-0.01)], (1.0,) * 11, 10, 0.0, 0.1, 0.1)


def test_kept_figures():
    assert drive.significant(1778.4) == 1700
    assert drive.kept_bound(1700, 1778.4) == 1700
    assert drive.kept_bound(1500, 1778.4) == 1700  # more than 10 % under the need
    assert drive.kept_bound(1800, 1778.4) == 1700  # above the need
    assert drive.kept_value(2200.0, 2210.0, 1.0) == 2200.0
    assert drive.kept_value(2200.0, 2300.0, 1.0) == 2300.0


def test_pair_drain_over_gate_by_hand():
    # a 1.134 V swing on SKY130 at VG = 0.7 x 1.8 V: 1.8 - 1.26 + 1.134 = 1.674 V; pair_tank printed a peak
    # drain-to-gate of 1.651 V there, the coupling's share being 0.96 and not 1 (the pair's record, run 3)
    point = drive.Point("ss_hot", 10, 0, 165.7, 1000.0, 2000.0, 12000.0, 1.134 / (4 / math.pi * 1e-3))
    found = drive.swings([point], {"ss_hot": loss()}, (1.0,) * 11, 10)
    assert found[0].pair_vdg == pytest.approx(1.674)
    assert found[0].pair_vdg == pytest.approx(1.651, rel=0.02)
