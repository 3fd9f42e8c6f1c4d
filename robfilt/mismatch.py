"""Summary of a seeded mismatch run of the integ bench, written as a reStructuredText page."""

import re
import sys
from pathlib import Path

import numpy as np

from .bench import values

LIMIT_DB = 36.0
SAMPLE = re.compile(r"_sample_(\d+)$")
SCHEMATIC = re.compile(r"^Not a sign-off\. Schematic of ([\w, ]+);", re.M)
ASKED = re.compile(r"--samples (\d+)")


def samples(folder):
    """dc_gain_db and node_g_pct of every sample folder, in sample order."""
    found = []
    for path in Path(folder).iterdir():
        match = SAMPLE.search(path.name)
        if not match:
            continue
        figures = values((path / "command.log").read_text())
        for name in ("dc_gain_db", "node_g_pct"):
            if name not in figures or not np.isfinite(figures[name]):
                raise ValueError(f"{path.name}: no {name} in its log")
        found.append((int(match.group(1)), figures["dc_gain_db"], figures["node_g_pct"]))
    if len(found) < 2:
        raise ValueError(f"{folder}: fewer than two samples")
    found.sort()
    return np.array([gain for _, gain, _ in found]), np.array([node for _, _, node in found])


def asked(command):
    """The number of samples the run's command asked for."""
    match = ASKED.search(command)
    if not match:
        raise ValueError(f"the command names no --samples count: {command}")
    return int(match.group(1))


def netlists(log):
    """What the run simulated, from the sign-off command's own line in its log.

    That line names the cells it took from their schematics; every other cell of the
    configuration has a layout and was simulated from its extraction.
    """
    match = SCHEMATIC.search(log)
    if not match:
        raise ValueError("the run's log does not say which cells were simulated from their schematics")
    cells = [cell.strip() for cell in match.group(1).split(",") if cell.strip()]
    return ("every cell with a layout extracted from it (capacitance only), and "
            f"{', '.join(cells)} on their schematics")


def summary(gain, node):
    return {
        "samples": len(gain),
        "gain_mean": gain.mean(),
        "gain_sigma": gain.std(ddof=1),
        "gain_worst": gain.min(),
        "below": int((gain < LIMIT_DB).sum()),
        "node_mean": node.mean(),
        "node_sigma": node.std(ddof=1),
        "node_low": node.min(),
        "node_high": node.max(),
    }


def page(figures, command, commit, simulated):
    rows = [
        ("DC gain, mean", f"{figures['gain_mean']:.1f} dB"),
        ("DC gain, sigma", f"{figures['gain_sigma']:.1f} dB"),
        ("DC gain, worst sample", f"{figures['gain_worst']:.1f} dB"),
        ("Samples below 36 dB", f"{figures['below']} of {figures['samples']}"),
        ("Node conductance, mean", f"{figures['node_mean']:+.3f}% of g_m"),
        ("Node conductance, sigma", f"{figures['node_sigma']:.3f}% of g_m"),
        ("Node conductance, range", f"{figures['node_low']:+.3f} to {figures['node_high']:+.3f}% of g_m"),
    ]
    width = max(len(name) for name, _ in rows)
    rule = "=" * width + "  " + "=" * 24
    table = [rule, f"{'Figure':<{width}}  Value", rule]
    table += [f"{name:<{width}}  {value}" for name, value in rows]
    table.append(rule)
    return "\n".join([
        "Integrator gain under mismatch",
        "==============================",
        "",
        f"This page is written by ``make mismatch`` (robfilt/mismatch.py) from the run ``{command}``",
        f"at commit {commit}, with {simulated}. Each of the {figures['samples']} fixed seeds draws the kit's",
        "mismatch models for every device of the filter. The integ bench trims each sample itself and",
        "measures the lone integrator at that code, at slow_cold, against the 36 dB row.",
        "",
        *table,
        "",
    ])


def main(argv):
    if len(argv) != 6:
        raise SystemExit("usage: python3 -m robfilt.mismatch RUN_FOLDER RUN_LOG PAGE COMMAND COMMIT")
    folder, log, out, command, commit = argv[1:]
    gain, node = samples(folder)
    if len(gain) != asked(command):
        raise ValueError(f"{folder}: {len(gain)} samples gave figures, the run asked for {asked(command)}")
    simulated = netlists(Path(log).read_text())
    Path(out).write_text(page(summary(gain, node), command, commit, simulated))


if __name__ == "__main__":
    main(sys.argv)
