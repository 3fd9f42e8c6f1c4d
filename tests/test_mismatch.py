import pytest

from robfilt import mismatch


def write_samples(folder, figures):
    for index, (gain, node) in enumerate(figures, start=1):
        path = folder / f"slow_cold_sample_{index}"
        path.mkdir()
        (path / "command.log").write_text(f"code = 7\ndc_gain_db = {gain}\nnode_g_pct = {node}\n")


def test_summary_counts_the_samples_below_the_row(tmp_path):
    write_samples(tmp_path, [(50.0, 0.3), (34.0, 2.0), (40.0, 1.0), (30.0, -3.1)])
    (tmp_path / "slow_cold").mkdir()
    figures = mismatch.summary(*mismatch.samples(tmp_path))
    assert figures["samples"] == 4
    assert figures["below"] == 2
    assert figures["gain_worst"] == 30.0
    assert figures["gain_mean"] == pytest.approx(38.5)
    assert figures["node_low"] == -3.1
    assert figures["node_high"] == 2.0


def test_worst_does_not_depend_on_order(tmp_path):
    write_samples(tmp_path, [(30.0, 1.0), (50.0, 0.5)])
    first = mismatch.summary(*mismatch.samples(tmp_path))
    other = tmp_path / "other"
    other.mkdir()
    write_samples(other, [(50.0, 0.5), (30.0, 1.0)])
    assert mismatch.summary(*mismatch.samples(other))["gain_worst"] == first["gain_worst"] == 30.0


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [(50.0, 0.3), (40.0, 1.0)])
    (tmp_path / "slow_cold_sample_2" / "command.log").write_text("integ: ngspice failed\n")
    with pytest.raises(ValueError):
        mismatch.samples(tmp_path)


def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path, [(50.0, 0.3)])
    with pytest.raises(ValueError):
        mismatch.samples(tmp_path)


def test_netlists_names_the_schematic_cells():
    log = ("row integrator_gain, met\n"
           "Not a sign-off. Schematic of bias_dac, steer, pf_branch; runs in build/mismatch/spec\n")
    assert mismatch.netlists(log).endswith("bias_dac, steer, pf_branch on their schematics")


def test_netlists_without_the_line_fails():
    with pytest.raises(ValueError):
        mismatch.netlists("integ slow_cold: code=7, dc_gain_db=44.1\n")


def test_run_short_of_its_samples_fails(tmp_path):
    write_samples(tmp_path, [(50.0, 0.3), (40.0, 1.0)])
    log = tmp_path / "run.log"
    log.write_text("Not a sign-off. Schematic of bias_dac, steer; runs in x\n")
    with pytest.raises(ValueError):
        mismatch.main(["mismatch", str(tmp_path), str(log), str(tmp_path / "page.rst"),
                       "signoff sim signoff/robfilt.toml integ --samples 3", "abc1234"])
    mismatch.main(["mismatch", str(tmp_path), str(log), str(tmp_path / "page.rst"),
                   "signoff sim signoff/robfilt.toml integ --samples 2", "abc1234"])
    assert "2 fixed seeds" in (tmp_path / "page.rst").read_text()
