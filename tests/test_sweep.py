import pytest

from lobar.measure import MeasureError
from lobar.sweep import swing_spread_pct


def test_spread_in_either_order():
    assert swing_spread_pct({0: [0.2, 0.25], 7: [0.3]}) == pytest.approx(50.0)
    assert swing_spread_pct({0: [0.3], 7: [0.25, 0.2]}) == pytest.approx(50.0)


def test_equal_swings_have_no_spread():
    assert swing_spread_pct({band: [0.25, 0.25] for band in range(8)}) == pytest.approx(0.0)


def test_missing_or_zero_swing_fails():
    with pytest.raises(MeasureError):
        swing_spread_pct({})
    with pytest.raises(MeasureError):
        swing_spread_pct({0: [0.0, 0.2]})


def test_step_error_in_both_orders():
    from lobar.sweep import step_error_pct
    assert step_error_pct(76.4, 76.3) == pytest.approx(100 * 0.1 / 76.3)
    assert step_error_pct(76.3, 76.4) == pytest.approx(100 * 0.1 / 76.4)
    with pytest.raises(MeasureError):
        step_error_pct(float("nan"), 76.4)
