import pytest

from arlo_bank.primitives import SizeError
from arlo_bank.sim import Setup, SimError
from arlo_bank.sizing import varactor_check
from arlo_bank.sizing.plan import corners_of
from arlo_bank.measure.pair import pair_sweep
from arlo_bank.sizing.tables import MIM_SIDES, mim_values, read_tables
from conftest import run_bench


def test_mim_values_by_hand():
    # 2 fF/um2 and 0.15 fF/um: 10 um gives 200 + 6 = 206 fF, 25 um gives 1250 + 15 = 1265 fF
    assert MIM_SIDES == (10.0, 25.0)
    assert mim_values(206.0, 1265.0) == pytest.approx((2.0, 0.15))
    with pytest.raises(SimError, match="no positive area"):
        mim_values(1265.0, 206.0)


@pytest.mark.parametrize("cell, per_side", [
    # 100 fF from each tank node to VSS: 100 fF per side
    ("CP P VSS 100f\nCN N VSS 100f", 100.0),
    # 100 fF from P to N: 200 fF per side, to the differential ground
    ("CPN P N 100f", 200.0),
])
def test_pair_sweep_read_per_side(tmp_path, root, cell, per_side):
    """The pair table doubles pair_sweep's differential admittance: a factor of 2 wrong would show here."""
    stand_in = f".subckt cross_pair P N TAIL VG VSS\n{cell}\nRT TAIL VSS 1k\nRG VG VSS 1k\n.ends"
    run_bench(tmp_path, "pair_sweep with capacitors", {"vdd": 1.8, "f_q": 200e6, "pair_vg_ratio": 0.7}, stand_in,
              root / "benches/pair_sweep.sp")
    rows = pair_sweep(tmp_path, 200e6)
    assert len(rows) == 30 and rows[0]["itail_ma"] == pytest.approx(0.1) and rows[-1]["itail_ma"] == pytest.approx(3.0)
    assert all(row["c_side_ff"] == pytest.approx(per_side, rel=1e-3) for row in rows)


def test_the_varactor_hold_just_past_its_tolerance():
    assert varactor_check.compare(1019.9, 1000.0) == pytest.approx(0.0199)
    assert varactor_check.compare(980.1, 1000.0) == pytest.approx(-0.0199)
    for planned in (1020.1, 979.9):
        with pytest.raises(SizeError, match="off the transient"):
            varactor_check.compare(planned, 1000.0)
    with pytest.raises(SizeError, match="no capacitance"):
        varactor_check.compare(0.0, 1000.0)


def test_a_plan_handed_the_differential_swing_fails_the_hold(root):
    """At 1.1 V, the whole swing, the table's high-end C is about 13 % above its value at 0.55 V per side."""
    setup = Setup("sky130", root)
    tt = next(one for one in corners_of(setup, read_tables("sky130", root / "tests/cases/sizing/sky130")) if one.name == "tt")
    per_side = tt.varactor_c(0.55)[1]
    assert varactor_check.compare(per_side, per_side) == 0.0
    with pytest.raises(SizeError, match="off the transient"):
        varactor_check.compare(tt.varactor_c(1.1)[1], per_side)
