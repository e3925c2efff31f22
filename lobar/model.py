"""LOBAR model: the tank at one base node, its oscillation frequency, Leeson's phase noise and the FM spur."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares

from .measure import MeasureError, frequency_modulation
from .runner import ROOT, environment, evaluate, run_timed, simulate, tuned
from .tank import admittance_run, core_sizes, echoed, ngspice, top_level
from .tuning import nearest_band, pushing

BOLTZMANN = 1.380649e-23
CODES = range(8)
FIT_BAND = 4
JUDGE_BANDS = (0, 3, 7)
JUDGE_SHARES = (1 / 8, 3 / 8, 5 / 8, 7 / 8)
CV_STEPS = 13
TARGET_GHZ = 76.5
SUPPLIES = [1.71, 1.80, 1.89]
AC_POINTS = 241
TEMPERATURE_STEP = 25.0
FIT_SPAN_HZ = (65e9, 90e9)
OFFSETS_HZ = [1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8]
RIPPLE_V = 0.03
RIPPLE_HZ = 2e9
RIPPLE_STOP_S = 1.3e-9
RIPPLE_START_S = 0.3e-9
SPUR_RIPPLE_V = 0.01
SPUR_HZ = [2e7, 5e7, 1e8, 2e8, 5e8, 1e9]
NARROW_BAND_BETA = 0.3
WORKERS = 4
LONG_STOP_S = 2.5e-9


# tank at one base node

def resonance_hz(inductance, capacitance):
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


def tank_capacitance(core, fixed, bank, varactor_mid, varactor, varactor_share=1.0):
    """C_tank = C_core + C_fixed + C_bank + C_var(mid) + share (C_var(V) - C_var(mid))."""
    return core + fixed + bank + varactor_mid + varactor_share * (varactor - varactor_mid)


def loaded_q(f0, susceptance_slope, conductance):
    """Q_L = (f0 / 2) dB/df / G_loss."""
    return 0.5 * f0 * susceptance_slope / conductance


def signal_power(base_peak, conductance):
    """Power that both halves dissipate in their loss, P_s = 2 (V_b^2 / 2) G_loss."""
    return base_peak ** 2 * conductance


def noise_factor(noise_density, conductance, temp_k):
    """F = S_i / (4 k T G_loss), S_i the current noise density at one base node."""
    return noise_density / (4 * BOLTZMANN * temp_k * conductance)


def leeson_dbc_hz(offset, f0, q, power, factor, temp_k, flicker_corner):
    """L(df) = 10 log10[(2 F k T / P_s) (f0 / (2 Q_L df))^2 (1 + f_c / df)]."""
    spread = (f0 / (2 * q * offset)) ** 2
    return 10 * math.log10(2 * factor * BOLTZMANN * temp_k / power * spread * (1 + flicker_corner / offset))


def fm_index(pushing_hz_per_v, ripple_v, ripple_hz):
    """beta = K_push V_ripple / f_ripple."""
    return pushing_hz_per_v * ripple_v / ripple_hz


def fm_sideband_dbc(beta):
    """Narrow-band FM sideband, 20 log10(beta / 2)."""
    return 20 * math.log10(abs(beta) / 2)


# parameters from the block runs

def susceptance_fit(freq, admittance, span=FIT_SPAN_HZ):
    """C and L of B = w C - 1 / (w L) fitted over the span, linear in C and 1/L."""
    keep = (freq >= span[0]) & (freq <= span[1])
    if np.count_nonzero(keep) < 3:
        raise MeasureError("too few AC points in the fitting span")
    omega = 2 * math.pi * freq[keep]
    reference = omega.mean()
    basis = np.column_stack([(omega / reference) ** 2, -np.ones_like(omega)])
    (capacitance, inverse_l), *_ = np.linalg.lstsq(basis, omega * admittance[keep].imag / reference ** 2, rcond=None)
    if capacitance <= 0 or inverse_l <= 0:
        raise MeasureError("the tank's susceptance gives no positive C and L")
    return capacitance, 1.0 / (inverse_l * reference ** 2)


@dataclass
class Code:
    """One band code's tank from its AC run: the load (everything but the core) and the core."""
    rest: skrf.Network
    core: skrf.Network

    def at(self, freq):
        index = np.argmin(np.abs(self.rest.f - freq))
        return self.rest.y[index, 0, 0], self.core.y[index, 0, 0]


@dataclass
class Correction:
    scale: float = 1.0
    varactor_share: float = 1.0


