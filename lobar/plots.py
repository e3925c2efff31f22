"""Plots for the documents from a finished signoff run: band map and start-up envelope."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .measure import MeasureError, cycle_amplitudes, read_waves
from .startup import ENABLE_S

POINT = re.compile(r"^band (\d) vtune ([0-9.]+) V: ([0-9.]+|nan) GHz.*?(, not oscillating)?$", re.MULTILINE)
CORNERS = ["slow_cold", "tt", "fast_hot"]


def band_map(spec, target):
    # points that do not settle within the sweep's window are left out
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        log = spec / "sweep" / corner / "command.log"
        points = POINT.findall(log.read_text()) if log.exists() else []
        if not points:
            raise MeasureError(f"no sweep points in {log}")
        for band in range(8):
            rows = [(float(vtune), float(freq)) for code, vtune, freq, failed in points
                    if int(code) == band and not failed]
            if rows:
                axis.plot(*zip(*rows), marker=".", label=f"{band}")
        axis.axhspan(76.0, 77.0, color="0.85")
        axis.set_title(corner)
        axis.set_xlabel("Vtune (V)")
    axes[0].set_ylabel("frequency (GHz)")
    axes[-1].legend(title="band", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def startup_envelope(spec, target):
    waves = read_waves(spec / "startup" / "tt" / "startup.txt", ["v(outp)", "v(outn)"])
    ends, amplitudes = cycle_amplitudes(waves["time"], waves["v(outp)"] - waves["v(outn)"])
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot((ends - ENABLE_S) * 1e9, amplitudes)
    axis.set_xlabel("time from enable (ns)")
    axis.set_ylabel("differential output, V peak")
    axis.set_title("start-up at tt, band 4")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m lobar.plots build/signoff/NAME doc", file=sys.stderr)
        return 2
    spec, folder = Path(argv[1]) / "spec", Path(argv[2])
    try:
        band_map(spec, folder / "sweep_bands.png")
        startup_envelope(spec, folder / "startup_tt.png")
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
