"""Shared surroundings and ngspice runs for the command testbenches.

Each command bench runs under the sign-off tool, which sets SIGNOFF_HEADER
(models, temperature, seed, vdd), SIGNOFF_NETLIST (the leaf cells) and
SIGNOFF_DIR (the run folder). Any failed simulation raises SimulationError.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 80e6
CODES = range(32)
MID_CODE = 16
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|cannot open|unable to open|undefined parameter|"
                    r"could not find a valid modelname", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise SimulationError(f"{name} is not set; run the bench through signoff")
    return value


def vdd():
    return float(setting("SIGNOFF_VDD"))


def folder():
    path = Path(setting("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def top_level():
    """The top cell with $ROOT resolved, since ngspice reads it outside the sign-off tool's deck reader."""
    text = (ROOT / "cells" / "robfilt.spice").read_text().replace("$ROOT", str(ROOT))
    path = folder() / "robfilt_top.spice"
    path.write_text(text)
    return path


def surroundings(code=MID_CODE, te="0", tones=None, supply=None):
    """Supply, reference, pins and loads of the filter as the bench drives it.

    te is an ngspice source value for the test-enable pin; tones is a list of
    (amplitude, frequency) of the differential input current; supply is a
    source value for VDD in place of the corner's level.
    """
    level = vdd()
    lines = [
        f".include {setting('SIGNOFF_HEADER')}",
        f".include {setting('SIGNOFF_NETLIST')}",
        f".include {top_level()}",
        f"vdd vdd 0 {supply or f'dc {level}'}",
        "vss vss 0 0",
        "iref vdd iref 10u",
    ]

    # logic pins through 1 kohm
    for bit in range(5):
        volts = level if code >> bit & 1 else 0
        lines += [f"vcode{bit} code{bit}_drv 0 dc {volts}", f"rcode{bit} code{bit}_drv code{bit} 1k"]
    lines += [f"vte te_drv 0 {te}", "rte te_drv te 1k",
              f"vclk clk_drv 0 pulse(0 {level} 20n 0.5n 0.5n 49.5n 100n)", "rclk clk_drv clk_ref 1k"]

    # floating input source, dc-free
    wave = " ".join(f"+{amplitude}*sin(2*pi*{frequency}*time)" for amplitude, frequency in tones or [])
    lines += [f"bin iinn iinp i={wave or '0'}" if tones else "iin iinn iinp dc 0 ac 1",
              "rin iinp iinn 100k", "cinp iinp 0 0.1p", "cinn iinn 0 0.1p"]

    # next stage
    lines += ["coutp outp 0 0.2p", "coutn outn 0 0.2p"]
    lines += [f"ccount{bit} count{bit} 0 0.2p" for bit in range(10)] + ["cdone done 0 0.2p"]
    lines.append("xdut vdd vss iinp iinn iref code0 code1 code2 code3 code4 te clk_ref outp outn "
                 + " ".join(f"count{bit}" for bit in range(10)) + " done robfilt")
    return "\n".join(lines)


def run(stem, body, control):
    """Run a deck in the run folder and return its log; raise on any ngspice error."""
    deck = folder() / f"{stem}.sp"
    log = folder() / f"{stem}.log"
    deck.write_text(f"* robfilt {stem}\n{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder(), capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    found = ERRORS.search(text)
    if done.returncode or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {stem}: {reason}; see {log}")
    return text


def values(text):
    """name = number lines of a log, last value of each."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        found[name.lower()] = float(number)
    return found


def code_sweep(codes=CODES):
    """AC response of the filter at each code, in one ngspice process. Returns {code: (freq, gain_db)}."""
    level = vdd()
    control = []
    for code in codes:
        control += [f"alter vcode{bit} dc={level if code >> bit & 1 else 0}" for bit in range(5)]
        control += ["ac dec 100 1meg 1g", f"wrdata code{code}.txt v(outp)-v(outn)", "destroy all"]
    run("code_sweep", surroundings(), "\n".join(control))
    sweep = {}
    for code in codes:
        freq, real, imag = measure.read_wrdata(folder() / f"code{code}.txt", 3)
        sweep[code] = freq, 20 * np.log10(np.hypot(real, imag))
    return sweep


def trim(sweep):
    """The code whose cutoff lies nearest the target, with every code's cutoff."""
    cutoffs = {code: measure.cutoff(*response) for code, response in sweep.items()}
    code = min(cutoffs, key=lambda each: abs(cutoffs[each] - TARGET_HZ))
    return code, cutoffs


def largest_step_pct(cutoffs):
    codes = sorted(cutoffs)
    steps = [abs(cutoffs[b] / cutoffs[a] - 1) * 100 for a, b in zip(codes, codes[1:])]
    if not steps:
        raise SimulationError("a step needs two codes")
    return max(steps)
