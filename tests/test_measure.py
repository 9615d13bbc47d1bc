"""arlo_bank.measure: the switch_q figures, on synthetic wrdata files and on benches/switch_q.sp run
by ngspice around ideal R and C stand-ins (ideal elements are for this test only, never a product cell)."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from arlo_bank.measure import MeasureError, impedance, switch_q
from arlo_bank.measure.__main__ import main
from arlo_bank.measure.q import OFF_FILE, ON_FILE, spice_number
from conftest import run_bench

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "switch_q.sp"
F_Q, VDD, VOFF_RATIO = 200e6, 1.8, 0.6
W = 2 * math.pi * F_Q
HEADER = " frequency       v(p)            v(p)            v(n)            v(n)            i(vp)           i(vp)           i(vn)           i(vn)"


# ---------------------------------------------------------------- synthetic wrdata files

def series_rc_row(f, r, c_series, v=1.0):
    """One wrdata row for R in series with C between P and N, driven with +v/2 and -v/2."""
    z = r + 1 / (1j * 2 * math.pi * f * c_series)
    current = v / z  # into P, out of N
    return [f, complex(v / 2), complex(-v / 2), -current, current]  # i(vp) = -current in at P


def write_wrdata(path, rows, header=HEADER):
    lines = [header] if header is not None else []
    for f, *values in rows:
        lines.append(" " + " ".join(f"{x: .8e}" for x in [f] + [part for value in values for part in (value.real, value.imag)]))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_run(folder, on_rows, off_rows):
    write_wrdata(folder / ON_FILE, on_rows)
    write_wrdata(folder / OFF_FILE, off_rows)
    return folder


def test_series_rc_by_hand(tmp_path):
    r, c = 30.0, 0.7e-12  # series C of two 1.4 pF plates
    found = impedance(write_wrdata(tmp_path / "a.dat", [series_rc_row(F_Q, r, c)]))
    assert found.q == pytest.approx(1 / (W * r * c), rel=1e-6)
    assert found.c_series == pytest.approx(c, rel=1e-6)
    assert found.c_side == pytest.approx(2 * c, rel=1e-6)


def test_switch_q_figures_and_units(tmp_path):
    write_run(tmp_path, [series_rc_row(F_Q, 20.0, 0.7e-12)], [series_rc_row(F_Q, 800.0, 9e-15)])
    figures = switch_q(tmp_path)
    assert list(figures) == ["q_on", "q_off", "c_on_ff", "c_off_ff"]
    assert figures["q_on"] == pytest.approx(1 / (W * 20.0 * 0.7e-12), rel=1e-6)
    assert figures["q_off"] == pytest.approx(1 / (W * 800.0 * 9e-15), rel=1e-6)
    assert figures["c_on_ff"] == pytest.approx(1400.0, rel=1e-6)  # per side: twice the series C
    assert figures["c_off_ff"] == pytest.approx(18.0, rel=1e-6)


def test_branch_names_are_read_as_currents(tmp_path):
    header = HEADER.replace("i(vp)", "vp#branch").replace("i(vn)", "vn#branch")
    found = impedance(write_wrdata(tmp_path / "a.dat", [series_rc_row(F_Q, 25.0, 0.7e-12)], header))
    assert found.q == pytest.approx(1 / (W * 25.0 * 0.7e-12), rel=1e-6)


@pytest.mark.parametrize("target", [20.2, 19.8])
def test_just_past_twenty_synthetic(tmp_path, target):
    c = 0.7e-12
    found = impedance(write_wrdata(tmp_path / "a.dat", [series_rc_row(F_Q, 1 / (W * c * target), c)]))
    assert found.q == pytest.approx(target, rel=1e-6)
    assert (found.q >= 20) == (target > 20)


@pytest.mark.parametrize("order", ["f_q first", "f_q last"])
def test_the_row_at_f_q_is_chosen_in_either_order(tmp_path, order):
    rows = [series_rc_row(F_Q, 40.0, 0.7e-12), series_rc_row(190e6, 10.0, 0.7e-12), series_rc_row(210e6, 90.0, 0.7e-12)]
    if order == "f_q last":
        rows = rows[::-1]
    found = impedance(write_wrdata(tmp_path / "a.dat", rows), f_q=F_Q)
    assert found.frequency == F_Q
    assert found.q == pytest.approx(1 / (W * 40.0 * 0.7e-12), rel=1e-6)


def test_several_rows_need_f_q(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", [series_rc_row(190e6, 30.0, 0.7e-12), series_rc_row(F_Q, 30.0, 0.7e-12)])
    with pytest.raises(MeasureError, match="no f_q"):
        impedance(path)


def test_a_row_off_f_q_fails(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", [series_rc_row(100e6, 30.0, 0.7e-12)])
    with pytest.raises(MeasureError, match="0 rows at f_q"):
        impedance(path, f_q=F_Q)


def test_on_and_off_at_other_frequencies_fail(tmp_path):
    write_run(tmp_path, [series_rc_row(F_Q, 20.0, 0.7e-12)], [series_rc_row(100e6, 800.0, 9e-15)])
    with pytest.raises(MeasureError, match="on and off"):
        switch_q(tmp_path)


# ---------------------------------------------------------------- data that must fail

def test_missing_file_fails(tmp_path):
    write_wrdata(tmp_path / OFF_FILE, [series_rc_row(F_Q, 800.0, 9e-15)])
    with pytest.raises(MeasureError, match="no such file"):
        switch_q(tmp_path)


def test_missing_off_file_fails(tmp_path):
    write_wrdata(tmp_path / ON_FILE, [series_rc_row(F_Q, 20.0, 0.7e-12)])
    with pytest.raises(MeasureError, match="no such file"):
        switch_q(tmp_path)


def test_empty_file_fails(tmp_path):
    (tmp_path / "a.dat").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        impedance(tmp_path / "a.dat")


def test_header_without_data_fails(tmp_path):
    (tmp_path / "a.dat").write_text(HEADER + "\n")
    with pytest.raises(MeasureError, match="no data"):
        impedance(tmp_path / "a.dat")


def test_file_without_header_fails(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", [series_rc_row(F_Q, 20.0, 0.7e-12)], header=None)
    with pytest.raises(MeasureError, match="header"):
        impedance(path)


def test_garbled_number_fails(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", [series_rc_row(F_Q, 20.0, 0.7e-12)])
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(MeasureError, match="not all numbers"):
        impedance(path)


def test_cut_line_fails(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", [series_rc_row(F_Q, 20.0, 0.7e-12)])
    path.write_text(path.read_text().rstrip().rsplit(" ", 1)[0] + "\n")
    with pytest.raises(MeasureError, match="columns"):
        impedance(path)


def test_missing_vector_fails(tmp_path):
    row = series_rc_row(F_Q, 20.0, 0.7e-12)
    path = write_wrdata(tmp_path / "a.dat", [row[:4]], header=HEADER.rsplit("i(vn)", 2)[0].rstrip())
    with pytest.raises(MeasureError, match=r"no column for i\(vn\)"):
        impedance(path)


def test_columns_of_several_scales_fail(tmp_path):
    """wrdata without wr_singlescale repeats the frequency before each vector."""
    (tmp_path / "a.dat").write_text(" frequency v(p) v(p) frequency v(n) v(n)\n 2e8 0.5 0 2e8 -0.5 0\n")
    with pytest.raises(MeasureError, match="pairs"):
        impedance(tmp_path / "a.dat")


def test_not_finite_fails(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", [series_rc_row(F_Q, 20.0, 0.7e-12)])
    words = path.read_text().split("\n")[1].split()
    words[5] = "nan"
    path.write_text(HEADER + "\n " + " ".join(words) + "\n")
    with pytest.raises(MeasureError, match="not finite"):
        impedance(path)


@pytest.mark.parametrize("r", [0.0, -5.0])
def test_re_z_not_positive_fails(tmp_path, r):
    path = write_wrdata(tmp_path / "a.dat", [series_rc_row(F_Q, r, 0.7e-12)])
    with pytest.raises(MeasureError, match=r"Re\(Z\)"):
        impedance(path)


def test_inductive_unit_fails(tmp_path):
    z = 20.0 + 1j * W * 10e-9
    row = [F_Q, complex(0.5), complex(-0.5), -1 / z, 1 / z]
    with pytest.raises(MeasureError, match=r"Im\(Z\)"):
        impedance(write_wrdata(tmp_path / "a.dat", [row]))


def test_no_current_fails(tmp_path):
    row = [F_Q, complex(0.5), complex(-0.5), 0j, 0j]
    with pytest.raises(MeasureError, match="no differential current"):
        impedance(write_wrdata(tmp_path / "a.dat", [row]))


# ---------------------------------------------------------------- the command line

def test_cli_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_F_Q", raising=False)
    write_run(tmp_path, [series_rc_row(F_Q, 20.0, 0.7e-12)], [series_rc_row(F_Q, 800.0, 9e-15)])
    assert main(["switch_q", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))
    assert list(values) == ["q_on", "q_off", "c_on_ff", "c_off_ff"] and len(out.strip().split("\n")) == 4
    assert float(values["q_on"]) == pytest.approx(1 / (W * 20.0 * 0.7e-12), rel=1e-5)
    assert float(values["c_on_ff"]) == pytest.approx(1400.0, rel=1e-5)


def test_cli_reads_signoff_environment(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, [series_rc_row(190e6, 5.0, 0.7e-12), series_rc_row(F_Q, 20.0, 0.7e-12)],
              [series_rc_row(190e6, 5.0, 9e-15), series_rc_row(F_Q, 800.0, 9e-15)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_F_Q", "200000000.0")
    assert main(["switch_q"]) == 0
    assert float(re.search(r"(?m)^q_on = (\S+)$", capsys.readouterr().out)[1]) == pytest.approx(1 / (W * 20.0 * 0.7e-12), rel=1e-5)


def test_cli_fails_loudly_as_a_process(tmp_path):
    """A missing file: non-zero exit, the reason on stderr, and no figure on stdout."""
    write_wrdata(tmp_path / ON_FILE, [series_rc_row(F_Q, 20.0, 0.7e-12)])
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "arlo_bank.measure", "switch_q", str(tmp_path)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert OFF_FILE in done.stderr and "no such file" in done.stderr


def test_cli_without_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["switch_q"]) != 0
    assert "no run folder" in capsys.readouterr().err


@pytest.mark.parametrize("text, value", [("200e6", 200e6), ("200000000.0", 200e6), ("200meg", 200e6), ("200MEGHz", 200e6),
                                         ("0.2G", 200e6), ("200m", 0.2), ("1.5k", 1500.0)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_words():
    with pytest.raises(MeasureError):
        spice_number("two hundred")


# ---------------------------------------------------------------- the deck itself

def deck_lines():
    return DECK.read_text().split("\n")


def test_deck_interface():
    lines = deck_lines()
    assert lines[0].startswith("* "), "the title line is a comment too, so the deck can follow a hand-run header"
    body = [line.strip() for line in lines[1:] if line.strip() and not line.lstrip().startswith("*")]
    assert "Xdut P N B VOFF VSS band_unit" in body
    # The tool brings models, temperature and every parameter; sizing.spice comes before the deck's body and the
    # last .param wins, so a default here would shadow voff_ratio.
    assert not [line for line in body if re.match(r"(?i)\.(param|lib|include|inc|temp|options?)\b", line)]
    text = "\n".join(body).lower()
    assert "{f_q}" in text and "{voff_ratio*vdd}" in text and "{vdd}" in text
    assert f"wrdata {ON_FILE}" in text and f"wrdata {OFF_FILE}" in text
    assert text.count("destroy all") == 2
    assert not re.search(r"(?m)^(print|echo|meas|\.meas|let)\b", text), "the deck prints no figure of its own"


# ---------------------------------------------------------------- the deck in ngspice, around ideal stand-ins

SERIES_RC = """* TEST stand-in: R in series with C between the plates; the bit does nothing
.subckt band_unit P N B VOFF VSS
R1 P x {r_test}
C1 x N {c_test}
.ends
"""

# Switched stand-in: plates c_test each, an ideal switch (on: r_test, off: 1e12 ohm) with c_mid across it, and bias
# resistors to VOFF. The switch is a conductance set by B against vdd/2 (ngspice's own sw element keeps its
# initial off state in an AC analysis, so it cannot stand in here).
SWITCHED = """* TEST stand-in: switched plates
.subckt band_unit P N B VOFF VSS
C1 P na {c_test}
B1 na nb I = V(na, nb) * (V(B, VSS) > vdd / 2 ? 1 / r_test : 1e-12)
C3 na nb {c_mid}
R1 na VOFF {r_bias}
R2 nb VOFF {r_bias}
C2 nb N {c_test}
.ends
"""


def run_deck(folder, cell, **params):
    """benches/switch_q.sp around a stand-in cell, as signoff lays it out; the log."""
    given = {"vdd": VDD, "f_q": F_Q, "voff_ratio": VOFF_RATIO} | params
    return run_bench(folder, "switch_q test run", given, cell, DECK)


def test_deck_series_rc_against_hand_calculation(tmp_path):
    r, c = 30.0, 0.7e-12
    log = run_deck(tmp_path, SERIES_RC, r_test=r, c_test=c)
    # Nothing in the log reads as a figure: signoff judges every 'name = number' line.
    assert not re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*[-+.\d]", log)
    figures = switch_q(tmp_path, f_q=F_Q)
    assert figures["q_on"] == pytest.approx(1 / (W * r * c), rel=0.01)
    assert figures["q_on"] == pytest.approx(1 / (W * r * c), rel=1e-5)
    assert figures["c_on_ff"] == pytest.approx(2 * c * 1e15, rel=1e-5)  # per side
    assert sorted(path.name for path in tmp_path.glob("*.dat")) == sorted([ON_FILE, OFF_FILE])


def test_deck_differential_current_with_a_shunt_on_one_side(tmp_path):
    """A plate's parasitic to ground on P alone: I is the mean of the current in at P and out at N, not either one."""
    r, c, c_shunt = 30.0, 0.7e-12, 0.2e-12
    run_deck(tmp_path, SERIES_RC.replace(".ends", "CP P VSS {c_shunt}\n.ends"), r_test=r, c_test=c, c_shunt=c_shunt)
    z_series = r + 1 / (1j * W * c)
    # Differential drive of +-0.5 V: in at P, 1/z_series + 0.5 jwCp; out at N, 1/z_series.
    z = 1 / (1 / z_series + 1j * W * c_shunt / 4)
    figures = switch_q(tmp_path, f_q=F_Q)
    assert figures["q_on"] == pytest.approx(-z.imag / z.real, rel=1e-4)
    assert figures["c_on_ff"] == pytest.approx(-2 / (W * z.imag) * 1e15, rel=1e-4)


