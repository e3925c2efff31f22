import numpy as np
import pytest

from lobar import loopgain
from lobar.measure import MeasureError

FREQ = np.logspace(3, 12, 361)


def two_pole(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    freq = np.logspace(3, 12, 200001)
    magnitude = np.abs(two_pole(freq, gain, first, second))
    crossing = freq[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


@pytest.mark.parametrize("second", [3e8, 1e9, 5e9])
def test_two_pole_margin(second):
    margin = loopgain.phase_margin(FREQ, two_pole(FREQ, 500, 1e6, second))
    pm, crossing = exact_margin(500, 1e6, second)
    assert margin.pm_deg == pytest.approx(pm, abs=0.3)
    assert margin.crossover_hz == pytest.approx(crossing, rel=0.01)
    assert margin.dc_gain_db == pytest.approx(20 * np.log10(500), abs=0.01)


def test_delay_lowers_margin():
    gain = two_pole(FREQ, 500, 1e6, 1e12)
    delayed = gain * np.exp(-2j * np.pi * FREQ * 0.1e-9)
    plain = loopgain.phase_margin(FREQ, gain)
    late = loopgain.phase_margin(FREQ, delayed)
    assert plain.pm_deg == pytest.approx(90, abs=0.5)
    assert plain.pm_deg - late.pm_deg == pytest.approx(360 * plain.crossover_hz * 0.1e-9, abs=0.5)


def test_unstable_loop_has_negative_margin():
    gain = 1e4 / (1 + 1j * FREQ / 1e5) / (1 + 1j * FREQ / 1e8) ** 2
    assert loopgain.phase_margin(FREQ, gain).pm_deg < 0


def test_positive_feedback_is_refused():
    with pytest.raises(MeasureError, match="positive feedback"):
        loopgain.phase_margin(FREQ, -two_pole(FREQ, 500, 1e6, 1e9))


@pytest.mark.parametrize("gain", [0.5, 1e6])
def test_no_crossover_is_refused(gain):
    flat = two_pole(FREQ, gain, 1e15, 1e16) if gain < 1 else two_pole(FREQ, gain, 1e10, 1e16)
    with pytest.raises(MeasureError):
        loopgain.phase_margin(FREQ, flat)


def test_garbled_arrays_are_refused():
    gain = two_pole(FREQ, 500, 1e6, 1e9)
    with pytest.raises(MeasureError):
        loopgain.phase_margin(FREQ[:-1], gain)
    with pytest.raises(MeasureError):
        loopgain.phase_margin(FREQ[::-1], gain)
    broken = gain.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        loopgain.phase_margin(FREQ, broken)


def injected(gain, driver, load):
    """Break-point responses of an amplifier -gain v_b with output impedance driver
    into an input impedance load, for a 1 V series and a 1 A shunt injection."""
    vb = 1 / (1 + gain + driver / load)
    va = vb - 1
    node = 1 / (1 / load + (1 + gain) / driver)
    return va, vb, node / load


def test_double_injection_recovers_loop_gain():
    s = 1j * FREQ
    gain = 300 / (1 + s / 1e7)
    driver = 2e3 / (1 + s / 1e10)
    load = 5e3 / (1 + s * 5e3 * 50e-15)
    va, vb, ib = injected(gain, driver, load)
    expected = gain * load / (driver + load)
    assert np.allclose(loopgain.double_injection(va, vb, ib), expected, rtol=1e-9)


def test_double_injection_is_not_the_voltage_ratio_alone():
    va, vb, ib = injected(np.full(3, 10.0), np.full(3, 1e3), np.full(3, 1e3))
    assert np.allclose(loopgain.double_injection(va, vb, ib), 5.0)
    assert np.allclose(-va / vb, 11.0)


def write(path, text):
    path.write_text(text)
    return path


HEADER = " frequency va_re va_im vb_re vb_im ib_re ib_im\n"


def test_table_round_trip(tmp_path):
    va, vb, ib = injected(np.full(4, 10.0), np.full(4, 1e3), np.full(4, 1e3))
    rows = "".join(f" {f:e} {a.real:e} {a.imag:e} {b.real:e} {b.imag:e} {c.real:e} {c.imag:e}\n"
                   for f, a, b, c in zip([1e3, 1e4, 1e5, 1e6], va, vb, ib))
    freq, va2, vb2, ib2 = loopgain.read_table(write(tmp_path / "loop.txt", HEADER + rows))
    assert np.allclose(freq, [1e3, 1e4, 1e5, 1e6])
    assert np.allclose(loopgain.double_injection(va2, vb2, ib2), 5.0)


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER.replace("ib_im", "ib_phase") + " 1 0 0 1 0 1 0\n 2 0 0 1 0 1 0\n",
    HEADER + " 1 0 0 1 0 1 0\n 2 0 0 1 0\n",
    HEADER + " 1 0 0 1 0 1 0\n 2 0 0 1 nan 1 0\n",
    HEADER + " 1 0 0 1 0 1 0\n 2 0 0 1 0 x 0\n",
    HEADER + " 2 0 0 1 0 1 0\n 1 0 0 1 0 1 0\n",
    " time va_re va_im vb_re vb_im ib_re ib_im\n 1 0 0 1 0 1 0\n 2 0 0 1 0 1 0\n",
])
def test_bad_tables_are_refused(tmp_path, text):
    with pytest.raises(MeasureError):
        loopgain.read_table(write(tmp_path / "loop.txt", text))


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        loopgain.read_table(tmp_path / "absent.txt")


CELL = """* cells
.subckt lobar_bias iref en band0 band1 band2 vbb vgb vcas voff hold ilegp ilegn vcc gnd
xqls vccsw iref gls gnd npn13G2 Nx=1
xmfb sinkb gls vbb vbb sg13_lv_pmos w=20u l=0.13u ng=4 ; shunt
.ends lobar_bias
.subckt other a b
.ends other
"""


def test_break_moves_one_terminal():
    lines = loopgain.extract_cell(CELL)
    broken, driver = loopgain.break_loop(lines, loopgain.Loop("vbb", "xmfb", 2, ""))
    assert driver == "gls"
    assert broken[0].endswith(" gnd gls brkb")
    assert "xmfb sinkb brkb vbb vbb sg13_lv_pmos w=20u l=0.13u ng=4" in broken
    assert "xqls vccsw iref gls gnd npn13G2 Nx=1" in broken
    assert broken[-1].startswith(".ends")


def test_break_refuses_missing_device_or_cell():
    lines = loopgain.extract_cell(CELL)
    with pytest.raises(MeasureError):
        loopgain.break_loop(lines, loopgain.Loop("x", "xmnone", 2, ""))
    with pytest.raises(MeasureError):
        loopgain.break_loop(lines, loopgain.Loop("x", "xmfb", 3, ""))
    with pytest.raises(MeasureError):
        loopgain.extract_cell(CELL.replace("lobar_bias", "lobar_core"))
    with pytest.raises(MeasureError):
        loopgain.extract_cell(CELL.replace(".ends lobar_bias", ""))
