"""thd-sweep: THD at 10 MHz against the copy bias I_B, from the large-signal leapfrog model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from robfilt import ladder
from robfilt import nonlinear as model

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "thd_sweep"
PAGE = ROOT / "doc" / "thd_sweep.rst"
PLOT = ROOT / "doc" / "thd_sweep.png"

# typical block figures of the extracted integrator at tt, code 16
TYPICAL_RUN = "signoff sim signoff/robfilt.toml model --corner tt"
I_B_TYPICAL = 90.13e-6
GM_TYPICAL = 0.6009e-3
MID_CODE = 16

I_IN = 40e-6
F0 = 10e6
F_C = 80e6
LIMIT_PCT = 1.0
SWEEP = np.arange(30e-6, 151e-6, 10e-6)
CODES = (0, MID_CODE, 31)

DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
COPY_SIZE = (9, 1)
TEMPERATURE = 27
DRAIN_V = 0.47
BOLTZMANN_OVER_Q = 8.617333262e-5
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|cannot open|"
                    r"unable to open|undefined parameter|could not find a valid modelname", re.I | re.M)


class SweepError(RuntimeError):
    pass


def code_bias(code):
    return I_B_TYPICAL * (17 + code) / 33


def slope_factor():
    """n of the copy device at tt, 27 C, from its steepest log(I_D) against V_GS."""
    pdk = os.environ.get("PDK_ROOT", "")
    models = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not pdk or not models.is_file():
        raise SweepError(f"no combined sky130A models under PDK_ROOT ({pdk or 'unset'})")
    width, length = COPY_SIZE
    area, perimeter = width * 0.29, 2 * width + 0.58
    deck = "\n".join([
        "* robfilt thd-sweep slope factor",
        f'.lib "{models}" tt',
        f".temp {TEMPERATURE}",
        f"vd d 0 {DRAIN_V}",
        "vg g 0 0",
        f"xm d g 0 0 {DEVICE} w={width} l={length} ad={area:.4g} as={area:.4g} "
        f"pd={perimeter:.4g} ps={perimeter:.4g}",
        ".control",
        "set num_threads=1",
        "dc vg 0 0.4 0.001",
        "let id = -i(vd)",
        "wrdata slope.txt id",
        ".endc",
        ".end",
        "",
    ])
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (FOLDER / "slope.txt").unlink(missing_ok=True)
    (FOLDER / "slope.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(FOLDER))
    done = subprocess.run(["ngspice", "-b", "slope.sp"], cwd=FOLDER, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (FOLDER / "slope.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SweepError(f"ngspice failed in slope.sp: {reason}")

    gate, current = np.loadtxt(FOLDER / "slope.txt", ndmin=2).T
    if gate.size != 401 or not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise SweepError("slope.txt does not hold 401 positive drain currents")
    gm_over_id = np.gradient(np.log(current), gate)
    steepest = int(np.argmax(gm_over_id))
    if steepest in (0, gate.size - 1):
        raise SweepError("the steepest point lies at an end of the gate sweep")
    thermal = BOLTZMANN_OVER_Q * (TEMPERATURE + 273.15)
    return 1 / (thermal * gm_over_id[steepest]), thermal, gate[steepest]


def own_inversion(ratio):
    """IC at which the interpolation's own g_m n U_T / I equals ratio."""
    low, high = -40.0, 200.0
    for _ in range(200):
        middle = (low + high) / 2
        own = model.Ekv.slope(middle) / model.Ekv.current(middle)
        low, high = (middle, high) if own > ratio else (low, middle)
    return float(model.Ekv.current((low + high) / 2))


def table(header, rows):
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    fit = lambda line: "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
    return [rule, fit(header), rule] + [fit(line) for line in rows] + [rule, ""]


def linear_peaks():
    band = np.linspace(0, F_C, 8001)
    wide = np.linspace(0, 5 * F_C, 40001)
    in_band = np.abs(ladder.states(band, F_C)).max(axis=0)
    at_tone = np.abs(ladder.states([F0], F_C))[0]
    overall = np.abs(ladder.states(wide, F_C))
    where = wide[overall.argmax(axis=0)]
    return in_band, at_tone, overall.max(axis=0), where


