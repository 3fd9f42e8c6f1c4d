"""limiter: the PF branch's DC transfer against INT3's state, at the code that the ac trim picks.

The deck is tests/cases/pf_branch_tb.sp. Every figure is in units of the unit
copies' rest current (I_B). df_amplitude_ib is the state amplitude where the
describing function of the measured transfer falls to zero, which is where a
lossless loop would hold the oscillation.
"""

import numpy as np

from robfilt import bench, measure

DECK = bench.ROOT / "tests" / "cases" / "pf_branch_tb.sp"
DATA = "pf_branch_tb.txt"
FIGURES = ("rest_ua", "cm_v", "landing_ib", "g0", "knee_pos", "knee_neg", "clip_pos", "clip_neg",
           "peak_pos", "peak_neg", "balance_pos", "balance_neg")
ANGLES = 720


def assemble(text, header, netlist, vdd, code):
    """Body and control of the deck, with the corner's models, cells, vdd and code."""
    title, rest = text.split("\n", 1) if "\n" in text else (text, "")
    if title.startswith((".", "*")) or ".control" not in rest or ".endc" not in rest:
        raise ValueError("the limiter deck needs a title line and one .control block")
    body, control = rest.split(".control", 1)
    control = control.split(".endc", 1)[0].replace("set num_threads=1", "")

    # the deck's own vdd and code are defaults for running it by hand; the corner's must win
    lines = [f".include {header}", f".include {netlist}", body, f".param vdd={vdd} code={code}"]
    return "\n".join(lines), control


def figures(text):
    """The deck's printed figures; any that is missing or not finite raises ValueError."""
    found = bench.values(text)
    missing = [name for name in FIGURES if name not in found or not np.isfinite(found[name])]
    if missing:
        raise ValueError(f"the limiter deck gave no {', '.join(missing)}")
    return {name: found[name] for name in FIGURES}


def describing_zero(state, current, angles=ANGLES):
    """Smallest amplitude past the centre where the first harmonic of current(A sin t) changes sign.

    state must rise strictly; the search runs up to the smaller end of the sweep.
    """
    state, current = measure._series(state, current, "state", "current")
    reach = min(-state[0], state[-1])
    if reach <= 0:
        raise ValueError("the sweep does not straddle zero state")
    amplitudes = np.linspace(reach / 200, reach, 400)
    angle = (np.arange(angles) + 0.5) * 2 * np.pi / angles
    first = np.array([np.mean(np.interp(each * np.sin(angle), state, current) * np.sin(angle)) * 2
                      for each in amplitudes])
    if first[0] >= 0:
        raise ValueError("the transfer has no negative conductance at small state")
    change = np.where((first[:-1] < 0) & (first[1:] >= 0))[0]
    if not len(change):
        raise ValueError(f"the describing function stays negative up to {reach:.3g}")
    index = change[0]
    share = -first[index] / (first[index + 1] - first[index])
    return float(amplitudes[index] + share * (amplitudes[index + 1] - amplitudes[index]))


def transfer(code):
    body, control = assemble(DECK.read_text(), bench.setting("SIGNOFF_HEADER"), bench.setting("SIGNOFF_NETLIST"),
                             bench.vdd(), code)
    # under KLU the sweep's first points at fast_hot leave the servo's solution and the dc run
    # stops near -0.3 V, so this deck keeps the default solver
    found = figures(bench.run("limiter", body, control, klu=False))
    _, state, _, current = measure.read_wrdata(bench.folder() / DATA, 4)
    found["df_amplitude_ib"] = describing_zero(state, current)
    return found


def main():
    code = bench.trim_search()[0]
    found = transfer(code)
    print(f"code = {code}")
    for name in FIGURES + ("df_amplitude_ib",):
        print(f"{name} = {found[name]:.5g}")


if __name__ == "__main__":
    bench.guard(main, "limiter")
