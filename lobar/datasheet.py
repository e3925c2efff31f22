"""Datasheet tables in reStructuredText from a finished signoff run."""

import math
import re
import shlex
import sys
from pathlib import Path

from .measure import MeasureError, power_dbm
from .plots import NEAREST, NUMBER, POINT, data_lines, fm_spurs, kvco, log_of, read_log, supply_points, sweep_points

CORNERS = ["tt", "slow_cold", "fast_hot"]
BANDS = range(8)
SAMPLES = range(1, 11)
SOURCES = {"startup": "extracted", "sweep": "extracted", "midtune": "extracted", "model": "model"}
LOAD_OHM = 100.0
SPUR_HZ = 1e8

FIGURE = re.compile(rf"([a-z][a-z0-9_]*) = ({NUMBER})")
EDGES = re.compile(rf"band (\d): ({NUMBER}) to ({NUMBER}) GHz, base swing ({NUMBER}) to ({NUMBER}) V")
BEST = re.compile(r"best band for 76 to 77 GHz: (\d)")
MIDTUNE = re.compile(rf"mid-tune at band (\d), vtune ({NUMBER}) V: ({NUMBER}) GHz, ({NUMBER}) GHz from 76\.5 GHz")
MODEL_MIDTUNE = re.compile(rf"mid-tune from the model: band (\d), vtune ({NUMBER}) V, model ({NUMBER}) GHz, "
                           rf"transistors ({NUMBER}) GHz(, no band reaches 76\.5 GHz)?")
OUT_OF_REACH = re.compile(rf"midtune: {NEAREST.pattern} and the output power ({NUMBER}) dBm")
NOT_SETTLED = "output not settled"


# log figures

def figures(log):
    return {name: float(value) for name, value in data_lines(log, r"[a-z][a-z0-9_]* =", FIGURE)}


def figure(log, name):
    values = figures(log)
    if name not in values:
        raise MeasureError(f"{log}: no {name} figure")
    if not math.isfinite(values[name]):
        raise MeasureError(f"{log}: {name} is {values[name]}")
    return values[name]


def figure_or_reason(log, name, reason_start, digits, unit=""):
    """The figure, or the bench's own line saying why it was not measured."""
    if name in figures(log):
        return f"{figure(log, name):.{digits}f}" + (f" {unit}" if unit else "")
    for line in read_log(log).splitlines():
        if line.startswith(reason_start):
            return "not measured, " + line.split(": ", 1)[1].strip()
    raise MeasureError(f"{log}: no {name} figure and no line saying why")


def last_fields(log, start, pattern):
    return data_lines(log, start, pattern)[-1]


# cells

def span(values, digits, unit=""):
    values = list(values)
    if not values:
        raise MeasureError("no values for a range")
    cell = f"{min(values):.{digits}f} to {max(values):.{digits}f}"
    return f"{cell} {unit}" if unit else cell


def kvco_range(bands):
    """Least and greatest K_VCO (GHz/V) between adjacent Vtune points over every band."""
    slopes = [slope for points in bands.values() if len(points) > 1 for slope in kvco(points)[1]]
    if not slopes:
        raise MeasureError("no band has two tuning points for K_VCO")
    return min(slopes), max(slopes)


def startup_log(spec, run):
    return spec / "startup" / run / "post.log"


def startup_cell(spec, run, name, digits):
    # a start-up still growing at the window prints the time it is known to exceed
    log = startup_log(spec, run)
    value = figure(log, name)
    if NOT_SETTLED not in read_log(log):
        return f"{value:.{digits}f}"
    if name == "t90_ns":
        return f"more than {value:.{digits}f}, not settled"
    return f"{value:.{digits}f} (output not settled)"


def sample_cell(spec, name, digits):
    runs = [f"tt_sample_{sample}" for sample in SAMPLES]
    values = [figure(startup_log(spec, run), name) for run in runs]
    growing = [run for run in runs if NOT_SETTLED in read_log(startup_log(spec, run))]
    cell = span(values, digits)
    return cell + (f" ({', '.join(growing)} not settled)" if growing else "")