@dataclass
class Tank:
    inductance: float
    core: float
    fixed: float
    bank: dict
    varactor_volts: np.ndarray
    varactor: np.ndarray
    varactor_mid: float
    vcc: float
    temp_c: float
    codes: dict
    supply_volts: list = field(default_factory=list)
    supply_capacitance: list = field(default_factory=list)
    temperature_slope: float = 0.0

    def capacitance(self, band, vtune, vcc=None, temp_c=None, correction=Correction()):
        varactor = float(np.interp(vtune, self.varactor_volts, self.varactor))
        base = tank_capacitance(self.core, self.fixed, self.bank[band], self.varactor_mid, varactor,
                                correction.varactor_share)
        if vcc is not None and self.supply_volts:
            base += float(np.interp(vcc, self.supply_volts, self.supply_capacitance))
        if temp_c is not None:
            base += self.temperature_slope * (temp_c - self.temp_c)
        return base

    def frequency(self, band, vtune, vcc=None, temp_c=None, correction=Correction()):
        capacitance = self.capacitance(band, vtune, vcc, temp_c, correction)
        return correction.scale * resonance_hz(self.inductance, capacitance)


def fit_correction(tank, points):
    """Scale and varactor share that bring the tank's resonance onto the transistor frequencies."""
    if len(points) < 2:
        raise MeasureError("the correction needs two or more transistor points")

    def residual(values):
        correction = Correction(*values)
        return [tank.frequency(band, vtune, correction=correction) / freq - 1.0 for band, vtune, freq in points]

    fitted = least_squares(residual, [1.0, 1.0], bounds=([0.8, 0.1], [1.2, 2.0]))
    if not fitted.success:
        raise MeasureError(f"frequency correction did not converge: {fitted.message}")
    return Correction(*fitted.x)


def worst_error_pct(tank, points, correction=Correction()):
    """Largest |f_model / f_transistor - 1| over the points, in percent, and the point that gives it."""
    if not points:
        raise MeasureError("no transistor points to judge")
    errors = [(100 * abs(tank.frequency(band, vtune, correction=correction) / freq - 1), (band, vtune, freq))
              for band, vtune, freq in points]
    return max(errors, key=lambda item: item[0])


def tuning_for(tank, target, correction, vcc):
    """Band nearest the target at mid-tune, then Vtune for the target, or the nearer end of the band."""
    centres = {band: tank.frequency(band, vcc / 2, correction=correction) for band in tank.bank}
    band = nearest_band(centres, target)
    low = tank.frequency(band, 0.0, correction=correction)
    high = tank.frequency(band, vcc, correction=correction)
    if min(low, high) <= target <= max(low, high):
        return band, brentq(lambda vtune: tank.frequency(band, vtune, correction=correction) - target, 0.0, vcc), True
    return band, (0.0 if abs(low - target) < abs(high - target) else vcc), False


# block runs

TUNE_CV = """lobar_tune C-V at 77 GHz, band code 0
.include {header}
.include {netlist}
.include {root}/circuits/lobar_tune.spice

vbp basep 0 dc {vbase} ac 0.5
vbn basen 0 dc {vbase} ac 0.5 180
vtp vtunep 0 {vtunep0}
vtn vtunen 0 {vtunen0}
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
voff voffx 0 {voff}
roff voffx voff 1k
xtune basep basen vtunep vtunen band0 band1 band2 voff 0 0 lobar_tune

.control
{steps}
.endc
.end
"""

CV_STEP = """alter vtp dc={vtunep}
alter vtn dc={vtunen}
ac lin 1 77g 77g
let cvar = imag(-i(vbp)) / (2 * pi * 77e9 * 0.5)
echo "cv_{index} $&cvar"
"""

# the base sees rdamp through the base inductors at low offsets, and the collector
# current reaches the output through a noiseless transresistance
DEVICE_NOISE = """core HBT noise at its operating point
.include {header}
.include {netlist}

vb bias 0 dc {vbe}
rs bias base 20
vc supply 0 dc {vce}
vsense supply coll dc 0
hsense sense 0 vsense 1
xq coll base 0 0 npn13G2 Nx={nx}
vin drive 0 dc 0 ac 1
rin drive base 1meg

.control
noise v(sense) vin dec 10 1k 10g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def corner_temperature(header):
    found = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{header}: no single .temp line")
    return float(found[0])


def header_at(env, temp_c, folder):
    """A copy of the corner's header at another temperature."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "header.spice"
    copy.write_text(re.sub(r"^\.temp\s+\S+", f".temp {temp_c:g}", text, flags=re.MULTILINE))
    return str(copy)