def plot(biases, ekv, square):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogy(biases * 1e6, ekv, "o-", label="EKV, IC from the tt block")
    axes.semilogy(biases * 1e6, square, "s--", label="square law")
    axes.axhline(LIMIT_PCT, color="black", linewidth=0.8)
    axes.annotate("1% row", (150, LIMIT_PCT), va="bottom", ha="right", fontsize=8)
    for code in CODES:
        axes.axvline(code_bias(code) * 1e6, color="gray", linewidth=0.8, linestyle=":")
        axes.annotate(f"code {code}", (code_bias(code) * 1e6, axes.get_ylim()[1]), rotation=90,
                      va="top", ha="right", fontsize=8, color="gray")
    axes.set_xlabel("I_B (uA)")
    axes.set_ylabel("THD of the output (%)")
    axes.set_title("10 MHz, 40 uA peak per pin", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(PLOT, metadata={"Software": None})


def page(commit, figures):
    n, thermal, gate = figures["slope"]
    rows = []
    for bias, ekv, square, peak in zip(figures["biases"], figures["ekv"], figures["square"], figures["peaks"]):
        code = next((str(c) for c in CODES if abs(code_bias(c) - bias) < 1e-11), "")
        rows.append([f"{bias * 1e6:.2f}", code, f"{I_IN / bias:.3f}", f"{peak:.3f}",
                     f"{ekv:.3f}", f"{square:.3f}"])
    sweep = table(["I_B (uA)", "Code", "Input / I_B", "Largest state / I_B", "THD, EKV (%)",
                   "THD, square law (%)"], rows)

    inputs = table(["Quantity", "Value"], [
        ["Slope factor n of the copy (tt, 27 C)", f"{n:.4f}"],
        ["n U_T", f"{n * thermal * 1e3:.2f} mV"],
        ["Copy g_m / I_B at code 16", f"{GM_TYPICAL / I_B_TYPICAL:.3f} /V"],
        ["IC at code 16", f"{figures['ic']:.2f}"],
        ["IC from the interpolation's own g_m / I", f"{figures['own_ic']:.2f}"],
    ])

    in_band, at_tone, overall, where = figures["linear"]
    names = ["V1", "I2", "V3"]
    peaks = table(["State", "At 10 MHz", "Peak up to 80 MHz", "Peak at any frequency"], [
        [name, f"{at_tone[k]:.3f}", f"{in_band[k]:.3f}", f"{overall[k]:.3f} at {where[k] / 1e6:.1f} MHz"]
        for k, name in enumerate(names)
    ])

    typical = figures["ekv"][np.argmin(np.abs(figures["biases"] - I_B_TYPICAL))]
    return "\n".join([
        ".. generated by make thd-sweep (benches/thd_sweep.py); do not edit",
        "",
        "THD against the copy bias",
        "=========================",
        "",
        "The fixed PMOS current of each integrator side bounds its state current to plus or minus I_B, "
        "because the two sides share 2 I_B and the state saturates once one side cuts off. The large-signal "
        "model in robfilt/nonlinear.py shows how far below that bound the states must stay for the "
        "1% THD row. It keeps the leapfrog of robfilt/ladder.py and gives every integrator the pair law "
        "of its devices. Each device follows the EKV interpolation I = I_spec ln^2(1 + exp(u / 2)). "
        "The diode and the cross device of a node sink the same sum on both sides, so the differential "
        "node conductance cancels exactly. An ideal, instant CMFB holds the mean of the two sides' currents "
        "at the bias, and the copy pair carries half the difference of its two sides as the state current. "
        "Each node integrates its net current over the copy's small-signal g_m, so the model is the ideal "
        "leapfrog trimmed to 80 MHz at every I_B. Its outcome depends only on the input over I_B and on the "
        "inversion coefficient IC, which scales with I_B from its value at code 16.",
        "",
        f"This page and doc/thd_sweep.png are written by ``make thd-sweep`` at commit {commit}. "
        f"The input is a 10 MHz sine of {I_IN * 1e6:.0f} uA peak on each pin. A fixed-step RK4 with "
        f"{model.STEPS_PER_PERIOD} steps per period runs {model.SETTLE_PERIODS} periods from rest, and the THD "
        f"of the output state is taken with robfilt.measure.thd over the next {model.THD_PERIODS} periods. "
        "The square-law column replaces the interpolation with its strong-inversion limit, in which the "
        "result no longer depends on IC.",
        "",
        "Bias",
        "----",
        "",
        f"The copy bias of {I_B_TYPICAL * 1e6:.2f} uA and the copy g_m of {GM_TYPICAL * 1e3:.4f} mS at tt and "
        f"code 16 are the block figures int1_bias_ua and int1_gm_ms of the extracted integrator from "
        f"``{TYPICAL_RUN}`` (commit 55ec187, repeated by ``make records``); this page does not rerun them. "
        "The slope factor n comes from a dc sweep of one copy device "
        f"({DEVICE}, w={COPY_SIZE[0]} l={COPY_SIZE[1]}) with the kit's tt models at {TEMPERATURE} C and "
        f"{DRAIN_V} V on its drain, as the steepest log(I_D) against V_GS (at {gate * 1e3:.0f} mV). "
        "IC follows from g_m n U_T / I = 2 / (1 + sqrt(1 + 4 IC)). The codes' range is "
        "I_B = 90.13 uA (17 + code) / 33.",
        "",
        *inputs,
        "Results",
        "-------",
        "",
        f"At the typical bias the model gives {typical:.3f}% against the 1% row. The largest state is the "
        "peak over the measured periods of any of the three state currents.",
        "",
        *sweep,
        ".. image:: thd_sweep.png",
        "",
        "The linear state peaks below are from robfilt/ladder.py, in units of the input. V1 peaks "
        "just above the cutoff.",
        "",
        *peaks,
        "Limits of the model",
        "-------------------",
        "",
        "The CMFB is ideal and instant, and one device law with one IC stands for the diode, cross and "
        "copy devices, whose sizes and currents differ. Mismatch, output conductance, the cascodes, "
        "the PMOS sources' own swing, the limited headroom of the nodes and every parasitic pole are left "
        "out, so the model says nothing about corners or the excess phase. The EKV relation used for IC "
        "and the interpolation itself disagree on g_m / I at the same IC. Taking IC from the "
        f"interpolation's own g_m / I instead ({figures['own_ic']:.2f}) gives {figures['own_typical']:.3f}% "
        "at the typical bias.",
        "",
    ])


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m benches.thd_sweep COMMIT")
    marked = np.array([code_bias(code) for code in CODES])
    grid = [bias for bias in SWEEP if np.min(np.abs(marked - bias)) > 1e-6]
    biases = np.sort(np.concatenate([grid, marked]))
    n, thermal, gate = slope_factor()
    ratio = GM_TYPICAL / I_B_TYPICAL * n * thermal
    ic = float(model.inversion_from_gm(GM_TYPICAL / I_B_TYPICAL, n * thermal))
    own_ic = own_inversion(ratio)

    ekv, peaks = model.sweep(biases, ic * biases / I_B_TYPICAL, model.Ekv, I_IN, F0, F_C)
    square, _ = model.sweep(biases, ic * biases / I_B_TYPICAL, model.SquareLaw, I_IN, F0, F_C)
    own, _ = model.sweep(I_B_TYPICAL, own_ic, model.Ekv, I_IN, F0, F_C)
    if not (np.all(np.isfinite(ekv)) and np.all(np.isfinite(square)) and np.isfinite(own)):
        raise SweepError("a THD figure is not finite")

    figures = {"slope": (n, thermal, gate), "ic": ic, "own_ic": own_ic, "biases": biases, "ekv": ekv,
               "square": square, "peaks": peaks.max(axis=-1), "own_typical": float(own),
               "linear": linear_peaks()}
    plot(biases, ekv, square)
    PAGE.write_text(page(argv[1], figures))
    for bias, value in zip(biases, ekv):
        print(f"i_b_ua = {bias * 1e6:.2f}  thd_pct = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv)
