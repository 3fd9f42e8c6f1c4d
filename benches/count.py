"""count: trim, then test mode with the cosimulated counter; cutoff inferred from the count.

A row with at = {code = [...]} sets SIGNOFF_CODE, and the bench then runs test mode at that
code, against the ac cutoff at the same code, in place of the trimmed one.
"""

import os

import numpy as np

from robfilt import bench, measure

# f_c / (f_osc x 3.2 us) of one trimmed typical run, used unchanged at every corner:
# signoff sim signoff/robfilt.toml count --corner tt at commit 8dd8eac, code 14,
# f_c 80.0214 MHz, f_osc 58.3268 MHz
K_MHZ_PER_COUNT = 0.42873

# te rises 10 ns into the run, from the normal-mode operating point, 10 ns before clk_ref's
# first edge; the counter raises done 4.32 us later, two edges to take te in, eight to wait,
# 32 to count and two to settle
TE_RISE = 10e-9
EDGE = 2e-9
STOP = 4.42e-6
READ_AT = 4.4e-6
SETTLED = (2.8e-6, 4.4e-6)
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
    return frequency, amplitude, held_from(time, shifted, frequency, amplitude)


def held_from(time, shifted, frequency, amplitude):
    """Time from te to 90% of the amplitude, after which the state's peaks stay at 90% or more.

    The record from te to the end of the settled window is cut into pieces of 1.25 half
    periods, a half period apart, so that each holds a peak of the state. The start is the
    first time the state reaches 90% after the last piece whose peak falls short: te's own
    kick, where the oscillation then dies down and builds again, is not its start.
    """
    half = 0.5 / frequency
    held = TE_RISE
    for begin in np.arange(TE_RISE, SETTLED[1] - 1.25 * half, half):
        piece = (time >= begin) & (time < begin + 1.25 * half)
        if not piece.any():
            raise ValueError(f"no point in the piece from {begin * 1e9:.1f} ns")
        if np.abs(shifted[piece]).max() < 0.9 * amplitude:
            held = begin + 1.25 * half
    reached = np.where((time > held) & (np.abs(shifted) >= 0.9 * amplitude))[0]
    if not len(reached):
        raise ValueError("the state never holds 90% of its amplitude")
    return time[reached[0]] - TE_RISE


def envelope(time, wave, frequency, amplitude):
    """Kick and growth time constant of the int3 state after te rises.

    The state is cut into half periods from the end of the te edge, and each piece gives
    its largest excursion from the settled centre. The kick is the first of them. The time
    constant is fitted to the pieces below half the settled amplitude, where the limiter is
    still linear, and is nan when fewer than three lie there.
    """
    late = (time >= SETTLED[0]) & (time <= SETTLED[1])
    centre = (wave[late].max() + wave[late].min()) / 2
    half = 0.5 / frequency
    times, heights = [], []
    for start in np.arange(TE_RISE + EDGE, SETTLED[0] - half, half):
        piece = np.where((time >= start) & (time < start + half))[0]
        if len(piece) < 2:
            raise ValueError(f"too few points in the half period from {start * 1e9:.1f} ns")
        peak = piece[np.argmax(np.abs(wave[piece] - centre))]
        times.append(time[peak])
        heights.append(abs(wave[peak] - centre))
    times, heights = np.array(times), np.array(heights)
    if not len(heights):
        raise ValueError("no half period between te and the settled window")
    kick = heights[0]
    large = np.where(heights >= 0.5 * amplitude)[0]
    small = large[0] if len(large) else len(heights)
    if small < 3:
        return kick, float("nan")
    slope = np.polyfit(times[:small], np.log(heights[:small]), 1)[0]
    return kick, 1 / slope if slope > 0 else float("nan")


def swing_share(difference, total, level):
    """Peak state current of int3's output copy over its dc current.

    The copy lands on the two load resistors, so the difference of the outputs is twice
    the state times R_L and the drop below vdd is the dc current times R_L.
    """
    state = (difference.max() - difference.min()) / 4
    drop = level - (total.max() + total.min()) / 4
    if drop <= 0:
        raise ValueError(f"the outputs sit {-drop * 1e3:.3g} mV above vdd")
    return state / drop


