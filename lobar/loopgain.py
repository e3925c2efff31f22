"""Loop gain of the lobar_bias feedback loops by Middlebrook's double injection."""

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_waves
from .runner import environment, run_timed

CELL = "lobar_bias"
PORTS = "iref en band0 band1 band2 vbb vgb vcas voff hold ilegp ilegn vcc gnd"
CODES = (0, 7)
NGSPICE_TIMEOUT_S = 600
COLUMNS = ["va_re", "va_im", "vb_re", "vb_im", "ib_re", "ib_im"]


@dataclass
class Loop:
    name: str
    device: str
    terminal: int
    about: str


# each loop is broken at one device terminal: the driving node keeps its name,
# the device terminal moves onto a new node behind the injection source
LOOPS = [
    Loop("vbb", "xmfb", 2, "qref and the pmos shunt follower on vbb, broken at the follower gate"),
    Loop("vcas", "xmfc", 2, "qc and the pmos shunt follower on vcas, broken at the follower gate"),
    Loop("voff", "xqvd", 2, "shunt vbe multiplier on voff, broken at the npn base"),
]

DECK = """loop gain {loop} at band code {code}
.include {header}
{cell}

vbias vcc_b 0 {vdd}
vsup vcc 0 {vdd}
iiref 0 iref 0.5m
rirefpar iref 0 200k
ven enx 0 {vdig}
ren enx en 1k
vband0 band0x 0 {band0}
rband0 band0x band0 1k
vband1 band1x 0 {band1}
rband1 band1x band1 1k
vband2 band2x 0 {band2}
rband2 band2x band2 1k
xdut iref en band0 band1 band2 vbb vgb vcas voff hold rep ren vcc_b 0 brka brkb lobar_bias_loop

* injection
vinj brkb brka dc 0 ac 1
iinj 0 brka dc 0 ac 0

* vbb load: damping resistor, base inductors and core stand-ins
xdvbb vbb 0 cap_cmim w=13u l=13u
xrdamp vbb vbbt 0 rsil w=4u l=10u
xlbp vbbt basep inductor l=15.5p
xlbn vbbt basen inductor l=15.5p
xq1 vcc basep emitp 0 npn13G2 Nx=8
xq2 vcc basen emitn 0 npn13G2 Nx=8
xc1p basep emitp cap_cmim w=8.75u l=8.75u
xc1n basen emitn cap_cmim w=8.75u l=8.75u
xcep emitp 0 cap_cmim w=13u l=13u
xcen emitn 0 cap_cmim w=13u l=13u
xleep emitp rep inductor l=300p
xleen emitn ren inductor l=300p
xrep rep 0 0 rsil w=4u l=14.7u
xren ren 0 0 rsil w=4u l=14.7u

* vcas load: cascode bases and their decoupling
xcb vcas 0 cap_cmim w=12u l=12u
xq3 vcc vcas e3 0 npn13G2 Nx=4
i3 e3 0 8m
xq4 vcc vcas e4 0 npn13G2 Nx=4
i4 e4 0 8m

* vgb load
xrg1 vgb g1 0 rppd w=0.5u l=3.6u
xm1 vcc g1 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xrg2 vgb g2 0 rppd w=0.5u l=3.6u
xm2 vcc g2 0 0 sg13_lv_nmos w=40u l=0.13u ng=20

* voff load: bank level resistors, grounded when their band bit is high
xroff0 voff lev0 0 rppd w=0.5u l=40u
xmlev0 lev0 band0 0 0 sg13_lv_nmos w=1u l=0.13u
xroff1 voff lev1 0 rppd w=0.5u l=40u
xmlev1 lev1 band1 0 0 sg13_lv_nmos w=1u l=0.13u
xroff2 voff lev2 0 rppd w=0.5u l=40u
xmlev2 lev2 band2 0 0 sg13_lv_nmos w=1u l=0.13u

.control
set wr_singlescale
set wr_vecnames
op
print v(brka) v(vbb) v(vcas) v(voff)
ac dec 40 1e5 1e12
let va_re = real(v(brka))
let va_im = imag(v(brka))
let vb_re = real(v(brkb))
let vb_im = imag(v(brkb))
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1e5 1e12
let ib_re = -real(i(vinj))
let ib_im = -imag(i(vinj))
let va_re = {first}.va_re
let va_im = {first}.va_im
let vb_re = {first}.vb_re
let vb_im = {first}.vb_im
wrdata {table} va_re va_im vb_re vb_im ib_re ib_im
.endc
.end
"""


def extract_cell(netlist_text, cell=CELL):
    """The lines of one .subckt, from its header to its .ends."""
    lines = netlist_text.splitlines()
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell:
            start = index
            break
    if start is None:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    for index in range(start + 1, len(lines)):
        fields = lines[index].split()
        if fields and fields[0].lower() == ".subckt":
            break
        if fields and fields[0].lower() == ".ends":
            return lines[start:index + 1]
    raise MeasureError(f".subckt {cell} has no .ends")


