"""Capacitance of the varactor cell, small-signal and cycle-averaged, from the cv bench's AC data."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .fourier import fundamental
from .q import MeasureError, mixed_columns, read_wrdata

WINDOW_FILE = "cv_window.dat"
END_FILES = {"vlo": "cv_end_lo.dat", "vhi": "cv_end_hi.dat"}
REAL_COLUMNS = ("vtune_dc", "vbias_dc")
SWING_COLUMN = "swing_v"  # the window file's own: the target differential swing, V peak
COMPLEX_COLUMNS = ("v(tank)", "i(vtank)", "v(xdut.varg)")
AMPLITUDES = tuple(round(0.1 * step, 1) for step in range(1, 16))  # V, peak of the sine on TANK

# A row within this of a window end is at that end; wrdata keeps nine digits.
VOLT_TOLERANCE = 1e-6
F_TOLERANCE = 1e-6
CYCLE_SAMPLES = 2048
# The port must follow Cp + Cc (1 - k) this closely, as a share of its C range, or the fit means nothing.
FIT_TOLERANCE = 0.01


@dataclass(frozen=True)
class Sweep:
    """One bench file: a row per DC point, all at one frequency."""

    path: Path
    frequency: float  # Hz
    tune: np.ndarray  # V, DC on VTUNE
    bias: np.ndarray  # V, DC on VBIAS
    admittance: np.ndarray  # S, Y = I / V at TANK, I the current into the cell
    ratio: np.ndarray  # k = v(varg) / v(tank)
    extra: dict = None  # further real columns by name

    @property
    def capacitance(self):
        """Farad, C = Im(Y) / w."""
        return self.admittance.imag / (2 * math.pi * self.frequency)

    @property
    def quality(self):
        """Q = Im(Y) / Re(Y)."""
        return self.admittance.imag / self.admittance.real


@dataclass(frozen=True)
class VaractorCurve:
    """The varactor's small-signal C against its gate-well voltage, and the coupling around it."""

    voltage: np.ndarray  # V, VARG - VTUNE, rising
    capacitance: np.ndarray  # F
    cc: float  # F, the coupling MIM
    cp: float  # F, the port's own parasitic to ground


@dataclass(frozen=True)
class Result:
    small_signal: dict  # figure name: value
    curves: dict  # "vlo", "vhi": VaractorCurve
    bias: dict  # "vlo", "vhi": the gate-well voltage at rest, V
    effective: dict  # "vlo", "vhi": C_eff in F, one per AMPLITUDES
    swing: float  # V, the target differential swing
    at_swing: dict  # "vlo", "vhi": C_eff in F at half the target swing on TANK


def _columns(path, names, real=REAL_COLUMNS):
    return mixed_columns(path, names, real, COMPLEX_COLUMNS)


def read_sweep(path, f_q=None, real=REAL_COLUMNS):
    """One of the cv bench's wrdata files, checked: one frequency (f_q where given), finite, driven."""
    path = Path(path)
    names, rows = read_wrdata(path)
    columns = _columns(path, names, real)
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    frequency = data[0, 0]
    if np.any(np.abs(data[:, 0] - frequency) > F_TOLERANCE * abs(frequency)):
        raise MeasureError(f"{path}: rows at more than one frequency")
    if not frequency > 0:
        raise MeasureError(f"{path}: frequency {frequency:g} Hz")
    if f_q is not None and abs(frequency - f_q) > F_TOLERANCE * abs(f_q):
        raise MeasureError(f"{path}: the rows are at {frequency:g} Hz, not at f_q = {f_q:g} Hz")

    def phasor(name):
        real, imaginary = columns[name]
        return data[:, real] + 1j * data[:, imaginary]

    tank = phasor("v(tank)")
    if np.any(tank == 0):
        raise MeasureError(f"{path}: no voltage on TANK in a row")
    # ngspice's branch current flows into the source's + node, so out of the cell
    admittance = -phasor("i(vtank)") / tank
    ratio = phasor("v(xdut.varg)") / tank
    extra = {name: data[:, columns[name]] for name in real if name not in REAL_COLUMNS}
    return Sweep(path, frequency, data[:, columns["vtune_dc"]], data[:, columns["vbias_dc"]], admittance, ratio, extra)


