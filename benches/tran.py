"""tran: trim, then power-up from a supply ramp and a common-mode step, and 10 and 240 MHz tones.

The tones run as a second transient from the operating point with the common-mode step's
current on, the state that the first transient has settled to when the step is 500 ns old.
Only the tones need the 0.1 ns cap. The power-up and the step take a 0.5 ns cap, which reads
power-up and common-mode settling within 0.4 ns of the 0.1 ns cap at tt and slow_cold.
"""

import numpy as np

from robfilt import bench, measure

NODES = ["iinp", "iinn", "xdut.n2p", "xdut.n2n", "xdut.n3p", "xdut.n3n",
         "xdut.icm1", "xdut.icm2", "xdut.icm3"]
SETTLED_AT = 1.45e-6
STEP_AT = 1.5e-6
STOP = 2.0e-6
TONES_STOP = 0.25e-6
WINDOW = (0.05e-6, 0.25e-6)
STEP_CAP = 0.5e-9
BAND = 0.02


def settle_time(time, wave, final, since):
    """Last time after since at which wave lies outside BAND of final."""
    outside = np.where((time >= since) & (np.abs(wave - final) > BAND * abs(final)))[0]
    return time[outside[-1]] if len(outside) else since


def operating_point(code):
    """Each node's DC value with the supply up, which the power-up must reach."""
    control = ["op"] + [f"let node{index} = v({node})" for index, node in enumerate(NODES)]
    control += [f"print node{index}" for index in range(len(NODES))]
    found = bench.values(bench.run("tran_op", bench.surroundings(code, "dc 0", "iin iinn iinp dc 0"),
                                   "\n".join(control)))
    missing = [node for index, node in enumerate(NODES) if f"node{index}" not in found]
    if missing:
        raise bench.SimulationError(f"the operating point gave no value for {', '.join(missing)}")
    return [found[f"node{index}"] for index in range(len(NODES))]


def main():
    code = bench.trim_search()[0]
    settled = operating_point(code)

    # 50 uA common-mode step into int2
    step = "\n".join([
        ".param supply_start=0",
        f"istep 0 xdut.n2p pwl(0 0 {STEP_AT} 0 {STEP_AT + 0.5e-9} 50u)",
        f"istepn 0 xdut.n2n pwl(0 0 {STEP_AT} 0 {STEP_AT + 0.5e-9} 50u)",
        "iin iinn iinp dc 0",
    ])
    control = "\n".join([
        "save " + " ".join(NODES),
        f"tran 0.05n {STOP} 0 {STEP_CAP} uic",
        "wrdata tran_nodes.txt " + " ".join(f"v({node})" for node in NODES),
    ])
    bench.run("tran", bench.surroundings(code, "dc 0", step), control)

    # both tones at 10 uA peak on top of the step's current
    tones = "\n".join([
        "istep 0 xdut.n2p dc 50u",
        "istepn 0 xdut.n2n dc 50u",
        "iin iinn iinp dc 0 sin(0 10u 10meg 0 0)",
        "iin240 iinn iinp dc 0 sin(0 10u 240meg 0 0)",
    ])
    control = "\n".join([
        "save outp outn",
        # a 0.1 ns cap warps the 240 MHz tone by 0.2%, about 0.05 dB of rejection; the
        # rejection read from 50 ns after the tones start agrees with 250 ns within 1e-4 dB
        f"tran 0.05n {TONES_STOP} 0 0.1n",
        "wrdata tran_out.txt v(outp)-v(outn)",
    ])
    bench.run("tones", bench.surroundings(code, "dc 0", tones), control)

    columns = measure.read_wrdata(bench.folder() / "tran_nodes.txt", 2 * len(NODES))
    time = columns[0]
    startup, recovery = 0.0, 0.0
    for index, node in enumerate(NODES):
        wave = columns[2 * index + 1]
        # against the operating point, so a slow tail counts; a node never inside reads SETTLED_AT
        startup = max(startup, settle_time(time[time <= SETTLED_AT], wave[time <= SETTLED_AT], settled[index], 0))
        stepped = time > STEP_AT
        recovery = max(recovery, settle_time(time[stepped], wave[stepped], wave[-1], STEP_AT) - STEP_AT)

    out_time, out_wave = measure.read_wrdata(bench.folder() / "tran_out.txt", 2)
    print(f"code = {code}")
    print(f"startup_ns = {startup * 1e9:.1f}")
    print(f"cm_settle_ns = {recovery * 1e9:.1f}")
    print(f"reject_db = {measure.tone_ratio(out_time, out_wave, 10e6, 240e6, *WINDOW):.3f}")


if __name__ == "__main__":
    bench.guard(main, "tran")
