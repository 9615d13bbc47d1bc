"""Spreads and their ratio."""

import math

import pytest

from arlo_bank.measure.mismatch import spread, spread_ratio, within_factor
from arlo_bank.measure.q import MeasureError


def test_spread_by_hand():
    # mean 5, squares 9 + 1 + 1 + 9 over 3
    assert spread([2, 4, 6, 8]) == pytest.approx(math.sqrt(20 / 3))


def test_ratio_in_both_orders():
    narrow, wide = [1.0, 2.0, 3.0], [2.0, 4.0, 6.0]
    assert spread_ratio(narrow, wide) == pytest.approx(2.0)
    assert spread_ratio(wide, narrow) == pytest.approx(0.5)


@pytest.mark.parametrize("ratio, inside", [(1.29, True), (1.31, False), (1 / 1.29, True), (1 / 1.31, False),
                                           (2.0, False), (0.5, False), (math.sqrt(10), False), (1.0, True)])
def test_factor_bounds(ratio, inside):
    assert within_factor(ratio, 1.3) is inside


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, "2"], [1.0, None], [True, 2.0]])
def test_garbled_samples_fail(values):
    with pytest.raises(MeasureError):
        spread(values)


def test_no_spread_in_the_reference_fails():
    with pytest.raises(MeasureError, match="do not spread"):
        spread_ratio([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])


@pytest.mark.parametrize("ratio, factor", [(0.0, 1.3), (-1.0, 1.3), (float("nan"), 1.3), (1.0, 0.9)])
def test_bad_ratio_or_factor_fails(ratio, factor):
    with pytest.raises(MeasureError):
        within_factor(ratio, factor)