@pytest.mark.parametrize("target", [20.2, 19.8])
def test_deck_just_past_twenty(tmp_path, target):
    c = 0.7e-12
    run_deck(tmp_path, SERIES_RC, r_test=1 / (W * c * target), c_test=c)
    q = switch_q(tmp_path, f_q=F_Q)["q_on"]
    assert q == pytest.approx(target, rel=1e-4)
    assert (q >= 20) == (target > 20)


def test_deck_switches_the_bit(tmp_path):
    """On: B = vdd, off: B = 0, each in its own file; both against the stand-in's exact impedance."""
    r, c, c_mid, r_bias = 12.0, 1.4e-12, 20e-15, 1e6
    run_deck(tmp_path, SWITCHED, r_test=r, c_test=c, c_mid=c_mid, r_bias=r_bias)

    def expected(r_switch):
        middle = 1 / (1 / r_switch + 1j * W * c_mid + 1 / (2 * r_bias))  # VOFF is an AC ground
        return 2 / (1j * W * c) + middle

    figures = switch_q(tmp_path, f_q=F_Q)
    for state, r_switch in (("on", r), ("off", 1e12)):
        z = expected(r_switch)
        assert figures[f"q_{state}"] == pytest.approx(-z.imag / z.real, rel=1e-4)
        assert figures[f"c_{state}_ff"] == pytest.approx(-2 / (W * z.imag) * 1e15, rel=1e-4)
    assert figures["q_on"] == pytest.approx(2 / (W * r * c), rel=0.01)
    assert figures["c_on_ff"] == pytest.approx(c * 1e15, rel=0.01)
    assert figures["c_off_ff"] < 0.1 * figures["c_on_ff"]