def networks(table):
    freq, total, core = table
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    rest = skrf.Network(frequency=frequency, y=(total - core).reshape(-1, 1, 1), name="rest")
    return Code(rest=rest, core=skrf.Network(frequency=frequency, y=core.reshape(-1, 1, 1), name="core"))


def tune_cv(env, vbase, voff, vcc, folder):
    volts = np.linspace(0.0, vcc, CV_STEPS)
    steps = "".join(CV_STEP.format(vtunep=vcc / 2 + vtune / 2, vtunen=vcc / 2 - vtune / 2, index=index)
                    for index, vtune in enumerate(volts))
    output = ngspice(folder, TUNE_CV.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT, vbase=vbase,
                                            voff=voff, vtunep0=vcc / 2, vtunen0=vcc / 2, steps=steps))
    capacitance = np.array([echoed(output, f"cv_{index}") for index in range(CV_STEPS)])
    if np.any(capacitance <= 0):
        raise MeasureError("lobar_tune C-V gives a capacitance that is not positive")
    return volts, capacitance


def flicker_corner(env, vbe, vce, nx, folder):
    """Offset below which the core HBT's collector noise density rises over twice its white level."""
    ngspice(folder, DEVICE_NOISE.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vbe=vbe,
                                        vce=vce, nx=nx))
    return corner_of(folder / "noise.txt")


def corner_of(path):
    """Flicker corner from a table of frequency and noise density (per root Hz)."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.ndim != 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: too few rows or values that are not finite")
    freq, density = table[:, 0], table[:, 1] ** 2
    if not np.any((freq >= 1e8) & (freq <= 1e9)):
        raise MeasureError(f"{path}: no points between 100 MHz and 1 GHz for the white level")
    white = np.median(density[(freq >= 1e8) & (freq <= 1e9)])
    above = np.nonzero(density > 2 * white)[0]
    # a corner below the sweep is taken at its lowest frequency, which overstates it
    return float(freq[0]) if above.size == 0 else float(freq[above[-1]])


def build_tank(env, top):
    """The model's tank at the corner, and what the later steps need from its operating point."""
    vcc = float(env["SIGNOFF_VDD"])
    temp_c = corner_temperature(env["SIGNOFF_HEADER"])
    folder = Path(env["SIGNOFF_DIR"])
    held = (0.75 * vcc, 0.25 * vcc)
    supplies = sorted(set([SUPPLIES[0], SUPPLIES[-1], vcc]))
    other = temp_c + TEMPERATURE_STEP if temp_c + TEMPERATURE_STEP <= 125 else temp_c - TEMPERATURE_STEP

    # every code, then the fit band at the other supplies and temperature, with the tuning pins held
    jobs = [(f"tank_code{code}", code, {"noise": True}) for code in CODES]
    jobs += [(f"tank_vcc{supply:.3f}", FIT_BAND, {"vcc": supply, "tuning": held}) for supply in supplies if supply != vcc]
    name = f"tank_temp{other:g}"
    jobs.append((name, FIT_BAND, {"header": header_at(env, other, folder / name)}))

    def run(job):
        name, code, options = job
        return admittance_run(env, top, name, code, points=AC_POINTS, **options)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, jobs))
    runs = dict(zip(CODES, results[:len(CODES)]))
    codes = {code: networks(table) for code, (_, table) in runs.items()}

    output = runs[FIT_BAND][0]
    vbase, voff = echoed(output, "op_vbase"), echoed(output, "op_voff")
    fits = {code: susceptance_fit(codes[code].rest.f, codes[code].rest.y[:, 0, 0]) for code in CODES}
    inductance = float(np.mean([fits[code][1] for code in CODES]))
    rest = {code: fits[code][0] for code in CODES}

    volts, varactor = tune_cv(env, vbase, voff, vcc, folder / "tune_cv")
    varactor_mid = float(np.interp(vcc / 2, volts, varactor))
    core = core_capacitance(codes[FIT_BAND])
    fixed = rest[0] - varactor_mid
    bank = {code: rest[code] - rest[0] for code in CODES}

    tank = Tank(inductance=inductance, core=core, fixed=fixed, bank=bank, varactor_volts=volts, varactor=varactor,
                varactor_mid=varactor_mid, vcc=vcc, temp_c=temp_c, codes=codes)

    reference = total_capacitance(codes[FIT_BAND])
    shifted = iter(results[len(CODES):])
    tank.supply_volts = supplies
    tank.supply_capacitance = [0.0 if supply == vcc else total_capacitance(networks(next(shifted)[1])) - reference
                               for supply in supplies]
    tank.temperature_slope = (total_capacitance(networks(next(shifted)[1])) - reference) / (other - temp_c)

    operating = {"vbe": echoed(output, "op_vbe"), "vce": echoed(output, "op_vce"),
                 "noise": {code: noise_density(run[0]) for code, run in runs.items()}}
    return tank, operating


