"""arlo_bank.measure.cv and fourier: on synthetic curves and files, and on benches/cv.sp run by ngspice around an
ideal stand-in cell (ideal elements are for this test only, never a product cell)."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from arlo_bank.measure import MeasureError, cv, effective_capacitance, fundamental, sizing_rows
from arlo_bank.measure.__main__ import main
from arlo_bank.measure.cv import (AMPLITUDES, END_FILES, WINDOW_FILE, Sweep, VaractorCurve, amplitude_name, coupling,
                                  measure, read_sweep, window_figures)
from conftest import run_bench

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cv.sp"
F_Q, VDD, BIAS_RATIO, LOW, HIGH = 200e6, 1.8, 0.6, 0.3, 1.5
W = 2 * math.pi * F_Q
NOMINAL = BIAS_RATIO * VDD
HEADER = " frequency vtune_dc vbias_dc v(tank) v(tank) i(vtank) i(vtank) v(xdut.varg) v(xdut.varg)"
SWING = 1.1
WINDOW_HEADER = HEADER + " swing_v"
CC, CP, R_BIAS = 10e-12, 0.2e-12, 1e6


# ---------------------------------------------------------------- synthetic cells and files

def smooth_varactor(v):
    """A C-V in the shape of cap_var_lvt's: low below about 0 V of gate-well bias, high above 0.6 V."""
    return 1.7e-12 + 5e-12 * (1 + np.tanh((np.asarray(v) - 0.3) / 0.25)) / 2


def cell_row(tune, bias, varactor, cc=CC, cp=CP, r=R_BIAS, f=F_Q):
    """One row of the cell driven with 1 V at TANK: VARG loaded by C_v and by R to VBIAS (an AC ground)."""
    w = 2 * math.pi * f
    load = 1j * w * float(varactor(bias - tune)) + 1 / r
    k = 1j * w * cc / (1j * w * cc + load)
    admittance = 1j * w * cp + 1j * w * cc * (1 - k)
    return [f, tune, bias, 1 + 0j, -admittance, k]


def write_sweep(path, rows, header=HEADER, tail=()):
    lines = [header] if header is not None else []
    for f, tune, bias, *phasors in rows:
        parts = [f, tune, bias] + [part for value in phasors for part in (value.real, value.imag)] + list(tail)
        lines.append(" " + " ".join(f"{x: .8e}" for x in parts))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def tune_levels(low=LOW, high=HIGH, step=0.05):
    last = math.ceil((high - low) / step - 1e-6)
    return [min(low + index * step, high) for index in range(last + 1)]


def write_run(folder, varactor=smooth_varactor, tunes=None):
    write_sweep(folder / WINDOW_FILE, [cell_row(t, NOMINAL, varactor) for t in (tunes or tune_levels())], WINDOW_HEADER, (SWING,))
    biases = [NOMINAL - 2.0 + 0.02 * index for index in range(201)]
    for end, level in (("vlo", LOW), ("vhi", HIGH)):
        write_sweep(folder / END_FILES[end], [cell_row(level, b, varactor) for b in biases])
    return folder


def series(cv_value, cc=CC, cp=CP):
    return cp + cc * cv_value / (cc + cv_value)


# ---------------------------------------------------------------- the quasi-static C_eff

GRID = np.linspace(-2.0, 2.0, 401)


@pytest.mark.parametrize("amplitude", AMPLITUDES)
def test_linear_capacitor_gives_the_series_formula(amplitude):
    curve = VaractorCurve(GRID, np.full_like(GRID, 2.5e-12), CC, CP)
    assert effective_capacitance(curve, 0.4, amplitude) == pytest.approx(series(2.5e-12), rel=1e-9)


@pytest.mark.parametrize("amplitude", [0.1, 0.5, 1.0, 1.5])
def test_square_law_varactor_with_a_large_coupling(amplitude):
    """C_v = C0 + C2 v^2 seen directly: q = C0 v + C2 v^3 / 3 with v = A cos, whose fundamental is C0 + C2 A^2 / 4.

    (C0 + 3/4 C2 A^2 belongs to the charge C(v) v, not to the integral of C(v).)
    """
    c0, c2 = 1e-12, 0.3e-12
    curve = VaractorCurve(GRID, c0 + c2 * GRID**2, 1e6 * c0, 0.0)
    assert effective_capacitance(curve, 0.0, amplitude) == pytest.approx(c0 + c2 * amplitude**2 / 4, rel=1e-4)


