"""CI's cost by bench, and each bench's figures before and after a change, from two whole CI runs.

    python3 -m robfilt.ci_cost BEFORE AFTER OUT BEFORE_NAME AFTER_NAME

BEFORE and AFTER are the build/signoff folders that two whole runs of .ci/run left behind. Each
run folder of a bench (spec/BENCH/CORNER, with _sample_N for a mismatch sample) holds the files
that its run wrote, so its time is the span of their modification times. The tables go to OUT,
a reStructuredText file that doc/ci_cost.rst includes.
"""

import os
import re
import sys
import tomllib
from pathlib import Path

from .bench import values
from .records import rst_table

LOCKED = ("tt", "slow_cold", "fast_hot")
CONFIGS = ("robfilt", "crossings", "integrator")
LOGS = ("command.log", "run.log", "post.log")
SAMPLE = re.compile(r"_sample_\d+$")
SLOWEST = 2


def spec_folders(root):
    """(configuration, spec folder) of each configuration's run and of each of its fault reruns."""
    for config in CONFIGS:
        spec = Path(root) / config / "spec"
        if not spec.is_dir():
            raise ValueError(f"{spec} is missing")
        yield config, spec
        faults = Path(root) / config / "faults"
        for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
            if (fault / "run" / "spec").is_dir():
                yield f"{config}, fault {fault.name}", fault / "run" / "spec"


def runs(root):
    """{(config, bench): {run folder name: seconds}} of every bench run under root, fault reruns too."""
    found = {}
    for config, spec in spec_folders(root):
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
                times = [os.path.getmtime(Path(top) / name)
                         for top, _, names in os.walk(folder) for name in names]
                if len(times) < 2:
                    raise ValueError(f"{folder} holds fewer than two files")
                found.setdefault((config, bench.name), {})[folder.name] = max(times) - min(times)
    if not found:
        raise ValueError(f"{root} holds no bench run")
    return found


def figures(root, config, bench, corner):
    """Every 'name = number' that a run printed, from its logs."""
    folder = Path(root) / config / "spec" / bench / corner
    texts = [(folder / name).read_text() for name in LOGS if (folder / name).is_file()]
    if not texts:
        raise ValueError(f"{folder} has no log")
    found = {}
    for text in texts:
        found.update(values(text))
    return found


def rows(project):
    """{config: {bench: [(row, figure, min, max, corners)]}} from the configurations and their limits."""
    found = {}
    for config in ("robfilt", "crossings"):
        paths = [Path(project) / "signoff" / f"{config}.toml"]
        data = tomllib.loads(paths[0].read_text())
        if "include" in data:
            paths.append(Path(project) / data["include"])
        for path in paths:
            for spec in tomllib.loads(path.read_text()).get("spec", []):
                if "samples" in spec or spec.get("stretch"):
                    continue
                bench, figure = spec["figure"].split(".", 1)
                found.setdefault(config, {}).setdefault(bench, []).append(
                    (spec["name"], figure, spec.get("min"), spec.get("max"), spec.get("corners")))
    return found


def margin(value, low, high):
    """Distance from value to the nearer of its limits; negative when it misses."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    return min(sides)


def kept(move, bound):
    """A figure that does not move is kept even where its row has no margin (a count held at zero)."""
    return move == 0 or abs(move) < bound


def cost_table(before, after):
    header = ["Configuration", "Bench", "Runs", "One run before (s)", "Total before (s)",
              "One run after (s)", "Total after (s)"]
    rows = []
    totals = [0.0, 0.0]
    for key in sorted(set(before) | set(after), key=lambda key: -sum(before.get(key, {}).values())):
        cells = [key[0], key[1]]
        counts = {len(side.get(key, {})) for side in (before, after)}
        cells.append(" / ".join(str(count) for count in sorted(counts)))
        for index, side in enumerate((before, after)):
            spans = list(side.get(key, {}).values())
            if spans:
                totals[index] += sum(spans)
                cells += [f"{sum(spans) / len(spans):.0f}", f"{sum(spans):.0f}"]
            else:
                cells += ["not run", "0"]
        rows.append(cells)
    rows.append(["all", "", "", "", f"{totals[0]:.0f}", "", f"{totals[1]:.0f}"])
    return rst_table(header, rows)


def slowest(before, config, bench, count=SLOWEST):
    spans = {name: seconds for name, seconds in before.get((config, bench), {}).items() if not SAMPLE.search(name)}
    return sorted(spans, key=lambda name: -spans[name])[:count]


def figure_table(before_root, after_root, before, project):
    limits = rows(project)
    header = ["Bench", "Corner", "Row", "Before", "After", "Move", "Bound", "Kept"]
    table = []
    for bench in sorted(limits["robfilt"]):
        places = [("robfilt", corner) for corner in LOCKED if corner in before.get(("robfilt", bench), {})]
        places += [("crossings", corner) for corner in slowest(before, "crossings", bench)]
        for config, corner in places:
            old = figures(before_root, config, bench, corner)
            new = figures(after_root, config, bench, corner)
            for row, figure, low, high, corners in limits[config].get(bench, []):
                if figure not in old or figure not in new or (corners and corner not in corners):
                    continue
                move = new[figure] - old[figure]
                tenth = abs(margin(old[figure], low, high)) / 10
                bound = min(tenth, 0.1) if figure == "count_err_pct" else tenth
                table.append([bench, corner, row, f"{old[figure]:.5g}", f"{new[figure]:.5g}",
                              f"{move:+.3g}", f"{bound:.3g}", "yes" if kept(move, bound) else "no"])
    return rst_table(header, table)


def page(before_root, after_root, before_name, after_name, project="."):
    before, after = runs(before_root), runs(after_root)
    text = [".. generated by make ci-cost (python3 -m robfilt.ci_cost) from the runs named below; do not edit", "",
            f"Bench cost, before ({before_name}) and after ({after_name}). Each run's seconds are the",
            "span of its run folder's files, so they are wall seconds with up to eight runs side by side.",
            ""]
    text += cost_table(before, after)
    text += ["", "Figures of each row before and after, at the locked corners and at the two crossings",
             "where the bench took longest before. The bound is a tenth of the row's margin before, and",
             "at most 0.1 point for the count error.", ""]
    text += figure_table(before_root, after_root, before, project)
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) != 6:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    _, before_root, after_root, out, before_name, after_name = argv
    try:
        Path(out).write_text(page(before_root, after_root, before_name, after_name))
    except (ValueError, OSError, KeyError) as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
