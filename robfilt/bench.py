"""Shared surroundings and ngspice runs for the command testbenches.

Each command bench runs under the sign-off tool, which sets SIGNOFF_HEADER
(models, temperature, seed, vdd), SIGNOFF_NETLIST (the leaf cells) and
SIGNOFF_DIR (the run folder). Any failed simulation raises SimulationError.
"""

import os
import re
import subprocess
import sys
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


def reference_override():
    """The header's iref_ua again, after the fixture, whose own default would otherwise win."""
    found = re.findall(r"(?m)^\.param\s+iref_ua\s*=\s*(\S+)", Path(setting("SIGNOFF_HEADER")).read_text())
    return [f".param iref_ua={found[-1]}"] if found else []


def surroundings(code=MID_CODE, te="dc 0", source="iin iinn iinp dc 0 ac 1"):
    """The filter in its bench fixture at a code, with a test-enable source and an input source."""
    return "\n".join([
        f".include {setting('SIGNOFF_HEADER')}",
        f".include {setting('SIGNOFF_NETLIST')}",
        f".include {top_level()}",
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        *reference_override(),
        f".param code={code}",
        f"vte te_drv 0 {te}",
        source,
    ])


def run(stem, body, control, klu=True):
    """Run a deck in the run folder and return its log; raise on any ngspice error.

    KLU gives the default solver's answers here in less time, but breaks .noise, so a deck
    with a noise analysis passes klu=False. The direct Newton attempt at the operating point
    fails at every code and corner, so noopiter goes straight to gmin stepping.
    """
    deck = folder() / f"{stem}.sp"
    log = folder() / f"{stem}.log"
    solver = "option klu noopiter\n" if klu else "option noopiter\n"
    deck.write_text(f"* robfilt {stem}\n{body}\n.control\nset num_threads=1\n{solver}{control}\n.endc\n.end\n")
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


def code_sweep(codes=CODES, stem="code_sweep", level=None, prelude=()):
    """AC response of the filter at each code, in one ngspice process. Returns {code: (freq, gain_db)}.

    level is the code pins' high level, the run's supply unless given; prelude goes ahead of the
    sweep in the control block."""
    level = vdd() if level is None else level
    control = list(prelude)
    for code in codes:
        control += [f"alter vcode{bit} dc={level if code >> bit & 1 else 0}" for bit in range(5)]
        control += ["ac dec 100 1meg 1g", f"wrdata code{code}.txt v(outp)-v(outn)", "destroy all"]
    run(stem, surroundings(), "\n".join(control))
    sweep = {}
    for code in codes:
        freq, real, imag = measure.read_wrdata(folder() / f"code{code}.txt", 3)
        sweep[code] = freq, 20 * np.log10(np.hypot(real, imag))
    return sweep


def trim(sweep):
    """The code whose cutoff lies nearest the target, with every code's cutoff."""
    cutoffs = {code: measure.cutoff(*response) for code, response in sweep.items()}
    code = min(sorted(cutoffs), key=lambda each: abs(cutoffs[each] - TARGET_HZ))
    return code, cutoffs


def rising(cutoffs):
    codes = sorted(cutoffs)
    return all(cutoffs[a] < cutoffs[b] for a, b in zip(codes, codes[1:]))


def bracket(cutoffs):
    """The swept codes nearest the target on either side, (below, above); None where all lie
    on one side. Assumes the cutoffs rise with the code."""
    codes = sorted(cutoffs)
    below = [code for code in codes if cutoffs[code] <= TARGET_HZ]
    above = [code for code in codes if cutoffs[code] > TARGET_HZ]
    return (below[-1] if below else None), (above[0] if above else None)


def guess(cutoffs, low, high):
    """The two codes on either side of the target by straight interpolation between low and high."""
    share = (TARGET_HZ - cutoffs[low]) / (cutoffs[high] - cutoffs[low])
    code = min(max(int(low + share * (high - low)), low), high - 1)
    return [code, code + 1]


def trim_search(sweep=None, tries=2):
    """The trimmed code as trim() finds it over all 32 codes, in a few short sweeps.

    The first sweep takes codes 0, 16 and 31. While the cutoff rises with the code, the
    target lies between the two swept codes nearest it on either side; up to `tries` sweeps
    take the pair of codes that straight interpolation puts around it, and a last sweep fills
    whatever gap is left. Where the target lies beyond an end, the code next to that end is
    swept to show the curve still rising there. The two codes around the target hold the
    nearest one, so that is the full sweep's answer while the cutoff rises with the code,
    which ac's own sweep shows at every corner. Where any sweep finds it falling, every code
    is swept. `sweep` takes the codes and a run stem and returns their responses (code_sweep
    by default). Returns the code, the cutoffs found and their responses.
    """
    sweep = sweep or code_sweep
    found = sweep([CODES[0], MID_CODE, CODES[-1]], "trim_coarse")
    stems = [f"trim_fine{index}" for index in range(1, tries + 1)] + ["trim_gap"]
    for stem in stems:
        cutoffs = trim(found)[1]
        if not rising(cutoffs):
            break
        low, high = bracket(cutoffs)
        if low is None:
            # the target lies below code 0's cutoff: code 1 shows the curve still rises there
            codes = [CODES[0] + 1]
        elif high is None:
            codes = [CODES[-1] - 1]
        elif high - low == 1:
            break
        elif stem == "trim_gap":
            codes = list(range(low + 1, high))
        else:
            codes = guess(cutoffs, low, high)
        codes = [code for code in codes if code not in found]
        if not codes:
            break
        found.update(sweep(codes, stem))
    if not rising(trim(found)[1]):
        rest = [code for code in CODES if code not in found]
        if rest:
            found.update(sweep(rest, "trim_rest"))
    code, cutoffs = trim(found)
    return code, cutoffs, found


def largest_step_pct(cutoffs):
    codes = sorted(cutoffs)
    steps = [abs(cutoffs[b] / cutoffs[a] - 1) * 100 for a, b in zip(codes, codes[1:])]
    if not steps:
        raise SimulationError("a step needs two codes")
    return max(steps)


def guard(main, name):
    """Run a bench's main; any failed simulation or unreadable result exits non-zero."""
    try:
        main()
    except (SimulationError, ValueError, OSError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