def _single_level(sweep, levels, name):
    if np.ptp(levels) > VOLT_TOLERANCE:
        raise MeasureError(f"{sweep.path}: {name} runs from {levels.min():g} to {levels.max():g} V where it is held")
    return float(levels[0])


def window_figures(sweep, vtune_lo, vtune_hi):
    """Small-signal figures over the rows inside [vtune_lo, vtune_hi]; each end must have its row."""
    if not vtune_lo < vtune_hi:
        raise MeasureError(f"the window {vtune_lo:g} to {vtune_hi:g} V is empty")
    ends = {}
    for name, level in (("vtune_lo", vtune_lo), ("vtune_hi", vtune_hi)):
        at = np.flatnonzero(np.abs(sweep.tune - level) <= VOLT_TOLERANCE)
        if len(at) != 1:
            raise MeasureError(f"{sweep.path}: {len(at)} rows at {name} = {level:g} V, where one is needed "
                               f"(the rows span {sweep.tune.min():g} to {sweep.tune.max():g} V)")
        ends[name] = at[0]
    inside = (sweep.tune >= vtune_lo - VOLT_TOLERANCE) & (sweep.tune <= vtune_hi + VOLT_TOLERANCE)

    capacitance, admittance = sweep.capacitance, sweep.admittance
    if np.any(admittance[inside].imag <= 0):
        raise MeasureError(f"{sweep.path}: Im(Y) <= 0 inside the window; the cell is not capacitive there")
    if np.any(admittance[inside].real <= 0):
        raise MeasureError(f"{sweep.path}: Re(Y) <= 0 inside the window; a passive cell has loss, so Q is undefined")
    cmin, cmax = capacitance[inside].min(), capacitance[inside].max()
    return {
        "cmin_ff": cmin * 1e15,
        "cmax_ff": cmax * 1e15,
        "cratio": cmax / cmin,
        "c_vlo_ff": capacitance[ends["vtune_lo"]] * 1e15,
        "c_vhi_ff": capacitance[ends["vtune_hi"]] * 1e15,
        "q_min": sweep.quality[inside].min(),
        "q_vlo": sweep.quality[ends["vtune_lo"]],
        "q_vhi": sweep.quality[ends["vtune_hi"]],
    }


def coupling(sweep):
    """Cc and Cp from a straight-line fit of the port's C = Cp + Cc (1 - k) against Re(k)."""
    x, capacitance = sweep.ratio.real, sweep.capacitance
    if len(x) < 3 or np.ptp(x) < 1e-6:
        raise MeasureError(f"{sweep.path}: k hardly moves with VBIAS, so Cc and Cp cannot be told apart")
    slope, intercept = np.polyfit(x, capacitance, 1)
    cc, cp = -slope, intercept + slope
    if not cc > 0:
        raise MeasureError(f"{sweep.path}: the fit gives Cc = {cc * 1e15:.4g} fF; the port does not couple to VARG")
    misfit = np.max(np.abs(capacitance - (cp + cc * (1 - x))))
    if misfit > FIT_TOLERANCE * np.ptp(capacitance):
        raise MeasureError(f"{sweep.path}: the port's C departs from Cp + Cc (1 - k) by {misfit * 1e15:.3g} fF, "
                           f"more than {FIT_TOLERANCE:.0%} of its range")
    return float(cc), float(cp)


def varactor_curve(sweep):
    """C_v = Cc Re((1 - k) / k) against v = VBIAS - VTUNE, the varactor's gate-well voltage."""
    cc, cp = coupling(sweep)
    voltage = sweep.bias - sweep.tune
    capacitance = cc * ((1 - sweep.ratio) / sweep.ratio).real
    order = np.argsort(voltage, kind="stable")
    voltage, capacitance = voltage[order], capacitance[order]
    if np.any(np.diff(voltage) <= VOLT_TOLERANCE):
        raise MeasureError(f"{sweep.path}: two rows at one gate-well voltage")
    if np.any(capacitance <= 0):
        raise MeasureError(f"{sweep.path}: C_v <= 0 at {voltage[capacitance <= 0][0]:g} V")
    return VaractorCurve(voltage, capacitance, cc, cp)


