"""Figures of the startup bench from its differential output waveform."""

import os
import sys

import numpy as np

from .measure import (MeasureError, NotSettled, frequency, fundamental, period_spread_pct, power_dbm, read_waves,
                      settle_time)
from .runner import NODES, swings

ENABLE_S = 0.2e-9
FINAL_START_S = 8e-9
FINAL_STOP_S = 10e-9
# the specification's start-up limit. An output still growing when the final window opens is
# printed with the time its start-up is known to exceed, which lies past this limit
STARTUP_LIMIT_NS = 5.0
LOAD_OHM = 100.0
FIGURES = ["freq_ghz", "t90_ns", "period_spread_pct", "pout_dbm", "power_mw", "supply_ma", "inphase_db",
           "hd2_outp_dbc", "hd3_dbc"]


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


def figures(path):
    waves = read_waves(path, NODES + ["v(vccs)", "i(vvcc)"])
    time = waves["time"]
    output = waves["v(outp)"] - waves["v(outn)"]

    freq = frequency(time, output, FINAL_START_S, FINAL_STOP_S)
    spread = period_spread_pct(time, output, FINAL_START_S, FINAL_STOP_S)
    cycles = int((FINAL_STOP_S - FINAL_START_S) * freq)
    amplitude = fundamental(time, output, freq, FINAL_STOP_S, cycles)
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
        "t90_ns": t90 * 1e9,
        "period_spread_pct": spread,
        "pout_dbm": power_dbm(amplitude, LOAD_OHM),
        "inphase_db": inphase_db(time, output, common, FINAL_START_S, FINAL_STOP_S),
        "power_mw": power,
        "supply_ma": -1000.0 * float(np.mean(waves["i(vvcc)"][keep])),
        # the second harmonic is common to both pins, so it is taken on outp alone
        "hd2_outp_dbc": harmonic_dbc(time, waves["v(outp)"], freq, 2, cycles),
        "hd3_dbc": harmonic_dbc(time, output, freq, 3, cycles),
        "settled": settled,
    }


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.txt")
    try:
        values = figures(path)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    # a growing output's window figures are not the settled ones, so only its start-up bound is printed
    if not values["settled"]:
        print(f"output not settled when the window opens at {FINAL_START_S * 1e9:g} ns: t90_ns is the time that "
              f"the start-up is known to exceed, and no other figure is printed")
        print(f"t90_ns = {values['t90_ns']:.6g}")
        return 0
    print(f"core V_E {values['ve_v']:.3f} V, base swing {values['base_swing_v']:.3f} V, "
          f"collector swing {values['collector_swing_v']:.3f} V, peak VCE {values['vce_peak_v']:.3f} V")
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
