"""Band coverage, overlap and pushing from measured tuning points."""

from .measure import MeasureError


def band_range(points):
    """Lowest and highest frequency of one band's (vtune, freq) points.

    The oscillation frequency is a continuous function of Vtune, so every
    frequency between the two is reached by some Vtune in the band.
    """
    freqs = [freq for _, freq in points]
    if len(freqs) < 2:
        raise MeasureError("a band needs two or more tuning points")
    return min(freqs), max(freqs)


def window_margin(low, high, window_low, window_high):
    """Least distance by which [low, high] reaches beyond both window edges."""
    return min(window_low - low, high - window_high)


def coverage_margin(bands, window_low, window_high):
    """Margin of the best band over the window; negative when no band covers it."""
    if not bands:
        raise MeasureError("no bands")
    margins = {code: window_margin(*band_range(points), window_low, window_high)
               for code, points in bands.items()}
    best = max(margins, key=margins.get)
    return margins[best], best


def least_overlap(bands):
    """Least overlap of bands with adjacent codes; negative for a gap."""
    codes = sorted(bands)
    if len(codes) < 2:
        raise MeasureError("overlap needs two or more bands")
    overlaps = []
    for lower, upper in zip(codes[:-1], codes[1:]):
        low_a, high_a = band_range(bands[lower])
        low_b, high_b = band_range(bands[upper])
        overlaps.append(min(high_a, high_b) - max(low_a, low_b))
    return min(overlaps)


def pushing(supplies, freqs):
    """Largest |df/dVCC| between successive supply steps."""
    if len(supplies) != len(freqs) or len(supplies) < 2:
        raise MeasureError("pushing needs two or more equal-length supply and frequency lists")
    pairs = sorted(zip(supplies, freqs))
    slopes = []
    for (v_a, f_a), (v_b, f_b) in zip(pairs[:-1], pairs[1:]):
        if v_b <= v_a:
            raise MeasureError("supply steps must differ")
        slopes.append(abs(f_b - f_a) / (v_b - v_a))
    return max(slopes)


def nearest_band(centres, target):
    """Band code whose centre frequency lies nearest the target."""
    if not centres:
        raise MeasureError("no bands")
    return min(centres, key=lambda code: abs(centres[code] - target))


def secant_step(x_a, f_a, x_b, f_b, target, low, high):
    """Next tuning voltage towards the target frequency, kept inside [low, high]."""
    if f_a == f_b:
        raise MeasureError("tuning points give the same frequency")
    x_next = x_b + (target - f_b) * (x_b - x_a) / (f_b - f_a)
    return min(max(x_next, low), high)
