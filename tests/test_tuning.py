import pytest

from lobar import tuning
from lobar.measure import MeasureError


def band(low, high):
    return [(0.0, high), (0.9, 0.5 * (low + high)), (1.8, low)]


def test_coverage_picks_the_best_band_in_either_order():
    wide = band(75.6, 77.5)
    narrow = band(76.2, 77.1)
    for bands in ({0: wide, 1: narrow}, {0: narrow, 1: wide}):
        margin, best = tuning.coverage_margin(bands, 76.0, 77.0)
        assert margin == pytest.approx(0.4)
        assert bands[best] is wide


def test_coverage_is_negative_when_no_band_covers():
    margin, _ = tuning.coverage_margin({0: band(76.3, 77.6), 1: band(75.2, 76.8)}, 76.0, 77.0)
    assert margin == pytest.approx(-0.2)


def test_least_overlap_in_either_order():
    bands = {0: band(80.0, 82.0), 1: band(78.9, 80.7), 2: band(77.0, 79.2)}
    assert tuning.least_overlap(bands) == pytest.approx(0.3)
    bands = {0: band(80.0, 82.0), 1: band(79.1, 80.9), 2: band(77.0, 79.7)}
    assert tuning.least_overlap(bands) == pytest.approx(0.6)


def test_gap_gives_negative_overlap():
    assert tuning.least_overlap({0: band(80.0, 82.0), 1: band(78.0, 79.5)}) == pytest.approx(-0.5)


def test_pushing_takes_the_steepest_step_in_either_order():
    supplies = [1.71, 1.755, 1.80, 1.845, 1.89]
    freqs = [76.50, 76.53, 76.55, 76.56, 76.57]
    assert tuning.pushing(supplies, freqs) == pytest.approx(0.03 / 0.045)
    assert tuning.pushing(supplies[::-1], freqs[::-1]) == pytest.approx(0.03 / 0.045)
    falling = [76.57, 76.56, 76.55, 76.53, 76.50]
    assert tuning.pushing(supplies, falling) == pytest.approx(0.03 / 0.045)


def test_pushing_needs_points():
    with pytest.raises(MeasureError):
        tuning.pushing([1.8], [76.5])
    with pytest.raises(MeasureError):
        tuning.pushing([1.8, 1.8], [76.5, 76.6])


def test_band_needs_points():
    with pytest.raises(MeasureError):
        tuning.band_range([(0.0, 76.5)])


def test_nearest_band_and_secant():
    assert tuning.nearest_band({0: 80.0, 1: 77.3, 2: 75.8}, 76.5) == 2
    assert tuning.nearest_band({0: 80.0, 1: 76.8, 2: 75.8}, 76.5) == 1
    assert tuning.secant_step(0.0, 77.0, 1.8, 76.0, 76.5, 0.0, 1.8) == pytest.approx(0.9)
    assert tuning.secant_step(0.0, 77.0, 1.8, 76.8, 76.5, 0.0, 1.8) == 1.8
