import subprocess
import sys
from pathlib import Path

import pytest

from robfilt import flowreport

ROOT = Path(__file__).resolve().parents[1]

SLOW = """Found 6 unannotated drivers.
Found 0 partially unannotated drivers.
            10.0364   data required time
             2.9063   slack (MET)
worst slack max 2.9063
worst slack min 0.6410
"""
FAST = SLOW.replace("max 2.9063", "max 7.9168").replace("min 0.6410", "min -0.0120")

DRC = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 21.53, 30.11 ) - ( 21.67, 30.25 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 _091_
\tbbox = ( 40.02, 12.05 ) - ( 40.16, 12.19 ) on Layer met2
"""

ANTENNA = """[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef, created 13 layers, 25 vias
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
"""


def test_worst_of_both_corners():
    result = flowreport.figures({"slow": SLOW, "fast": FAST}, DRC, ANTENNA)
    assert result == {"setup_slack_ns": 2.9063, "hold_slack_ns": -0.012, "violations": 5}


def test_clean_layout_counts_zero():
    result = flowreport.figures({"slow": SLOW}, "", ANTENNA.replace("Found 3 net", "Found 0 net"))
    assert result["violations"] == 0


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 2.9063\n",
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max 2.9063\nworst slack min 0.64x\n",
    "worst slack max 1.0\nworst slack min 0.1\nworst slack max 2.0\n",
    "Warning: constraint.sdc line 30, instance 'windw$*' not found.\n" + SLOW,
])
def test_bad_timing_log_fails(text):
    with pytest.raises(ValueError):
        flowreport.figures({"slow": text}, "", ANTENNA)


@pytest.mark.parametrize("text", ["", "Found 0 pin violations.\n", ANTENNA + ANTENNA,
                                  ANTENNA.replace("Found 3", "Found three")])
def test_bad_antenna_log_fails(text):
    with pytest.raises(ValueError):
        flowreport.figures({"slow": SLOW}, "", text)


def test_drc_report_without_entries_fails():
    with pytest.raises(ValueError):
        flowreport.figures({"slow": SLOW}, "bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n", ANTENNA)


def test_no_corner_fails():
    with pytest.raises(ValueError):
        flowreport.figures({}, "", ANTENNA)


def run(tmp_path, *names):
    return subprocess.run([sys.executable, "-m", "robfilt.flowreport", *[str(tmp_path / name) for name in names]],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_the_figures(tmp_path):
    for name, text in [("slow.log", SLOW), ("fast.log", FAST), ("drc.rpt", DRC), ("antenna.log", ANTENNA)]:
        (tmp_path / name).write_text(text)
    done = run(tmp_path, "slow.log", "fast.log", "drc.rpt", "antenna.log")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["setup_slack_ns = 2.9063", "hold_slack_ns = -0.0120", "violations = 5"]


def test_command_fails_on_a_missing_report(tmp_path):
    for name, text in [("slow.log", SLOW), ("fast.log", FAST), ("antenna.log", ANTENNA)]:
        (tmp_path / name).write_text(text)
    done = run(tmp_path, "slow.log", "fast.log", "drc.rpt", "antenna.log")
    assert done.returncode != 0
    assert done.stdout == ""
