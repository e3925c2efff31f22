"""Band and Vtune for 76.5 GHz at the corner's supply, then pushing with the tuning pins held."""

import sys
from concurrent.futures import ThreadPoolExecutor

from .measure import MeasureError
from .runner import Point, environment, evaluate, run_timed, simulate, tuned
from .tuning import nearest_band, pushing, secant_step

TARGET_GHZ = 76.5
TOLERANCE_GHZ = 0.03
REACH_GHZ = 0.1
SEARCH_STEPS = 6
SUPPLIES = [1.71, 1.755, 1.80, 1.845, 1.89]
WORKERS = 4


def measure(point, name, env, required=True):
    result = evaluate(simulate(point, name, env))
    if not result.oscillating:
        if required:
            raise MeasureError(f"{name}: not oscillating ({result.amplitude_v:.3f} V peak)")
        print(f"{name}: band {point.band} does not settle ({result.amplitude_v:.3f} V peak), left out of the search")
        return None
    print(f"{name}: band {point.band}, vtunep {point.vtunep:.4f} V, vtunen {point.vtunen:.4f} V, "
          f"vcc {point.vcc:.3f} V: {result.freq_ghz:.4f} GHz, {result.pout_dbm:.2f} dBm, "
          f"peak VCE {result.vce_peak_v:.3f} V")
    return result


def search(env):
    vcc = float(env["SIGNOFF_VDD"])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda band: measure(tuned(band, vcc / 2, vcc), f"centre{band}", env, required=False),
                                range(8)))
    centres = {band: result.freq_ghz for band, result in enumerate(results) if result is not None}
    band = nearest_band(centres, TARGET_GHZ)

    # frequency falls with band code and rises with vtune
    x_a, f_a = vcc / 2, centres[band]
    x_b = vcc if f_a < TARGET_GHZ else 0.0
    f_b = measure(tuned(band, x_b, vcc), f"search{band}_0", env).freq_ghz
    best = min([(abs(f_a - TARGET_GHZ), x_a, f_a), (abs(f_b - TARGET_GHZ), x_b, f_b)])
    for step in range(1, SEARCH_STEPS):
        if best[0] <= TOLERANCE_GHZ:
            break
        x_next = secant_step(x_a, f_a, x_b, f_b, TARGET_GHZ, 0.0, vcc)
        if x_next in (x_a, x_b):
            break
        f_next = measure(tuned(band, x_next, vcc), f"search{band}_{step}", env).freq_ghz
        x_a, f_a, x_b, f_b = x_b, f_b, x_next, f_next
        best = min(best, (abs(f_next - TARGET_GHZ), x_next, f_next))
    error, vtune, freq = best
    print(f"mid-tune at band {band}, vtune {vtune:.4f} V: {freq:.4f} GHz, {error:.4f} GHz from 76.5 GHz")
    return band, vtune, vcc, error


def main():
    env = environment()
    band, vtune, vcc, error = search(env)
    held = tuned(band, vtune, vcc)
    # the corner's own supply is one of the steps, so its run is not repeated
    supplies = SUPPLIES if any(abs(supply - vcc) < 1e-6 for supply in SUPPLIES) else SUPPLIES + [vcc]
    points = [Point(band, held.vtunep, held.vtunen, supply) for supply in supplies]
    names = [f"supply{index}" for index in range(len(supplies))]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: measure(*job, env), zip(points, names)))
    at_corner = min(zip(supplies, results), key=lambda item: abs(item[0] - vcc))[1]
    freqs = [result.freq_ghz for result in results[:len(SUPPLIES)]]
    slope = pushing(SUPPLIES, freqs)
    if error > REACH_GHZ:
        raise MeasureError(f"no band reaches 76.5 GHz at this corner; at the nearest point the pushing is "
                           f"{slope:.4f} GHz/V and the output power {at_corner.pout_dbm:.3f} dBm")
    print(f"pushing_ghz_per_v = {slope:.4f}")
    print(f"pout_dbm = {at_corner.pout_dbm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_timed("midtune", main))
