import numpy as np

from robfilt import bench

FREQ = np.logspace(6, 9, 301)


def response(edge_hz):
    """A lowpass whose 0.5 dB edge lies exactly at edge_hz."""
    corner = edge_hz / (10 ** 0.05 - 1) ** 0.25
    return FREQ, -10 * np.log10(1 + (FREQ / corner) ** 4)


def full_answer(curve):
    return bench.trim({code: response(curve(code)) for code in bench.CODES})[0]