def test_gate_mean_stays_at_rest_with_an_uneven_curve():
    """Steep C_v on one side: C_eff moves toward the low side at large swing, and small swing gives the small-signal C."""
    curve = VaractorCurve(GRID, smooth_varactor(GRID), CC, CP)
    small = effective_capacitance(curve, 0.6, 0.01)
    assert small == pytest.approx(series(float(smooth_varactor(0.6))), rel=1e-4)
    assert effective_capacitance(curve, 0.6, 1.5) < small


@pytest.mark.parametrize("bias, amplitude", [(0.0, 2.5), (1.5, 1.0), (-1.5, 1.0)])
def test_swing_past_the_swept_range_fails(bias, amplitude):
    curve = VaractorCurve(GRID, np.full_like(GRID, 2.5e-12), 1e3 * 2.5e-12, 0.0)
    with pytest.raises(MeasureError, match="beyond the swept"):
        effective_capacitance(curve, bias, amplitude)


@pytest.mark.parametrize("share", [0.999, 1.001])
def test_swing_just_inside_and_just_past_the_swept_range(share):
    """A constant C_v: the gate swings by A Cc / (Cc + C_v) around its rest point at 0 V, against an edge at 2 V."""
    cc, varactor = 1e3 * 2.5e-12, 2.5e-12
    curve = VaractorCurve(GRID, np.full_like(GRID, varactor), cc, 0.0)
    amplitude = share * 2.0 * (cc + varactor) / cc
    if share < 1:
        assert effective_capacitance(curve, 0.0, amplitude) == pytest.approx(series(varactor, cc, 0.0), rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="beyond the swept"):
            effective_capacitance(curve, 0.0, amplitude)


def test_rest_point_outside_the_curve_fails():
    curve = VaractorCurve(GRID, np.full_like(GRID, 2.5e-12), CC, 0.0)
    with pytest.raises(MeasureError, match="rest point"):
        effective_capacitance(curve, 2.1, 0.1)


def test_amplitude_names():
    assert [amplitude_name(a) for a in (AMPLITUDES[0], AMPLITUDES[4], AMPLITUDES[-1])] == ["a0p1", "a0p5", "a1p5"]
    assert len(AMPLITUDES) == 15


# ---------------------------------------------------------------- the Fourier helper

@pytest.mark.parametrize("spacing", ["even", "uneven"])
def test_fundamental_of_a_known_sine(spacing):
    f, amplitude, phase = 200e6, 0.7, -1.1
    if spacing == "even":
        time = np.arange(0, 10.37 / f, 1 / (64 * f))
    else:
        time = np.cumsum(np.random.default_rng(1).uniform(0.5, 1.5, 2000)) / (200 * f)
    # offset and a harmonic, which the fundamental ignores
    values = 0.9 + amplitude * np.cos(2 * math.pi * f * time + phase) + 0.2 * np.cos(6 * math.pi * f * time)
    found = fundamental(time, values, f)
    tolerance = 1e-9 if spacing == "even" else 1e-3
    assert found.amplitude == pytest.approx(amplitude, rel=tolerance)
    assert found.phase == pytest.approx(phase, abs=tolerance)
    assert found.phasor == pytest.approx(amplitude * complex(math.cos(phase), math.sin(phase)), rel=tolerance)


def test_fundamental_needs_a_whole_period():
    time = np.linspace(0, 0.9 / F_Q, 100)
    with pytest.raises(MeasureError, match="less than one"):
        fundamental(time, np.cos(W * time), F_Q)


def test_fundamental_needs_rising_time():
    time = np.linspace(0, 3 / F_Q, 100)
    time[50] = time[49]
    with pytest.raises(MeasureError, match="does not rise"):
        fundamental(time, np.cos(W * time), F_Q)


# ---------------------------------------------------------------- the window

