import numpy as np
import pytest

from robfilt import records

MODEL_LOG = "\n".join(f"{name} = 1.5" for name in records.MODEL_FIGURES) + "\n"


def corner_folder(root, bench, corner, log=MODEL_LOG, csv=None):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    if csv is not None:
        (folder / csv[0]).write_text(csv[1])
    return folder


def test_figures_and_table_read(tmp_path):
    corner_folder(tmp_path, "model", "tt", csv=("response.csv", "freq_hz,a,b\n1e6,0,0\n2e6,-1,-1.1\n"))
    assert records.figures(tmp_path, "model", "tt")["cutoff_err_pct"] == 1.5
    data = records.table(tmp_path, "model", "tt", "response.csv", 3)
    assert np.allclose(data[1], [2e6, -1, -1.1])


def test_missing_figure_fails(tmp_path):
    corner_folder(tmp_path, "model", "tt", log="cutoff_mhz = 80\n")
    with pytest.raises(ValueError, match="model_cutoff_mhz"):
        records.figures(tmp_path, "model", "tt")


@pytest.mark.parametrize("text", ["freq_hz,a,b\n1e6,0\n2e6,1\n", "freq_hz,a,b\n1e6,0,nan\n2e6,1,1\n",
                                  "freq_hz,a,b\n1e6,0,0\n"])
def test_garbled_table_fails(tmp_path, text):
    corner_folder(tmp_path, "model", "tt", csv=("response.csv", text))
    with pytest.raises(ValueError):
        records.table(tmp_path, "model", "tt", "response.csv", 3)


def test_a_run_without_corners_fails(tmp_path):
    (tmp_path / "spec" / "curve").mkdir(parents=True)
    with pytest.raises(ValueError):
        records.corners(tmp_path, "curve")


def test_locked_corners_come_first():
    assert records.order(["ss_1v62_m40_low", "fast_hot", "tt", "slow_cold"]) == \
        ["tt", "slow_cold", "fast_hot", "ss_1v62_m40_low"]
