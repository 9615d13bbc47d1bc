"""Spread of a figure over mismatch samples."""

import math

from .q import MeasureError

SAMPLES_MIN = 2


def spread(values) -> float:
    """Sample standard deviation of the values."""
    values = list(values)
    if len(values) < SAMPLES_MIN:
        raise MeasureError(f"{len(values)} samples, where a spread needs at least {SAMPLES_MIN}")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in values):
        raise MeasureError("a sample that is not a finite number")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def spread_ratio(reference, other) -> float:
    """Spread of other over spread of reference."""
    first, second = spread(reference), spread(other)
    if first == 0:
        raise MeasureError("the reference samples do not spread, so no ratio")
    return second / first


def within_factor(ratio: float, factor: float) -> bool:
    """True where the ratio lies between 1 / factor and factor, bounds included."""
    if not factor >= 1 or not ratio > 0:
        raise MeasureError(f"a ratio of {ratio} against a factor of {factor}")
    return 1 / factor <= ratio <= factor
