"""Plots for the documents from a finished signoff run: tuning, power, pushing, start-up and the model."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .measure import MeasureError, cycle_amplitudes, power_dbm, read_waves
from .startup import ENABLE_S

NUMBER = r"[-+]?(?:\d+\.?\d*(?:e[-+]?\d+)?|nan)"
POINT = re.compile(rf"band (\d) vtune ({NUMBER}) V: ({NUMBER}) GHz, ({NUMBER}) V peak, .*?(, not oscillating)?")
SUPPLY = re.compile(rf"supply\d: band (\d), vtunep ({NUMBER}) V, vtunen ({NUMBER}) V, vcc ({NUMBER}) V: "
                    rf"({NUMBER}) GHz, ({NUMBER}) dBm, peak VCE ({NUMBER}) V")
OFFSET = re.compile(rf"pn offset ({NUMBER}) Hz: ({NUMBER}) dBc/Hz")
SPUR = re.compile(rf"spur ripple ({NUMBER}) Hz: beta ({NUMBER}), sideband ({NUMBER}) dBc")
PUSHING = re.compile(rf"^pushing_ghz_per_v = ({NUMBER})$", re.MULTILINE)
NEAREST = re.compile(rf"no band reaches 76\.5 GHz at this corner; at the nearest point the pushing is ({NUMBER}) GHz/V")
RIPPLE = re.compile(rf"^FM spur for ({NUMBER}) mV of supply ripple", re.MULTILINE)
CORNERS = ["slow_cold", "tt", "fast_hot"]


# log parsing

def read_log(log):
    try:
        return Path(log).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error}") from error


def data_lines(log, start, pattern):
    """The fields of every line that begins with start. Such a line that does not match the pattern fails."""
    rows = []
    for number, line in enumerate(read_log(log).splitlines(), start=1):
        if not re.match(start, line):
            continue
        match = pattern.fullmatch(line.rstrip())
        if match is None:
            raise MeasureError(f"{log}:{number}: cannot read '{line.strip()}'")
        rows.append(match.groups())
    if not rows:
        raise MeasureError(f"{log}: no lines beginning '{start}'")
    return rows


def sweep_points(log):
    """Oscillating points of the sweep as {band: [(vtune, GHz, V peak)]}, each band in Vtune order."""
    # points that do not settle within the sweep's window are left out
    bands = {}
    for band, vtune, freq, amplitude, failed in data_lines(log, r"band \S+ vtune", POINT):
        if not failed:
            bands.setdefault(int(band), []).append((float(vtune), float(freq), float(amplitude)))
    if not bands:
        raise MeasureError(f"{log}: no oscillating sweep point")
    return {band: sorted(points) for band, points in sorted(bands.items())}


def supply_points(log):
    """Supply lines of the midtune bench as (band, [(VCC, GHz)]), the pushing and whether the point is the nearest."""
    rows = data_lines(log, "supply", SUPPLY)
    bands = {int(row[0]) for row in rows}
    if len(bands) != 1:
        raise MeasureError(f"{log}: supply lines at more than one band")
    points = sorted((float(row[3]), float(row[4])) for row in rows)

    # a corner out of reach prints its nearest point's pushing in the failure line instead
    text = read_log(log)
    found, nearest = PUSHING.search(text), NEAREST.search(text)
    if found:
        return bands.pop(), points, float(found.group(1)), False
    if nearest:
        return bands.pop(), points, float(nearest.group(1)), True
    raise MeasureError(f"{log}: no pushing figure and no nearest point, so the bench did not finish")


def phase_noise(log):
    return np.array(data_lines(log, "pn offset", OFFSET), dtype=float)


def fm_spurs(log):
    """Ripple frequency, FM index and sideband of every spur line, and the ripple in mV."""
    found = RIPPLE.search(read_log(log))
    if found is None:
        raise MeasureError(f"{log}: no supply ripple given for the FM spur")
    return np.array(data_lines(log, "spur ripple", SPUR), dtype=float), float(found.group(1))


def kvco(points):
    """Midpoints and slopes (GHz/V) between adjacent points of one band's (vtune, GHz) list."""
    vtune, freq = np.array([point[:2] for point in points], dtype=float).T
    return (vtune[1:] + vtune[:-1]) / 2, np.diff(freq) / np.diff(vtune)


# plots

def log_of(spec, bench, corner):
    return spec / bench / corner / "command.log"


