"""The count against the measured cutoff at the tester's trim conditions, written as doc/trim_count.rst.

    python3 -m robfilt.trim_count RUNS DOC COMMIT COMMAND...

RUNS holds the --out folders of the `signoff sim` calls of the count bench that the Makefile's
trim-count target makes, and COMMAND are those calls. Every corner of CORNERS must have given its
figures at 27 C and 1.8 V, or the command stops.
"""

import re
import sys
from pathlib import Path

from .records import rst_table

CORNERS = ("tt", "ss_1v62_m40_low", "ss_1v62_m40_high", "ff_1v62_m40_low", "ff_1v62_m40_high")
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
LIMIT_PCT = 1.0
FIGURE = re.compile(r"(?m)^(\w+) = ([-+0-9.eE]+|nan|inf)$")
NAMES = ("code", "cutoff_mhz", "count", "inferred_mhz")


def conditions(header):
    """Corner, process, passives, temperature and supply from a run's header.spice."""
    lines = header.splitlines()
    if not lines or not lines[0].startswith("* "):
        raise ValueError("the header does not begin with its corner's name")
    corner = lines[0][2:].split()[0]
    process = re.findall(r"(?m)^\.include \S*/corners/(\w+)\.spice$", header)
    passives = re.findall(r"(?m)^\.include \S*/rescap/res_([a-z]+)__cap_([a-z]+)\.spice$", header)
    temp = re.findall(r"(?m)^\.temp\s+(\S+)$", header)
    vdd = re.findall(r"(?m)^\.param vdd=(\S+)$", header)
    if len(process) != 1 or len(passives) != 1 or len(temp) != 1 or len(vdd) != 1:
        raise ValueError(f"{corner}: the header names no single process, passives, temperature and supply")
    res, cap = passives[0]
    return {"corner": corner, "process": process[0], "passives": res if res == cap else f"R {res}, C {cap}",
            "temp": float(temp[0]), "vdd": float(vdd[0])}


def figures(log):
    """The count bench's figures from its command.log, with the signed error of the count."""
    values = dict((name, float(value)) for name, value in FIGURE.findall(log) if name in NAMES)
    missing = [name for name in NAMES if name not in values or values[name] != values[name]]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    if values["cutoff_mhz"] <= 0:
        raise ValueError(f"cutoff {values['cutoff_mhz']} MHz")
    values["code"] = int(values["code"])
    values["count"] = int(values["count"])
    values["error_pct"] = (values["inferred_mhz"] / values["cutoff_mhz"] - 1) * 100
    return values


def sets_code(header):
    """Whether a row's at = {code = ...} set the run's code; a run that trims sets none."""
    return re.search(r"(?m)^\.param code=", header) is not None


def runs(root):
    """{corner: figures and conditions} of every trimmed count run under root, one run per corner of
    CORNERS. Runs at a code that a row sets (the count bench's rows at codes 0 and 1) are left out:
    the tester trims, so only the trimmed runs belong here."""
    found = {}
    for folder in sorted(Path(root).glob("*/spec/count/*")):
        if not folder.is_dir():
            continue
        try:
            text = (folder / "header.spice").read_text()
            if sets_code(text):
                continue
            each = conditions(text)
            each.update(figures((folder / "command.log").read_text()))
        except ValueError as error:
            raise ValueError(f"{folder}: {error}") from error
        if each["temp"] != TRIM_TEMP or each["vdd"] != TRIM_VDD:
            raise ValueError(f"{folder}: ran at {each['temp']} C and {each['vdd']} V")
        if each["corner"] in found:
            raise ValueError(f"{folder}: a second run of {each['corner']}")
        each["netlists"] = sorted(path.name for path in folder.parent.parent.parent.joinpath("netlists").glob("*.spice"))
        found[each["corner"]] = each
    missing = [corner for corner in CORNERS if corner not in found]
    extra = [corner for corner in found if corner not in CORNERS]
    if missing or extra:
        raise ValueError(f"{root}: missing {', '.join(missing) or 'none'}, not asked for {', '.join(extra) or 'none'}")
    return {corner: found[corner] for corner in CORNERS}


def views(found):
    """Which cells ran as extracted layout and which as schematic, the same in every run."""
    seen = {tuple(each["netlists"]) for each in found.values()}
    if len(seen) != 1 or not next(iter(seen)):
        raise ValueError("the runs used different netlists, or none")
    names = next(iter(seen))
    schematic = [name.split(".")[0] for name in names if name.endswith(".schematic.spice")]
    extracted = [name.split(".")[0] for name in names if not name.endswith(".schematic.spice")]
    return extracted, schematic


def page(found, commit, commands):
    extracted, schematic = views(found)
    rows = [[corner, each["process"], each["passives"], each["code"], f"{each['cutoff_mhz']:.3f}",
             f"{each['inferred_mhz']:.3f}", f"{each['error_pct']:+.2f}"] for corner, each in found.items()]
    worst = max(found, key=lambda corner: abs(found[corner]["error_pct"]))
    outside = [corner for corner, each in found.items() if abs(each["error_pct"]) > LIMIT_PCT]
    if outside:
        verdict = (f"The error lies outside {LIMIT_PCT:g}% at {len(outside)} of {len(found)} corners "
                   f"({', '.join(outside)}), worst {found[worst]['error_pct']:+.2f}% at {worst}.")
    else:
        verdict = (f"Every error lies within {LIMIT_PCT:g}%, worst {found[worst]['error_pct']:+.2f}% at {worst}.")
    if extracted:
        netlist = f"extracted layout of {', '.join(extracted)} and the schematics of {', '.join(schematic)}"
    else:
        netlist = f"schematics of {', '.join(schematic)}"
    return "\n".join([
        ".. generated by robfilt/trim_count.py through make trim-count; do not edit",
        "",
        "Trim by count",
        "=============",
        "",
        f"The tester trims each part once, at {TRIM_TEMP:g} C and {TRIM_VDD:g} V. In test mode the count of",
        "oscillator cycles over 32 periods of the 10 MHz clock, times the fixed K of the count bench, gives",
        "the cutoff at a code. The drift row's limits of 76.8 to 83.2 MHz assume that this cutoff lies",
        f"within {LIMIT_PCT:g}% of the measured one at the trim conditions, at every process and passive corner.",
        "",
        "At each corner the count bench picks the code nearest 80 MHz from the ac response, measures the",
        "cutoff there and reads the count. The error is the cutoff from the count against the measured",
        "cutoff. The crossings' corners keep their process and passives but run at the trim temperature",
        "and supply in place of their own.",
        "",
        *rst_table(["Corner", "Process", "Passives", "Code", "Measured cutoff (MHz)", "Cutoff from the count (MHz)",
                    "Error (%)"], rows),
        "",
        verdict,
        "",
        f"This page is generated by ``make trim-count`` at commit {commit}, on the {netlist}.",
        "The target runs:",
        "",
        "::",
        "",
        *[f"   {command}" for command in commands],
        "",
    ])


def main(argv):
    if len(argv) < 5:
        raise SystemExit(__doc__)
    found = runs(argv[1])
    Path(argv[2]).write_text(page(found, argv[3], argv[4:]))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError) as error:
        print(f"trim_count: {error}", file=sys.stderr)
        sys.exit(1)
