"""Figures of the startup bench from its differential output waveform."""

import os
import sys

import numpy as np

from .measure import (MeasureError, NotSettled, cycle_amplitudes, frequency, fundamental, period_spread_pct,
                      power_dbm, read_waves, settle_time, step_corrected)
from .runner import NODES, swings

ENABLE_S = 0.2e-9
# the self-heating and the varactor anodes settle late: at tt the amplitude still fell by 0.8% over
# 8 to 10 ns against 0.1% over 10 to 12 ns (16 ns run), and at slow_cold by 0.58% over 10 to 12 ns
FINAL_START_S = 12e-9
FINAL_STOP_S = 14e-9
GEAR_NOTE = "repeated with gear"
# the trapezoidal step of benches/startup.sp
STEP_S = 0.25e-12
CONDUCTING_SHARE = 0.1
# the specification's start-up limit. An output still growing when the final window opens is
# printed with the time its start-up is known to exceed, which lies past this limit
STARTUP_LIMIT_NS = 5.0
LOAD_OHM = 100.0
FIGURES = ["freq_ghz", "t90_ns", "period_spread_pct", "pout_dbm", "power_mw", "supply_ma", "inphase_db",
           "hd2_outp_dbc", "hd2_outn_dbc", "hd3_dbc", "window_drift_pct", "vce_enable_v", "iref_peak_v"]


def inphase_db(time, output, common, start, stop):
    """In-phase swing of the two outputs against their differential swing, ac rms in dB."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16:
        raise MeasureError("too few points for the in-phase ratio")
    differential = np.std(output[keep])
    if differential <= 0:
        raise MeasureError("no differential swing")
    return 20.0 * np.log10(max(np.std(common[keep]), 1e-12) / differential)


def harmonic_dbc(time, signal, freq, order, cycles):
    """Level of one harmonic against the fundamental over the final window."""
    first = fundamental(time, signal, freq, FINAL_STOP_S, cycles)
    harmonic = fundamental(time, signal, order * freq, FINAL_STOP_S, order * cycles)
    return 20.0 * np.log10(max(harmonic, 1e-12) / first)


def window_drift_pct(time, output, start, stop):
    """Change of the cycle amplitude from the first to the second half of the window, in percent."""
    ends, amplitudes = cycle_amplitudes(time, output)
    middle = 0.5 * (start + stop)
    first = amplitudes[(ends >= start) & (ends < middle)]
    second = amplitudes[(ends >= middle) & (ends <= stop)]
    if first.size < 5 or second.size < 5:
        raise MeasureError("fewer than five cycles in a half of the window")
    return 100.0 * abs(second.mean() / first.mean() - 1.0)


def conducting_from(time, emitter_resistor):
    """First time that the core's V_E reaches a tenth of its settled level, about 0.6 mA per side in R_E.

    Before that the HBTs are off and their VCE is the supply itself."""
    settled = emitter_resistor[(time >= FINAL_START_S) & (time <= FINAL_STOP_S)].mean()
    above = np.nonzero(emitter_resistor >= CONDUCTING_SHARE * settled)[0]
    if settled <= 0 or above.size == 0:
        raise MeasureError("the core's V_E never rises")
    return float(time[above[0]])


def iref_peak(time, iref):
    """Highest voltage of the IREF pin from enable on: the compliance that the reference source needs."""
    after = time >= ENABLE_S
    if not np.any(after):
        raise MeasureError("no points after enable")
    if not np.all(np.isfinite(iref[after])):
        raise MeasureError("the IREF pin's voltage is not finite after enable")
    return float(iref[after].max())


def figures(path, gear=False):
    waves = read_waves(path, NODES + ["v(vccs)", "i(vvcc)", "v(iref)"])
    time = waves["time"]
    output = waves["v(outp)"] - waves["v(outn)"]

    read = frequency(time, output, FINAL_START_S, FINAL_STOP_S)
    freq = read if gear else step_corrected(read, STEP_S)
    spread = period_spread_pct(time, output, FINAL_START_S, FINAL_STOP_S)
    cycles = int((FINAL_STOP_S - FINAL_START_S) * read)
    amplitude = fundamental(time, output, read, FINAL_STOP_S, cycles)
    try:
        t90, _ = settle_time(time, output, ENABLE_S, FINAL_START_S, FINAL_STOP_S)
        settled = True
    except NotSettled as error:
        if error.at_least * 1e9 <= STARTUP_LIMIT_NS:
            raise
        t90, settled = error.at_least, False
    common = 0.5 * (waves["v(outp)"] + waves["v(outn)"])
    keep = (time >= FINAL_START_S) & (time <= FINAL_STOP_S)
    power = -1000.0 * np.trapezoid(waves["v(vccs)"][keep] * waves["i(vvcc)"][keep], time[keep]) / (
        time[keep][-1] - time[keep][0])
    return swings(waves, FINAL_START_S, FINAL_STOP_S) | {
        "freq_ghz": freq / 1e9,
        "freq_read_ghz": read / 1e9,
        "window_drift_pct": window_drift_pct(time, output, FINAL_START_S, FINAL_STOP_S),
        "vce_enable_v": swings(waves, conducting_from(time, waves["v(xdut.rep)"]), FINAL_STOP_S)["vce_peak_v"],
        "iref_peak_v": iref_peak(time, waves["v(iref)"]),
        "t90_ns": t90 * 1e9,
        "period_spread_pct": spread,
        "pout_dbm": power_dbm(amplitude, LOAD_OHM),
        "inphase_db": inphase_db(time, output, common, FINAL_START_S, FINAL_STOP_S),
        "power_mw": power,
        "supply_ma": -1000.0 * float(np.mean(waves["i(vvcc)"][keep])),
        # the second harmonic is common to both pins, so it is taken on outp alone
        "hd2_outp_dbc": harmonic_dbc(time, waves["v(outp)"], read, 2, cycles),
        "hd2_outn_dbc": harmonic_dbc(time, waves["v(outn)"], read, 2, cycles),
        "hd3_dbc": harmonic_dbc(time, output, read, 3, cycles),
        "settled": settled,
    }


def fell_back_to_gear(folder):
    """Whether the deck's log says that its trapezoidal run was repeated with gear."""
    log = os.path.join(folder, "run.log")
    if not os.path.exists(log):
        raise MeasureError(f"no deck log at {log}")
    with open(log, errors="replace") as handle:
        return GEAR_NOTE in handle.read()


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "startup.txt")
    try:
        gear = fell_back_to_gear(folder)
        values = figures(path, gear)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    # a growing output's window figures are not the settled ones, so only its start-up bound and the
    # IREF pin's peak, which the window does not bear on, are printed
    if not values["settled"]:
        print(f"output not settled when the window opens at {FINAL_START_S * 1e9:g} ns: t90_ns is the time that "
              f"the start-up is known to exceed, and no figure of the window is printed")
        print(f"t90_ns = {values['t90_ns']:.6g}")
        print(f"iref_peak_v = {values['iref_peak_v']:.6g}")
        return 0
    print(f"core V_E {values['ve_v']:.3f} V, base swing {values['base_swing_v']:.3f} V, "
          f"collector swing {values['collector_swing_v']:.3f} V, peak VCE {values['vce_peak_v']:.3f} V settled")
    print(f"frequency {values['freq_read_ghz']:.4f} GHz as read, "
          + ("gear run, not corrected" if gear else f"corrected for the {STEP_S * 1e12:g} ps trapezoidal step"))
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
