import math
from pathlib import Path

import numpy as np
import pytest

from lobar import measure, startup
from lobar.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FREQ = 77e9


def uneven_grid(stop, step=0.3e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(1.2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.1 * step], stop)


def test_rising_crossings_fall_on_whole_periods():
    time = uneven_grid(0.2e-9)
    edges = measure.rising_crossings(time, np.sin(2 * np.pi * FREQ * time + 0.1))
    expected = (np.arange(1, edges.size + 1) - 0.1 / (2 * np.pi)) / FREQ
    assert np.allclose(edges, expected, atol=0.02e-12)


def test_rising_crossings_ignore_falling_edges():
    time = uneven_grid(0.2e-9)
    rising = measure.rising_crossings(time, np.sin(2 * np.pi * FREQ * time + 0.1))
    falling = measure.rising_crossings(time, -np.sin(2 * np.pi * FREQ * time + 0.1))
    count = min(rising.size, falling.size)
    assert np.allclose(rising[:count] - falling[:count], 0.5 / FREQ, atol=0.02e-12)


def test_frequency_of_known_sine():
    time = uneven_grid(1e-9)
    signal = 0.3 * np.sin(2 * np.pi * FREQ * time)
    assert measure.frequency(time, signal, 0.2e-9, 1e-9) == pytest.approx(FREQ, rel=1e-4)


def test_frequency_needs_cycles():
    time = uneven_grid(1e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, 1e-3 * np.ones_like(time), 0.2e-9, 1e-9)


def test_fundamental_and_power_of_known_sine():
    time = uneven_grid(1e-9)
    signal = 0.3 * np.sin(2 * np.pi * FREQ * time) + 0.05 * np.sin(2 * np.pi * 2 * FREQ * time) + 0.9
    amplitude = measure.fundamental(time, signal, FREQ, 1e-9, 40)
    assert amplitude == pytest.approx(0.3, rel=5e-3)
    assert measure.power_dbm(amplitude, 100.0) == pytest.approx(10 * math.log10(0.09 / 200 / 1e-3), abs=0.02)


def test_power_rejects_nonsense():
    with pytest.raises(MeasureError):
        measure.power_dbm(0.0)
    with pytest.raises(MeasureError):
        measure.fundamental([0, 1e-12], [0, 1], FREQ, 1e-12, 1)


def test_period_spread_of_clean_and_stretched_sine():
    time = np.linspace(0, 1e-9, 20001)
    phase = 2 * np.pi * FREQ * time
    assert measure.period_spread_pct(time, np.sin(phase), 0.1e-9, 1e-9) < 0.01
    stretched = np.where(time > 0.5e-9, phase - 2 * np.pi * FREQ * 0.13e-12, phase)
    stretched = np.where((time > 0.5e-9) & (time < 0.5e-9 + 0.13e-12), 2 * np.pi * FREQ * 0.5e-9, stretched)
    spread = measure.period_spread_pct(time, np.sin(stretched), 0.1e-9, 1e-9)
    assert spread == pytest.approx(100 * 0.13e-12 * FREQ, rel=0.05)


def test_settle_time_of_growing_sine():
    tau = 0.4e-9
    enable = 0.2e-9
    time = uneven_grid(12e-9)
    envelope = 0.25 * (1 - np.exp(-np.clip(time - enable, 0, None) / tau))
    signal = envelope * np.sin(2 * np.pi * FREQ * time)
    t90, final = measure.settle_time(time, signal, enable, 10e-9, 12e-9)
    assert final == pytest.approx(0.25, rel=2e-3)
    assert t90 == pytest.approx(tau * math.log(10), abs=1.5 / FREQ)


def test_settle_time_fails_when_still_growing():
    time = uneven_grid(12e-9)
    signal = np.exp(time / 1e-9) * np.sin(2 * np.pi * FREQ * time)
    with pytest.raises(measure.NotSettled) as caught:
        measure.settle_time(time, signal, 0.2e-9, 10e-9, 12e-9)
    # 90% of the window's mean is reached inside the window, after it opens
    assert 10e-9 - 0.2e-9 < caught.value.at_least < 12e-9 - 0.2e-9


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "missing_column.txt", "short_row.txt",
                                  "time_backwards.txt", "no_such_file.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        measure.read_waves(CASES / name, ["v(outp)", "v(outn)"])