def core_capacitance(code):
    """The core's capacitance at a base node, its susceptance over w at 77 GHz."""
    _, core = code.at(77e9)
    return core.imag / (2 * math.pi * 77e9)


def total_capacitance(code):
    capacitance, _ = susceptance_fit(code.rest.f, code.rest.y[:, 0, 0] + code.core.y[:, 0, 0])
    return capacitance


def noise_density(output):
    """Current noise density at one base node, A^2/Hz, from the differential .noise run."""
    # each half's noise reaches the differential output through 2 |Z| of one node
    return 2 * (echoed(output, "noise_v_rthz") / echoed(output, "zdiff_77")) ** 2


# transistor runs

def transistor(job):
    point, name, env = job
    result = evaluate(simulate(point, name, env))
    if not result.oscillating:
        # a point with little start-up margin can still be growing after the kick
        result = evaluate(simulate(point, f"{name}_long", env, stop=LONG_STOP_S), stop=LONG_STOP_S)
    if not result.oscillating:
        raise MeasureError(f"{name}: not oscillating after {LONG_STOP_S * 1e9:g} ns ({result.amplitude_v:.3f} V peak)")
    return result


def ripple_index(point, env):
    table = simulate(point, "ripple", env, stop=RIPPLE_STOP_S)
    output = table["v(outp)"] - table["v(outn)"]
    carrier, in_phase, quadrature = frequency_modulation(table["time"], output, RIPPLE_START_S, RIPPLE_STOP_S,
                                                         point.ripple_hz)
    return carrier, in_phase, quadrature


