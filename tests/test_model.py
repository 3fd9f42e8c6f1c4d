import dataclasses

import numpy as np
import pytest

from robfilt import ladder, model

F_C = 80e6
FREQ = np.logspace(6, 9, 3001)
WIDE_OUTPUT = model.Output(1e3, 1e15)


def block_response(integrator, freq):
    """Copy gain and node admittance of one integrator with the model's own form."""
    s = 2j * np.pi * freq
    admittance = (integrator.gm / integrator.gain + s * integrator.c_i) / (1 + s / integrator.z1)
    transconductance = integrator.gm / (1 + s / integrator.p1)
    return transconductance / admittance, admittance


def test_ideal_integrators_give_the_chebyshev_response():
    gain_db = model.voltage_gain_db(model.ideal(F_C), WIDE_OUTPUT, FREQ)
    expected = ladder.chebyshev_gain_db(FREQ, F_C)
    assert np.max(np.abs(gain_db - expected)) < 0.01


def test_ideal_prediction():
    predicted = model.predict(model.ideal(F_C), WIDE_OUTPUT, 27)
    assert predicted["cutoff_hz"] == pytest.approx(F_C, rel=1e-3)
    assert predicted["ripple_db"] == pytest.approx(0.5, abs=0.01)
    assert predicted["atten240_db"] == pytest.approx(30.8, abs=0.1)


def test_doubled_gm_moves_the_cutoff():
    doubled = [dataclasses.replace(each, gm=2 * each.gm) for each in model.ideal(F_C)]
    assert model.predict(doubled, WIDE_OUTPUT, 27)["cutoff_hz"] == pytest.approx(2 * F_C, rel=1e-3)

    # one integrator alone at twice its g_m breaks the Chebyshev shape
    one = model.ideal(F_C)
    one[1] = dataclasses.replace(one[1], gm=2 * one[1].gm)
    gain_db = model.voltage_gain_db(one, WIDE_OUTPUT, FREQ)
    assert np.max(np.abs(gain_db - ladder.chebyshev_gain_db(FREQ, F_C))) > 1


def test_leapfrog_polarity():
    # a half at low frequency from the double termination, and three integrations' lag far above
    assert model.transfer(model.ideal(F_C), [1e3])[0] == pytest.approx(0.5, rel=1e-4)
    far = model.transfer(model.ideal(F_C), [10e9])[0]
    assert np.degrees(np.angle(far)) == pytest.approx(90, abs=1)


def test_excess_phase_raises_the_ripple_and_a_lead_cancels_it():
    lagging = [dataclasses.replace(each, p1=2 * np.pi * 3e9, z1=1e15) for each in model.ideal(F_C)]
    cancelled = [dataclasses.replace(each, p1=2 * np.pi * 3e9, z1=2 * np.pi * 3e9) for each in model.ideal(F_C)]
    assert model.predict(lagging, WIDE_OUTPUT, 27)["ripple_db"] > 0.6
    assert model.predict(cancelled, WIDE_OUTPUT, 27)["ripple_db"] == pytest.approx(0.5, abs=0.01)


def test_finite_gain_lowers_the_response_at_dc():
    lossy = [dataclasses.replace(each, gain=30) for each in model.ideal(F_C)]
    assert abs(model.transfer(lossy, [1e3])[0]) < 0.49


def test_noise_at_the_input_integrator_refers_one_to_one():
    integrators = model.ideal(F_C, noise=1e-15)
    integrators[0] = dataclasses.replace(integrators[0], noise=10e-12)
    quiet_load = model.Output(1e12, 1e15)
    noise = model.input_noise(integrators, quiet_load, [1e6, 10e6, 50e6], 27)
    assert np.allclose(noise, 10e-12, rtol=1e-3)


def test_load_noise_refers_through_the_transfer():
    integrators = model.ideal(F_C, noise=1e-18)
    output = model.Output(1e3, 1e15)
    noise = model.input_noise(integrators, output, [10e6], 27)[0]
    through = abs(model.transfer(integrators, [10e6])[0])
    expected = np.sqrt(2 * model.BOLTZMANN * (27 + model.KELVIN) / 1e3) / through
    assert noise == pytest.approx(expected, rel=1e-6)
    assert model.input_noise(integrators, output, [10e6], 127)[0] > noise


def test_fit_recovers_block_figures():
    freq = np.logspace(3, 9, 241)
    known = model.Integrator(gain=400, gm=0.6e-3, c_i=1.9e-12, z1=2 * np.pi * 4.2e9,
                             p1=2 * np.pi * 3.3e9, noise=7e-12)
    gain, admittance = block_response(known, freq)
    fitted = model.fit_integrator(freq, gain, admittance, known.noise)
    for field in dataclasses.fields(model.Integrator):
        assert getattr(fitted, field.name) == pytest.approx(getattr(known, field.name), rel=0.01), field.name


def test_fit_keeps_an_over_cancelled_node():
    freq = np.logspace(3, 9, 241)
    known = model.Integrator(gain=-3000, gm=0.6e-3, c_i=1.9e-12, z1=2 * np.pi * 4e9,
                             p1=2 * np.pi * 3e9, noise=7e-12)
    gain, admittance = block_response(known, freq)
    assert model.fit_integrator(freq, gain, admittance, known.noise).gain == pytest.approx(-3000, rel=0.01)


def test_fit_output():
    freq = np.logspace(3, 9, 241)
    s = 2j * np.pi * freq
    fitted = model.fit_output(freq, 2 * 1000 / (1 + s / (2 * np.pi * 740e6)))
    assert fitted.r_load == pytest.approx(1000, rel=1e-6)
    assert fitted.p_out / 2 / np.pi == pytest.approx(740e6, rel=0.01)


@pytest.mark.parametrize("broken", [
    {"gain": "abc"},
    {"gm": float("nan")},
    {"c_i": -1e-12},
    {"z1": 0},
    {"p1": float("inf")},
    {"gain": 0.5},
    {"noise": True},
])
def test_garbled_parameters_fail(broken):
    values = {"gain": 400, "gm": 6e-4, "c_i": 1.9e-12, "z1": 2.6e10, "p1": 2.1e10, "noise": 7e-12}
    assert isinstance(model.Integrator(**values), model.Integrator)
    values.update(broken)
    with pytest.raises(ValueError):
        model.Integrator(**values)


def test_missing_parameter_fails():
    with pytest.raises(TypeError, match="p1"):
        model.Integrator(gain=400, gm=6e-4, c_i=1.9e-12, z1=2.6e10, noise=7e-12)

    with pytest.raises(ValueError):
        model.Output(r_load=float("nan"), p_out=4e9)


def test_wrong_count_of_integrators_fails():
    with pytest.raises(ValueError):
        model.transfer(model.ideal(F_C)[:2], [1e6])


@pytest.mark.parametrize("cut", ["short", "nan", "narrow", "shape"])
def test_garbled_block_response_fails(cut):
    freq = np.logspace(3, 9, 241)
    gain, admittance = block_response(model.ideal(F_C)[0], freq)
    if cut == "short":
        freq, gain, admittance = freq[:5], gain[:5], admittance[:5]
    elif cut == "nan":
        gain = gain.copy()
        gain[100] = np.nan
    elif cut == "narrow":
        keep = freq <= 100e6
        freq, gain, admittance = freq[keep], gain[keep], admittance[keep]
    else:
        admittance = admittance[:-1]
    with pytest.raises(ValueError):
        model.fit_integrator(freq, gain, admittance, 1e-12)
