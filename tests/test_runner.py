import numpy as np
import pytest

from lobar import runner
from lobar.measure import MeasureError

FREQ = 77e9


def table(amplitude, stop=runner.STOP_S, step=0.5e-12, core_swing=0.2, buffer_swing=0.1):
    time = np.arange(0.0, stop + step / 2, step)
    wave = np.sin(2 * np.pi * FREQ * time)
    half = 0.5 * amplitude(time) * wave
    flat = np.ones_like(time)
    return {
        "time": time,
        "v(outp)": 1.6 + half + buffer_swing * wave, "v(outn)": 1.6 - half - buffer_swing * wave,
        "v(xdut.colp)": 1.75 + core_swing * wave, "v(xdut.coln)": 1.75 - core_swing * wave,
        "v(xdut.emitp)": 0.5 * flat, "v(xdut.emitn)": 0.5 * flat,
        "v(xdut.xbuffer.dp)": 0.6 * flat, "v(xdut.xbuffer.dn)": 0.6 * flat,
        "v(xdut.basep)": 1.45 + 0.3 * wave, "v(xdut.basen)": 1.45 - 0.3 * wave,
        "v(xdut.rep)": 0.35 * flat,
    }


def test_steady_sine_oscillates():
    result = runner.evaluate(table(lambda time: 0.8 * np.ones_like(time)))
    assert result.oscillating
    assert result.freq_ghz == pytest.approx(77.0, rel=1e-4)
    assert result.amplitude_v == pytest.approx(0.8 + 0.2, rel=5e-3)
    assert result.base_swing_v == pytest.approx(0.3, rel=1e-3)
    assert result.ve_v == pytest.approx(0.35)


def test_growing_or_small_sine_does_not_oscillate():
    growing = runner.evaluate(table(lambda time: 0.05 * np.exp(time / 0.4e-9)))
    assert not growing.oscillating
    small = runner.evaluate(table(lambda time: 0.02 * np.ones_like(time), buffer_swing=0.0))
    assert not small.oscillating


def test_peak_vce_takes_the_larger_pair_in_either_order():
    # core: 1.75 + 0.4 - 0.5 = 1.65 V; buffer outputs: 1.6 + 0.3 - 0.6 = 1.3 V
    core_first = runner.swings(table(lambda time: 0.0 * time, core_swing=0.4, buffer_swing=0.3), 0.0, 1e-9)
    assert core_first["vce_peak_v"] == pytest.approx(1.65, abs=1e-3)
    # core: 1.75 + 0.1 - 0.5 = 1.35 V; buffer outputs: 1.6 + 0.8 - 0.6 = 1.8 V
    buffer_first = runner.swings(table(lambda time: 0.0 * time, core_swing=0.1, buffer_swing=0.8), 0.0, 1e-9)
    assert buffer_first["vce_peak_v"] == pytest.approx(1.8, abs=1e-3)


def test_swings_need_a_window():
    with pytest.raises(MeasureError):
        runner.swings(table(lambda time: np.ones_like(time)), 1e-9, 1e-9 + 1e-13)


def test_band_bits():
    assert runner.bits(4) == [0, 0, 1]
    assert runner.bits(3) == [1, 1, 0]
    with pytest.raises(MeasureError):
        runner.bits(8)


def test_run_timed_ends_with_the_failure(capsys):
    def failing():
        raise MeasureError("no band reaches 76.5 GHz")

    assert runner.run_timed("midtune", failing) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-2].startswith("cpu time")
    assert lines[-1] == "midtune: no band reaches 76.5 GHz"
    assert runner.run_timed("sweep", lambda: 0) == 0


def test_forward_bc_takes_the_larger_side_in_either_order():
    for wider in ("v(xdut.basep)", "v(xdut.basen)"):
        waves = table(lambda time: 0.0 * time, core_swing=0.0)
        # the wider base reaches 1.45 + 0.6 = 2.05 V against its collector's 1.75 V
        waves[wider] = 1.45 + 0.6 * np.sin(2 * np.pi * FREQ * waves["time"])
        assert runner.swings(waves, 0.0, 1e-9)["bc_forward_v"] == pytest.approx(0.3, abs=1e-3)


def test_forward_bc_is_negative_when_the_junction_stays_reversed():
    waves = table(lambda time: 0.0 * time, core_swing=0.1)
    # 1.45 + 0.3 against 1.75 + 0.1, both in phase: the base peak meets the collector peak
    assert runner.swings(waves, 0.0, 1e-9)["bc_forward_v"] == pytest.approx(-0.1, abs=1e-3)


def test_trapezoidal_run_is_corrected_and_gear_is_not():
    plain = table(lambda time: 0.8 * np.ones_like(time))
    trapezoidal = runner.evaluate(runner.Waves(plain, 0.5e-12, gear=False))
    assert trapezoidal.freq_read_ghz == pytest.approx(77.0, rel=1e-4)
    assert trapezoidal.freq_ghz == pytest.approx(77.0 * 1.00488, rel=2e-4)
    gear = runner.evaluate(runner.Waves(plain, 0.125e-12, gear=True))
    assert gear.gear and gear.freq_ghz == pytest.approx(77.0, rel=1e-4)


def test_emitter_common_mode_at_twice_the_frequency():
    plain = table(lambda time: 0.8 * np.ones_like(time))
    second = 0.03 * np.sin(4 * np.pi * FREQ * plain["time"])
    plain["v(xdut.emitp)"] = plain["v(xdut.emitp)"] + second
    plain["v(xdut.emitn)"] = plain["v(xdut.emitn)"] + second
    assert runner.evaluate(plain).emitter_2f0_mv == pytest.approx(30.0, rel=0.02)