def main():
    env = environment()
    vcc = float(env["SIGNOFF_VDD"])
    top = top_level()
    tank, operating = build_tank(env, top)

    fit_jobs = [(tuned(FIT_BAND, share * vcc, vcc), f"fit{index}", env) for index, share in enumerate((0.0, 0.5, 1.0))]
    judge_jobs = [(tuned(band, share * vcc, vcc), f"judge_band{band}_{index}", env)
                  for band in JUDGE_BANDS for index, share in enumerate(JUDGE_SHARES)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(transistor, fit_jobs + judge_jobs))
    measured = [(job[0].band, job[0].vtunep - job[0].vtunen, result.freq_ghz * 1e9)
                for job, result in zip(fit_jobs + judge_jobs, results)]
    fit_points, judge_points = measured[:len(fit_jobs)], measured[len(fit_jobs):]

    correction = fit_correction(tank, fit_points)
    raw_error, raw_worst = worst_error_pct(tank, judge_points)
    error, worst = worst_error_pct(tank, judge_points, correction)

    print(f"tank: L {tank.inductance * 1e12:.3f} pH, core {tank.core * 1e15:.2f} fF, fixed {tank.fixed * 1e15:.2f} fF, "
          f"varactor {tank.varactor[0] * 1e15:.2f} to {tank.varactor[-1] * 1e15:.2f} fF from 0 V to {vcc:.2f} V")
    for code in CODES:
        print(f"code {code}: bank {tank.bank[code] * 1e15:.2f} fF, resonance at mid-tune "
              f"{tank.frequency(code, vcc / 2) / 1e9:.3f} GHz")
    print(f"supply: {', '.join(f'{v:.3f} V {c * 1e15:+.3f} fF' for v, c in zip(tank.supply_volts, tank.supply_capacitance))}; "
          f"temperature {tank.temperature_slope * 1e18:+.2f} aF/K")
    print(f"correction on band {FIT_BAND} at 0, VCC/2 and VCC: scale {correction.scale:.5f}, "
          f"varactor share {correction.varactor_share:.4f}")
    for band, vtune, freq in measured:
        role = "fit" if (band, vtune, freq) in fit_points else "judged"
        print(f"{role} band {band} vtune {vtune:.3f} V: transistors {freq / 1e9:.3f} GHz, model "
              f"{tank.frequency(band, vtune) / 1e9:.3f} GHz uncorrected, "
              f"{tank.frequency(band, vtune, correction=correction) / 1e9:.3f} GHz corrected")
    print(f"largest error without the correction {raw_error:.3f} % (band {raw_worst[0]}, vtune {raw_worst[1]:.3f} V)")
    print(f"largest error with the correction {error:.3f} % (band {worst[0]}, vtune {worst[1]:.3f} V)")

    # mid-tune point and its pushing, from the transistors
    band, vtune, reached = tuning_for(tank, TARGET_GHZ * 1e9, correction, vcc)
    supply_jobs = [(tuned(band, vtune, vcc, supply), f"supply{index}", env) for index, supply in enumerate(SUPPLIES)]
    ripple_point = tuned(band, vtune, vcc, vcc, RIPPLE_V, RIPPLE_HZ)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ripple = pool.submit(ripple_index, ripple_point, env)
        supply_results = list(pool.map(transistor, supply_jobs))
        _, in_phase, quadrature = ripple.result()
    k_push = 1e9 * pushing(SUPPLIES, [result.freq_ghz for result in supply_results])
    at_corner = min(zip(SUPPLIES, supply_results), key=lambda item: abs(item[0] - vcc))[1]
    f0 = at_corner.freq_ghz * 1e9
    print(f"mid-tune from the model: band {band}, vtune {vtune:.4f} V, model {tank.frequency(band, vtune, correction=correction) / 1e9:.3f} GHz, "
          f"transistors {at_corner.freq_ghz:.3f} GHz" + ("" if reached else f", no band reaches {TARGET_GHZ} GHz"))
    print(f"pushing at that point {k_push / 1e9:.4f} GHz/V (transistors, {SUPPLIES[0]} to {SUPPLIES[-1]} V)")

    # phase noise estimate
    temp_k = tank.temp_c + 273.15
    rest, core = tank.codes[band].at(f0)
    conductance = rest.real
    if conductance <= 0:
        raise MeasureError(f"code {band}: the tank's load shows no loss at {f0 / 1e9:.3f} GHz")
    total = tank.codes[band].rest.y[:, 0, 0] + tank.codes[band].core.y[:, 0, 0]
    slope = float(np.interp(f0, tank.codes[band].rest.f, np.gradient(total.imag, tank.codes[band].rest.f)))
    q = loaded_q(f0, slope, conductance)
    factor = noise_factor(operating["noise"][band], conductance, temp_k)
    power = signal_power(at_corner.base_swing_v, conductance)
    corner = flicker_corner(env, operating["vbe"], operating["vce"], core_sizes()[0], Path(env["SIGNOFF_DIR"]) / "device_noise")
    print(f"tank at code {band}: loss {conductance * 1e3:.3f} mS per node, loaded Q {q:.3f}, "
          f"noise factor {10 * math.log10(factor):.2f} dB, base swing {at_corner.base_swing_v:.3f} V peak, "
          f"signal power {power * 1e3:.3f} mW, flicker corner {corner / 1e3:.1f} kHz")
    print("phase noise, Leeson's estimate from the tank Q and .noise (not a periodic noise analysis):")
    for offset in OFFSETS_HZ:
        print(f"pn offset {offset:.0e} Hz: {leeson_dbc_hz(offset, f0, q, power, factor, temp_k, corner):.2f} dBc/Hz")

    # FM spur from supply ripple
    print(f"FM spur for {SPUR_RIPPLE_V * 1e3:.0f} mV of supply ripple, narrow-band FM (beta up to {NARROW_BAND_BETA}):")
    for ripple_hz in SPUR_HZ:
        beta = fm_index(k_push, SPUR_RIPPLE_V, ripple_hz)
        if beta <= NARROW_BAND_BETA:
            print(f"spur ripple {ripple_hz:.0e} Hz: beta {beta:.5f}, sideband {fm_sideband_dbc(beta):.2f} dBc")
    measured_beta = math.hypot(in_phase, quadrature)
    predicted = fm_index(k_push, RIPPLE_V, RIPPLE_HZ)
    print(f"ripple {RIPPLE_V * 1e3:.0f} mV at {RIPPLE_HZ / 1e9:g} GHz on VCC, transistors: beta {in_phase:+.5f} in phase, "
          f"{quadrature:+.5f} in quadrature, sideband {fm_sideband_dbc(measured_beta):.2f} dBc; model "
          f"{fm_sideband_dbc(predicted):.2f} dBc")

    print(f"freq_error_uncorrected_pct = {raw_error:.4f}")
    print(f"freq_error_pct = {error:.4f}")
    print(f"loaded_q = {q:.4f}")
    print(f"noise_factor_db = {10 * math.log10(factor):.4f}")
    print(f"pn_1mhz_dbc_hz = {leeson_dbc_hz(1e6, f0, q, power, factor, temp_k, corner):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_timed("model", main))