def midtune_cells(spec, corner):
    """Output power and pushing at mid-tune, or at the nearest point for a corner where no band reaches 76.5 GHz."""
    log = log_of(spec, "midtune", corner)
    _, _, pushing, nearest = supply_points(log)
    if not nearest:
        return f"{figure(log, 'pout_dbm'):.2f}", f"{pushing:.2f}"
    power = float(last_fields(log, "midtune: no band", OUT_OF_REACH)[1])
    # the search runs at the corner's supply, so its mid-tune line holds the nearest point's frequency
    freq = float(last_fields(log, "mid-tune at", MIDTUNE)[2])
    note = f" (nearest point, {freq:.2f} GHz)"
    return f"{power:.2f}{note}", f"{pushing:.2f}{note}"


def spur_cell(spec, corner):
    log = log_of(spec, "model", corner)
    table, ripple_mv = fm_spurs(log)
    rows = [row for row in table if abs(row[0] - SPUR_HZ) < 1.0]
    if not rows:
        raise MeasureError(f"{log}: no spur line at {SPUR_HZ:g} Hz")
    return f"{rows[0][2]:.1f} for {ripple_mv:g} mV"


def sweep_power_cell(spec, corner):
    bands = sweep_points(log_of(spec, "sweep", corner))
    return span((power_dbm(amplitude, LOAD_OHM) for points in bands.values() for *_, amplitude in points), 2)


# tables

def list_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def edge_cells(log):
    edges = {int(band): (float(low), float(high)) for band, low, high, *_ in data_lines(log, r"band \d:", EDGES)}
    ran = {int(fields[0]) for fields in data_lines(log, r"band \S+ vtune", POINT)}
    cells = []
    for band in BANDS:
        if band in edges:
            cells.append(f"{edges[band][0]:.3f} to {edges[band][1]:.3f} GHz")
        elif band in ran:
            cells.append("does not oscillate at every Vtune point")
        else:
            raise MeasureError(f"{log}: no points of band {band}")
    return cells


def coverage_cell(log):
    best = last_fields(log, "best band for", BEST)[0]
    return f"{figure(log, 'coverage_margin_ghz'):.3f} GHz (band {best})"


def band_table(spec):
    logs = [log_of(spec, "sweep", corner) for corner in CORNERS]
    edges = [edge_cells(log) for log in logs]
    rows = [[str(band)] + [cells[band] for cells in edges] for band in BANDS]
    rows.append(["Least overlap of adjacent bands"]
                + [figure_or_reason(log, "overlap_ghz", "overlap not measured", 3, "GHz") for log in logs])
    rows.append(["Coverage margin over 76 to 77 GHz, best band"] + [coverage_cell(log) for log in logs])
    rows.append(["K_VCO over every band"] + [span(kvco_range(sweep_points(log)), 2, "GHz/V") for log in logs])
    caption = f"Band edges and tuning, sweep bench, {SOURCES['sweep']}"
    return list_table(caption, ["Band code"] + CORNERS, rows)


def phase_noise_cell(spec, corner):
    """Phase noise at mid-tune, marked where the model's nearest point stands in for 76.5 GHz."""
    log = log_of(spec, "model", corner)
    point = last_fields(log, "mid-tune from the model", MODEL_MIDTUNE)
    cell = f"{figure(log, 'pn_1mhz_dbc_hz'):.1f}"
    return cell + (f" (nearest point, {float(point[3]):.2f} GHz)" if point[4] else "")


