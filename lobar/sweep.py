"""Every band at every tuning point, each from its own EN-high operating point."""

import sys
from concurrent.futures import ThreadPoolExecutor

from .measure import MeasureError
from .runner import CHECK_STEP_S, Point, environment, evaluate, run_timed, simulate
from .tuning import band_range, coverage_margin, least_overlap

BANDS = range(8)
STEPS = 7
WORKERS = 4
WINDOW_GHZ = (76.0, 77.0)
WIDE_GHZ = (76.0, 81.0)
CHECK_BAND = 4
CHECK_STEP = STEPS // 2


def tuning_points(vcc):
    common = vcc / 2
    return [(step * vcc / (STEPS - 1), common) for step in range(STEPS)]


def swing_spread_pct(swings):
    """Spread of the base swing over the band codes: largest against smallest, in percent."""
    values = [value for band in swings.values() for value in band]
    if not values or min(values) <= 0:
        raise MeasureError("no base swing to compare")
    return 100.0 * (max(values) / min(values) - 1.0)


def run_point(job):
    band, index, vtune, common, env, step = job
    point = Point(band, common + vtune / 2, common - vtune / 2, float(env["SIGNOFF_VDD"]))
    if step is None:
        return band, vtune, evaluate(simulate(point, f"band{band}_step{index}", env))
    return band, vtune, evaluate(simulate(point, f"band{band}_step{index}_check", env, step=step))


def step_error_pct(corrected, check):
    """Distance of a step-corrected frequency from the same point run at the check step, in percent."""
    if not corrected > 0 or not check > 0:
        raise MeasureError("the step check needs two measured frequencies")
    return 100.0 * abs(corrected - check) / check


def main():
    env = environment()
    vcc = float(env["SIGNOFF_VDD"])
    jobs = [(band, index, vtune, common, env, None)
            for band in BANDS for index, (vtune, common) in enumerate(tuning_points(vcc))]
    # one point again at the check step, first in the queue because it is the longest
    check_vtune, check_common = tuning_points(vcc)[CHECK_STEP]
    check_job = (CHECK_BAND, CHECK_STEP, check_vtune, check_common, env, CHECK_STEP_S)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        (_, _, check), *results = list(pool.map(run_point, [check_job] + jobs))

    bands, complete, swings = {}, [], {}
    # a junction that stays reverse biased counts as 0 V forward
    vce_peak = forward_peak = emitter_2f0 = 0.0
    for band, vtune, result in results:
        vce_peak = max(vce_peak, result.vce_peak_v)
        forward_peak = max(forward_peak, result.bc_forward_v)
        if result.oscillating:
            emitter_2f0 = max(emitter_2f0, result.emitter_2f0_mv)
        print(f"band {band} vtune {vtune:.3f} V: {result.freq_ghz:.3f} GHz, {result.amplitude_v:.3f} V peak, "
              f"growth {result.growth_pct:.1f} %, base swing {result.base_swing_v:.3f} V, "
              f"collector swing {result.collector_swing_v:.3f} V, V_E {result.ve_v:.3f} V, "
              f"peak VCE {result.vce_peak_v:.3f} V, peak forward B-C {result.bc_forward_v:.3f} V, "
              f"emitter common mode at 2f0 {result.emitter_2f0_mv:.1f} mV, "
              f"read {result.freq_read_ghz:.3f} GHz" + (" with gear" if result.gear else "")
              + ("" if result.oscillating else ", not oscillating"))
        bands.setdefault(band, []).append((vtune, result.freq_ghz, result.oscillating))
        swings.setdefault(band, []).append(result.base_swing_v)
    for band in BANDS:
        if all(oscillating for _, _, oscillating in bands[band]):
            complete.append(band)
    oscillating = {band: [(vtune, freq) for vtune, freq, _ in bands[band]] for band in complete}
    for band in complete:
        low, high = band_range(oscillating[band])
        print(f"band {band}: {low:.3f} to {high:.3f} GHz, base swing {min(swings[band]):.3f} to "
              f"{max(swings[band]):.3f} V")

    print(f"bands_oscillating = {len(complete)}")
    gear = sum(result.gear for _, _, result in results)
    print(f"points that fell back to gear at {CHECK_STEP_S * 1e12:g} ps, frequency as read: {gear}")
    # a band that has not settled has not reached its full swing, so its VCE is not the peak
    if len(complete) == len(BANDS):
        print(f"vce_peak_v = {vce_peak:.4f}")
        print(f"bc_forward_v = {forward_peak:.4f}")
        print(f"swing_spread_pct = {swing_spread_pct(swings):.4f}")
        print(f"emitter_2f0_mv = {emitter_2f0:.2f}")
    else:
        print(f"peak VCE, forward B-C voltage, swing spread and emitter 2f0 not measured: some bands do not settle "
              f"({vce_peak:.4f} V and {forward_peak:.4f} V over the points that ran)")
    if complete:
        margin, best = coverage_margin(oscillating, *WINDOW_GHZ)
        print(f"best band for 76 to 77 GHz: {best}")
        print(f"coverage_margin_ghz = {margin:.4f}")
        wide, _ = coverage_margin(oscillating, *WIDE_GHZ)
        print(f"wide_margin_ghz = {wide:.4f}")
    if len(complete) == len(BANDS):
        print(f"overlap_ghz = {least_overlap(oscillating):.4f}")
    else:
        print("overlap not measured: some bands do not oscillate at every tuning point")

    # step check: the same point at the check step, whose own correction is under 0.03%
    reference = next(result for band, vtune, result in results
                     if band == CHECK_BAND and abs(vtune - check_vtune) < 1e-9)
    if not (check.oscillating and reference.oscillating):
        raise MeasureError(f"step check at band {CHECK_BAND}: a run does not settle")
    print(f"step check at band {CHECK_BAND}, vtune {check_vtune:.3f} V: {reference.freq_ghz:.4f} GHz corrected "
          f"({reference.freq_read_ghz:.4f} as read) against {check.freq_ghz:.4f} GHz at "
          f"{CHECK_STEP_S * 1e12:g} ps ({check.freq_read_ghz:.4f} as read)")
    print(f"step_error_pct = {step_error_pct(reference.freq_ghz, check.freq_ghz):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_timed("sweep", main))