def set_code():
    """The code that the run's SIGNOFF_CODE names, or None where it names none."""
    text = os.environ.get("SIGNOFF_CODE", "").strip()
    if not text:
        return None
    code = float(text)
    if code != int(code) or int(code) not in bench.CODES:
        raise ValueError(f"SIGNOFF_CODE {text} is not a code from 0 to 31")
    return int(code)


def main():
    level = bench.vdd()
    code = set_code()
    if code is None:
        code, cutoffs, _ = bench.trim_search()
        cutoff = cutoffs[code]
    else:
        cutoff = measure.cutoff(*bench.code_sweep([code], "code_set")[code])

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

* reltol 1e-4 here only adds rejected steps. At the default chgtol the slicer's edges take about
* 35 short steps a period; at 1e-12 C they take a few, and the oscillator moves by 0.01%. The
* 0.4 ns cap warps the frequency by about 0.2%, near the trapezoidal rule's (w h)^2 / 12, which
* K takes in.
save xdut.n3p xdut.n3n outp outn done {' '.join(f'count{bit}' for bit in range(10))}
option reltol=1e-3 chgtol=1e-12
tran 0.4n {STOP} 0 0.4n
wrdata int3.txt v(xdut.n3p)-v(xdut.n3n)
wrdata outputs.txt v(outp)-v(outn) v(outp)+v(outn)
""" + "\n".join(f"meas tran bit{bit} find v(count{bit}) at={READ_AT}" for bit in range(10)) + f"""
meas tran done_level find v(done) at={READ_AT}
"""
    te = f"dc 0 pwl(0 0 {TE_RISE} 0 {TE_RISE + 0.5e-9} {level})"
    source = "iin iinn iinp dc 0\nicap xdut.n3n xdut.n3p dc 0 ac 1"
    found = bench.values(bench.run("count", bench.surroundings(code, te, source), control))
    if found.get("done_level", 0) < level / 2:
        raise bench.SimulationError("the counter never raised done")
    count = sum(1 << bit for bit in range(10) if found[f"bit{bit}"] > level / 2)

    inferred = K_MHZ_PER_COUNT * count * 1e6
    print(f"code = {code}")
    print(f"cutoff_mhz = {cutoff / 1e6:.4f}")
    print(f"count = {count}")
    print(f"inferred_mhz = {inferred / 1e6:.4f}")
    print(f"count_err_pct = {abs(inferred - cutoff) / cutoff * 100:.3f}", flush=True)

    time, wave = measure.read_wrdata(bench.folder() / "int3.txt", 2)
    frequency, amplitude, start = oscillation(time, wave)
    kick, growth = envelope(time, wave, frequency, amplitude)
    out_time, difference, _, total = measure.read_wrdata(bench.folder() / "outputs.txt", 4)
    late = (out_time >= SETTLED[0]) & (out_time <= SETTLED[1])
    share = swing_share(difference[late], total[late], level)
    c_normal, c_test = found["c_normal"], found["c_test"]

    print(f"osc_mhz = {frequency / 1e6:.4f}")
    print(f"osc_ratio = {frequency / cutoff:.5f}")
    print(f"amplitude_mv = {amplitude * 1e3:.2f}")
    print(f"amplitude_ib = {share:.4f}")
    print(f"osc_start_ns = {start * 1e9:.1f}")
    print(f"kick_mv = {kick * 1e3:.2f}")
    if np.isfinite(growth):
        print(f"envelope_tau_ns = {growth * 1e9:.1f}")
    print(f"c_int3_normal_ff = {c_normal * 1e15:.1f}")
    print(f"c_int3_test_ff = {c_test * 1e15:.1f}")
    print(f"c_int3_change_pct = {(c_test / c_normal - 1) * 100:.3f}")


if __name__ == "__main__":
    bench.guard(main, "count")
