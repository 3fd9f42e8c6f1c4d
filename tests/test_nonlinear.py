import math

import numpy as np
import pytest

from robfilt import ladder
from robfilt import nonlinear as model

IC = 15.7
F_C = 80e6


def fundamental(time, signal, f0, periods):
    window = time >= time[-1] - periods / f0 * (1 + 1e-9)
    time, signal = time[window][:-1], signal[window][:-1]
    return 2 * np.mean(signal * np.exp(-2j * np.pi * f0 * time))


@pytest.mark.parametrize("f0", [10e6, 80e6])
def test_small_signal_matches_ladder(f0):
    i_b = 50e-6
    i_in = 1e-3 * i_b
    periods, steps = (6, 256) if f0 < 20e6 else (12, 64)
    time, states = model.response(i_b, IC, model.Ekv, i_in, f0, F_C, periods=periods, steps=steps)
    drive = fundamental(time, i_in * np.sin(2 * np.pi * f0 * time), f0, 2)
    measured = np.array([fundamental(time, states[:, k], f0, 2) for k in range(3)]) / drive
    expected = ladder.states([f0], F_C)[0]
    assert np.abs(measured - expected).max() < 1e-4 * np.abs(expected).max()
    assert measured[2] == pytest.approx(ladder.response([f0], F_C)[0] / 2, rel=1e-4)


def test_thd_rises_as_the_bias_falls():
    distortion, peaks = model.sweep([60e-6, 120e-6], [IC * 60 / 90.13, IC * 120 / 90.13])
    assert distortion[0] > 2 * distortion[1] > 0
    assert peaks[0, 2] == pytest.approx(2 * peaks[1, 2], rel=0.02)


def test_square_law_pair_follows_its_closed_form():
    # with a tail held at 2 I_B the pair gives y / I_B = s sqrt(2 - s^2), s = d / sqrt(8 IC), until a side cuts off
    ic = 4.0
    s = np.linspace(-1.5, 1.5, 61)
    d = s * math.sqrt(8 * ic)
    expected = np.where(np.abs(s) < 1, s * np.sqrt(np.clip(2 - s**2, 0, None)), np.sign(s))
    assert model.state_current(model.SquareLaw, d, ic) == pytest.approx(expected, abs=1e-12)


def test_square_law_depends_on_input_over_bias_only():
    distortion, peaks = model.sweep([40e-6, 40e-6], [2.0, 30.0], model.SquareLaw)
    assert distortion[0] == pytest.approx(distortion[1], rel=1e-6)
    assert peaks[0] == pytest.approx(peaks[1], rel=1e-6)
    assert distortion[0] > 0.1


def test_ekv_pair_limits():
    d = np.linspace(-12, 12, 49)
    assert model.state_current(model.Ekv, d, 1e-10) == pytest.approx(np.tanh(d / 2), abs=1e-4)
    assert model.state_current(model.Ekv, np.array([-400.0, 400.0]), IC) == pytest.approx([-1, 1], abs=1e-9)
    small = 1e-6
    assert model.state_current(model.Ekv, small, IC) == pytest.approx(small * model.state_gain(model.Ekv, IC),
                                                                        rel=1e-6)


def test_inversion_from_gm_inverts_the_ekv_relation():
    ic = model.inversion_from_gm(2 / (1 + math.sqrt(1 + 4 * 15.0)), 1.0)
    assert ic == pytest.approx(15.0)


@pytest.mark.parametrize("i_b, ic", [(-50e-6, IC), (math.nan, IC), (50e-6, math.nan), (50e-6, -1.0),
                                     ("fifty", IC), ([], IC)])
def test_bad_inputs_fail(i_b, ic):
    with pytest.raises(ValueError):
        model.response(i_b, ic, periods=1)


def test_bad_drive_fails():
    with pytest.raises(ValueError):
        model.response(50e-6, IC, i_in=math.inf, periods=1)
    with pytest.raises(ValueError):
        model.response(50e-6, IC, periods=0)
    with pytest.raises(ValueError):
        model.inversion_from_gm(6.67, 0.2)
