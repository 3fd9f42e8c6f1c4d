"""count: trim, then test mode with the cosimulated counter; cutoff inferred from the count."""

import numpy as np

from robfilt import bench, measure

# fixed once from the trimmed typical run recorded in the datasheet, used at every corner
K_MHZ_PER_COUNT = 0.43483

TE_RISE = 200e-9
STOP = 4.8e-6
READ_AT = 4.75e-6
SETTLED = (3.0e-6, 4.6e-6)
CAPACITANCE_HZ = 1e9


def oscillation(time, wave):
    """Frequency from rising zero crossings, amplitude and start time of the int3 state."""
    late = (time >= SETTLED[0]) & (time <= SETTLED[1])
    if not late.any():
        raise ValueError("the record does not reach the settled window")
    amplitude = (wave[late].max() - wave[late].min()) / 2
    centre = (wave[late].max() + wave[late].min()) / 2
    shifted = wave - centre
    rising = np.where((shifted[:-1] < 0) & (shifted[1:] >= 0) & late[1:])[0]
    if len(rising) < 3 or amplitude < 1e-3:
        raise ValueError(f"no oscillation in the settled window (amplitude {amplitude * 1e3:.3g} mV)")
    crossings = time[rising] - shifted[rising] * (time[rising + 1] - time[rising]) / (shifted[rising + 1] - shifted[rising])
    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    reached = np.where((time > TE_RISE) & (np.abs(shifted) >= 0.9 * amplitude))[0]
    return frequency, amplitude, time[reached[0]] - TE_RISE


def main():
    level = bench.vdd()
    sweep = bench.code_sweep()
    code, cutoffs = bench.trim(sweep)
    cutoff = cutoffs[code]

    omega = 2 * np.pi * CAPACITANCE_HZ
    control = f"""
* int3 node capacitance in both modes, from its differential admittance
ac lin 1 {CAPACITANCE_HZ} {CAPACITANCE_HZ}
let c_normal = imag(2 / (v(xdut.n3p) - v(xdut.n3n))) / {omega}
print c_normal
alter vte dc={level}
ac lin 1 {CAPACITANCE_HZ} {CAPACITANCE_HZ}
let c_test = imag(2 / (v(xdut.n3p) - v(xdut.n3n))) / {omega}
print c_test
alter vte dc=0

save xdut.n3p xdut.n3n done {' '.join(f'count{bit}' for bit in range(10))}
tran 0.2n {STOP} 0 0.2n
wrdata int3.txt v(xdut.n3p)-v(xdut.n3n)
""" + "\n".join(f"meas tran bit{bit} find v(count{bit}) at={READ_AT}" for bit in range(10)) + f"""
meas tran done_level find v(done) at={READ_AT}
"""
    te = f"dc 0 pwl(0 0 {TE_RISE} 0 {TE_RISE + 0.5e-9} {level})"
    source = "iin iinn iinp dc 0\nicap xdut.n3n xdut.n3p dc 0 ac 1"
    found = bench.values(bench.run("count", bench.surroundings(code, te, source), control))
    if found.get("done_level", 0) < level / 2:
        raise bench.SimulationError("the counter never raised done")
    count = sum(1 << bit for bit in range(10) if found[f"bit{bit}"] > level / 2)

    time, wave = measure.read_wrdata(bench.folder() / "int3.txt", 2)
    frequency, amplitude, start = oscillation(time, wave)
    inferred = K_MHZ_PER_COUNT * count * 1e6
    c_normal, c_test = found["c_normal"], found["c_test"]

    print(f"code = {code}")
    print(f"cutoff_mhz = {cutoff / 1e6:.4f}")
    print(f"count = {count}")
    print(f"inferred_mhz = {inferred / 1e6:.4f}")
    print(f"count_err_pct = {abs(inferred - cutoff) / cutoff * 100:.3f}")
    print(f"osc_mhz = {frequency / 1e6:.4f}")
    print(f"osc_ratio = {frequency / cutoff:.5f}")
    print(f"amplitude_mv = {amplitude * 1e3:.2f}")
    print(f"osc_start_ns = {start * 1e9:.1f}")
    print(f"c_int3_normal_ff = {c_normal * 1e15:.1f}")
    print(f"c_int3_test_ff = {c_test * 1e15:.1f}")
    print(f"c_int3_change_pct = {(c_test / c_normal - 1) * 100:.3f}")


if __name__ == "__main__":
    bench.guard(main, "count")
