"""Large-signal leapfrog model of the filter, for THD against the copies' bias I_B.

Each integrator holds one differential state d = u_p - u_n, the gate voltage of
its two sides normalised to n U_T. Currents are in units of I_spec inside a
device law and in units of I_B everywhere else, and time runs as w_c t, so the
model depends only on the input over I_B and the inversion coefficient IC.
"""

import numpy as np

from . import measure
from .ladder import X1, X2, X3

X = np.array([X1, X2, X3])
NEWTON_STEPS = 60
NEWTON_TOLERANCE = 1e-12
STEPS_PER_PERIOD = 512
SETTLE_PERIODS = 4
THD_PERIODS = 4


def _sigmoid(x):
    return 0.5 * (1 + np.tanh(x / 2))


class Ekv:
    """I = I_spec F(u), F(u) = ln^2(1 + exp(u / 2))."""

    name = "EKV"

    @staticmethod
    def current(u):
        return np.logaddexp(0.0, u / 2) ** 2

    @staticmethod
    def slope(u):
        return np.logaddexp(0.0, u / 2) * _sigmoid(u / 2)

    @staticmethod
    def gate(current):
        return 2 * np.log(np.expm1(np.sqrt(current)))


class SquareLaw:
    """The strong-inversion limit of Ekv, F(u) = u^2 / 4 above u = 0 and nothing below."""

    name = "square law"

    @staticmethod
    def current(u):
        return np.where(u > 0, u, 0.0) ** 2 / 4

    @staticmethod
    def slope(u):
        return np.where(u > 0, u, 0.0) / 2

    @staticmethod
    def gate(current):
        return 2 * np.sqrt(current)


def _positive(value, name):
    try:
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be numeric") from error
    if value.size == 0 or not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise ValueError(f"{name} must be positive and finite")
    return value


def inversion_from_gm(gm_over_current, n_ut):
    """IC from g_m n U_T / I = 2 / (1 + sqrt(1 + 4 IC))."""
    ratio = _positive(gm_over_current, "gm_over_current") * _positive(n_ut, "n_ut")
    if np.any(ratio >= 1):
        raise ValueError("g_m n U_T / I must lie below 1")
    return ((2 / ratio - 1) ** 2 - 1) / 4


def common_mode(law, d, ic):
    """The ideal CMFB: c with F(c + d/2) + F(c - d/2) = 2 IC."""
    half = np.abs(d) / 2
    target = 2 * ic

    # F is convex, so Newton from a point above the root falls onto it without overshoot
    c = np.minimum(law.gate(ic), law.gate(target) - half)
    for _ in range(NEWTON_STEPS):
        excess = law.current(c + half) + law.current(c - half) - target
        step = excess / (law.slope(c + half) + law.slope(c - half))
        c = c - step
        if np.all(np.abs(step) <= NEWTON_TOLERANCE * (1 + np.abs(c))):
            return c
    raise ArithmeticError(f"the common-mode solve did not converge in {NEWTON_STEPS} steps")


def state_current(law, d, ic):
    """y / I_B of a copy pair at state d: half the two sides' difference, over the bias."""
    c = common_mode(law, d, ic)
    return (law.current(c + d / 2) - law.current(c - d / 2)) / (2 * ic)


def state_gain(law, ic):
    """g / I_B, the small-signal slope of state_current at d = 0."""
    return law.slope(law.gate(ic)) / (2 * ic)


def derivative(law, d, drive, ic, gain):
    """dd/d(w_c t) of the three integrators, and their state currents."""
    y = state_current(law, d, ic)
    y1, y2, y3 = y[..., 0], y[..., 1], y[..., 2]

    # damping copies on 1 and 3
    net = np.stack([drive - y1 - y2, y1 - y3, y2 - y3], axis=-1)
    return net / (X * gain), y


def response(i_b, ic, law=Ekv, i_in=40e-6, f0=10e6, f_c=80e6,
             periods=SETTLE_PERIODS + THD_PERIODS, steps=STEPS_PER_PERIOD):
    """Time in s and the three state currents in A for a sine of peak i_in per side.

    The filter is trimmed to f_c at every I_B. i_b and ic broadcast against each
    other, and the states gain a last axis of three.
    """
    i_b = _positive(i_b, "i_b")
    ic = _positive(ic, "ic")
    i_in = float(_positive(i_in, "i_in"))
    f0 = float(_positive(f0, "f0"))
    f_c = float(_positive(f_c, "f_c"))
    for value, name in ((periods, "periods"), (steps, "steps")):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
            raise ValueError(f"{name} must be a positive whole number")
    i_b, ic = np.broadcast_arrays(i_b, ic)

    amplitude = i_in / i_b
    ic3 = ic[..., None]
    gain = state_gain(law, ic3)
    h = 2 * np.pi * f_c / f0 / steps
    total = periods * steps

    # fixed-step RK4 from rest, the input starting at zero phase
    d = np.zeros(i_b.shape + (3,))
    record = np.empty((total + 1,) + d.shape)
    for step in range(total):
        phase = 2 * np.pi * step / steps
        half = phase + np.pi / steps
        k1, record[step] = derivative(law, d, amplitude * np.sin(phase), ic3, gain)
        k2, _ = derivative(law, d + h / 2 * k1, amplitude * np.sin(half), ic3, gain)
        k3, _ = derivative(law, d + h / 2 * k2, amplitude * np.sin(half), ic3, gain)
        k4, _ = derivative(law, d + h * k3, amplitude * np.sin(phase + 2 * np.pi / steps), ic3, gain)
        d = d + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    record[total] = state_current(law, d, ic3)

    time = np.arange(total + 1) / (steps * f0)
    return time, record * i_b[..., None]


def sweep(i_b, ic, law=Ekv, i_in=40e-6, f0=10e6, f_c=80e6):
    """THD of y3 in percent and each state's peak over I_B, over the last whole periods."""
    time, states = response(i_b, ic, law, i_in, f0, f_c)
    shape = states.shape[1:-1]
    window = time >= time[-1] - THD_PERIODS / f0 * (1 + 1e-9)
    distortion = np.empty(shape)
    for index in np.ndindex(shape):
        distortion[index] = measure.thd(time, states[(slice(None),) + index + (2,)], f0, THD_PERIODS)
    i_b = np.broadcast_to(_positive(i_b, "i_b"), shape)
    peaks = np.abs(states[window]).max(axis=0) / i_b[..., None]
    return distortion, peaks