def break_loop(cell_lines, loop):
    """A copy of the cell with the loop's device terminal moved onto a new node.

    The copy has two ports after the cell's own: the node that drove the
    terminal and the new node (brkb) on the terminal."""
    header = cell_lines[0].split()
    if " ".join(header[2:]).lower() != PORTS:
        raise MeasureError(f"unexpected ports of {CELL}: {' '.join(header[2:])}")
    if any(re.search(r"\bbrkb\b", line, re.IGNORECASE) for line in cell_lines):
        raise MeasureError(f"{CELL} already has a node brkb")
    body, found, driver = [], 0, None
    for line in cell_lines[1:]:
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == loop.device:
            if len(fields) <= loop.terminal + 1:
                raise MeasureError(f"{loop.device} has no terminal {loop.terminal}")
            driver = fields[loop.terminal]
            fields[loop.terminal] = "brkb"
            line = " ".join(fields)
            found += 1
        body.append(line)
    if found != 1:
        raise MeasureError(f"{loop.device} found {found} times in {CELL}")
    if driver.lower() in header[2:]:
        raise MeasureError(f"{loop.device} terminal {loop.terminal} is on the port {driver}")
    return [f".subckt lobar_bias_loop {' '.join(header[2:])} {driver} brkb"] + body, driver


def read_table(path):
    """Frequency and the six real columns of one double-injection run."""
    column = read_waves(path, COLUMNS, scale="frequency")
    freq = column["frequency"]
    if freq[0] <= 0:
        raise MeasureError(f"{path}: frequency does not start above 0")
    va = column["va_re"] + 1j * column["va_im"]
    vb = column["vb_re"] + 1j * column["vb_im"]
    ib = column["ib_re"] + 1j * column["ib_im"]
    return freq, va, vb, ib


def double_injection(va, vb, ib):
    """Loop gain from a 1 V series injection (node voltages va on the driving side,
    vb on the loaded side) and a 1 A injection into the driving side (ib flows on
    into the loaded side). T is positive at low frequency for negative feedback."""
    va, vb, ib = (np.asarray(value, dtype=complex) for value in (va, vb, ib))
    if np.any(vb == 0) or np.any(ib == 0):
        raise MeasureError("zero response at the break point")
    tv = -va / vb
    ti = (1.0 - ib) / ib
    denominator = tv + ti + 2.0
    if np.any(denominator == 0):
        raise MeasureError("singular loop gain")
    return (tv * ti - 1.0) / denominator


@dataclass
class Margin:
    pm_deg: float
    crossover_hz: float
    dc_gain_db: float


def phase_margin(freq, gain):
    """Phase margin at the last downward unity crossing of a loop gain, and its frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasureError("frequency and loop gain must be equal arrays of three or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("non-finite loop gain")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency must increase from above 0")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("zero loop gain")
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError(f"loop gain starts at {np.degrees(phase[0]):.0f} deg: positive feedback or wrong sign")
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    level = np.log(magnitude)
    down = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if down.size == 0:
        raise MeasureError("no unity-gain crossover in the frequency range")
    if level[-1] >= 0:
        raise MeasureError("loop gain is above unity at the highest frequency")
    index = down[-1]
    fraction = level[index] / (level[index] - level[index + 1])
    logf = np.log(freq[index]) + fraction * (np.log(freq[index + 1]) - np.log(freq[index]))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return Margin(pm_deg=float(180.0 + np.degrees(crossing_phase)), crossover_hz=float(np.exp(logf)),
                  dc_gain_db=float(20 * np.log10(magnitude[0])))


def run(loop, code, cell_lines, env):
    name = f"{loop.name}_code{code}"
    folder = Path(env["SIGNOFF_DIR"]) / "loopgain" / name
    folder.mkdir(parents=True, exist_ok=True)
    vdig = float(env["SIGNOFF_VDIG"])
    band0, band1, band2 = (vdig * ((code >> bit) & 1) for bit in range(3))
    table = folder / "loop.txt"
    if table.exists():
        table.unlink()
    deck = DECK.format(loop=loop.name, code=code, header=env["SIGNOFF_HEADER"], cell="\n".join(cell_lines),
                       vdd=env["SIGNOFF_VDD"], vdig=vdig, band0=band0, band1=band1, band2=band2,
                       first="ac1", table=table.name)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S).returncode
        except subprocess.TimeoutExpired as error:
            raise MeasureError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from error
    log_text = (folder / "run.log").read_text(errors="replace")
    if status != 0 or re.search(r"^\s*error", log_text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{name}: ngspice failed (status {status}), see {folder / 'run.log'}")
    freq, va, vb, ib = read_table(table)
    margin = phase_margin(freq, double_injection(va, vb, ib))
    print(f"{name}: {margin.pm_deg:.1f} deg at {margin.crossover_hz / 1e9:.3f} GHz, "
          f"low-frequency gain {margin.dc_gain_db:.1f} dB")
    return margin


def main():
    env = environment()
    try:
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {env['SIGNOFF_NETLIST']}: {error}") from error
    cell = extract_cell(netlist)
    failures = []
    for loop in LOOPS:
        broken, driver = break_loop(cell, loop)
        print(f"{loop.name}: {loop.about} ({loop.device} terminal {loop.terminal}, node {driver})")
        try:
            margins = [run(loop, code, broken, env) for code in CODES]
        except MeasureError as error:
            print(f"{loop.name}: {error}")
            failures.append(loop.name)
            continue
        worst = min(margins, key=lambda margin: margin.pm_deg)
        print(f"{loop.name}_pm_deg = {worst.pm_deg:.2f}")
        print(f"{loop.name}_crossover_ghz = {worst.crossover_hz / 1e9:.4f}")
    if failures:
        raise MeasureError(f"no margin for {', '.join(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(run_timed("loopgain", main))