def _charge(curve, cumulative, voltage):
    """Q_v, the integral of the piecewise-linear C_v from the curve's first point."""
    grid, capacitance = curve.voltage, curve.capacitance
    index = np.clip(np.searchsorted(grid, voltage, side="right") - 1, 0, len(grid) - 2)
    step = voltage - grid[index]
    slope = (capacitance[index + 1] - capacitance[index]) / (grid[index + 1] - grid[index])
    return cumulative[index] + capacitance[index] * step + slope * step**2 / 2


def effective_capacitance(curve, bias, amplitude, samples=CYCLE_SAMPLES):
    """Quasi-static C_eff (F) of the cell for a sine of the given amplitude (V) on TANK.

    The gate follows from charge balance at VARG, Cc (v_t - x) = Q_v(x) + K, with K such that the
    gate's mean over the cycle stays at its rest value (bias, the gate-well voltage at rest), since
    the bias resistor carries no DC current. The port's charge is q = Cp v_t + Cc (v_t - x), and
    C_eff is the fundamental of q in phase with v_t, over the amplitude.
    """
    grid, capacitance, cc = curve.voltage, curve.capacitance, curve.cc
    if not amplitude > 0:
        raise MeasureError(f"amplitude {amplitude:g} V")
    if not grid[0] <= bias <= grid[-1]:
        raise MeasureError(f"the rest point {bias:g} V is outside the swept {grid[0]:g} to {grid[-1]:g} V")
    cumulative = np.concatenate(([0.0], np.cumsum((capacitance[1:] + capacitance[:-1]) / 2 * np.diff(grid))))
    rest_charge = _charge(curve, cumulative, bias)

    # balance g(y) = Cc u - K, y the gate's and u the tank's excursion
    offsets = grid - bias
    balance = cc * offsets + cumulative - rest_charge
    phase = 2 * math.pi * np.arange(samples + 1) / samples
    tank = amplitude * np.cos(phase)

    def gate(constant):
        target = cc * tank - constant
        excursion = np.interp(target, balance, offsets)
        for _ in range(3):
            residual = cc * excursion + _charge(curve, cumulative, bias + excursion) - rest_charge - target
            excursion = np.clip(excursion - residual / (cc + np.interp(bias + excursion, grid, capacitance)),
                                offsets[0], offsets[-1])
        return excursion

    def mean(constant):
        return gate(constant)[:-1].mean()
    # K between the gate's top at the curve's top and its bottom at the curve's bottom
    low, high = cc * amplitude - balance[-1], -cc * amplitude - balance[0]
    if low > high or mean(low) < 0 or mean(high) > 0:
        raise MeasureError(f"a swing of {amplitude:g} V needs C_v beyond the swept {grid[0]:g} to {grid[-1]:g} V "
                           f"of gate-well voltage (rest point {bias:g} V)")

    # Newton on K, kept inside the bracket by bisection; the mean falls as K rises
    constant = min(max(0.0, low), high)
    for _ in range(200):
        excursion = gate(constant)
        error = excursion[:-1].mean()
        if abs(error) <= 1e-13 * amplitude:
            break
        if error > 0:
            low = constant
        else:
            high = constant
        slope = np.mean(1 / (cc + np.interp(bias + excursion[:-1], grid, capacitance)))
        constant = constant + error / slope
        if not low < constant < high:
            constant = (low + high) / 2
            if constant in (low, high):
                break
    if abs(excursion[:-1].mean()) > 1e-9 * amplitude:
        raise MeasureError(f"a swing of {amplitude:g} V: the gate's mean does not settle at its rest value")

    charge = curve.cp * tank + cc * (tank - excursion)
    return fundamental(phase / (2 * math.pi), charge, 1.0).phasor.real / amplitude


