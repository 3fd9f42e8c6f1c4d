"""Small-signal model of the leapfrog filter, built from each integrator's block figures.

Each integrator's output copy current y over its net input current is

    H(s) = A / (1 + s A C_i / g_m) * (1 + s / z1) / (1 + s / p1)

with z1 the lead and p1 the copies' own pole, both in rad/s. The states obey

    y1 = H1 (i_in + n1 - y1 - y2)
    y2 = H2 (y1 + n2 - y3)
    y3 = H3 (y2 + n3 - y3)

where n_k is integrator k's input noise current, and the output is v = Z_out y3 with
Z_out = 2 R_L / (1 + s / p_out). Currents are per side of the balanced circuit.
"""

from dataclasses import dataclass, fields

import numpy as np

from . import ladder, measure

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
NOISE_HZ = 10e6
FIT_BAND_HZ = (20e6, 300e6)


@dataclass(frozen=True)
class Integrator:
    gain: float        # A, low-frequency current gain, negative where the cross pair over-cancels
    gm: float          # S, output copy transconductance
    c_i: float         # F, node capacitance per side
    z1: float          # rad/s, lead zero
    p1: float          # rad/s, excess pole
    noise: float       # A/rtHz, input noise current at NOISE_HZ

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"integrator {field.name} must be a number, got {value!r}")
            if not np.isfinite(value):
                raise ValueError(f"integrator {field.name} must be finite, got {value!r}")
            if field.name != "gain" and value <= 0:
                raise ValueError(f"integrator {field.name} must be positive, got {value!r}")

        # below one the node is mostly conductance and the block is no integrator
        if abs(self.gain) <= 1:
            raise ValueError(f"integrator gain must exceed 1 in magnitude, got {self.gain!r}")

    def response(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return (self.gain / (1 + s * self.gain * self.c_i / self.gm)
                * (1 + s / self.z1) / (1 + s / self.p1))


@dataclass(frozen=True)
class Output:
    r_load: float      # ohm per side
    p_out: float       # rad/s

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"output {field.name} must be a number, got {value!r}")
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"output {field.name} must be positive and finite, got {value!r}")

    def impedance(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return 2 * self.r_load / (1 + s / self.p_out)


def ideal(f_c, gain=1e9, noise=1e-12):
    """Lossless integrators of the 0.5 dB prototype scaled to f_c, with no excess phase."""
    w_c = 2 * np.pi * f_c
    gm = 1e-3
    far = 1e15
    return [Integrator(gain, gm, gm * x / w_c, far, far, noise) for x in (ladder.X1, ladder.X2, ladder.X3)]


def _states(integrators, freq):
    """Transfer from the filter input and from each integrator's input to y3."""
    if len(integrators) != 3:
        raise ValueError(f"the leapfrog needs three integrators, got {len(integrators)}")
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    h1, h2, h3 = (each.response(freq) for each in integrators)

    # rows: y1, y2, y3 equations as M y = B u
    points = freq.size
    matrix = np.zeros((points, 3, 3), complex)
    matrix[:, 0, 0] = 1 + h1
    matrix[:, 0, 1] = h1
    matrix[:, 1, 0] = -h2
    matrix[:, 1, 1] = 1
    matrix[:, 1, 2] = h2
    matrix[:, 2, 1] = -h3
    matrix[:, 2, 2] = 1 + h3
    drive = np.zeros((points, 3, 3), complex)
    drive[:, 0, 0] = h1
    drive[:, 1, 1] = h2
    drive[:, 2, 2] = h3
    solved = np.linalg.solve(matrix, drive)

    # y3 per unit current at integrator k's input; the filter input enters integrator 1
    return solved[:, 2, :]


def transfer(integrators, freq):
    """y3 over the input current, complex."""
    return _states(integrators, freq)[:, 0]


def voltage_gain_db(integrators, output, freq):
    """Transimpedance magnitude in dB, normalised to its lowest-frequency point."""
    gain = np.abs(transfer(integrators, freq) * output.impedance(freq))
    return 20 * np.log10(gain / gain[0])


def input_noise(integrators, output, freq, temp_c):
    """Input-referred noise current density in A/rtHz, integrators and load resistors."""
    paths = _states(integrators, freq)
    through = paths[:, 0]
    power = sum(np.abs(paths[:, k] / through) ** 2 * integrators[k].noise ** 2 for k in range(3))

    # each load resistor's 4kT/R_L, differential, as a copy current per side
    load = 2 * BOLTZMANN * (temp_c + KELVIN) / output.r_load
    return np.sqrt(power + load / np.abs(through) ** 2)


def predict(integrators, output, temp_c, freq=None):
    """Cutoff in Hz, ripple and 240 MHz attenuation in dB, input noise at 10 MHz in A/rtHz."""
    if freq is None:
        freq = np.logspace(6, 9, 3001)
    gain_db = voltage_gain_db(integrators, output, freq)
    f_c = measure.cutoff(freq, gain_db)
    return {
        "cutoff_hz": f_c,
        "ripple_db": measure.ripple(freq, gain_db, f_c),
        "atten240_db": measure.attenuation(freq, gain_db, measure.STOPBAND_HZ),
        "noise": float(input_noise(integrators, output, [NOISE_HZ], temp_c)[0]),
    }


def _through_origin(s, values):
    """Least-squares k of values = k s over the points given, with s imaginary."""
    return float(np.sum((values * np.conj(s)).real) / np.sum(np.abs(s) ** 2))


def fit_integrator(freq, gain, admittance, noise):
    """Block figures of one integrator from its simulated copy gain and node admittance.

    gain is the copy current over the input current, admittance the input current over the node
    voltage, both complex and per side. A and g_m come from the lowest frequency and C_i from
    10 MHz. The copies' transconductance g_m(f) = g_m / (1 + s / p1) gives p1, and the node
    admittance Y(f) = (g_m / A + s C_i) / (1 + s / z1) gives the lead z1, each fitted over
    FIT_BAND_HZ.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or gain.shape != freq.shape or admittance.shape != freq.shape:
        raise ValueError("freq, gain and admittance must be one-dimensional and of one length")
    if freq.size < 10 or not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))
                              and np.all(np.isfinite(admittance))):
        raise ValueError("the block response is too short or not finite")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq is not strictly increasing")
    if freq[0] > 10e3 or freq[-1] < FIT_BAND_HZ[1]:
        raise ValueError(f"the block response must span 10 kHz to {FIT_BAND_HZ[1] / 1e6:g} MHz")

    transconductance = gain * admittance
    gain_dc = gain[0].real
    gm = transconductance[0].real
    at_10 = np.argmin(np.abs(np.log(freq / 10e6)))
    c_i = admittance[at_10].imag / (2 * np.pi * freq[at_10])

    band = (freq >= FIT_BAND_HZ[0]) & (freq <= FIT_BAND_HZ[1])
    s = 2j * np.pi * freq[band]
    inv_p1 = _through_origin(s, gm / transconductance[band] - 1)
    inv_z1 = _through_origin(s, (gm / gain_dc + s * c_i) / admittance[band] - 1)
    return Integrator(gain_dc, gm, c_i, 1 / inv_z1, 1 / inv_p1, noise)


def fit_output(freq, impedance):
    """Load resistance per side and output pole from the output over the copy current."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.shape != impedance.shape or freq.size < 10 or not np.all(np.isfinite(impedance)):
        raise ValueError("the output response is too short or not finite")
    r_load = impedance[0].real / 2
    band = (freq >= FIT_BAND_HZ[0]) & (freq <= FIT_BAND_HZ[1])
    s = 2j * np.pi * freq[band]

    return Output(r_load, 1 / _through_origin(s, 2 * r_load / impedance[band] - 1))
