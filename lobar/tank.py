"""Small-signal tank of the whole circuit at its operating point, split into the core and its load."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError
from .runner import NGSPICE_TIMEOUT_S, ROOT, environment, pin_drive, run_timed

CODES = [0, 4, 7]
IREF_A = 0.5e-3
CURRENT_STEP = 1.1
F0_HZ = 77e9

# the bench's own copy of the top level with an ammeter in each core base lead, ahead of its strap
PROBES = """vprobep padp corebp 0
vproben padn corebn 0
"""

DECK = """LOBAR tank {name}
.include {header}
.include {netlist}
{top}

{pins}
xdut vcc 0 iref en band2 band1 band0 vtunep vtunen outp outn lobar_probed

iacp 0 xdut.padp dc 0 ac 0.5
iacn xdut.padn 0 dc 0 ac 0.5

.control
op
let vbe = v(xdut.basep) - v(xdut.emitp)
let vce = v(xdut.colp) - v(xdut.emitp)
let vbase = v(xdut.basep)
let voff = v(xdut.voff)
echo "op_vbe $&vbe"
echo "op_vce $&vce"
echo "op_vbase $&vbase"
echo "op_voff $&voff"
ac lin {points} 50g 110g
let vdiff = v(xdut.padp) - v(xdut.padn)
let ytotal = 1 / vdiff
let ycore = (i(v.xdut.vprobep) - i(v.xdut.vproben)) / vdiff
wrdata tank.txt real(ytotal) imag(ytotal) real(ycore) imag(ycore)
{noise}
.endc
.end
"""

NOISE = """noise v(xdut.padp, xdut.padn) iacp lin 1 77g 77g
setplot noise1
let vn = onoise_spectrum
echo "noise_v_rthz $&vn"
setplot ac1
let zdiff = mag(v(xdut.padp) - v(xdut.padn)) / 0.5
meas ac zmag find zdiff at=77g
echo "zdiff_77 $&zmag"
"""

DEVICE = """LOBAR core device at its operating point
.include {header}
.include {netlist}

vb base 0 dc {vbe} ac 1
vc coll 0 dc {vce} ac 1
xq coll base 0 0 npn13G2 Nx={nx} selft=0
va top 0 dc 0 ac 1
xc1 top 0 cap_cmim w={c1w} l={c1l}

