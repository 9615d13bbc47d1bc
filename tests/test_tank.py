"""The tank bench's resonances: synthetic files, the plan comparison, and ngspice on stand-in cells."""

import math

import pytest

from arlo_bank.measure import MeasureError
from arlo_bank.measure.__main__ import main
from arlo_bank.measure.tank import BANDS, file_name, resonance, tank
from arlo_bank.sim.deck import Setup
from arlo_bank.sizing.plan import Band
from arlo_bank.sizing.tank_check import compare
from conftest import ROOT, run_bench
from test_measure import write_wrdata

DECK = ROOT / "benches/tank.sp"
HEADER = " frequency v(p) v(p) v(n) v(n)"
SWEEP = [100e6 + 4e6 * i for i in range(51)]
L_DIFF, R_DIFF = 80e-9, 5e3


def write_tank(path, f0, r=R_DIFF, sweep=SWEEP, drive=1.0):
    """A parallel RLC between P and N resonating at f0, driven with drive A."""
    c = 1 / (L_DIFF * (2 * math.pi * f0) ** 2)
    rows = []
    for f in sweep:
        w = 2 * math.pi * f
        z = 1 / (1 / r + 1j * w * c + 1 / (1j * w * L_DIFF))
        rows.append([f, drive * z / 2, -drive * z / 2])
    return write_wrdata(path, rows, HEADER)


def write_bands(folder, lo, hi):
    for k in range(BANDS):
        write_tank(folder / file_name("lo", k), lo[k])
        write_tank(folder / file_name("hi", k), hi[k])
    return folder


def even_bands():
    """fmin(k) and fmax(k) in Hz, each band 10 % wide and 6 % below the last."""
    f_max = [250e6 * 0.94 ** k for k in range(BANDS)]
    return [f / 1.1 for f in f_max], f_max


# synthetic files

def test_parallel_rlc_by_hand(tmp_path):
    hand = 1 / (2 * math.pi * math.sqrt(L_DIFF * 10e-12))
    assert resonance(write_tank(tmp_path / "a", hand, r=300.0)) == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("k, kind", [(0, "overlap"), (8, "overlap"), (0, "extension"), (8, "extension")])
def test_least_overlap_in_either_place(tmp_path, k, kind):
    f_min, f_max = even_bands()
    if kind == "overlap":
        f_max[k + 1] = f_min[k] + 0.5e6
    else:
        f_min[k] = f_min[k + 1] + 0.5e6
    found = tank(write_bands(tmp_path, f_min, f_max))
    assert found["overlap_mhz"] == pytest.approx(0.5, abs=1e-4)
    assert found["overlap_pair"] == k
    assert found["f_low_mhz"] == pytest.approx(min(f_min) / 1e6, rel=1e-6)
    assert found["f_high_mhz"] == pytest.approx(max(f_max) / 1e6, rel=1e-6)


def test_swapped_window_ends_give_the_same_figures(tmp_path):
    f_min, f_max = even_bands()
    f_max[3] = f_min[2] + 2e6
    (tmp_path / "one").mkdir()
    (tmp_path / "other").mkdir()
    one = tank(write_bands(tmp_path / "one", f_min, f_max))
    other = tank(write_bands(tmp_path / "other", f_max, f_min))
    for name in ("f_low_mhz", "f_high_mhz", "overlap_mhz", "overlap_pair"):
        assert other[name] == pytest.approx(one[name], rel=1e-9)
    assert other["f_hi_k3_mhz"] == pytest.approx(one["f_lo_k3_mhz"], rel=1e-9)


def test_missing_garbled_and_flat_files_fail(tmp_path):
    write_bands(tmp_path, *even_bands())
    (tmp_path / file_name("hi", 10)).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        tank(tmp_path)
    (tmp_path / file_name("hi", 10)).write_text(HEADER + "\n 1e8 1 2 x 4\n")
    with pytest.raises(MeasureError, match="not all numbers"):
        tank(tmp_path)
    # resonance above the sweep: inductive throughout
    with pytest.raises(MeasureError, match="no resonance found"):
        resonance(write_tank(tmp_path / "high", 400e6))


def test_a_reversed_drive_fails(tmp_path):
    with pytest.raises(MeasureError, match="reversed"):
        resonance(write_tank(tmp_path / "a", 200e6, drive=-1.0))


def test_the_command_fails_on_an_empty_folder(tmp_path, capsys):
    assert main(["tank", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


# the plan comparison

def plan_bands():
    return [Band(k, 150.0 + 7 * (10 - k), 160.0 + 8 * (10 - k)) for k in range(BANDS)]


@pytest.mark.parametrize("edge", ["f_min", "f_max"])
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("off, fails", [(0.0099, False), (-0.0099, False), (0.0101, True), (-0.0101, True)])
def test_comparison_limit(edge, order, off, fails):
    planned = plan_bands()
    measured = list(planned)
    band = measured[4]
    measured[4] = Band(band.k, band.f_min * (1 + off) if edge == "f_min" else band.f_min,
                       band.f_max * (1 + off) if edge == "f_max" else band.f_max)
    text, failures = compare(measured[::order], planned[::-order])
    assert len(text.splitlines()) == BANDS + 1
    assert bool(failures) == fails
    if fails:
        assert failures[0].startswith(f"band 4 {edge}")


# ngspice on stand-in cells

C_UNIT, C_FIXED, C_VAR, C_EXTRA = 0.7e-12, 6e-12, 2e-12, 2.5e-12  # C_UNIT between P and N, the others per side



def stand_ins(vdd, vtune_lo, vtune_hi):
    """Switched capacitors for the cells: bit k puts C_UNIT between P and N, VTUNE at its high end adds C_EXTRA.
    XSPICE's aswitch, because ngspice's own switch stays open in an AC analysis."""
    bits = " ".join(f"B{k}" for k in range(10))
    units = [f"A{k} B{k} %gd(P U{k}) bit_switch\nC{k} U{k} N {C_UNIT}" for k in range(10)]
    return "\n".join([f".model bit_switch aswitch(cntl_off=0 cntl_on={vdd} r_off=1e12 r_on=1e-3)",
                      f".model tune_switch aswitch(cntl_off={vtune_lo} cntl_on={vtune_hi} r_off=1e12 r_on=1e-3)",
                      f".subckt band_array P N {bits} VOFF VSS", *units, ".ends",
                      ".subckt varactor TANK VTUNE VBIAS VSS", f"C0 TANK VSS {C_VAR}", "A0 VTUNE %gd(TANK X) tune_switch",
                      f"C1 X VSS {C_EXTRA}", ".ends",
                      ".subckt fixed_mim TOP BOT", f"C0 TOP BOT {C_FIXED}", ".ends"])


def test_the_deck_against_the_hand_resonance(tmp_path):
    corner = Setup("sky130", ROOT).corner("tt")
    params = dict(corner.params) | {"vdd": corner.vdd, "voff_ratio": 0.6, "var_bias_ratio": 0.6}
    run_bench(tmp_path, "tank test run", params, stand_ins(corner.vdd, params["vtune_lo"], params["vtune_hi"]), DECK)
    found = tank(tmp_path)
    for k in range(BANDS):
        for end, extra in (("lo", 0.0), ("hi", C_EXTRA)):
            # a unit between P and N is twice its C on each side
            c_side = params["c_pad"] + C_FIXED + C_VAR + extra + 2 * k * C_UNIT
            hand = 1 / (2 * math.pi * math.sqrt(params["l_tank"] * c_side)) / 1e6
            assert found[f"f_{end}_k{k}_mhz"] == pytest.approx(hand, rel=2e-3), (end, k)
