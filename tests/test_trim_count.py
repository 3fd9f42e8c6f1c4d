from pathlib import Path

import pytest

from robfilt import trim_count

CASES = Path(__file__).parent / "cases"
HEADER = (CASES / "trim_count_header.spice").read_text()
LOG = (CASES / "trim_count_command.log").read_text()

# the case's corner is ss_1v62_m40_high at 27 C and 1.8 V
PROCESSES = {"tt": ("tt", "typical"), "ss_1v62_m40_low": ("ss", "low"), "ss_1v62_m40_high": ("ss", "high"),
             "ff_1v62_m40_low": ("ff", "low"), "ff_1v62_m40_high": ("ff", "high")}


def header(corner, temp="27.0", vdd="1.8"):
    process, passives = PROCESSES[corner]
    text = HEADER.replace("* ss_1v62_m40_high", f"* {corner}", 1).replace("fet_ss", f"fet_{process}")
    text = text.replace("corners/ss", f"corners/{process}").replace("res_high__cap_high", f"res_{passives}__cap_{passives}")
    return text.replace(".temp 27.0", f".temp {temp}").replace(".param vdd=1.8", f".param vdd={vdd}")


def write_run(root, corner, log=LOG, **conditions):
    run = "tt" if corner == "tt" else "crossings"
    folder = root / run / "spec" / "count" / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(corner, **conditions))
    (folder / "command.log").write_text(log)
    netlists = root / run / "netlists"
    netlists.mkdir(exist_ok=True)
    for name in ("integrator.spice", "bias_dac.schematic.spice", "slicer.schematic.spice"):
        (netlists / name).write_text("")
    return folder


def every_run(root, skip=()):
    for corner in trim_count.CORNERS:
        if corner not in skip:
            write_run(root, corner)


def test_conditions_of_the_case():
    assert trim_count.conditions(HEADER) == {"corner": "ss_1v62_m40_high", "process": "ss", "passives": "high",
                                             "temp": 27.0, "vdd": 1.8}


def test_conditions_of_typical_and_split_passives():
    assert trim_count.conditions(header("tt"))["passives"] == "typical"
    split = HEADER.replace("res_high__cap_high", "res_low__cap_high")
    assert trim_count.conditions(split)["passives"] == "R low, C high"


@pytest.mark.parametrize("cut", [".temp", ".param vdd", "corners/ss.spice", "res_high__cap_high.spice", "*"])
def test_conditions_need_every_line(cut):
    text = "\n".join(line for line in HEADER.splitlines() if not (line.startswith(cut) or line.endswith(cut)))
    with pytest.raises(ValueError):
        trim_count.conditions(text)


def test_figures_of_the_case():
    found = trim_count.figures(LOG)
    assert (found["code"], found["count"]) == (23, 190)
    assert found["cutoff_mhz"] == pytest.approx(79.8369)
    assert found["inferred_mhz"] == pytest.approx(80.6854)
    assert found["error_pct"] == pytest.approx(1.0628, abs=1e-4)


@pytest.mark.parametrize("name", trim_count.NAMES)
def test_figures_need_every_name(name):
    with pytest.raises(ValueError, match=name):
        trim_count.figures("\n".join(line for line in LOG.splitlines() if not line.startswith(f"{name} ")))


def test_figures_reject_nan():
    with pytest.raises(ValueError):
        trim_count.figures(LOG.replace("inferred_mhz = 80.6854", "inferred_mhz = nan"))


def test_runs_in_corner_order(tmp_path):
    every_run(tmp_path)
    found = trim_count.runs(tmp_path)
    assert list(found) == list(trim_count.CORNERS)
    assert found["ff_1v62_m40_low"]["process"] == "ff"
    assert found["ff_1v62_m40_low"]["passives"] == "low"


def test_runs_need_every_corner(tmp_path):
    every_run(tmp_path, skip=["ff_1v62_m40_high"])
    with pytest.raises(ValueError, match="missing ff_1v62_m40_high"):
        trim_count.runs(tmp_path)


@pytest.mark.parametrize("conditions", [{"temp": "-40"}, {"vdd": "1.62"}])
def test_runs_only_at_the_trim_conditions(tmp_path, conditions):
    every_run(tmp_path, skip=["ss_1v62_m40_low"])
    write_run(tmp_path, "ss_1v62_m40_low", **conditions)
    with pytest.raises(ValueError, match="ran at"):
        trim_count.runs(tmp_path)


def test_runs_reject_a_run_without_figures(tmp_path):
    every_run(tmp_path, skip=["tt"])
    write_run(tmp_path, "tt", log="drift: ngspice failed\n")
    with pytest.raises(ValueError, match="tt"):
        trim_count.runs(tmp_path)


def test_page_names_the_case_outside_the_limit(tmp_path):
    every_run(tmp_path)
    text = trim_count.page(trim_count.runs(tmp_path), "abc1234", ["signoff sim one", "signoff sim two"])
    assert "make trim-count" in text and "abc1234" in text
    assert "   * - ss_1v62_m40_high\n     - ss\n     - high\n     - 23\n     - 79.837\n     - 80.685\n     - +1.06" in text
    assert "outside 1% at 5 of 5 corners" in text
    assert "extracted layout of integrator and the schematics of bias_dac, slicer" in text
    assert "   signoff sim two" in text


def test_page_within_the_limit(tmp_path):
    log = LOG.replace("inferred_mhz = 80.6854", "inferred_mhz = 79.2")
    for corner in trim_count.CORNERS:
        write_run(tmp_path, corner, log=log)
    text = trim_count.page(trim_count.runs(tmp_path), "abc1234", ["signoff sim one"])
    assert "Every error lies within 1%, worst -0.80% at tt." in text


def test_runs_leave_out_a_set_code(tmp_path):
    every_run(tmp_path)
    # the same corner again at a code that a row sets, as signoff sim names such a run
    folder = tmp_path / "crossings" / "spec" / "count" / "ss_1v62_m40_high_code_0_temp_27.0_vdd_1.8"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header("ss_1v62_m40_high").replace("* ss_1v62_m40_high", "* ss_1v62_m40_high code=0", 1)
                                         + ".param code=0\n")
    (folder / "command.log").write_text(LOG.replace("code = ", "code = 0\n# ", 1))
    found = trim_count.runs(tmp_path)
    assert list(found) == list(trim_count.CORNERS)
    assert found["ss_1v62_m40_high"]["code"] == trim_count.figures(LOG)["code"]
