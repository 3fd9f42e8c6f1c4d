import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from robfilt import ladder, measure

ROOT = Path(__file__).resolve().parents[1]
SWEEP = np.logspace(6, 9.5, 2001)
EPSILON2 = 10 ** 0.05 - 1


def ideal_attenuation(f, f_c):
    x = f / f_c
    return 10 * np.log10(1 + EPSILON2 * (4 * x**3 - 3 * x) ** 2)


def tone(a2, a3, samples_per_period=1000.37, periods=10, f0=60e6):
    time = np.arange(int(samples_per_period * periods)) / (samples_per_period * f0) + 1.3e-9
    phase = 2 * np.pi * f0 * time
    signal = 0.2 + np.sin(phase) + a2 * np.sin(2 * phase + 0.7) + a3 * np.sin(3 * phase - 1.1)
    return time, signal, f0


@pytest.mark.parametrize("f_c", [76e6, 80e6, 84e6])
def test_analytic_response(f_c):
    gain = ladder.chebyshev_gain_db(SWEEP, f_c)
    edge = measure.cutoff(SWEEP, gain)
    assert edge == pytest.approx(f_c, rel=0.002)
    assert measure.ripple(SWEEP, gain, edge) == pytest.approx(0.5, abs=0.02)
    assert measure.attenuation(SWEEP, gain, 240e6) == pytest.approx(ideal_attenuation(240e6, f_c), abs=0.02)


@pytest.mark.parametrize("f_c, expected", [(80e6, 30.8), (84e6, 29.4)])
def test_known_attenuation(f_c, expected):
    gain = ladder.chebyshev_gain_db(SWEEP, f_c)
    assert measure.attenuation(SWEEP, gain, 240e6) == pytest.approx(expected, abs=0.05)


def test_ladder_matches_formula():
    ladder_db = 20 * np.log10(np.abs(ladder.response(SWEEP, 80e6)))
    assert np.max(np.abs(ladder_db - ladder.chebyshev_gain_db(SWEEP, 80e6))) < 0.01
    assert ladder.response([0.0], 80e6)[0] == pytest.approx(1.0)
    assert 20 * np.log10(abs(ladder.response([1.1668 * 80e6], 80e6)[0])) == pytest.approx(-3.0, abs=0.02)
    assert measure.cutoff(SWEEP, ladder_db) == pytest.approx(80e6, rel=0.002)


def test_doubled_cutoff_is_caught():
    gain = ladder.chebyshev_gain_db(SWEEP, 160e6)
    edge = measure.cutoff(SWEEP, gain)
    assert edge == pytest.approx(160e6, rel=0.002)
    assert abs(edge / 80e6 - 1) > 0.5
    assert measure.attenuation(SWEEP, gain, 240e6) < 20


def test_highpass_is_rejected():
    gain = ladder.chebyshev_gain_db(80e6**2 / SWEEP, 80e6)
    with pytest.raises(ValueError):
        measure.cutoff(SWEEP, gain)


def test_cutoff_takes_last_fall_below_dc():
    freq = np.arange(1, 9) * 1e6
    gain = np.array([0.0, -0.7, 0.3, -0.2, -0.45, -0.1, -1.1, -5.0])
    assert measure.cutoff(freq, gain) == pytest.approx(6e6 * (7 / 6) ** 0.4)


@pytest.mark.parametrize("reverse", [False, True])
def test_ripple_finds_both_extremes(reverse):
    interior = [-0.4, -0.1, -0.2, 0.25, 0.1]
    if reverse:
        interior = interior[::-1]
    freq = np.arange(1, 9) * 1e6
    gain = np.array([0.0, *interior, -0.1, -5.0])
    assert measure.ripple(freq, gain, 7e6) == pytest.approx(0.65)


def test_ripple_includes_interpolated_edge():
    freq = np.array([1e6, 2e6, 3e6, 4e6])
    gain = np.array([0.0, -0.1, -0.3, -1.3])
    edge = measure.cutoff(freq, gain)
    assert 3e6 < edge < 4e6
    assert measure.ripple(freq, gain, edge) == pytest.approx(0.5)
    assert measure.ripple(freq, gain, 3e6) == pytest.approx(0.3)


@pytest.mark.parametrize("a2, a3, expected", [(0.003, 0.004, 0.5), (0.004, 0.003, 0.5), (0.01, 0.0, 1.0)])
def test_thd(a2, a3, expected):
    time, signal, f0 = tone(a2, a3)
    assert measure.thd(time, signal, f0, 5) == pytest.approx(expected, rel=0.01)


