"""Frequency, power and amplitude of the LOBAR output from transient waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or a table that cannot give the figure asked for."""


class NotSettled(MeasureError):
    """An amplitude still short of its share of the final window's mean when that window opens."""

    def __init__(self, at_least):
        super().__init__(f"amplitude does not settle before the final window (at least {at_least * 1e9:.3f} ns)")
        self.at_least = at_least


def read_waves(path, columns, scale="time"):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into arrays.

    The first column is the scale (time, or frequency for an AC table) and must increase.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")

    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: first column is not {scale}")
    wanted = [scale] + [name.lower() for name in columns]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: expected {len(header)} fields, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    return {name: table[:, header.index(name)] for name in wanted}


def rising_crossings(time, signal, level=0.0):
    """Times at which the signal rises through the level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two or more points")
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _window(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if stop <= start:
        raise MeasureError("window stops before it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    keep = (time >= start) & (time <= stop)
    return time[keep], signal[keep]


def periods(time, signal, start, stop, min_cycles=5):
    """Periods between successive rising zero crossings inside the window."""
    window_time, window_signal = _window(time, signal, start, stop)
    edges = rising_crossings(window_time, window_signal)
    if edges.size < min_cycles + 1:
        raise MeasureError(f"{edges.size} rising crossings in the window, need {min_cycles + 1}")
    return np.diff(edges)


def frequency(time, signal, start, stop, min_cycles=5):
    """Mean frequency from the first and last rising crossings in the window (Hz)."""
    window_time, window_signal = _window(time, signal, start, stop)
    edges = rising_crossings(window_time, window_signal)
    if edges.size < min_cycles + 1:
        raise MeasureError(f"{edges.size} rising crossings in the window, need {min_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def period_spread_pct(time, signal, start, stop, min_cycles=5):
    """Spread of the periods in the window, (max - min) / mean in percent."""
    spans = periods(time, signal, start, stop, min_cycles)
    return 100.0 * (spans.max() - spans.min()) / spans.mean()


def fundamental(time, signal, freq, stop, cycles):
    """Peak amplitude of the component at freq over whole cycles ending at stop."""
    if freq <= 0 or cycles < 1:
        raise MeasureError("frequency and cycle count must be positive")
    start = stop - cycles / freq
    window_time, window_signal = _window(time, signal, start, stop)
    points = max(64 * int(cycles), 256)
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, window_time, window_signal)
    phasor = np.exp(-2j * np.pi * freq * grid)
    return 2.0 * abs(np.mean(samples * phasor))


def step_corrected(freq, step):
    """True frequency of an oscillation that a fixed trapezoidal step h reads as f: tan(pi f h) / (pi h)."""
    if freq <= 0 or step <= 0 or freq * step >= 0.5:
        raise MeasureError("step correction needs a positive frequency under half the step rate")
    return math.tan(math.pi * freq * step) / (math.pi * step)


def power_dbm(amplitude, resistance=100.0):
    """Power of a sine of the given peak amplitude into the resistance, in dBm."""
    if amplitude <= 0 or resistance <= 0:
        raise MeasureError("amplitude and resistance must be positive")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


def cycle_amplitudes(time, signal):
    """Half the peak-to-peak swing of each cycle between rising crossings, at the cycle's end."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = rising_crossings(time, signal)
    ends, amplitudes = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        keep = (time >= first) & (time <= last)
        if np.count_nonzero(keep) < 4:
            continue
        ends.append(last)
        amplitudes.append(0.5 * (signal[keep].max() - signal[keep].min()))
    return np.array(ends), np.array(amplitudes)


def settle_time(time, signal, enable, final_start, final_stop, share=0.9):
    """Time from enable until the cycle amplitude stays at or above share of its final value.

    An amplitude still under that share when the final window opens raises NotSettled with the
    time that the start-up is known to exceed."""
    ends, amplitudes = cycle_amplitudes(time, signal)
    final = (ends >= final_start) & (ends <= final_stop)
    if np.count_nonzero(final) < 5:
        raise MeasureError("fewer than five cycles in the final window")
    target = share * amplitudes[final].mean()
    low = np.nonzero((amplitudes < target) & (ends <= final_stop))[0]
    if low.size == 0:
        first = 0
    else:
        first = low[-1] + 1
    if first >= len(ends) or ends[first] > final_start:
        # the last cycle below the target ends this long after enable; with no cycle at all
        # before the window, the output was not oscillating before it opened
        raise NotSettled((ends[low[-1]] if low.size else final_start) - enable)
    return ends[first] - enable, amplitudes[final].mean()


def frequency_modulation(time, signal, start, stop, modulation_hz, min_cycles=20):
    """Carrier frequency and modulation index of a tone frequency-modulated at modulation_hz.

    The rising crossings are fitted by cycle count k = f t + c + a sin(w t) + b cos(w t). A frequency
    deviation of beta modulation_hz sin(w t) gives b = -beta / 2 pi, a deviation in phase with
    cos(w t) gives a = beta / 2 pi. Returns the carrier in Hz and the two signed indices."""
    if modulation_hz <= 0:
        raise MeasureError("modulation frequency must be positive")
    window_time, window_signal = _window(time, signal, start, stop)
    if (stop - start) * modulation_hz < 1.0:
        raise MeasureError("the window holds less than one modulation period")
    edges = rising_crossings(window_time, window_signal)
    if edges.size < min_cycles:
        raise MeasureError(f"{edges.size} rising crossings in the window, need {min_cycles}")
    omega = 2 * np.pi * modulation_hz
    reference = edges[0]
    basis = np.column_stack([edges - reference, np.ones_like(edges), np.sin(omega * edges), np.cos(omega * edges)])
    count = np.arange(edges.size, dtype=float)
    (carrier, _, in_cos, in_sin), *_ = np.linalg.lstsq(basis, count, rcond=None)
    if carrier <= 0:
        raise MeasureError("no carrier")
    return carrier, -2 * np.pi * in_sin, 2 * np.pi * in_cos
