"""One transient of the whole LOBAR circuit from its EN-high operating point."""

import os
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, cycle_amplitudes, frequency, fundamental, power_dbm, read_waves, step_corrected

ROOT = Path(__file__).resolve().parent.parent
LOAD_OHM = 100.0
STOP_S = 1.0e-9
MEASURE_S = 0.3e-9
# the trapezoidal step reads 77 GHz 0.48% low at 0.5 ps, which step_corrected removes; a point
# that falls back to gear, whose error the relation does not describe, runs at the check step
STEP_S = 0.5e-12
CHECK_STEP_S = 0.125e-12
NGSPICE_TIMEOUT_S = 900

# differential kick into the bases at the start: 5 mA for 4 ps, 20 fC, puts about 0.1 V on the
# tank, and every point tried was at its full swing by 0.3 ns. Grown from tank noise alone, band
# code 7 at slow_cold took 1 ns to reach it. With the kick the frequency and peak voltages of the
# last 0.3 ns moved by at most 0.05 GHz and 4 mV against a noise-started 1.5 ns run
KICK_A = 5e-3
KICK_S = 4e-12

# supply, reference, enable, band and tuning pins through their source impedances, and the load
PINS = """vvcc vccs 0 {supply}
rvcc vccs vcc 0.1
iiref 0 iref {iref}
rirefpar iref 0 200k
ven enx 0 {vdig}
ren enx en 1k
vband2 band2x 0 {band2}
rband2 band2x band2 1k
vband1 band1x 0 {band1}
rband1 band1x band1 1k
vband0 band0x 0 {band0}
rband0 band0x band0 1k
vtunep vtunepx 0 {vtunep}
rtunep vtunepx vtunep 100
vtunen vtunenx 0 {vtunen}
rtunen vtunenx vtunen 100
rload outp outn 100
"""

DECK = """LOBAR operating point {name}
.include {header}
.include {netlist}
.include {root}/circuits/lobar.spice

{pins}
xdut vcc 0 iref en band2 band1 band0 vtunep vtunen outp outn lobar

ikick xdut.basen xdut.basep pulse(0 {kick} 0 1p 1p {kick_width} 1)

.save {saved}
{options}

.control
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {waves} {saved}
.endc
.end
"""

NODES = ["v(outp)", "v(outn)", "v(xdut.colp)", "v(xdut.coln)", "v(xdut.emitp)", "v(xdut.emitn)",
         "v(xdut.xbuffer.dp)", "v(xdut.xbuffer.dn)", "v(xdut.basep)", "v(xdut.basen)", "v(xdut.rep)"]


@dataclass
class Point:
    band: int
    vtunep: float
    vtunen: float
    vcc: float
    ripple_v: float = 0.0
    ripple_hz: float = 0.0


class Waves(dict):
    """A run's waveform table with the fixed step and the integration method that made it."""

    def __init__(self, table, step, gear):
        super().__init__(table)
        self.step = step
        self.gear = gear


@dataclass
class Result:
    freq_ghz: float
    amplitude_v: float
    growth_pct: float
    pout_dbm: float
    vce_peak_v: float
    base_swing_v: float
    collector_swing_v: float
    ve_v: float
    bc_forward_v: float
    oscillating: bool
    freq_read_ghz: float = float("nan")
    gear: bool = False
    emitter_2f0_mv: float = float("nan")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDIG"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"missing environment: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def tuned(band, vtune, vcc, supply=None, ripple_v=0.0, ripple_hz=0.0):
    """A point at Vtune about a VCC/2 common level, with the pins held when the supply differs from vcc."""
    return Point(band, vcc / 2 + vtune / 2, vcc / 2 - vtune / 2, vcc if supply is None else supply, ripple_v, ripple_hz)


def bits(band):
    if not 0 <= band <= 7:
        raise MeasureError(f"band code {band} out of range")
    return [(band >> bit) & 1 for bit in range(3)]


def pin_drive(vcc, vdig, band, vtunep, vtunen, iref=0.5e-3, ripple_v=0.0, ripple_hz=0.0):
    """The bench's pin sources for one band code and tuning point, with an optional sine on VCC."""
    band0, band1, band2 = (vdig * bit for bit in bits(band))
    supply = f"dc {vcc} sin({vcc} {ripple_v} {ripple_hz})" if ripple_v else f"{vcc}"
    return PINS.format(supply=supply, iref=iref, vdig=vdig, band0=band0, band1=band1, band2=band2,
                       vtunep=vtunep, vtunen=vtunen)


