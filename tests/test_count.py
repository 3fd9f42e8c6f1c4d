import numpy as np
import pytest

from benches import count

STEP = 0.1e-9
F_OSC = 60.5e6


def start_up(tau, kick=5e-3, amplitude=40e-3, offset=0.3):
    """An int3 state that rings up from a kick at te and holds its amplitude."""
    time = np.arange(0, count.STOP, STEP)
    since = np.clip(time - count.TE_RISE, 0, None)
    size = np.minimum(kick * np.exp(since / tau), amplitude)
    wave = offset + np.where(time > count.TE_RISE, size * np.sin(2 * np.pi * F_OSC * since + 0.5 * np.pi), 0)
    return time, wave


@pytest.mark.parametrize("tau", [60e-9, 120e-9])
def test_envelope_known_growth(tau):
    time, wave = start_up(tau)
    frequency, amplitude, _ = count.oscillation(time, wave)
    kick, growth = count.envelope(time, wave, frequency, amplitude)
    assert kick == pytest.approx(5e-3, rel=0.2)
    assert growth == pytest.approx(tau, rel=0.05)


def test_envelope_without_linear_growth():
    time, wave = start_up(100e-9, kick=30e-3)
    frequency, amplitude, _ = count.oscillation(time, wave)
    kick, growth = count.envelope(time, wave, frequency, amplitude)
    assert kick == pytest.approx(30e-3, rel=0.2)
    assert np.isnan(growth)


def test_envelope_rejects_sparse_record():
    time, wave = start_up(100e-9)
    keep = np.arange(0, len(time), 200)
    with pytest.raises(ValueError):
        count.envelope(time[keep], wave[keep], F_OSC, 40e-3)


@pytest.mark.parametrize("level, state, dc", [(1.8, 12e-6, 80e-6), (1.62, 30e-6, 100e-6)])
def test_swing_share(level, state, dc):
    time = np.arange(0, 200e-9, STEP)
    load = 1000.0
    current = state * np.sin(2 * np.pi * F_OSC * time)
    outp = level - load * (dc - current)
    outn = level - load * (dc + current)
    assert count.swing_share(outp - outn, outp + outn, level) == pytest.approx(state / dc, rel=1e-3)
    assert count.swing_share(outn - outp, outp + outn, level) == pytest.approx(state / dc, rel=1e-3)


def test_swing_share_rejects_outputs_above_vdd():
    time = np.arange(0, 100e-9, STEP)
    wave = 1e-3 * np.sin(2 * np.pi * F_OSC * time)
    with pytest.raises(ValueError):
        count.swing_share(wave, 2 * 1.9 + wave, 1.8)


def test_code_unset_means_the_trim(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert count.set_code() is None


@pytest.mark.parametrize("text, code", [("0", 0), ("1", 1), ("31", 31), ("4.0", 4)])
def test_code_from_the_row(monkeypatch, text, code):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    assert count.set_code() == code


@pytest.mark.parametrize("text", ["32", "-1", "2.5", "low"])
def test_code_outside_the_dac_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(ValueError):
        count.set_code()


def test_start_from_growth():
    tau, kick, amplitude = 80e-9, 1e-3, 40e-3
    time, wave = start_up(tau, kick=kick, amplitude=amplitude)
    start = count.oscillation(time, wave)[2]
    # the envelope reaches 0.9 of the amplitude at tau ln(0.9 A / kick), the state within a half period after
    growth = tau * np.log(0.9 * amplitude / kick)
    assert growth - STEP <= start <= growth + 0.5 / F_OSC + STEP


def test_start_after_a_kick_that_dies_down():
    # te's kick rings at 20 mV and decays; the oscillation then builds from 10 uV to 7 mV
    time = np.arange(0, count.STOP, STEP)
    since = np.clip(time - count.TE_RISE, 0, None)
    size = np.maximum(20e-3 * np.exp(-since / 30e-9), np.minimum(10e-6 * np.exp(since / 150e-9), 7e-3))
    wave = 0.3 + np.where(time > count.TE_RISE, size * np.sin(2 * np.pi * F_OSC * since), 0)
    start = count.oscillation(time, wave)[2]
    growth = 150e-9 * np.log(0.9 * 7e-3 / 10e-6)
    assert growth - STEP <= start <= growth + 0.5 / F_OSC + STEP


def test_start_with_a_kick_above_the_amplitude_that_never_dips():
    # a kick at 1.5 times the amplitude that settles onto it: the state holds 90% from te's edge
    time = np.arange(0, count.STOP, STEP)
    since = np.clip(time - count.TE_RISE, 0, None)
    size = 40e-3 * (1 + 0.5 * np.exp(-since / 50e-9))
    wave = 0.3 + np.where(time > count.TE_RISE, size * np.sin(2 * np.pi * F_OSC * since), 0)
    assert count.oscillation(time, wave)[2] <= 0.25 / F_OSC + STEP
