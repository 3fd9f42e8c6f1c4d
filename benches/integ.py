"""integ: one integrator at balance (benches/integ.sp), then the cmfb loops of the whole filter.

Both run at the code that the ac trim picks at the corner, found here again.

The filter's three cmfb loops are opened together at the trim gates, in normal
and in test mode. The loop matrix is taken one injection at a time, and the
margin of each of its characteristic loci is read where that locus crosses
unity. cmfb_pm_deg is the lowest margin of the lone integrator and of every
locus in both modes.
"""

import numpy as np

from robfilt import bench

LOOPS = (1, 2, 3)
SWEEP = "ac dec 40 100k 2g"


def single(code):
    """Run the plain deck of the lone integrator and return its figures."""
    deck = (bench.ROOT / "benches" / "integ.sp").read_text().split("\n", 1)[1]
    body, control = deck.split(".control", 1)
    control = control.split(".endc", 1)[0].replace("set num_threads=1", "")
    # the deck's own vdd and code are defaults for running it by hand; the corner's must win
    lines = [f".include {bench.setting('SIGNOFF_HEADER')}", f".include {bench.setting('SIGNOFF_NETLIST')}", body,
             f".param vdd={bench.vdd()} code={code}"]
    text = bench.run("integ", "\n".join(lines), control)
    return bench.values(text)


def opened_top():
    """The top cell with each integrator's trim gates on a net of their own (cmg1..3)."""
    text = bench.top_level().read_text()
    for loop in LOOPS:
        tied = f"icm{loop} icm{loop} integrator"
        if tied not in text:
            raise bench.SimulationError(f"the top cell no longer ties icm{loop} to the trim gates as '{tied}'")
        text = text.replace(tied, f"icm{loop} cmg{loop} integrator")
    path = bench.folder() / "robfilt_opened.spice"
    path.write_text(text)
    return path


def loop_matrix(code, te_level):
    """L[f, j, k] = -v(icm_j) per unit injected at the trim gates of loop k."""
    lines = [
        f".include {bench.setting('SIGNOFF_HEADER')}",
        f".include {bench.setting('SIGNOFF_NETLIST')}",
        f".include {opened_top()}",
        f".include {bench.ROOT / 'benches' / 'fixture.sp'}",
        f".param code={code}",
        f"vte te_drv 0 dc {te_level}",
        "iin iinn iinp dc 0",
    ]

    # each loop opened at dc-closed breaks; the error node keeps the trim gates' load
    for loop in LOOPS:
        lines += [
            f"lbreak{loop} xdut.icm{loop} xdut.cmg{loop} 1g",
            f"cinject{loop} xdut.cmg{loop} inject{loop} 1",
            f"vinject{loop} inject{loop} 0 dc 0 ac 0",
            f"eload{loop} load{loop}p 0 xdut.xint{loop}.sp 0 1",
            f"eloadn{loop} load{loop}n 0 xdut.xint{loop}.sn 0 1",
            f"xgate{loop}p load{loop}p xdut.icm{loop} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58",
            f"xgate{loop}n load{loop}n xdut.icm{loop} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58",
        ]
    control = []
    for loop in LOOPS:
        control += [f"alter vinject{other} ac={1 if other == loop else 0}" for other in LOOPS]
        control += [SWEEP, f"wrdata loop{te_level:g}_{loop}.txt " + " ".join(f"v(xdut.icm{j})" for j in LOOPS), "destroy all"]
    bench.run(f"cmloop_te{te_level:g}", "\n".join(lines), "\n".join(control))

    matrix = None
    for column, loop in enumerate(LOOPS):
        data = np.loadtxt(bench.folder() / f"loop{te_level:g}_{loop}.txt", ndmin=2)
        if data.shape[1] != 3 * len(LOOPS):
            raise bench.SimulationError(f"loop {loop}: expected {3 * len(LOOPS)} columns, got {data.shape[1]}")
        freq = data[:, 0]
        if matrix is None:
            matrix = np.zeros((len(freq), len(LOOPS), len(LOOPS)), complex)
        for row in range(len(LOOPS)):
            matrix[:, row, column] = -(data[:, 3 * row + 1] + 1j * data[:, 3 * row + 2])
    return freq, matrix


def loci(matrix):
    """Eigenvalues of the loop matrix at each frequency, each locus followed by nearest neighbour."""
    tracks = [np.linalg.eigvals(matrix[0])]
    for point in matrix[1:]:
        values = list(np.linalg.eigvals(point))
        ordered = []
        for previous in tracks[-1]:
            nearest = min(values, key=lambda value: abs(value - previous))
            ordered.append(nearest)
            values.remove(nearest)
        tracks.append(np.array(ordered))
    return np.array(tracks).T


def margins(freq, matrix):
    """Phase margin in degrees of every locus that crosses unity gain."""
    found = []
    for locus in loci(matrix):
        magnitude = np.abs(locus)
        below = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
        for index in below:
            share = (magnitude[index] - 1) / (magnitude[index] - magnitude[index + 1])
            phase = np.unwrap(np.angle(locus[: index + 2]))
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            found.append((180 + np.degrees(angle), freq[index] * (freq[index + 1] / freq[index]) ** share))
    if not found:
        raise bench.SimulationError("no cmfb locus crosses unity gain")
    return found


def main():
    code = bench.trim_search()[0]
    print(f"code = {code}")
    figures = single(code)
    for name in ("dc_gain_db", "node_g_pct", "excess_phase_deg", "c_node_ff", "c_parasitic_ff",
                 "par_share_pct", "cmfb_pm_deg"):
        if name not in figures or not np.isfinite(figures[name]):
            raise bench.SimulationError(f"the integrator deck gave no {name}")
        label = "cmfb_pm_single_deg" if name == "cmfb_pm_deg" else name
        print(f"{label} = {figures[name]:.5g}")

    lowest = [figures["cmfb_pm_deg"]]
    for mode, level in (("normal", 0.0), ("test", bench.vdd())):
        freq, matrix = loop_matrix(code, level)
        found = margins(freq, matrix)
        worst, crossing = min(found)
        lowest.append(worst)
        print(f"cmfb_pm_{mode}_deg = {worst:.2f}")
        print(f"cmfb_fc_{mode}_mhz = {crossing / 1e6:.2f}")
    print(f"cmfb_pm_deg = {min(lowest):.2f}")


if __name__ == "__main__":
    bench.guard(main, "integ")
