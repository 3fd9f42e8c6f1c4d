"""devices: operating points and mismatch of the integrator's nfet_01v8_lvt devices."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "devices"
PAGE = ROOT / "doc" / "devices.rst"
CORNERS = {"tt": ("tt", 27, 1.8), "slow_cold": ("ss", -40, 1.62)}
# diode currents: 3/4 of I_B = 3.15 uA (17 + code) at codes 16 and 21
BRANCH = (78e-6, 90e-6)
CROSS_VDS = 0.47
SWEEP = np.geomspace(45e-6, 135e-6, 9)
SEEDS = range(1, 21)
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|cannot open|"
                    r"unable to open|undefined parameter|could not find a valid modelname", re.I | re.M)
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)

# name, drain, gate, width, length
FINGERS = [
    ("xd1", "g", "g", 7.2, 2), ("xd2", "g", "g", 7.2, 2),
    ("xx1", "dx", "g", 7.515, 2), ("xx2", "dx", "g", 7.515, 2),
    ("xc", "dcopy", "g", 10.8, 1),
    ("xs", "dsweep", "gsweep", 10.8, 1),
]
GROUPS = {"diode": ("xd1", "xd2"), "cross": ("xx1", "xx2"), "copy": ("xc",)}


class DeviceError(RuntimeError):
    pass


def instance(name, drain, gate, width, length):
    area, perimeter = width * 0.29, 2 * width + 0.58
    return (f"{name} {drain} {gate} 0 0 {DEVICE} w={width} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def measure(tag, devices, fields=("id", "gm", "gds", "cgg")):
    lines = []
    for group, names in devices.items():
        for field in fields:
            total = " + ".join(f"@m.{name}.m{DEVICE}[{field}]" for name in names)
            lines += [f"let {group}_{field}_{tag} = {total}", f"print {group}_{field}_{tag}"]
    return lines


def deck(section, temperature, supply, seed):
    pdk = os.environ.get("PDK_ROOT", "")
    models = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not pdk or not models.is_file():
        raise DeviceError(f"no combined sky130A models under PDK_ROOT ({pdk or 'unset'})")
    lines = [f"* robfilt devices {section} seed {seed}", f'.lib "{models}" {section}']
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temperature}", f"vdd vdd 0 {supply}", f"ib vdd g dc {BRANCH[0]}",
              f"vx dx 0 {CROSS_VDS}", f"vc dcopy 0 {CROSS_VDS}", f"vs dsweep 0 {CROSS_VDS}"]
    lines += [instance(*finger) for finger in FINGERS]

    # the sweep copy gets its own gate, held by fs where its drain current equals is
    lines += [f"is vdd gsweep dc {SWEEP[0]}", "fs gsweep 0 vs -1", "rs gsweep 0 1e12"]

    control = ["set num_threads=1"]
    for current in BRANCH:
        control += [f"alter ib dc={current}", "op", f"let vgs_{current * 1e6:.0f} = v(g)",
                    f"print vgs_{current * 1e6:.0f}"]
        control += measure(f"{current * 1e6:.0f}", GROUPS)
    for index, current in enumerate(SWEEP if seed is None else []):
        control += [f"alter is dc={current}", "op"]
        control += measure(f"s{index}", {"sweep": ("xs",)}, ("id", "gm"))
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


def simulate(stem, text):
    path = FOLDER / f"{stem}.sp"
    path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(FOLDER))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=FOLDER, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (FOLDER / f"{stem}.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise DeviceError(f"ngspice failed in {stem}: {reason}")
    values = {name: float(number) for name, number in VALUE.findall(log)}
    expected = re.findall(r"^print (\w+)$", text, re.M)
    broken = [name for name in expected if not math.isfinite(values.get(name, math.nan))]
    if broken:
        raise DeviceError(f"{stem}: missing or non-finite {', '.join(broken)}")
    return values


def nominal(values):
    figures = {}
    for current in BRANCH:
        tag = f"{current * 1e6:.0f}"
        get = {key.rsplit("_", 1)[0]: value for key, value in values.items() if key.endswith("_" + tag)}
        diode_gm, cross_gm, copy_gm = get["diode_gm"], get["cross_gm"], get["copy_gm"]
        figures[tag] = {
            "vgs": get["vgs"] * 1e3,
            "diode_gm": diode_gm * 1e6,
            "diode_gds": get["diode_gds"] * 1e6,
            "diode_gain": diode_gm / get["diode_gds"],
            "diode_ft": diode_gm / (2 * math.pi * get["diode_cgg"]) / 1e6,
            "copy_id": get["copy_id"] * 1e6,
            "copy_gm": copy_gm * 1e6,
            "copy_gain": copy_gm / get["copy_gds"],
            "copy_ft": copy_gm / (2 * math.pi * get["copy_cgg"]) / 1e6,
            "cross_id": 100 * (get["cross_id"] / get["diode_id"] - 1),
            "cross_gm": 100 * (cross_gm / diode_gm - 1),
            "residual": 100 * (diode_gm + get["diode_gds"] - cross_gm) / diode_gm,
        }
    currents = np.array([values[f"sweep_id_s{index}"] for index in range(len(SWEEP))])
    gms = np.array([values[f"sweep_gm_s{index}"] for index in range(len(SWEEP))])
    alpha = np.polyfit(np.log(currents), np.log(gms), 1)[0]
    return figures, {"alpha": alpha, "gm_low": gms[0] * 1e6, "gm_high": gms[-1] * 1e6}


def spread(runs):
    figures = {}
    for current in BRANCH:
        tag = f"{current * 1e6:.0f}"
        column = {key: np.array([run[f"{key}_{tag}"] for run in runs])
                  for key in ("diode_id", "diode_gm", "cross_id", "cross_gm", "copy_id")}
        cross_id = 100 * (column["cross_id"] / column["diode_id"] - 1)
        cross_gm = 100 * (column["cross_gm"] / column["diode_gm"] - 1)
        copy = column["copy_id"] / column["diode_id"]
        if np.ptp(cross_id) == 0 or np.ptp(copy) == 0:
            raise DeviceError("mismatch has no effect: every seed gives the same currents "
                              "(MC_MM_SWITCH must be 1 in the _mm sections)")
        figures[tag] = {"cross_id": np.std(cross_id, ddof=1), "cross_gm": np.std(cross_gm, ddof=1),
                        "copy": 100 * np.std(copy, ddof=1) / np.mean(copy)}
    return figures


def table(header, rows):
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    fit = lambda line: "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
    return [rule, fit(header), rule] + [fit(line) for line in rows] + [rule, ""]


def section(title, rows, columns, note=None):
    header = ["Quantity"] + list(columns)
    cells = [[label] + [f"{column[key]:.{digits}f}" for column in columns.values()]
             for label, key, digits in rows]
    return [title, "-" * len(title), ""] + ([note, ""] if note else []) + table(header, cells)


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    jobs = {}
    for corner, (kit, temperature, supply) in CORNERS.items():
        jobs[(corner, None)] = (kit, temperature, supply, None)
        for seed in SEEDS:
            jobs[(corner, seed)] = (f"{kit}_mm", temperature, supply, seed)
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {key: pool.submit(simulate, f"{key[0]}_{key[1] or 'nominal'}", deck(*job))
                   for key, job in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}

    points, sweeps, mismatch = {}, {}, {}
    for corner in CORNERS:
        figures, sweeps[corner] = nominal(results[(corner, None)])
        spreads = spread([results[(corner, seed)] for seed in SEEDS])
        for tag in figures:
            points[f"{corner}, {tag} uA"] = figures[tag]
            mismatch[f"{corner}, {tag} uA"] = spreads[tag]

    text = [".. generated by make devices (benches/devices.py); do not edit", "",
            "Integrator devices", "==================", "",
            "The integrator's nfet_01v8_lvt devices were simulated alone with the combined sky130A "
            "models, at tt (27 C, 1.8 V) and at slow_cold (ss, -40 C, 1.62 V). The diode pair "
            "(two fingers w=7.2 l=2) takes the branch current, 3/4 of the copy current I_B, and the cross "
            "pair (two fingers w=7.515 l=2) and one output copy (w=10.8 l=1) sit at its gate voltage with their drains "
            f"held at {CROSS_VDS} V. Mismatch comes from the tt_mm and ss_mm sections with seeds "
            f"{SEEDS[0]} to {SEEDS[-1]}. The page is rewritten by ``make devices``.", ""]
    text += section("Diode pair", [("Vgs (mV)", "vgs", 1), ("gm (uS)", "diode_gm", 1),
                                   ("gds (uS)", "diode_gds", 3), ("gm/gds", "diode_gain", 0),
                                   ("fT (MHz)", "diode_ft", 0)], points)
    text += section("Output copy", [("Drain current (uA)", "copy_id", 2), ("gm (uS)", "copy_gm", 1),
                                    ("gm/gds", "copy_gain", 0), ("fT (MHz)", "copy_ft", 0)], points)
    text += section("Cross pair", [("Current above diode (%)", "cross_id", 2),
                                   ("gm above diode (%)", "cross_gm", 2),
                                   ("Residual (% of gm)", "residual", 2)], points,
                    "The residual is the diode gm plus its gds less the cross gm, which is the "
                    "conductance left on the node.")
    text += section("Copy gm exponent", [("alpha", "alpha", 3), ("gm at 45 uA (uS)", "gm_low", 1),
                                         ("gm at 135 uA (uS)", "gm_high", 1)], sweeps,
                    "The copy gm was swept from 45 to 135 uA and fitted with log gm = alpha log I + c.")
    text += section("Mismatch", [("sigma of I_cross/I_diode (%)", "cross_id", 2),
                                 ("sigma of gm_cross/gm_diode (%)", "cross_gm", 2),
                                 ("sigma of copy gain (%)", "copy", 2)], mismatch,
                    f"Each figure is a sample standard deviation over the {len(SEEDS)} seeds. The copy "
                    "gain is I_copy/I_diode, and its sigma is given in percent of its mean.")
    PAGE.write_text("\n".join(text).rstrip() + "\n")
    print(PAGE.read_text())


if __name__ == "__main__":
    try:
        main()
    except (DeviceError, OSError, KeyError, ValueError) as error:
        print(f"devices: {error}", file=sys.stderr)
        sys.exit(1)