def capacitor_row(tune, c):
    """A row whose port C is exactly c (TANK to ground), with a small loss."""
    admittance = 1e-6 + 1j * W * c
    return [F_Q, tune, NOMINAL, 1 + 0j, -admittance, 0.5 + 0j]


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("slope", [+1, -1])
def test_ratio_is_greatest_over_least(tmp_path, order, slope):
    tunes = tune_levels()
    rows = [capacitor_row(t, 2e-12 + slope * 1e-12 * (t - LOW)) for t in tunes]
    if order == "falling":
        rows = rows[::-1]
    figures = window_figures(read_sweep(write_sweep(tmp_path / "a.dat", rows)), LOW, HIGH)
    low_end, high_end = 2e-12, 2e-12 + slope * 1.2e-12
    assert figures["c_vlo_ff"] == pytest.approx(low_end * 1e15)
    assert figures["c_vhi_ff"] == pytest.approx(high_end * 1e15)
    assert figures["cmax_ff"] == pytest.approx(max(low_end, high_end) * 1e15)
    assert figures["cmin_ff"] == pytest.approx(min(low_end, high_end) * 1e15)
    assert figures["cratio"] == pytest.approx(max(low_end, high_end) / min(low_end, high_end))
    assert figures["cratio"] > 1


def test_q_min_is_the_least(tmp_path):
    rows = [capacitor_row(t, 2e-12) for t in tune_levels()]
    rows[7][4] = -(5e-5 + 1j * W * 2e-12)
    figures = window_figures(read_sweep(write_sweep(tmp_path / "a.dat", rows)), LOW, HIGH)
    assert figures["q_min"] == pytest.approx(W * 2e-12 / 5e-5)


@pytest.mark.parametrize("end", ["low", "high"])
def test_point_just_past_an_end_is_not_counted(tmp_path, end):
    rows = [capacitor_row(t, 2e-12) for t in tune_levels()]
    past = capacitor_row(LOW - 0.001, 9e-12) if end == "low" else capacitor_row(HIGH + 0.001, 0.1e-12)
    past[4] = -(1 + 1j * W * (9e-12 if end == "low" else 0.1e-12))  # Q far below the rest as well
    figures = window_figures(read_sweep(write_sweep(tmp_path / "a.dat", rows + [past])), LOW, HIGH)
    assert figures["cmax_ff"] == pytest.approx(2000.0) and figures["cmin_ff"] == pytest.approx(2000.0)
    assert figures["q_min"] > 1000


@pytest.mark.parametrize("end", ["low", "high"])
def test_data_just_short_of_an_end_fails(tmp_path, end):
    tunes = tune_levels()
    tunes[0 if end == "low" else -1] += 0.001 if end == "low" else -0.001
    path = write_sweep(tmp_path / "a.dat", [capacitor_row(t, 2e-12) for t in tunes])
    with pytest.raises(MeasureError, match=f"0 rows at vtune_{'lo' if end == 'low' else 'hi'}"):
        window_figures(read_sweep(path), LOW, HIGH)


def test_lossless_or_inductive_window_fails(tmp_path):
    rows = [capacitor_row(t, 2e-12) for t in tune_levels()]
    rows[3][4] = -(1j * W * 2e-12)
    with pytest.raises(MeasureError, match=r"Re\(Y\)"):
        window_figures(read_sweep(write_sweep(tmp_path / "a.dat", rows)), LOW, HIGH)
    rows[3][4] = -(1e-6 - 1j / (W * 10e-9))
    with pytest.raises(MeasureError, match=r"Im\(Y\)"):
        window_figures(read_sweep(write_sweep(tmp_path / "b.dat", rows)), LOW, HIGH)


@pytest.mark.parametrize("share", [0.0099, 0.0101])
def test_fit_misfit_just_inside_and_just_past_its_limit(share):
    """A misfit with no part along 1 or Re(k), zero at the sweep's ends, leaves the fit and the C range as they were."""
    t = np.linspace(-1, 1, 201)
    quadratic, quartic = np.mean(t**2), np.mean(t**4)
    b = (1 - quartic) / (quadratic - 1)
    shape = t**4 + b * t**2 - 1 - b
    x = 0.75 + 0.15 * t
    capacitance = CP + CC * (1 - x)
    misfit = share * np.ptp(capacitance) / np.max(np.abs(shape)) * shape
    admittance = 1e-6 + 1j * W * (capacitance + misfit)
    sweep = Sweep(Path("synthetic"), F_Q, np.full_like(t, LOW), NOMINAL + 2 * t, admittance, x + 0j)
    if share < 0.01:
        assert coupling(sweep) == pytest.approx((CC, CP), rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="departs from"):
            coupling(sweep)


