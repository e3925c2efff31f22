"""Figures of the startup bench from its differential output waveform."""

import os
import sys

from .measure import MeasureError, frequency, fundamental, period_spread_pct, power_dbm, read_waves, settle_time

ENABLE_S = 0.2e-9
FINAL_START_S = 10e-9
FINAL_STOP_S = 12e-9
LOAD_OHM = 100.0


def figures(path):
    waves = read_waves(path, ["v(outp)", "v(outn)"])
    time = waves["time"]
    output = waves["v(outp)"] - waves["v(outn)"]

    freq = frequency(time, output, FINAL_START_S, FINAL_STOP_S)
    spread = period_spread_pct(time, output, FINAL_START_S, FINAL_STOP_S)
    cycles = int((FINAL_STOP_S - FINAL_START_S) * freq)
    amplitude = fundamental(time, output, freq, FINAL_STOP_S, cycles)
    t90, _ = settle_time(time, output, ENABLE_S, FINAL_START_S, FINAL_STOP_S)
    return {
        "freq_ghz": freq / 1e9,
        "t90_ns": t90 * 1e9,
        "period_spread_pct": spread,
        "pout_dbm": power_dbm(amplitude, LOAD_OHM),
    }


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.txt")
    try:
        values = figures(path)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
