"""Tank current paths of the drawn cells from the layout script, and the netlist straps that carry them."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError
from .runner import ROOT, run_timed

LEAF_CELLS = ("lobar_core", "lobar_var", "lobar_bank_unit", "lobar_bank_level")
CARRIED_PH = 0.5
LAYOUT_TIMEOUT_S = 300

PATH_LINE = re.compile(r"^path (\S+) (\S+): .*?, (-?[0-9.]+) pH, ([0-9.]+) ohm(?:, strap (\S+))?$")
STRAP_LINE = re.compile(r"^strap (\S+) (\S+): l=(-?[0-9.]+)p r=([0-9.]+)$")
NETLIST_STRAP = re.compile(r"^(xs_\S+)\s+\S+\s+\S+\s+strap\s+l=([0-9.]+)p\s+r=([0-9.]+)", re.MULTILINE)


def parse(text):
    """Paths as {(cell, name): (inductance, resistance, strap)} and straps as {name: (inductance, resistance)}."""
    paths, straps = {}, {}
    for line in text.splitlines():
        if line.startswith("path "):
            found = PATH_LINE.match(line)
            if not found:
                raise MeasureError(f"unparsed path line: {line}")
            cell, name, inductance, resistance, strap = found.groups()
            paths[(cell, name)] = (float(inductance), float(resistance), strap)
        elif line.startswith("strap "):
            found = STRAP_LINE.match(line)
            if not found:
                raise MeasureError(f"unparsed strap line: {line}")
            straps[found.group(2)] = (float(found.group(3)), float(found.group(4)))
    if not paths:
        raise MeasureError("the layout script printed no paths")
    return paths, straps


def netlist_straps(texts):
    """Strap instances of the netlists as {instance: (inductance, resistance)}."""
    found = {}
    for text in texts:
        for instance, inductance, resistance in NETLIST_STRAP.findall(text):
            found[instance] = (float(inductance), float(resistance))
    return found


def check(paths, straps, instances):
    """Problems with the straps: a path of 0.5 pH or more with no strap, a strap the netlist lacks or
    carries at another value, or a netlist strap that no printed path stands behind."""
    problems = []
    for (cell, name), (inductance, _, strap) in sorted(paths.items()):
        if inductance >= CARRIED_PH and strap not in straps:
            problems.append(f"path {cell} {name} ({inductance:.3f} pH) names no printed strap")
    for name, (inductance, resistance) in sorted(straps.items()):
        carried = {key: value for key, value in instances.items() if re.fullmatch(rf"xs_{name}(_[pn])?", key)}
        if not carried:
            problems.append(f"strap {name} is in no netlist")
        for key, (l_net, r_net) in sorted(carried.items()):
            if abs(l_net - inductance) > 0.006 or abs(r_net - resistance) > 0.00006:
                problems.append(f"{key} carries l={l_net}p r={r_net} where the layout gives "
                                f"l={inductance:.2f}p r={resistance:.4f}")
    for key in sorted(instances):
        if not any(re.fullmatch(rf"xs_{name}(_[pn])?", key) for name in straps):
            problems.append(f"{key} carries no path that the layout prints")
    return problems


def largest(paths):
    """Largest path inside a drawn leaf cell."""
    inside = {key: value for key, value in paths.items() if key[0] in LEAF_CELLS}
    if not inside:
        raise MeasureError("no path inside a drawn leaf cell")
    key = max(inside, key=lambda item: inside[item][0])
    return key, inside[key][0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/paths"))
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    environment = dict(os.environ, LAYOUT_DIR=str(folder / "gds"),
                       KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout")
    try:
        run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "lobar_layout.py")], cwd=ROOT,
                             env=environment, capture_output=True, text=True, timeout=LAYOUT_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"layout script did not run: {error}") from error
    (folder / "layout.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"layout script exited with {run.returncode}, see {folder / 'layout.log'}")
    paths, straps = parse(run.stdout)
    for line in run.stdout.splitlines():
        if line.startswith(("path ", "strap ")):
            print(line)
    texts = [path.read_text() for path in sorted((ROOT / "circuits").glob("*.spice"))]
    problems = check(paths, straps, netlist_straps(texts))
    (cell, name), inductance = largest(paths)
    print(f"largest path inside a drawn leaf cell: {cell} {name}")
    print(f"path_inductance_ph = {inductance:.4f}")
    for problem in problems:
        print(f"not carried: {problem}")
    print(f"paths_not_carried = {len(problems)}")
    return 0


if __name__ == "__main__":
    sys.exit(run_timed("paths", main))
