"""CPU time of every bench run in a signoff output folder."""

import re
import sys
from pathlib import Path

DECK_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
COMMAND_TIME = re.compile(r"^cpu time ([0-9.eE+-]+) s$", re.MULTILINE)


def run_time(folder):
    """Seconds that one run spent in ngspice, or None when its log records none."""
    for name, pattern in (("command.log", COMMAND_TIME), ("run.log", DECK_TIME)):
        log = folder / name
        if log.exists():
            times = [float(value) for value in pattern.findall(log.read_text(errors="replace"))]
            return sum(times) if times else None
    return None


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lobar.cputime build/signoff/NAME", file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    benches = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
    if not benches:
        print(f"cputime: no bench runs under {spec}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'bench':<10} {'runs':>5} {'cpu s':>9} {'longest s':>10}  runs without a time")
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        times = {run.name: run_time(run) for run in runs}
        known = [value for value in times.values() if value is not None]
        missing = [name for name, value in times.items() if value is None]
        total += sum(known)
        print(f"{bench.name:<10} {len(runs):>5} {sum(known):>9.0f} {max(known, default=0.0):>10.0f}  "
              + (", ".join(missing) if missing else "-"))
    print(f"{'all':<10} {'':>5} {total:>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