def corner_panels(spec, target, ylabel, draw):
    """One panel per corner of a quantity over Vtune for every band of the sweep."""
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        log = log_of(spec, "sweep", corner)
        drawn = [draw(axis, band, points, {"marker": ".", "color": f"C{band}", "label": f"{band}"})
                 for band, points in sweep_points(log).items()]
        if not any(drawn):
            raise MeasureError(f"{log}: nothing to plot for {target.name}")
        axis.set_title(corner)
        axis.set_xlabel("Vtune (V)")
    axes[0].set_ylabel(ylabel)

    # a corner can miss bands, so the legend gathers every panel's
    handles = {}
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            handles.setdefault(label, handle)
    labels = sorted(handles, key=int)
    axes[-1].legend([handles[label] for label in labels], labels, title="band", fontsize=7, ncol=2)
    return figure, axes


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def band_map(spec, target):
    def draw(axis, band, points, style):
        axis.plot([point[0] for point in points], [point[1] for point in points], **style)
        return True

    figure, axes = corner_panels(spec, target, "frequency (GHz)", draw)
    for axis in axes:
        axis.axhspan(76.0, 77.0, color="0.85")
    save(figure, target)


def kvco_map(spec, target):
    def draw(axis, band, points, style):
        if len(points) < 2:
            return False
        axis.plot(*kvco(points), **style)
        return True

    figure, _ = corner_panels(spec, target, "K_VCO (GHz/V)", draw)
    figure.suptitle("K_VCO from the sweep, extracted core and tune", fontsize=10)
    save(figure, target)


def output_power(spec, target):
    def draw(axis, band, points, style):
        power = [power_dbm(amplitude, 100.0) for _, _, amplitude in points]
        axis.plot([point[0] for point in points], power, **style)
        return True

    figure, _ = corner_panels(spec, target, "differential output (dBm, 100 ohm)", draw)
    save(figure, target)


def pushing_plot(spec, target):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        band, points, slope, nearest = supply_points(log_of(spec, "midtune", corner))
        label = f"{corner}, band {band}, {slope:.2f} GHz/V" + (", nearest point to 76.5 GHz" if nearest else "")
        axis.plot(*zip(*points), marker=".", label=label)
    axis.set_xlabel("VCC (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("pushing at mid-tune", fontsize=10)
    axis.legend(fontsize=7)
    save(figure, target)


def log_plot(target, series, xlabel, ylabel, title):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for label, x, y in series:
        axis.semilogx(x, y, marker=".", label=label)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=7)
    save(figure, target)


def phase_noise_plot(spec, target):
    series = []
    for corner in CORNERS:
        table = phase_noise(log_of(spec, "model", corner))
        series.append((corner, table[:, 0], table[:, 1]))
    log_plot(target, series, "offset (Hz)", "phase noise (dBc/Hz)", "phase noise at mid-tune, model estimate (Leeson)")


def fm_spur_plot(spec, target):
    series = []
    for corner in CORNERS:
        table, ripple_mv = fm_spurs(log_of(spec, "model", corner))
        series.append((f"{corner}, {ripple_mv:g} mV on VCC", table[:, 0], table[:, 2]))
    log_plot(target, series, "ripple frequency (Hz)", "FM sideband (dBc)", "FM sideband from supply ripple, model")


def startup_envelope(spec, target):
    waves = read_waves(spec / "startup" / "tt" / "startup.txt", ["v(outp)", "v(outn)"])
    ends, amplitudes = cycle_amplitudes(waves["time"], waves["v(outp)"] - waves["v(outn)"])
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot((ends - ENABLE_S) * 1e9, amplitudes)
    axis.set_xlabel("time from enable (ns)")
    axis.set_ylabel("differential output, V peak")
    axis.set_title("start-up at tt, band 4")
    save(figure, target)


PLOTS = {
    "sweep_bands.png": band_map,
    "kvco.png": kvco_map,
    "output_power.png": output_power,
    "pushing.png": pushing_plot,
    "phase_noise.png": phase_noise_plot,
    "fm_spur.png": fm_spur_plot,
    "startup_tt.png": startup_envelope,
}


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m lobar.plots build/signoff/NAME doc", file=sys.stderr)
        return 2
    spec, folder = Path(argv[1]) / "spec", Path(argv[2])
    try:
        for name, plot in PLOTS.items():
            plot(spec, folder / name)
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
