"""Tuning range, phase noise and band-switch figures of the band-switched FM oscillator paper."""

from __future__ import annotations

import math

from ..primitives import SizeError

# paper inputs
FM_BAND = (87.5e6, 108e6)  # Hz
LO_MULTIPLE = 2
SPREAD = 0.06
JITTER = 16.0  # Hz rms, for 60 dB SNR
OFFSET = 10e3  # Hz
NOISE_BANDWIDTH = 5e3  # Hz
SWITCH_Q = 23.0
SWITCH_FREQUENCY = 200e6  # Hz
C_BANDMAX = 1.5e-12  # F, the switched capacitor
C_MINBAND = 370e-15  # F, one band switch off
BANDS = 10


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or math.isinf(value):
        raise SizeError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _above_one(name: str, value) -> float:
    if not _positive(name, value) > 1:
        raise SizeError(f"{name} must be above 1, not {value!r}")
    return float(value)


def tuning_window(band_low: float = FM_BAND[0], band_high: float = FM_BAND[1], spread: float = SPREAD,
                  multiple: int = LO_MULTIPLE) -> tuple:
    """(fmin, fmax) that still covers the band when the LO lands anywhere within spread of its nominal."""
    band_low, band_high, spread = _positive("band_low", band_low), _positive("band_high", band_high), _positive("spread", spread)
    if spread >= 1:
        raise SizeError(f"spread must be below 1, not {spread!r}")
    # A fast part (1 + spread) must still reach the lowest channel and a slow part (1 - spread) the highest.
    # This is the only reading that rounds to the paper's 165 and 230 MHz.
    return multiple * band_low / (1 + spread), multiple * band_high / (1 - spread)


def capacitance_ratio(f_low: float, f_high: float) -> float:
    return (_positive("f_high", f_high) / _positive("f_low", f_low)) ** 2


def required_phase_noise(jitter: float = JITTER, offset: float = OFFSET, bandwidth: float = NOISE_BANDWIDTH) -> float:
    """L(offset) in dBc/Hz that leaves jitter Hz rms of frequency noise in bandwidth."""
    # both sidebands: jitter^2 = 2 L offset^2 bandwidth, so the 2 of the garbled (1) is in the denominator
    jitter, offset, bandwidth = _positive("jitter", jitter), _positive("offset", offset), _positive("bandwidth", bandwidth)
    return 10 * math.log10(jitter ** 2 / (2 * offset ** 2 * bandwidth))


def switch_ron_max(q: float = SWITCH_Q, frequency: float = SWITCH_FREQUENCY, c_on: float = C_BANDMAX) -> float:
    """Largest on-resistance of a switch in series with c_on that keeps Q = 1 / (w R C) at q."""
    q, frequency, c_on = _positive("q", q), _positive("frequency", frequency), _positive("c_on", c_on)
    return 1 / (2 * math.pi * frequency * q * c_on)


def band_ratio(c_bandmax: float = C_BANDMAX, c_minband: float = C_MINBAND) -> float:
    return _positive("c_bandmax", c_bandmax) / _positive("c_minband", c_minband)


def total_ratio(c_min: float, c_ratio: float, n: int, c_minband: float, c_ratioband: float) -> float:
    """Equation (2): Cmax_tot / Cmin_tot of the varactor and n band switches, so (fmax / fmin)^2."""
    c_min, c_ratio, c_minband = _positive("c_min", c_min), _above_one("c_ratio", c_ratio), _positive("c_minband", c_minband)
    c_ratioband = _above_one("c_ratioband", c_ratioband)
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise SizeError(f"n must be a whole number of band switches, not {n!r}")
    return (c_min * c_ratio + n * c_minband * c_ratioband) / (c_min + n * c_minband)


def _alpha(alpha, c_ratioband: float) -> float:
    c_ratioband = _above_one("c_ratioband", c_ratioband)
    high = 1 - 1 / c_ratioband
    if not _positive("alpha", alpha) < high:
        raise SizeError(f"alpha must lie between 0 and 1 - 1/c_ratioband = {high:.4g}, not {alpha!r}")
    return float(alpha)


def band_min_for_overlap(c_min: float, c_ratio: float, c_ratioband: float, alpha: float) -> float:
    """Equation (3) solved for Cminband, whose bands then overlap by alpha * Cratioband * Cminband."""
    # Cmin (Cratio - 1) = Cminband (Cratioband (1 + alpha) - 1), where a minus would give a negative overlap
    alpha = _alpha(alpha, c_ratioband)
    c_min, c_ratio = _positive("c_min", c_min), _above_one("c_ratio", c_ratio)
    return c_min * (c_ratio - 1) / (c_ratioband * (1 + alpha) - 1)


def overlap_capacitance(c_minband: float, c_ratioband: float, alpha: float) -> float:
    """Overlap of adjacent bands, between 0 and one band step Cminband (Cratioband - 1)."""
    alpha = _alpha(alpha, c_ratioband)
    return alpha * c_ratioband * _positive("c_minband", c_minband)