def main_rows():
    """Label, bench and cell of every row of the main table."""
    def startup(run, name, digits):
        return lambda spec, corner: startup_cell(spec, run.format(corner=corner), name, digits)

    def model(name, digits):
        return lambda spec, corner: f"{figure(log_of(spec, 'model', corner), name):.{digits}f}"

    return [
        ("Supply current at band 4 (mA)", "startup", startup("{corner}", "supply_ma", 1)),
        ("Supply power at band 4 (mW)", "startup", startup("{corner}", "power_mw", 1)),
        ("Start-up time t90 at band 4 (ns)", "startup", startup("{corner}", "t90_ns", 2)),
        ("Start-up time t90 at band 0, Vtune 0 V (ns)", "startup", startup("{corner}_band_0_vtune_0.0", "t90_ns", 2)),
        ("Start-up time t90 at band 7, Vtune 0 V (ns)", "startup", startup("{corner}_band_7_vtune_0.0", "t90_ns", 2)),
        ("Second harmonic at OUTP, band 4 (dBc)", "startup", startup("{corner}", "hd2_outp_dbc", 1)),
        ("Second harmonic at OUTN, band 4 (dBc)", "startup", startup("{corner}", "hd2_outn_dbc", 1)),
        ("Third harmonic, differential, band 4 (dBc)", "startup", startup("{corner}", "hd3_dbc", 1)),
        ("Output power over tuning, 100 ohm (dBm)", "sweep", sweep_power_cell),
        ("Output power at mid-tune (dBm)", "midtune", lambda spec, corner: midtune_cells(spec, corner)[0]),
        ("Pushing at mid-tune (GHz/V)", "midtune", lambda spec, corner: midtune_cells(spec, corner)[1]),
        ("Peak VCE over the sweep (V)", "sweep",
         lambda spec, corner: figure_or_reason(log_of(spec, "sweep", corner), "vce_peak_v", "peak VCE", 3)),
        ("Peak VCE from enable, band 4 (V)", "startup", startup("{corner}", "vce_enable_v", 3)),
        ("Emitter common mode at 2f0, largest over the sweep (mV)", "sweep",
         lambda spec, corner: figure_or_reason(log_of(spec, "sweep", corner), "emitter_2f0_mv", "peak VCE", 1)),
        ("Step-corrected frequency against a 0.125 ps run, band 4 (%)", "sweep",
         lambda spec, corner: f"{figure(log_of(spec, 'sweep', corner), 'step_error_pct'):.3f}"),
        ("Phase noise at 1 MHz (dBc/Hz)", "model", phase_noise_cell),
        ("Loaded Q", "model", model("loaded_q", 2)),
        ("Noise factor (dB)", "model", model("noise_factor_db", 2)),
        ("Model frequency error, corrected (%)", "model", model("freq_error_pct", 2)),
        ("Model frequency error, uncorrected (%)", "model", model("freq_error_uncorrected_pct", 2)),
        ("FM sideband, supply ripple at 100 MHz (dBc)", "model", spur_cell),
    ]


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def sources_caption(benches):
    groups = {}
    for bench in dict.fromkeys(benches):
        groups.setdefault(SOURCES[bench], []).append(bench)
    parts = [f"the {joined(names)} bench{'es' if len(names) > 1 else ''} ({source})"
             for source, names in groups.items()]
    return "Main figures at the corners, from " + " and ".join(parts)


def main_table(spec):
    rows = [[label] + [cell(spec, corner) for corner in CORNERS] + [bench, SOURCES[bench]]
            for label, bench, cell in main_rows()]
    caption = sources_caption(bench for _, bench, _ in main_rows())
    return list_table(caption, ["Figure"] + CORNERS + ["Bench", "Source"], rows)


def mismatch_table(spec):
    rows = [["Start-up time t90 at band 4 (ns)", sample_cell(spec, "t90_ns", 2)],
            ["Output power at band 4 (dBm)", sample_cell(spec, "pout_dbm", 2)]]
    caption = f"Mismatch at tt over {len(SAMPLES)} samples, startup bench, {SOURCES['startup']}"
    return list_table(caption, ["Figure", "tt, least to greatest"], rows)


def datasheet(run, command, run_name):
    spec = Path(run) / "spec"
    tables = [band_table(spec), main_table(spec), mismatch_table(spec)]
    comment = (f".. Generated by {command}\n"
               f"   from {' '.join(run_name.split())}.\n"
               f"   Edit lobar/datasheet.py and run it again rather than editing this file.\n")
    return "\n".join([comment] + tables)


def main(argv):
    if len(argv) != 4 or not argv[3].strip():
        print('usage: python3 -m lobar.datasheet build/signoff/NAME doc/datasheet_figures.rst "RUN NAME"',
              file=sys.stderr)
        return 2
    command = "python3 -m lobar.datasheet " + shlex.join(argv[1:])
    try:
        text = datasheet(argv[1], command, argv[3])
        Path(argv[2]).write_text(text)
    except (MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
