"""The fundamental of a sampled waveform."""

import math
from dataclasses import dataclass

import numpy as np

from .q import MeasureError


@dataclass(frozen=True)
class Fundamental:
    amplitude: float
    phase: float  # rad, of a cosine: amplitude cos(2 pi f t + phase)

    @property
    def phasor(self):
        return self.amplitude * complex(math.cos(self.phase), math.sin(self.phase))


def fundamental(time, values, frequency):
    """The component at frequency over the last whole number of periods of the record.

    The samples may be unevenly spaced, as a transient writes them. The window's start is
    interpolated between samples and the integral is taken by the trapezoid rule.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError(f"a waveform needs matching time and value arrays of two samples or more, not {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("the waveform's time does not rise at every sample")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency:g} Hz")

    period = 1.0 / frequency
    periods = math.floor((time[-1] - time[0]) / period + 1e-9)
    if periods < 1:
        raise MeasureError(f"the record spans {(time[-1] - time[0]) / period:.3g} periods at {frequency:g} Hz, less than one")

    # last whole periods, the start interpolated
    start = max(time[-1] - periods * period, time[0])
    inside = time > start
    t = np.concatenate(([start], time[inside]))
    x = np.concatenate(([np.interp(start, time, values)], values[inside]))

    product = x * np.exp(-2j * math.pi * frequency * t)
    integral = np.sum((product[1:] + product[:-1]) / 2 * np.diff(t))
    phasor = 2 * integral / (periods * period)
    return Fundamental(float(abs(phasor)), float(np.angle(phasor)))
