"""tran: trim, then power-up from a supply ramp, a common-mode step and 10 and 240 MHz tones."""

import numpy as np

from robfilt import bench, measure

NODES = ["iinp", "iinn", "xdut.n2p", "xdut.n2n", "xdut.n3p", "xdut.n3n",
         "xdut.icm1", "xdut.icm2", "xdut.icm3"]
SETTLED_AT = 1.45e-6
STEP_AT = 1.5e-6
TONES_AT = 2.0e-6
WINDOW = (2.25e-6, 2.45e-6)
STOP = 2.5e-6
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

    # 50 uA common-mode step into int2, then both tones at 10 uA peak
    source = "\n".join([
        ".param supply_start=0",
        f"istep 0 xdut.n2p pwl(0 0 {STEP_AT} 0 {STEP_AT + 0.5e-9} 50u)",
        f"istepn 0 xdut.n2n pwl(0 0 {STEP_AT} 0 {STEP_AT + 0.5e-9} 50u)",
        f"iin iinn iinp dc 0 sin(0 10u 10meg {TONES_AT} 0)",
        f"iin240 iinn iinp dc 0 sin(0 10u 240meg {TONES_AT} 0)",
    ])
    control = "\n".join([
        "save outp outn " + " ".join(NODES),
        # a 0.1 ns cap warps the 240 MHz tone by 0.2%, about 0.05 dB of rejection
        f"tran 0.05n {STOP} 0 0.1n uic",
        "wrdata tran_out.txt v(outp)-v(outn)",
        "wrdata tran_nodes.txt " + " ".join(f"v({node})" for node in NODES),
    ])
    bench.run("tran", bench.surroundings(code, "dc 0", source), control)

    columns = measure.read_wrdata(bench.folder() / "tran_nodes.txt", 2 * len(NODES))
    time = columns[0]
    startup, recovery = 0.0, 0.0
    for index, node in enumerate(NODES):
        wave = columns[2 * index + 1]
        # against the operating point, so a slow tail counts; a node never inside reads SETTLED_AT
        startup = max(startup, settle_time(time[time <= SETTLED_AT], wave[time <= SETTLED_AT], settled[index], 0))
        before = (time > STEP_AT) & (time <= TONES_AT)
        after = np.interp(TONES_AT, time, wave)
        recovery = max(recovery, settle_time(time[before], wave[before], after, STEP_AT) - STEP_AT)

    out_time, out_wave = measure.read_wrdata(bench.folder() / "tran_out.txt", 2)
    print(f"code = {code}")
    print(f"startup_ns = {startup * 1e9:.1f}")
    print(f"cm_settle_ns = {recovery * 1e9:.1f}")
    print(f"reject_db = {measure.tone_ratio(out_time, out_wave, 10e6, 240e6, *WINDOW):.3f}")


if __name__ == "__main__":
    bench.guard(main, "tran")