def measure(folder, vtune_lo, vtune_hi, f_q=None):
    """Every figure of a cv run folder, with the curves that the cycle-averaged ones come from."""
    folder = Path(folder)
    window = read_sweep(folder / WINDOW_FILE, f_q, REAL_COLUMNS + (SWING_COLUMN,))
    small_signal = window_figures(window, vtune_lo, vtune_hi)
    nominal = _single_level(window, window.bias, "VBIAS")
    swing = _single_level(window, window.extra[SWING_COLUMN], "the target swing")
    if not swing > 0:
        raise MeasureError(f"{window.path}: a target swing of {swing:g} V")

    curves, bias, effective, at_swing = {}, {}, {}, {}
    for end, level in (("vlo", vtune_lo), ("vhi", vtune_hi)):
        sweep = read_sweep(folder / END_FILES[end], f_q)
        if abs(sweep.frequency - window.frequency) > F_TOLERANCE * window.frequency:
            raise MeasureError(f"{sweep.path}: at {sweep.frequency:g} Hz, the window at {window.frequency:g} Hz")
        tune = _single_level(sweep, sweep.tune, "VTUNE")
        if abs(tune - level) > VOLT_TOLERANCE:
            raise MeasureError(f"{sweep.path}: at VTUNE = {tune:g} V, not at the window's end {level:g} V")
        curves[end] = varactor_curve(sweep)
        bias[end] = nominal - tune
        effective[end] = tuple(effective_capacitance(curves[end], bias[end], amplitude) for amplitude in AMPLITUDES)
        at_swing[end] = effective_capacitance(curves[end], bias[end], swing / 2)
    return Result(small_signal, curves, bias, effective, swing, at_swing)


def amplitude_name(amplitude):
    """0.5 V is a0p5."""
    return "a" + f"{amplitude:.1f}".replace(".", "p")


def cv(folder, f_q=None, vtune_lo=None, vtune_hi=None):
    """The cv figures of a run folder: small-signal over the window, Cc at each end, C_eff per swing."""
    if vtune_lo is None or vtune_hi is None:
        raise MeasureError("the window's ends are needed (vtune_lo and vtune_hi)")
    result = measure(folder, vtune_lo, vtune_hi, f_q)
    figures = dict(result.small_signal)
    # Cp stays out: on a schematic it is a fit's zero, which reads as a figure without its prefix
    for end, curve in result.curves.items():
        figures[f"cc_{end}_ff"] = curve.cc * 1e15
    # each end at half the target differential swing, the amplitude on one tank node
    low, high = result.at_swing["vlo"], result.at_swing["vhi"]
    figures["ceff_vlo_swing_ff"], figures["ceff_vhi_swing_ff"] = low * 1e15, high * 1e15
    figures["crange_swing_ff"] = abs(low - high) * 1e15
    for index, amplitude in enumerate(AMPLITUDES):
        low, high = result.effective["vlo"][index], result.effective["vhi"][index]
        figures[f"ceff_vlo_{amplitude_name(amplitude)}_ff"] = low * 1e15
        figures[f"ceff_vhi_{amplitude_name(amplitude)}_ff"] = high * 1e15
        figures[f"cratio_{amplitude_name(amplitude)}"] = max(low, high) / min(low, high)
    return figures


TABLE_COLUMNS = ("amplitude_v", "c_vlo_ff", "c_vhi_ff", "cmin_ff", "cmax_ff", "cratio")


def sizing_rows(folder, vtune_lo, vtune_hi, f_q=None):
    """Rows of the varactor's C-V table: amplitude 0 is small-signal, with cmin and cmax over the whole
    window; each swing after it is cycle-averaged at the window's two ends."""
    result = measure(folder, vtune_lo, vtune_hi, f_q)
    small = result.small_signal
    rows = [dict(zip(TABLE_COLUMNS, (0.0, small["c_vlo_ff"], small["c_vhi_ff"], small["cmin_ff"], small["cmax_ff"],
                                     small["cratio"])))]
    for index, amplitude in enumerate(AMPLITUDES):
        low, high = result.effective["vlo"][index] * 1e15, result.effective["vhi"][index] * 1e15
        rows.append(dict(zip(TABLE_COLUMNS, (amplitude, low, high, min(low, high), max(low, high), max(low, high) / min(low, high)))))
    return rows
