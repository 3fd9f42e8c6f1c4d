"""drift: trim at 27 C and 1.8 V on the corner's process and passives, then read the cutoff at that
code at the corner's own temperature and supply."""

import numpy as np

from robfilt import bench, measure

TRIM_TEMP = 27
TRIM_VDD = 1.8


def drift_pct(cutoff, trim_cutoff):
    if not trim_cutoff > 0:
        raise ValueError(f"trim cutoff {trim_cutoff!r} is not positive")
    return (cutoff / trim_cutoff - 1) * 100


def trim_sweep(codes, stem):
    """AC response at each code at the trim temperature and supply. Returns {code: (freq, gain_db)}.

    alterparam and reset rebuild the circuit from the deck, which brings back the header's
    temperature and the run's solver options, so both are set again after the reset.
    """
    prelude = [f"alterparam vdd={TRIM_VDD}", "reset", f"option klu noopiter temp={TRIM_TEMP}"]
    return bench.code_sweep(codes, stem, level=TRIM_VDD, prelude=prelude)


def trim_search():
    """bench.trim_search at the trim conditions. Returns the code and the cutoffs found."""
    code, cutoffs, _ = bench.trim_search(trim_sweep)
    return code, cutoffs


def read_cutoff(code):
    """Cutoff at the code, with the code pins and everything else at the corner's own supply and
    temperature, and the outputs' mean level below VDD in mV."""
    control = ["op", "let out_drop_mv = 1000 * (v(vdd) - (v(outp) + v(outn)) / 2)", "print out_drop_mv",
               "ac dec 100 1meg 1g", "wrdata read.txt v(outp)-v(outn)"]
    text = bench.run("read", bench.surroundings(code), "\n".join(control))
    found = bench.values(text)
    if "out_drop_mv" not in found:
        raise bench.SimulationError("the operating point gave no output level")
    freq, real, imag = measure.read_wrdata(bench.folder() / "read.txt", 3)
    return measure.cutoff(freq, 20 * np.log10(np.hypot(real, imag))), found["out_drop_mv"]


def main():
    code, cutoffs = trim_search()
    cutoff, out_drop = read_cutoff(code)
    print(f"code = {code}")
    print(f"trim_cutoff_mhz = {cutoffs[code] / 1e6:.4f}")
    print(f"cutoff_mhz = {cutoff / 1e6:.4f}")
    print(f"drift_pct = {drift_pct(cutoff, cutoffs[code]):.3f}")
    print(f"out_drop_mv = {out_drop:.1f}")
    print(f"* trim at {TRIM_TEMP} C and {TRIM_VDD} V, read at {bench.setting('SIGNOFF_TEMP')} C "
          f"and {bench.vdd()} V")
    for each in sorted(cutoffs):
        print(f"* trim code {each:2d}: {cutoffs[each] / 1e6:.3f} MHz")


if __name__ == "__main__":
    bench.guard(main, "drift")
