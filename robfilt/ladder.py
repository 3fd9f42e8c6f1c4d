"""Reference responses of the third-order 0.5 dB Chebyshev lowpass."""

import numpy as np

# doubly terminated 0.5 dB prototype, Rs = RL = 1, edge at 1 rad/s
X1 = 1.5963
X2 = 1.0967
X3 = 1.5963


def _frequencies(freq, f_c):
    freq = np.asarray(freq, dtype=float)
    if not np.all(np.isfinite(freq)) or np.any(freq < 0):
        raise ValueError("freq must be finite and not negative")
    f_c = float(f_c)
    if not np.isfinite(f_c) or f_c <= 0:
        raise ValueError("f_c must be positive and finite")
    return freq, f_c


def states(freq, f_c):
    """Complex V1, I2 and V3 over the source voltage at freq, along the last axis."""
    freq, f_c = _frequencies(freq, f_c)
    w_c = 2 * np.pi * f_c
    c1, l2, c3 = X1 / w_c, X2 / w_c, X3 / w_c

    a = np.array([
        [-1 / c1, -1 / c1, 0],
        [1 / l2, 0, -1 / l2],
        [0, 1 / c3, -1 / c3],
    ])
    b = np.array([1 / c1, 0, 0])

    s = 2j * np.pi * freq.reshape(-1, 1, 1)
    solved = np.linalg.solve(s * np.eye(3) - a, np.broadcast_to(b, (s.shape[0], 3))[..., None])
    return solved[..., 0].reshape(freq.shape + (3,))


def response(freq, f_c):
    """Complex transfer of the ladder at freq, normalised to its DC value."""
    # a doubly terminated ladder passes half the source voltage at DC
    return 2 * states(freq, f_c)[..., 2]


def chebyshev_gain_db(freq, f_c, ripple_db=0.5, order=3):
    """Analytic Chebyshev magnitude in dB, normalised to its DC value."""
    freq, f_c = _frequencies(freq, f_c)
    if not ripple_db > 0:
        raise ValueError("ripple_db must be positive")
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 1:
        raise ValueError("order must be a positive whole number")

    epsilon2 = 10 ** (ripple_db / 10) - 1
    coefficients = [0] * order + [1]
    t_dc = np.polynomial.chebyshev.chebval(0.0, coefficients)
    t_n = np.polynomial.chebyshev.chebval(freq / f_c, coefficients)
    return 10 * np.log10(1 + epsilon2 * t_dc**2) - 10 * np.log10(1 + epsilon2 * t_n**2)