# ---------------------------------------------------------------- whole runs on synthetic files

def test_run_figures_against_the_cell(tmp_path):
    figures = cv(write_run(tmp_path), F_Q, LOW, HIGH)
    expected = [series(float(smooth_varactor(NOMINAL - t))) for t in tune_levels()]
    assert figures["c_vlo_ff"] == pytest.approx(expected[0] * 1e15, rel=1e-4)
    assert figures["c_vhi_ff"] == pytest.approx(expected[-1] * 1e15, rel=1e-4)
    assert figures["cratio"] == pytest.approx(max(expected) / min(expected), rel=1e-4)
    result = measure(tmp_path, LOW, HIGH, F_Q)
    for end in ("vlo", "vhi"):
        assert figures[f"cc_{end}_ff"] == pytest.approx(CC * 1e15, rel=1e-6)
        assert result.curves[end].cp == pytest.approx(CP, rel=1e-4)
    assert figures["ceff_vlo_a0p1_ff"] == pytest.approx(figures["c_vlo_ff"], rel=2e-3)
    # the swing flattens the C-V: the ratio falls with A
    ratios = [figures[f"cratio_{amplitude_name(a)}"] for a in AMPLITUDES]
    assert all(later < earlier for earlier, later in zip(ratios, ratios[1:]))
    names = ["cmin_ff", "cmax_ff", "cratio", "c_vlo_ff", "c_vhi_ff", "q_min", "q_vlo", "q_vhi", "cc_vlo_ff", "cc_vhi_ff", "ceff_vlo_swing_ff",
             "ceff_vhi_swing_ff", "crange_swing_ff"]
    for a in AMPLITUDES:
        names += [f"ceff_vlo_{amplitude_name(a)}_ff", f"ceff_vhi_{amplitude_name(a)}_ff", f"cratio_{amplitude_name(a)}"]
    assert list(figures) == names


def test_sizing_rows(tmp_path):
    write_run(tmp_path)
    figures, rows = cv(tmp_path, F_Q, LOW, HIGH), sizing_rows(tmp_path, LOW, HIGH, F_Q)
    assert [row["amplitude_v"] for row in rows] == [0.0, *AMPLITUDES]
    small = rows[0]
    assert (small["c_vlo_ff"], small["c_vhi_ff"]) == (figures["c_vlo_ff"], figures["c_vhi_ff"])
    assert (small["cmin_ff"], small["cmax_ff"], small["cratio"]) == (figures["cmin_ff"], figures["cmax_ff"], figures["cratio"])
    for row in rows[1:]:
        name = amplitude_name(row["amplitude_v"])
        assert row["c_vlo_ff"] == figures[f"ceff_vlo_{name}_ff"] and row["c_vhi_ff"] == figures[f"ceff_vhi_{name}_ff"]
        assert row["cmin_ff"] == min(row["c_vlo_ff"], row["c_vhi_ff"]) and row["cmax_ff"] == max(row["c_vlo_ff"], row["c_vhi_ff"])
        assert row["cratio"] == pytest.approx(row["cmax_ff"] / row["cmin_ff"])


def test_end_file_at_the_wrong_vtune_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(MeasureError, match="not at the window's end"):
        cv(tmp_path, F_Q, LOW, 1.4)


def test_rows_off_f_q_fail(tmp_path):
    write_run(tmp_path)
    with pytest.raises(MeasureError, match="not at f_q"):
        cv(tmp_path, 100e6, LOW, HIGH)


def test_flat_end_curve_fails(tmp_path):
    """A varactor whose C does not move with bias leaves k where it is, and the fit has nothing to go on."""
    write_run(tmp_path, varactor=lambda v: 3e-12 + 0 * v)
    with pytest.raises(MeasureError, match="hardly moves"):
        cv(tmp_path, F_Q, LOW, HIGH)


