"""ac: trim over all 32 codes, then cutoff, ripple and attenuation at the chosen code."""

from robfilt import bench, measure


def spares(code):
    """Codes left below and above the trimmed code."""
    if code not in bench.CODES:
        raise ValueError(f"code {code!r} is not a trim code")
    return code - bench.CODES[0], bench.CODES[-1] - code


def main():
    sweep = bench.code_sweep()
    code, cutoffs = bench.trim(sweep)
    freq, gain_db = sweep[code]
    print(f"code = {code}")
    print(f"cutoff_mhz = {cutoffs[code] / 1e6:.4f}")
    print(f"ripple_db = {measure.ripple(freq, gain_db, cutoffs[code]):.4f}")
    print(f"atten240_db = {measure.attenuation(freq, gain_db, measure.STOPBAND_HZ):.3f}")
    print(f"step_pct = {bench.largest_step_pct(cutoffs):.3f}")
    print(f"code0_ratio = {cutoffs[0] / cutoffs[code]:.4f}")
    print(f"code31_ratio = {cutoffs[31] / cutoffs[code]:.4f}")
    low, high = spares(code)
    print(f"spare_low = {low}")
    print(f"spare_high = {high}")
    print(f"spare_min = {min(low, high)}")
    for each in sorted(cutoffs):
        print(f"* code {each:2d}: {cutoffs[each] / 1e6:.3f} MHz")


if __name__ == "__main__":
    bench.guard(main, "ac")
