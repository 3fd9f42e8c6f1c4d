import os

import pytest

from robfilt import ci_cost


def run_folder(root, config, bench, corner, start, stop, log="cutoff_mhz = 80\n"):
    folder = root / config / "spec" / bench / corner
    folder.mkdir(parents=True)
    first, last = folder / "run.sp", folder / "command.log"
    first.write_text("* deck\n")
    last.write_text(log)
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))
    return folder


def every_config(root):
    for config in ci_cost.CONFIGS:
        run_folder(root, config, "ac", "tt", 1000, 1001)


def test_run_seconds_from_file_times(tmp_path):
    every_config(tmp_path)
    run_folder(tmp_path, "robfilt", "count", "tt", 1000, 1150)
    run_folder(tmp_path, "robfilt", "count", "tt_sample_1", 2000, 2130)
    found = ci_cost.runs(tmp_path)
    assert found[("robfilt", "count")] == {"tt": 150, "tt_sample_1": 130}


def test_missing_configuration_fails(tmp_path):
    run_folder(tmp_path, "robfilt", "ac", "tt", 1000, 1020)
    with pytest.raises(ValueError, match="crossings"):
        ci_cost.runs(tmp_path)


def test_lone_file_fails(tmp_path):
    every_config(tmp_path)
    folder = tmp_path / "robfilt" / "spec" / "thd" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("")
    with pytest.raises(ValueError, match="fewer than two files"):
        ci_cost.runs(tmp_path)


@pytest.mark.parametrize("value, low, high, expected", [
    (80, 76, 84, 4), (83, 76, 84, 1), (77, 76, 84, 1), (0.6, None, 1.0, 0.4), (40, 36, None, 4), (1037, None, 1000, -37),
])
def test_margin_to_nearer_limit(value, low, high, expected):
    assert ci_cost.margin(value, low, high) == pytest.approx(expected)


def test_slowest_leaves_out_samples(tmp_path):
    before = {("crossings", "count"): {"a": 300, "b": 500, "c": 400, "c_sample_1": 900}}
    assert ci_cost.slowest(before, "crossings", "count") == ["b", "c"]


def test_fault_reruns_counted_apart(tmp_path):
    every_config(tmp_path)
    run_folder(tmp_path / "robfilt" / "faults" / "swapped_pair", "run", "ac", "tt", 1000, 1040)
    found = ci_cost.runs(tmp_path)
    assert found[("robfilt, fault swapped_pair", "ac")] == {"tt": 40}
    assert found[("robfilt", "ac")] == {"tt": 1}


@pytest.mark.parametrize("move, bound, expected", [(0, 0, True), (0.05, 0.1, True), (-0.05, 0.1, True), (0.2, 0.1, False), (-0.2, 0.1, False)])
def test_kept_within_a_tenth(move, bound, expected):
    assert ci_cost.kept(move, bound) is expected