def write_table(path, time, outp, outn):
    flat = np.full_like(time, 0.4)
    columns = {"v(outp)": outp, "v(outn)": outn, "v(vccs)": np.full_like(time, 1.8), "i(vvcc)": np.full_like(time, -0.05),
               "v(xdut.colp)": np.full_like(time, 1.75), "v(xdut.coln)": np.full_like(time, 1.75),
               "v(xdut.emitp)": flat, "v(xdut.emitn)": flat, "v(xdut.xbuffer.dp)": flat + 0.2,
               "v(xdut.xbuffer.dn)": flat + 0.2, "v(xdut.basep)": flat + 1.0, "v(xdut.basen)": flat + 1.0,
               "v(xdut.rep)": flat - 0.1,
               # IREF held low until enable, then a 2.3 V peak at 0.5 ns and 1.5 V running
               "v(iref)": np.where(time < startup.ENABLE_S, 0.1,
                                   1.5 + 0.8 * np.exp(-((time - 0.5e-9) / 0.1e-9) ** 2))}
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_startup_figures_of_synthetic_output(tmp_path):
    tau = 0.3e-9
    time = uneven_grid(startup.FINAL_STOP_S, step=0.5e-12)
    envelope = 0.2 * (1 - np.exp(-np.clip(time - startup.ENABLE_S, 0, None) / tau))
    half = 0.5 * envelope * np.sin(2 * np.pi * FREQ * time)
    write_table(tmp_path / "startup.txt", time, 1.5 + half, 1.5 - half)
    values = startup.figures(tmp_path / "startup.txt", gear=True)
    assert values["freq_ghz"] == pytest.approx(77.0, rel=1e-4)
    assert values["freq_read_ghz"] == pytest.approx(77.0, rel=1e-4)
    assert values["window_drift_pct"] < 0.05
    assert values["vce_enable_v"] == pytest.approx(1.35, abs=1e-6)
    assert values["iref_peak_v"] == pytest.approx(2.3, abs=1e-3)
    assert values["pout_dbm"] == pytest.approx(10 * math.log10(0.04 / 200 / 1e-3), abs=0.1)
    assert values["t90_ns"] == pytest.approx(1e9 * tau * math.log(10), abs=1e9 * 3 / FREQ)
    assert values["period_spread_pct"] < 0.1
    assert values["power_mw"] == pytest.approx(90.0, rel=1e-6)
    assert values["vce_peak_v"] == pytest.approx(1.35, abs=1e-6)
    assert values["inphase_db"] < -100
    assert values["supply_ma"] == pytest.approx(50.0, rel=1e-6)
    assert values["hd3_dbc"] < -60


def test_trapezoidal_startup_frequency_is_corrected(tmp_path):
    time = uneven_grid(startup.FINAL_STOP_S, step=0.25e-12)
    half = 0.1 * np.sin(2 * np.pi * FREQ * time)
    write_table(tmp_path / "startup.txt", time, 1.5 + half, 1.5 - half)
    values = startup.figures(tmp_path / "startup.txt")
    # the deck's 0.25 ps step reads 77 GHz 0.12% low
    assert values["freq_ghz"] == pytest.approx(77.0 * 1.0012, rel=2e-4)
    assert values["freq_ghz"] == pytest.approx(measure.step_corrected(FREQ, 0.25e-12) / 1e9, rel=1e-4)
    assert values["freq_read_ghz"] == pytest.approx(77.0, rel=1e-4)