def test_thd_uses_last_periods():
    time, signal, f0 = tone(0.003, 0.004)
    early = time < time[0] + 4 / f0
    signal[early] = np.clip(signal[early], -0.5, 0.5)
    assert measure.thd(time, signal, f0, 5) == pytest.approx(0.5, rel=0.01)
    assert measure.thd(time, signal, f0, 9) > 5


def test_thd_needs_enough_periods():
    time, signal, f0 = tone(0.003, 0.004, periods=4)
    assert measure.thd(time, signal, f0, 3) == pytest.approx(0.5, rel=0.01)
    with pytest.raises(ValueError):
        measure.thd(time, signal, f0, 4)
    with pytest.raises(ValueError):
        measure.thd(time, signal, f0, 2.5)


@pytest.mark.parametrize("freq, gain", [
    ([], []),
    ([1e6], [0.0]),
    ([1e6, 2e6, 3e6], [0.0, np.nan, -3.0]),
    ([1e6, 3e6, 2e6], [0.0, -1.0, -3.0]),
    ([1e6, 2e6, 2e6], [0.0, -1.0, -3.0]),
    ([-1e6, 2e6, 3e6], [0.0, -1.0, -3.0]),
    ([1e6, 2e6, 3e6], [0.0, -1.0]),
    ([1e6, 2e6, 3e6], ["0", "x", "-3"]),
])
def test_bad_response_raises(freq, gain):
    with pytest.raises(ValueError):
        measure.response(freq, gain)
    with pytest.raises(ValueError):
        measure.cutoff(freq, gain)


def test_out_of_sweep_and_flat_raise():
    gain = ladder.chebyshev_gain_db(SWEEP, 80e6)
    with pytest.raises(ValueError):
        measure.attenuation(SWEEP, gain, 5e9)
    with pytest.raises(ValueError):
        measure.ripple(SWEEP, gain, 5e9)
    with pytest.raises(ValueError):
        measure.cutoff(SWEEP, np.zeros(SWEEP.size))


def test_command_line(tmp_path, capsys):
    transfer = ladder.response(SWEEP, 80e6)
    ac_file = tmp_path / "ac.txt"
    np.savetxt(ac_file, np.column_stack([SWEEP, transfer.real, transfer.imag]))
    assert measure.main(["ac", str(ac_file)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cutoff_mhz"]) == pytest.approx(80, rel=0.002)
    assert float(printed["ripple_db"]) == pytest.approx(0.5, abs=0.02)
    assert float(printed["atten240_db"]) == pytest.approx(30.8, abs=0.05)

    tran_file = tmp_path / "tran.txt"
    time, signal, f0 = tone(0.003, 0.004)
    np.savetxt(tran_file, np.column_stack([time, signal]))
    result = subprocess.run([sys.executable, "-m", "robfilt.measure", "thd", str(tran_file), str(f0), "5"],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("text", [None, "", "1e6 1 0\n2e6 oops 0\n3e6 0.1 0\n", "1e6 1\n2e6 0.5\n"])
def test_command_line_rejects_bad_file(tmp_path, capsys, text):
    path = tmp_path / "ac.txt"
    if text is not None:
        path.write_text(text)
    assert measure.main(["ac", str(path)]) != 0
    assert "measure:" in capsys.readouterr().err


def two_tones(pass_amplitude, stop_amplitude, step=0.05e-9, stop=400e-9):
    time = np.arange(0, stop, step)
    signal = (pass_amplitude * np.sin(2 * np.pi * 10e6 * time + 0.3)
              + stop_amplitude * np.sin(2 * np.pi * 240e6 * time + 1.1) + 0.2)
    return time, signal


def test_tone_ratio_known_answer():
    time, signal = two_tones(1.0, 0.03)
    ratio = measure.tone_ratio(time, signal, 10e6, 240e6, 100e-9, 300e-9)
    assert ratio == pytest.approx(20 * np.log10(1 / 0.03), abs=0.01)


def test_tone_ratio_sign_follows_the_tones():
    time, signal = two_tones(0.03, 1.0)
    assert measure.tone_ratio(time, signal, 10e6, 240e6, 100e-9, 300e-9) == pytest.approx(-30.46, abs=0.01)


def test_tone_ratio_needs_whole_periods_and_a_window_inside():
    time, signal = two_tones(1.0, 0.03)
    with pytest.raises(ValueError):
        measure.tone_ratio(time, signal, 10e6, 240e6, 100e-9, 250e-9)
    with pytest.raises(ValueError):
        measure.tone_ratio(time, signal, 10e6, 240e6, 300e-9, 500e-9)
    with pytest.raises(ValueError):
        measure.tone_ratio(time, signal * 0, 10e6, 240e6, 100e-9, 300e-9)
