"""logic: the counter's self-checking Icarus testbench around its own reference model."""

import contextlib
import os
import re
import subprocess
import tempfile
from pathlib import Path

from robfilt import bench

RTL = bench.ROOT / "rtl" / "cutoff_counter.sv"
CASES = 62

CASE = re.compile(r"case \w+ checks=(\d+) failed=(\d+)( \S+)*")
FIGURE = re.compile(r"(\w+) = (\d+)")


def simulate(testbench, folder):
    """Compile a testbench with the counter in Icarus, run it in folder and return what it printed."""
    folder = Path(folder)
    image = folder / f"{testbench}.vvp"
    source = bench.ROOT / "benches" / f"{testbench}.sv"
    steps = [["iverilog", "-g2012", "-o", str(image), str(source), str(RTL)], ["vvp", "-n", str(image)]]
    for step in steps:
        log = folder / f"{testbench}_{step[0]}.log"
        try:
            done = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise bench.SimulationError(f"{step[0]} is missing: {error}") from error
        log.write_text(done.stdout + done.stderr)
        if done.returncode:
            tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
            raise bench.SimulationError(f"{step[0]} exit code {done.returncode}: {' | '.join(tail)}")
    return done.stdout


def figures(text, names):
    """The summary lines of a testbench, each name exactly once and nothing else."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match or match[1] not in names or match[1] in found:
            raise ValueError(f"unparsed line: {line!r}")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} line")
    return found


def parse(text, expected=CASES):
    """Failed checks and cases from the logic testbench's output."""
    lines = text.splitlines()
    failed, cases = 0, 0
    while lines and lines[0].startswith("case "):
        line = lines.pop(0)
        match = CASE.fullmatch(line)
        if not match:
            raise ValueError(f"unparsed case line: {line!r}")
        failed += int(match[2])
        cases += 1
    summary = figures("\n".join(lines), ("failed_checks", "cases"))
    if (summary["failed_checks"], summary["cases"]) != (failed, cases):
        raise ValueError(f"the summary says {summary['failed_checks']} failed in {summary['cases']} cases, "
                         f"the case lines {failed} in {cases}")
    if cases != expected:
        raise ValueError(f"{cases} cases ran, {expected} expected")
    return failed, cases


@contextlib.contextmanager
def workspace():
    """The run folder under signoff, else a temporary one."""
    path = os.environ.get("SIGNOFF_DIR")
    if path:
        Path(path).mkdir(parents=True, exist_ok=True)
        yield path
    else:
        with tempfile.TemporaryDirectory(prefix="robfilt_logic_") as path:
            yield path


def main():
    with workspace() as folder:
        failed, cases = parse(simulate("logic_tb", folder))
    print(f"failures = {failed}")
    print(f"cases = {cases}")


if __name__ == "__main__":
    bench.guard(main, "logic")