def simulate(point, name, env, stop=STOP_S, step=STEP_S):
    """Run one point in its own folder and return its waveforms."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    vdig = float(env["SIGNOFF_VDIG"])
    waves = folder / "waves.txt"
    pins = pin_drive(point.vcc, vdig, point.band, point.vtunep, point.vtunen, ripple_v=point.ripple_v,
                     ripple_hz=point.ripple_hz)
    deck = DECK.format(name=name, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT, pins=pins,
                       kick=KICK_A, kick_width=KICK_S, stop=stop, step="{step}",
                       saved=" ".join(NODES), waves=waves.name, options="{options}")
    # the kit's HBTs can stall the trapezoidal step at low current, so a failed
    # run is repeated once with gear integration and a tighter reltol
    attempts = [("", step), (".option method=gear reltol=1e-4", min(step, CHECK_STEP_S))]
    for attempt, (options, run_step) in enumerate(attempts):
        if waves.exists():
            waves.unlink()
        (folder / "run.sp").write_text(deck.replace("{options}", options).replace("{step}", f"{run_step * 1e12:g}p"))
        with open(folder / f"run{attempt}.log", "w") as log:
            try:
                status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S).returncode
            except subprocess.TimeoutExpired as error:
                raise MeasureError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from error
        if status == 0 and waves.exists():
            table = read_waves(waves, NODES)
            if table["time"][-1] >= stop * (1 - 1e-6):
                return Waves(table, run_step, gear=attempt > 0)
        print(f"{name}: ngspice run {attempt} failed (status {status}), see {folder / f'run{attempt}.log'}")
    raise MeasureError(f"{name}: ngspice failed twice, see {folder}")


def swings(table, start, stop):
    """Peak VCE of the active HBTs, peak forward B-C voltage of the core, swings and V_E over a window."""
    time = table["time"]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16:
        raise MeasureError("too few points in the window")

    def peak(name):
        return 0.5 * (table[name][keep].max() - table[name][keep].min())

    vce = max(np.max(table[collector][keep] - table[emitter][keep]) for collector, emitter in (
        ("v(xdut.colp)", "v(xdut.emitp)"), ("v(xdut.coln)", "v(xdut.emitn)"),
        ("v(outp)", "v(xdut.xbuffer.dp)"), ("v(outn)", "v(xdut.xbuffer.dn)")))
    forward = max(np.max(table[base][keep] - table[collector][keep]) for base, collector in (
        ("v(xdut.basep)", "v(xdut.colp)"), ("v(xdut.basen)", "v(xdut.coln)")))
    return {
        "vce_peak_v": float(vce),
        "bc_forward_v": float(forward),
        "base_swing_v": peak("v(xdut.basep)"),
        "collector_swing_v": peak("v(xdut.colp)"),
        "ve_v": float(table["v(xdut.rep)"][keep].mean()),
    }


def evaluate(table, stop=STOP_S, window=MEASURE_S, min_amplitude=0.1):
    """Frequency, amplitude and peak VCE of the last window of a run.

    A trapezoidal run that carries its step has its frequency corrected for the step's error; a gear
    run's frequency is taken as read."""
    time = table["time"]
    output = table["v(outp)"] - table["v(outn)"]
    whole = swings(table, 0.0, stop)
    levels = swings(table, stop - window, stop) | {key: whole[key] for key in ("vce_peak_v", "bc_forward_v")}
    ends, amplitudes = cycle_amplitudes(time, output)
    late = ends >= stop - window
    earlier = (ends >= stop - 2 * window) & (ends < stop - window)
    gear = getattr(table, "gear", False)
    if np.count_nonzero(late) < 5 or np.count_nonzero(earlier) < 5:
        return Result(float("nan"), float(amplitudes[late].mean()) if np.any(late) else 0.0,
                      float("nan"), float("nan"), oscillating=False, gear=gear, **levels)
    read = frequency(time, output, stop - window, stop)
    step = getattr(table, "step", None)
    freq = read if step is None or gear else step_corrected(read, step)
    cycles = int(window * read)
    amplitude = fundamental(time, output, read, stop, cycles)
    common = 0.5 * (table["v(xdut.emitp)"] + table["v(xdut.emitn)"])
    emitter_2f0 = fundamental(time, common, 2 * read, stop, 2 * cycles)
    growth = 100.0 * (amplitudes[late].mean() / amplitudes[earlier].mean() - 1.0)
    oscillating = amplitude >= min_amplitude and abs(growth) < 5.0
    return Result(freq / 1e9, amplitude, growth, power_dbm(amplitude, LOAD_OHM), oscillating=oscillating,
                  freq_read_ghz=read / 1e9, gear=gear, emitter_2f0_mv=1000.0 * emitter_2f0, **levels)


def run_timed(name, main):
    """Run a bench's main, print the CPU time of its ngspice runs, then any failure as the last line."""
    try:
        status = main()
    except MeasureError as error:
        print(f"cpu time {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s")
        print(f"{name}: {error}")
        return 1
    print(f"cpu time {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s")
    return status
