"""arlo_bank.sizing.paper against the figures that the paper prints."""

import math

import pytest

from arlo_bank.sizing.paper import (BANDS, C_MINBAND, band_min_for_overlap, band_ratio, capacitance_ratio,
                                    overlap_capacitance, required_phase_noise, switch_ron_max, total_ratio,
                                    tuning_window)


# printed figures

def test_window_rounds_to_165_and_230_mhz():
    low, high = tuning_window()
    assert (round(low / 1e6), round(high / 1e6)) == (165, 230)


def test_capacitance_ratio():
    assert round(capacitance_ratio(165e6, 230e6), 3) == 1.943
    assert capacitance_ratio(*tuning_window()) > 1.9


def test_phase_noise_is_minus_96():
    assert round(required_phase_noise()) == -96


def test_switch():
    ron = switch_ron_max()
    assert ron == pytest.approx(23.07, abs=0.005)
    assert round(1 / (2 * math.pi * 200e6 * ron * 1.5e-12)) == 23
    assert round(band_ratio(), 2) == 4.05


# equations (2) and (3)

def test_hand_examples():
    # (1 * 2 + 2 * 1 * 4) / (1 + 2 * 1) = 10 / 3
    assert total_ratio(1.0, 2.0, 2, 1.0, 4.0) == pytest.approx(10 / 3)
    # 3 * (2 - 1) / (4 * 1.25 - 1) = 0.75
    assert band_min_for_overlap(3.0, 2.0, 4.0, 0.25) == pytest.approx(0.75)
    # 0.25 * 4 * 2 = 2
    assert overlap_capacitance(2.0, 4.0, 0.25) == pytest.approx(2.0)


def test_overlap_below_one_band_step():
    assert overlap_capacitance(2.0, 4.0, 0.7499) < 2.0 * (4.0 - 1)


@pytest.mark.parametrize("alpha", [0.0, -1e-9, 0.75, 0.75 + 1e-9])
def test_alpha_outside_its_range(alpha):
    with pytest.raises(ValueError, match="alpha"):
        band_min_for_overlap(3.0, 2.0, 4.0, alpha)
    with pytest.raises(ValueError, match="alpha"):
        overlap_capacitance(2.0, 4.0, alpha)


@pytest.mark.parametrize("garbled", ["1.5p", -1.0, float("nan"), None, True])
def test_garbled_input(garbled):
    with pytest.raises(ValueError):
        total_ratio(garbled, 2.0, 2, 1.0, 4.0)
    with pytest.raises(ValueError):
        band_min_for_overlap(3.0, 2.0, garbled, 0.25)
    with pytest.raises(ValueError):
        overlap_capacitance(garbled, 4.0, 0.25)


def test_paper_design_is_consistent():
    # varactor of ratio 1.7 sized by (3) at alpha 0.1: Cmin (1.7 - 1) = 370 fF (4.054 * 1.1 - 1) = 1.280 pF
    ratioband = band_ratio()
    c_min = C_MINBAND * (ratioband * 1.1 - 1) / (1.7 - 1)
    assert c_min == pytest.approx(1.829e-12, abs=1e-15)
    assert band_min_for_overlap(c_min, 1.7, ratioband, 0.1) == pytest.approx(C_MINBAND)

    # (1.829 * 1.7 + 10 * 1.5) / (1.829 + 10 * 0.37) = 3.28, above 1.943 before any fixed parasitic
    assert total_ratio(c_min, 1.7, BANDS, C_MINBAND, ratioband) == pytest.approx(3.28, abs=0.005)