@pytest.mark.parametrize("fault", ["missing", "empty", "garbled", "cut", "column", "nan", "header"])
def test_bad_files_fail(tmp_path, fault):
    write_run(tmp_path)
    path = tmp_path / END_FILES["vhi"]
    text = path.read_text()
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    elif fault == "garbled":
        path.write_text(text.replace("e-01", "e-0x", 1))
    elif fault == "cut":
        path.write_text(text.rstrip().rsplit(" ", 1)[0] + "\n")
    elif fault == "column":
        path.write_text(text.replace("v(xdut.varg)", "v(xdut.gate)"))
    elif fault == "nan":
        lines = text.split("\n")
        words = lines[5].split()
        words[4] = "nan"
        lines[5] = " " + " ".join(words)
        path.write_text("\n".join(lines))
    elif fault == "header":
        path.write_text(text.split("\n", 1)[1])
    message = {"missing": "no such file", "empty": "empty", "garbled": "not all numbers", "cut": "columns",
               "column": r"no column for v\(xdut.varg\)", "nan": "not finite", "header": "header"}[fault]
    with pytest.raises(MeasureError, match=message):
        cv(tmp_path, F_Q, LOW, HIGH)


# ---------------------------------------------------------------- the command line

def test_cli_prints_figures_from_the_environment(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_F_Q", "200000000.0")
    monkeypatch.setenv("SIGNOFF_VTUNE_LO", "0.3")
    monkeypatch.setenv("SIGNOFF_VTUNE_HI", "1.5")
    assert main(["cv"]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert list(printed) == list(cv(tmp_path, F_Q, LOW, HIGH))
    assert float(printed["c_vhi_ff"]) == pytest.approx(series(float(smooth_varactor(NOMINAL - HIGH))) * 1e15, rel=1e-4)


def test_cli_without_window_fails(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_VTUNE_HI", raising=False)
    assert main(["cv", str(tmp_path), "--vtune-lo", "0.3"]) != 0
    captured = capsys.readouterr()
    assert "no vtune_hi" in captured.err and captured.out == ""


def test_cli_fails_loudly_as_a_process(tmp_path):
    write_run(tmp_path)
    (tmp_path / END_FILES["vlo"]).write_text(HEADER + "\n")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "arlo_bank.measure", "cv", str(tmp_path), "--vtune-lo", "0.3",
                           "--vtune-hi", "1.5"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
    assert END_FILES["vlo"] in done.stderr and "no data" in done.stderr


# ---------------------------------------------------------------- the deck

def test_deck_interface():
    lines = DECK.read_text().split("\n")
    assert lines[0].startswith("* ")
    body = [line.strip() for line in lines[1:] if line.strip() and not line.lstrip().startswith("*")]
    assert "Xdut TANK VTUNE VBIAS VSS varactor" in body
    assert not [line for line in body if re.match(r"(?i)\.(param|lib|include|inc|temp|options?)\b", line)]
    text = "\n".join(body).lower()
    assert "{vdd} ac 1" in text and "{f_q} {f_q}" in text and "{var_bias_ratio*vdd}" in text
    assert all(f"wrdata {name}" in text for name in (WINDOW_FILE, "$end_file"))
    assert not re.search(r"(?m)^(print|echo|meas|\.meas)\b", text), "the deck prints no figure of its own"


# Stand-in: a lossless varactor whose C rises linearly with its gate-well voltage, so k moves with VBIAS.
STAND_IN = """* TEST stand-in: coupling C, varactor C, bias R, port parasitic
.subckt varactor TANK VTUNE VBIAS VSS
CC TANK VARG {c_couple}
CV VARG VTUNE q='c_zero*V(VARG,VTUNE) + c_slope/2*V(VARG,VTUNE)*V(VARG,VTUNE)'
RB VARG VBIAS {r_bias}
CP TANK VSS {c_port}
.ends
"""
C_ZERO, C_SLOPE = 3e-12, 1e-12


def stand_in_varactor(v):
    return C_ZERO + C_SLOPE * v


def run_deck(folder, **params):
    given = {"vdd": VDD, "f_q": F_Q, "vtune_lo": LOW, "vtune_hi": HIGH, "var_bias_ratio": BIAS_RATIO, "swing_target_v": SWING,
             "c_couple": CC, "c_port": CP, "c_zero": C_ZERO, "c_slope": C_SLOPE, "r_bias": R_BIAS} | params
    log = run_bench(folder, "cv test run", given, STAND_IN, DECK)
    assert not re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*[-+.\d]", log), "signoff would judge these lines"
    return log


@pytest.mark.parametrize("high", [HIGH, 1.47])
def test_deck_on_the_stand_in_against_hand_calculation(tmp_path, high):
    run_deck(tmp_path, vtune_hi=high)
    varactor = stand_in_varactor

    window = read_sweep(tmp_path / WINDOW_FILE, F_Q, ("vtune_dc", "vbias_dc", "swing_v"))
    assert list(window.extra["swing_v"]) == pytest.approx([SWING] * len(window.tune))
    assert list(window.tune) == pytest.approx(tune_levels(LOW, high), abs=1e-9)
    assert window.capacitance == pytest.approx([series(varactor(NOMINAL - t)) for t in window.tune], rel=0.01)
    for t, row_c in zip(window.tune, window.capacitance):
        assert row_c == pytest.approx(cell_row(t, NOMINAL, varactor)[4].imag / -W, rel=1e-5)

    figures = cv(tmp_path, F_Q, LOW, high)
    assert figures["c_vlo_ff"] == pytest.approx(series(varactor(NOMINAL - LOW)) * 1e15, rel=0.01)
    assert figures["c_vhi_ff"] == pytest.approx(series(varactor(NOMINAL - high)) * 1e15, rel=0.01)
    assert figures["cratio"] == pytest.approx(figures["c_vlo_ff"] / figures["c_vhi_ff"], rel=1e-9)
    assert figures["cc_vlo_ff"] == pytest.approx(CC * 1e15, rel=0.01)
    assert figures["cc_vhi_ff"] == pytest.approx(CC * 1e15, rel=0.01)
    assert figures["ceff_vlo_a0p1_ff"] == pytest.approx(figures["c_vlo_ff"], rel=1e-3)

    result = measure(tmp_path, LOW, high, F_Q)
    for end, level in (("vlo", LOW), ("vhi", high)):
        ends = read_sweep(tmp_path / END_FILES[end], F_Q)
        assert len(ends.bias) == 201 and ends.bias.min() == pytest.approx(NOMINAL - 2.0)
        assert ends.bias.max() == pytest.approx(NOMINAL + 2.0)
        assert result.curves[end].cp == pytest.approx(CP, rel=0.01)
        assert result.curves[end].capacitance == pytest.approx(varactor(result.curves[end].voltage), rel=1e-3)


def test_figures_at_the_target_swing(tmp_path):
    write_run(tmp_path)
    figures, result = cv(tmp_path, F_Q, LOW, HIGH), measure(tmp_path, LOW, HIGH, F_Q)
    for end in ("vlo", "vhi"):
        expected = effective_capacitance(result.curves[end], result.bias[end], SWING / 2)
        assert figures[f"ceff_{end}_swing_ff"] == pytest.approx(expected * 1e15, rel=1e-12)
    # the low end of VTUNE is the high gate-well bias, so the large C
    assert figures["ceff_vlo_swing_ff"] > figures["ceff_vhi_swing_ff"]
    assert figures["crange_swing_ff"] == pytest.approx(figures["ceff_vlo_swing_ff"] - figures["ceff_vhi_swing_ff"])


@pytest.mark.parametrize("header, tail, words", [(HEADER, (), "no column for swing_v"), (WINDOW_HEADER, (0.0,), "target swing of 0")])
def test_window_without_a_target_swing_fails(tmp_path, header, tail, words):
    write_run(tmp_path)
    write_sweep(tmp_path / WINDOW_FILE, [cell_row(t, NOMINAL, smooth_varactor) for t in tune_levels()], header, tail)
    with pytest.raises(MeasureError, match=words):
        cv(tmp_path, F_Q, LOW, HIGH)