def test_step_correction_of_a_known_read():
    # 76.038 GHz read at 0.5 ps is 76.40 GHz, 0.48% higher
    assert measure.step_corrected(76.038e9, 0.5e-12) == pytest.approx(76.40e9, rel=2e-4)
    assert measure.step_corrected(76.038e9, 0.125e-12) == pytest.approx(76.06e9, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.step_corrected(76e9, 0.0)
    with pytest.raises(MeasureError):
        measure.step_corrected(2e12, 0.5e-12)


def test_window_drift_in_both_directions():
    time = uneven_grid(12e-9)
    for slope in (0.02, -0.02):
        envelope = 1.0 + slope * (time - 10e-9) / 1e-9
        drift = startup.window_drift_pct(time, envelope * np.sin(2 * np.pi * FREQ * time), 10e-9, 12e-9)
        assert drift == pytest.approx(2.0, rel=0.05)


def test_conduction_starts_at_a_tenth_of_the_settled_level():
    time = np.linspace(0.0, 12e-9, 12001)
    level = 0.5 * np.clip((time - 1e-9) / 1e-9, 0.0, 1.0)
    assert startup.conducting_from(time, level) == pytest.approx(1.1e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        startup.conducting_from(time, np.zeros_like(time))


def test_gear_note_is_read_from_the_deck_log(tmp_path):
    (tmp_path / "run.log").write_text("trapezoidal run stopped short, repeated with gear\n")
    assert startup.fell_back_to_gear(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 91.6\n")
    assert not startup.fell_back_to_gear(tmp_path)
    with pytest.raises(MeasureError):
        startup.fell_back_to_gear(tmp_path / "missing")


def test_harmonics_of_a_known_tone():
    time = uneven_grid(startup.FINAL_STOP_S, step=0.25e-12)
    phase = 2 * np.pi * FREQ * time
    signal = np.sin(phase) + 0.1 * np.sin(2 * phase) + 0.01 * np.sin(3 * phase)
    cycles = int((startup.FINAL_STOP_S - startup.FINAL_START_S) * FREQ)
    assert startup.harmonic_dbc(time, signal, FREQ, 2, cycles) == pytest.approx(-20.0, abs=0.1)
    assert startup.harmonic_dbc(time, signal, FREQ, 3, cycles) == pytest.approx(-40.0, abs=0.3)


def growing_start(path, stop):
    # the output grows by e every nanosecond until the end of the measured window
    time = uneven_grid(stop, step=0.5e-12)
    envelope = 0.2 * np.exp(np.minimum(time - startup.FINAL_STOP_S, 0.0) / 1e-9)
    half = 0.5 * envelope * np.sin(2 * np.pi * FREQ * time)
    write_table(path, time, 1.5 + half, 1.5 - half)


def test_startup_still_growing_gives_its_lower_bound(tmp_path):
    growing_start(tmp_path / "startup.txt", startup.FINAL_STOP_S)
    values = startup.figures(tmp_path / "startup.txt")
    assert not values["settled"]
    assert startup.FINAL_START_S - startup.ENABLE_S - 1 / FREQ < values["t90_ns"] * 1e-9 < startup.FINAL_STOP_S
    assert values["t90_ns"] > startup.STARTUP_LIMIT_NS


def test_startup_bound_inside_the_limit_fails(tmp_path, monkeypatch):
    # a window opening at 3 ns could only show that start-up exceeds about 3 ns, which passes nothing
    monkeypatch.setattr(startup, "FINAL_START_S", 3e-9)
    monkeypatch.setattr(startup, "FINAL_STOP_S", 5e-9)
    growing_start(tmp_path / "startup.txt", 5e-9)
    with pytest.raises(MeasureError):
        startup.figures(tmp_path / "startup.txt")


def test_inphase_ratio_in_both_orders():
    time = uneven_grid(2e-9)
    wave = np.sin(2 * np.pi * FREQ * time)
    small = startup.inphase_db(time, wave, 0.1 * wave, 0.5e-9, 2e-9)
    large = startup.inphase_db(time, 0.1 * wave, wave, 0.5e-9, 2e-9)
    assert small == pytest.approx(-20.0, abs=0.05)
    assert large == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("iref, stop", [(np.nan, 2e-9), (1.5, 0.1e-9)])
def test_iref_peak_fails_without_a_finite_value_after_enable(iref, stop):
    time = np.linspace(0.0, stop, 50)
    with pytest.raises(MeasureError):
        startup.iref_peak(time, np.full_like(time, iref))


def test_startup_fails_without_waveform(tmp_path):
    with pytest.raises(MeasureError):
        startup.figures(tmp_path / "startup.txt")


def test_growing_start_prints_only_its_bound_and_the_iref_peak(tmp_path, monkeypatch, capsys):
    growing_start(tmp_path / "startup.txt", startup.FINAL_STOP_S)
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert sorted(printed) == ["iref_peak_v", "t90_ns"]
    assert float(printed["t90_ns"]) > startup.STARTUP_LIMIT_NS
    assert float(printed["iref_peak_v"]) == pytest.approx(2.3, abs=1e-3)


def test_no_cycle_before_the_window_bounds_at_its_opening():
    # silent until 9 ns, then at full swing at once
    time = uneven_grid(12e-9)
    signal = np.where(time > 9e-9, 1.0, 0.0) * np.sin(2 * np.pi * FREQ * time)
    with pytest.raises(measure.NotSettled) as caught:
        measure.settle_time(time, signal, 0.2e-9, 8e-9, 12e-9)
    assert caught.value.at_least == pytest.approx(8e-9 - 0.2e-9)
