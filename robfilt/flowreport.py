"""Figures of the counter's routed layout from the OpenROAD flow's reports."""

import math
import re
import sys
from pathlib import Path

TROUBLE = re.compile(r"^(Warning|Error)\b.*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", re.M)


def slacks(text):
    """Worst setup and hold slack in ns of one OpenSTA session's report_worst_slack lines."""
    trouble = TROUBLE.search(text)
    if trouble:
        raise ValueError(f"the session reported: {trouble.group(0)}")
    found = {}
    for side, value in WORST.findall(text):
        if side in found:
            raise ValueError(f"two worst {side} slacks")
        try:
            found[side] = float(value)
        except ValueError as error:
            raise ValueError(f"worst {side} slack is not a number: {value}") from error
        if not math.isfinite(found[side]):
            raise ValueError(f"worst {side} slack is {value}, so no path was timed")
    for side in ("max", "min"):
        if side not in found:
            raise ValueError(f"no worst {side} slack")
    return found["max"], found["min"]


def drc_count(text):
    """Violations in the detailed router's DRC report; an empty report has none."""
    if not text.strip():
        return 0
    count = len(DRC_ENTRY.findall(text))
    if count == 0:
        raise ValueError("the DRC report holds text but no violation entries")
    return count


def antenna_count(text):
    """Nets that break the antenna rule, from check_antennas."""
    found = ANTENNA.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one antenna summary, found {len(found)}")
    if not found[0].isdigit():
        raise ValueError(f"antenna count is not a number: {found[0]}")
    return int(found[0])


def figures(corner_logs, drc_report, antenna_log):
    """setup_slack_ns, hold_slack_ns and violations; corner_logs maps each corner to its log."""
    if not corner_logs:
        raise ValueError("no corner was timed")
    worst = []
    for corner, text in corner_logs.items():
        try:
            worst.append(slacks(text))
        except ValueError as error:
            raise ValueError(f"{corner}: {error}") from error
    return {
        "setup_slack_ns": min(setup for setup, _ in worst),
        "hold_slack_ns": min(hold for _, hold in worst),
        "violations": drc_count(drc_report) + antenna_count(antenna_log),
    }


def main(argv):
    if len(argv) < 4:
        raise SystemExit("usage: python3 -m robfilt.flowreport STA_LOG... DRC_REPORT ANTENNA_LOG")
    *corner_paths, drc_path, antenna_path = argv[1:]
    try:
        corner_logs = {path: Path(path).read_text() for path in corner_paths}
        result = figures(corner_logs, Path(drc_path).read_text(), Path(antenna_path).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"flowreport: {error}") from error
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")


if __name__ == "__main__":
    main(sys.argv)
