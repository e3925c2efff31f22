import math

import numpy as np
import pytest

from lobar import measure, model
from lobar.measure import MeasureError

CARRIER = 76.5e9
RIPPLE = 1e9


def grid(stop=2.3e-9, points=5751):
    return np.linspace(0.0, stop, points)


def synthetic_tank(bank_step=5e-15, share=1.0):
    volts = np.linspace(0.0, 1.8, 13)
    varactor = 60e-15 - 12e-15 * volts / 1.8
    return model.Tank(inductance=13e-12, core=90e-15, fixed=40e-15, bank={code: code * bank_step for code in range(8)},
                      varactor_volts=volts, varactor=varactor, varactor_mid=float(np.interp(0.9, volts, varactor)),
                      vcc=1.8, temp_c=27.0, codes={})


def test_resonance_of_a_known_tank():
    assert model.resonance_hz(20e-12, 200e-15) == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-24)))


def test_susceptance_fit_returns_c_and_l():
    freq = np.linspace(50e9, 110e9, 241)
    omega = 2 * math.pi * freq
    admittance = 0.01 + 1j * (omega * 180e-15 - 1 / (omega * 14e-12))
    capacitance, inductance = model.susceptance_fit(freq, admittance)
    assert capacitance == pytest.approx(180e-15, rel=1e-6)
    assert inductance == pytest.approx(14e-12, rel=1e-6)


def test_susceptance_fit_needs_points_in_its_span():
    freq = np.linspace(100e9, 110e9, 5)
    with pytest.raises(MeasureError):
        model.susceptance_fit(freq, 1j * freq * 1e-15)


def test_loaded_q_of_an_lc_tank():
    # B = w C - 1 / (w L) rises by 4 pi C per Hz at resonance, so Q = w0 C / G
    f0 = 77e9
    assert model.loaded_q(f0, 4 * math.pi * 200e-15, 0.02) == pytest.approx(2 * math.pi * f0 * 200e-15 / 0.02)


def test_leeson_slope_and_level():
    at_1mhz = model.leeson_dbc_hz(1e6, 77e9, 5.0, 1e-3, 10.0, 300.0, 0.0)
    expected = 10 * math.log10(2 * 10 * model.BOLTZMANN * 300 / 1e-3 * (77e9 / (2 * 5 * 1e6)) ** 2)
    assert at_1mhz == pytest.approx(expected)
    assert model.leeson_dbc_hz(1e7, 77e9, 5.0, 1e-3, 10.0, 300.0, 0.0) == pytest.approx(at_1mhz - 20.0)
    # a flicker corner at the offset adds 3 dB
    assert model.leeson_dbc_hz(1e6, 77e9, 5.0, 1e-3, 10.0, 300.0, 1e6) == pytest.approx(at_1mhz + 10 * math.log10(2))


def test_noise_factor_of_thermal_noise_is_one():
    assert model.noise_factor(4 * model.BOLTZMANN * 300 * 0.02, 0.02, 300) == pytest.approx(1.0)


def test_fm_sideband_of_a_known_index():
    beta = model.fm_index(0.6e9, 0.01, 1e8)
    assert beta == pytest.approx(0.06)
    assert model.fm_sideband_dbc(beta) == pytest.approx(20 * math.log10(0.03))


def test_sideband_built_tone_is_measured_at_its_level():
    # carrier and two sidebands of beta / 2 each, phase modulation beta sin(w t)
    beta = 0.02
    time = grid()
    tone = (np.cos(2 * math.pi * CARRIER * time) + beta / 2 * np.cos(2 * math.pi * (CARRIER + RIPPLE) * time)
            - beta / 2 * np.cos(2 * math.pi * (CARRIER - RIPPLE) * time))
    carrier, in_phase, quadrature = measure.frequency_modulation(time, tone, 0.3e-9, 2.3e-9, RIPPLE)
    assert carrier == pytest.approx(CARRIER, rel=1e-6)
    level = model.fm_sideband_dbc(math.hypot(in_phase, quadrature))
    assert level == pytest.approx(20 * math.log10(beta / 2), abs=0.2)
    assert abs(quadrature) > 0.9 * beta


@pytest.mark.parametrize("sign", [1, -1])
def test_deviation_sign_follows_the_ripple(sign):
    # frequency deviation sign * beta f_r sin(w t), as positive or negative pushing gives
    beta = 0.01
    time = grid()
    tone = np.sin(2 * math.pi * CARRIER * time - sign * beta * np.cos(2 * math.pi * RIPPLE * time))
    _, in_phase, quadrature = measure.frequency_modulation(time, tone, 0.3e-9, 2.3e-9, RIPPLE)
    assert in_phase == pytest.approx(sign * beta, rel=0.01)
    assert abs(quadrature) < 0.01 * beta


