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


def test_main_prints_every_figure_from_synthetic_points(monkeypatch, capsys):
    from lobar import sweep
    from lobar.runner import Result

    def fake_simulate(point, name, env, step=None):
        return (point, step)

    def fake_evaluate(run):
        point, step = run
        vtune = point.vtunep - point.vtunen
        freq = 80.0 - 0.6 * point.band + vtune + (0.001 if step else 0.0)
        return Result(freq, 0.4, 0.1, 0.0, 1.4, 0.25, 0.15, 0.5, 0.1, True, freq_read_ghz=freq - 0.3,
                      emitter_2f0_mv=20.0 + point.band)

    monkeypatch.setattr(sweep, "simulate", fake_simulate)
    monkeypatch.setattr(sweep, "evaluate", fake_evaluate)
    monkeypatch.setattr(sweep, "environment", lambda: {"SIGNOFF_VDD": "1.8"})
    assert sweep.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["bands_oscillating"]) == 8
    assert float(printed["emitter_2f0_mv"]) == pytest.approx(27.0)
    assert float(printed["step_error_pct"]) == pytest.approx(100 * 0.001 / 77.601, abs=1e-4)
    assert float(printed["overlap_ghz"]) == pytest.approx(1.2, abs=1e-6)