.control
ac lin 1 {f0} {f0}
let cbe = imag(-i(vb)) / (2 * pi * {f0})
let c1 = imag(-i(va)) / (2 * pi * {f0})
echo "device_cbe $&cbe"
echo "device_c1 $&c1"
.endc
.end
"""


def top_level():
    """The top level with each core base lead brought out through an ammeter."""
    text = (ROOT / "circuits" / "lobar.spice").read_text()
    parent = ".include lobar_tune.spice\n"
    if parent not in text:
        raise MeasureError("circuits/lobar.spice: no include of lobar_tune.spice")
    text = text.replace(parent, f".include {ROOT}/circuits/lobar_tune.spice\n")
    for side in "pn":
        lead = re.compile(rf"^(xs_core_base_{side}\s+)pad{side}\s", re.MULTILINE)
        if len(lead.findall(text)) != 1:
            raise MeasureError(f"circuits/lobar.spice: no single xs_core_base_{side} strap from pad{side}")
        text = lead.sub(rf"\1coreb{side} ", text)
    text = text.replace(".subckt lobar ", ".subckt lobar_probed ", 1).replace(".ends lobar", PROBES + ".ends lobar_probed")
    if ".subckt lobar_probed " not in text:
        raise MeasureError("circuits/lobar.spice: no lobar subcircuit")
    return text


def core_sizes():
    """Nx of the core HBT and the size of C1, from the core's schematic."""
    text = (ROOT / "circuits" / "lobar_core.spice").read_text()
    hbt = re.search(r"^xq1\s+\S+\s+\S+\s+\S+\s+\S+\s+npn13G2\s+Nx=(\d+)", text, re.MULTILINE | re.IGNORECASE)
    cap = re.search(r"^xc1p\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, re.MULTILINE)
    if not hbt or not cap:
        raise MeasureError("circuits/lobar_core.spice: xq1 or xc1p not found")
    return int(hbt.group(1)), cap.group(1), cap.group(2)


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{folder.name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from error
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"{folder.name}: ngspice exit {done.returncode}, see {folder / 'run.log'}")
    return done.stdout


def echoed(output, name):
    found = re.findall(rf"^{name}\s+(\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{name} not printed once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasureError(f"{name}: {found[0]!r} is not a number") from error
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def read_admittance(path):
    """Frequency and the total and core admittances from the bench's wrdata table."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 8 or table.shape[0] < 3:
        raise MeasureError(f"{path}: expected 8 columns and three or more rows")
    freq = table[:, 0]
    return freq, table[:, 1] + 1j * table[:, 3], table[:, 5] + 1j * table[:, 7]


def resonance(freq, total, core):
    """Resonance of the whole tank and the core's negative conductance against the load's loss there.

    The resonance is the first frequency where the susceptance of the whole tank rises through zero.
    """
    freq, total, core = (np.asarray(value) for value in (freq, total, core))
    susceptance = total.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size == 0:
        raise MeasureError("the tank has no resonance in the swept range")
    index = rising[0]
    fraction = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    fres = freq[index] + fraction * (freq[index + 1] - freq[index])
    g_total = np.interp(fres, freq, total.real)
    g_core = np.interp(fres, freq, core.real)
    g_load = g_total - g_core
    if g_load <= 0:
        raise MeasureError("the load of the tank shows no loss")
    return fres, g_total, -g_core / g_load


def admittance_run(env, top, name, code, iref=IREF_A, vcc=None, tuning=None, noise=False, header=None, points=1201):
    """AC run of the whole circuit at its operating point: its printed output and the admittance table.

    The tuning pins default to Vtune = VCC/2 about a VCC/2 common level, and are held where given."""
    corner_vcc = float(env["SIGNOFF_VDD"])
    vcc = corner_vcc if vcc is None else vcc
    vtunep, vtunen = (0.75 * corner_vcc, 0.25 * corner_vcc) if tuning is None else tuning
    pins = pin_drive(vcc, float(env["SIGNOFF_VDIG"]), code, vtunep, vtunen, iref=iref)
    folder = Path(env["SIGNOFF_DIR"]) / name
    deck = DECK.format(name=name, header=header or env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], top=top,
                       pins=pins, noise=NOISE if noise else "", points=points)
    output = ngspice(folder, deck)
    return output, read_admittance(folder / "tank.txt")


def point(env, top, name, code, iref, noise=False):
    output, table = admittance_run(env, top, name, code, iref, noise=noise)
    fres, g_total, ratio = resonance(*table)
    values = {"fres": fres, "g_total": g_total, "ratio": ratio,
              "vbe": echoed(output, "op_vbe"), "vce": echoed(output, "op_vce")}
    if noise:
        values["noise"] = echoed(output, "noise_v_rthz") / echoed(output, "zdiff_77")
    return values


def main():
    env = environment()
    top = top_level()
    results = {code: point(env, top, f"code{code}", code, IREF_A, noise=code == 4) for code in CODES}
    stepped = point(env, top, "code4_current", 4, IREF_A * CURRENT_STEP)

    nx, c1w, c1l = core_sizes()
    nominal = results[4]
    output = ngspice(Path(env["SIGNOFF_DIR"]) / "device",
                     DEVICE.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vbe=nominal["vbe"],
                                   vce=nominal["vce"], nx=nx, c1w=c1w, c1l=c1l, f0=F0_HZ))
    cbe = echoed(output, "device_cbe")
    c1 = echoed(output, "device_c1")
    if cbe <= 0 or c1 <= 0:
        raise MeasureError(f"device capacitances not positive: C_BE {cbe:.4g} F, C1 {c1:.4g} F")

    for code in CODES:
        value = results[code]
        print(f"code {code}: resonance {value['fres'] / 1e9:.3f} GHz, net conductance {1e3 * value['g_total']:.3f} mS, "
              f"core against load {value['ratio']:.3f}")
    print(f"core device at {nominal['vbe']:.3f} V VBE, {nominal['vce']:.3f} V VCE, Nx={nx}: "
          f"C_BE {cbe * 1e15:.2f} fF, C1 {c1 * 1e15:.2f} fF at 77 GHz")
    print(f"fres_ghz = {nominal['fres'] / 1e9:.4f}")
    print(f"g_start_ms = {-1e3 * nominal['g_total']:.4f}")
    for code in CODES:
        print(f"start_ratio_code{code} = {results[code]['ratio']:.4f}")
    print(f"c1_ratio_k = {(c1 + cbe) / cbe:.4f}")
    print(f"frequency change for 10% more current {100 * (stepped['fres'] / nominal['fres'] - 1):+.4f} %")
    print(f"fres_current_change_pct = {100 * abs(stepped['fres'] / nominal['fres'] - 1):.4f}")
    print(f"noise_pa_rthz = {nominal['noise'] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_timed("tank", main))