def test_twice_the_deviation_reads_6_db_higher():
    time = grid()
    levels = []
    for beta in (0.01, 0.02):
        tone = np.sin(2 * math.pi * CARRIER * time - beta * np.cos(2 * math.pi * RIPPLE * time))
        _, in_phase, quadrature = measure.frequency_modulation(time, tone, 0.3e-9, 2.3e-9, RIPPLE)
        levels.append(model.fm_sideband_dbc(math.hypot(in_phase, quadrature)))
    assert levels[1] - levels[0] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_fm_measure_needs_a_whole_period_and_a_tone():
    time = grid()
    tone = np.sin(2 * math.pi * CARRIER * time)
    with pytest.raises(MeasureError):
        measure.frequency_modulation(time, tone, 0.3e-9, 0.8e-9, RIPPLE)
    with pytest.raises(MeasureError):
        measure.frequency_modulation(time, np.zeros_like(time), 0.3e-9, 2.3e-9, RIPPLE)
    with pytest.raises(MeasureError):
        measure.frequency_modulation(time, tone, 0.3e-9, 2.3e-9, 0.0)


def test_model_frequency_falls_with_band_and_rises_with_vtune():
    tank = synthetic_tank()
    assert tank.frequency(7, 0.9) < tank.frequency(0, 0.9)
    assert tank.frequency(4, 1.8) > tank.frequency(4, 0.0)


def test_correction_recovers_a_known_scale_and_share():
    tank = synthetic_tank()
    truth = model.Correction(scale=0.97, varactor_share=0.8)
    points = [(4, vtune, tank.frequency(4, vtune, correction=truth)) for vtune in (0.0, 0.9, 1.8)]
    fitted = model.fit_correction(tank, points)
    assert fitted.scale == pytest.approx(0.97, rel=1e-5)
    assert fitted.varactor_share == pytest.approx(0.8, rel=1e-4)
    others = [(band, vtune, tank.frequency(band, vtune, correction=truth)) for band in (0, 7) for vtune in (0.2, 1.6)]
    error, _ = model.worst_error_pct(tank, others, fitted)
    assert error < 1e-3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_picks_the_largest_in_either_order(order):
    tank = synthetic_tank()
    exact = tank.frequency(0, 0.5)
    points = [(0, 0.5, exact * 1.002), (7, 1.5, tank.frequency(7, 1.5) * 0.99)][::order]
    error, worst = model.worst_error_pct(tank, points)
    assert worst[0] == 7
    assert error == pytest.approx(100 * (1 / 0.99 - 1), rel=1e-6)


def test_tuning_for_a_target_inside_and_outside_the_bands():
    tank = synthetic_tank()
    target = tank.frequency(3, 1.2)
    band, vtune, reached = model.tuning_for(tank, target, model.Correction(), 1.8)
    assert reached
    assert tank.frequency(band, vtune) == pytest.approx(target, rel=1e-9)
    band, vtune, reached = model.tuning_for(tank, 2 * tank.frequency(0, 1.8), model.Correction(), 1.8)
    assert not reached
    assert (band, vtune) == (0, 1.8)


def test_correction_needs_points():
    with pytest.raises(MeasureError):
        model.fit_correction(synthetic_tank(), [(4, 0.9, 77e9)])


def test_flicker_corner_of_a_known_density(tmp_path):
    freq = np.logspace(3, 10, 71)
    # white 1e-22 A^2/Hz, flicker 1e-17 / f: equal at 100 kHz, twice the white level there
    density = 1e-22 + 1e-17 / freq
    np.savetxt(tmp_path / "noise.txt", np.column_stack([freq, np.sqrt(density)]))
    # the last point of ten per decade below the crossing
    assert 1e5 / 10 ** 0.1 * 0.999 < model.corner_of(tmp_path / "noise.txt") < 1e5


@pytest.mark.parametrize("text", ["", "1e3 2e-11\n1e4 nan\n", "frequency noise\n1e3 2e-11\n"])
def test_flicker_corner_fails_on_bad_tables(tmp_path, text):
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(MeasureError):
        model.corner_of(tmp_path / "noise.txt")
    with pytest.raises(MeasureError):
        model.corner_of(tmp_path / "missing.txt")


def test_noise_density_needs_both_figures():
    output = "noise_v_rthz 3.0e-09\nzdiff_77 120.0\n"
    assert model.noise_density(output) == pytest.approx(2 * (3.0e-9 / 120.0) ** 2)
    with pytest.raises(MeasureError):
        model.noise_density("noise_v_rthz 3.0e-09\n")
    with pytest.raises(MeasureError):
        model.noise_density("noise_v_rthz garbled\nzdiff_77 120.0\n")


def test_flicker_corner_below_the_sweep_is_its_lowest_frequency(tmp_path):
    freq = np.logspace(3, 10, 71)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([freq, np.full_like(freq, 1e-11)]))
    assert model.corner_of(tmp_path / "noise.txt") == pytest.approx(1e3)
