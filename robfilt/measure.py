"""Measurements on ngspice results for the robfilt lowpass.

The command line reads text files written by the ngspice ``wrdata`` command
with ``wr_vecnames`` unset, so every line holds numbers only:

    python3 -m robfilt.measure ac FILE
    python3 -m robfilt.measure thd FILE F0 PERIODS
    python3 -m robfilt.measure reject FILE START STOP

An ``ac`` file holds exactly one complex vector, the transfer from the input
to the output, as three columns (frequency in Hz, real part, imaginary part).
It prints ``cutoff_mhz``, ``ripple_db`` and ``atten240_db``. A ``thd`` file
holds one transient vector as two columns (time in s, value). It prints
``thd_pct`` for the fundamental F0 in Hz over the last PERIODS whole periods.
A ``reject`` file has the same two columns and holds a 10 MHz and a 240 MHz
tone; it prints ``reject_db``, the first over the second, between START and
STOP in s.
Any bad input ends the command with a message and exit status 2.
"""

import sys

import numpy as np

RIPPLE_DB = 0.5
STOPBAND_HZ = 240e6
MIN_POINTS = 2
HARMONICS = range(2, 11)
POINTS_PER_PERIOD = 256


def _series(x, y, x_name, y_name):
    x = np.asarray(x)
    y = np.asarray(y)
    if np.iscomplexobj(x) or np.iscomplexobj(y):
        raise ValueError(f"{x_name} and {y_name} must be real")
    try:
        x = x.astype(float)
        y = y.astype(float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{x_name} and {y_name} must be numeric") from error
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError(f"{x_name} and {y_name} must be one-dimensional")
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    if x.size < MIN_POINTS:
        raise ValueError(f"need at least {MIN_POINTS} points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{x_name} or {y_name} is not finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{x_name} is not strictly increasing")
    return x, y


def _scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number") from error
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite")
    return value


def response(freq, gain):
    """Return freq and gain as float arrays after checking them."""
    freq, gain = _series(freq, gain, "freq", "gain")
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    return freq, gain


def _gain_at(freq, gain_db, f):
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log(f), np.log(freq), gain_db))


def cutoff(freq, gain_db):
    """Top edge of the 0.5 dB ripple band in Hz."""
    freq, gain_db = response(freq, gain_db)
    level = gain_db[0] - RIPPLE_DB
    if gain_db[-1] >= level:
        raise ValueError("gain at the top of the sweep is still inside the ripple band")

    # last fall through the ripple limit
    falls = np.nonzero((gain_db[:-1] >= level) & (gain_db[1:] < level))[0]
    if falls.size == 0:
        raise ValueError("gain never falls through the ripple limit")
    i = falls[-1]

    fraction = (level - gain_db[i]) / (gain_db[i + 1] - gain_db[i])
    log_edge = np.log(freq[i]) + fraction * (np.log(freq[i + 1]) - np.log(freq[i]))
    return float(np.exp(log_edge))


def ripple(freq, gain_db, f_edge):
    """Peak-to-valley gain in dB from the lowest frequency up to f_edge."""
    freq, gain_db = response(freq, gain_db)
    f_edge = _scalar(f_edge, "f_edge")
    if f_edge <= freq[0]:
        raise ValueError("f_edge must lie above the lowest frequency")
    edge_gain = _gain_at(freq, gain_db, f_edge)
    band = np.append(gain_db[freq < f_edge], edge_gain)
    return float(band.max() - band.min())


def attenuation(freq, gain_db, f):
    """DC gain minus the gain at f, in dB."""
    freq, gain_db = response(freq, gain_db)
    return float(gain_db[0] - _gain_at(freq, gain_db, _scalar(f, "f")))


def thd(time, signal, f0, periods):
    """THD in percent of harmonics 2 to 10 over the last whole periods of f0."""
    time, signal = _series(time, signal, "time", "signal")
    f0 = _scalar(f0, "f0")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError("periods must be a positive whole number")
    periods = int(periods)

    span = periods / f0
    start = time[-1] - span
    if start < time[0]:
        available = (time[-1] - time[0]) * f0
        raise ValueError(f"asked for {periods} periods but only {available:.2f} are available")

    # uniform resample over the window, end point excluded
    points = periods * POINTS_PER_PERIOD
    grid = start + span * np.arange(points) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal)))

    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ValueError("no fundamental in the signal")
    harmonics = spectrum[[k * periods for k in HARMONICS]]
    return float(np.sqrt(np.sum(harmonics**2)) / fundamental * 100)


def tone_ratio(time, signal, f_pass, f_stop, start, stop):
    """Amplitude of the f_pass tone over that of the f_stop tone in dB, over [start, stop].

    The window must hold whole periods of both tones, so each tone falls on one
    bin of the transform and neither leaks into the other.
    """
    time, signal = _series(time, signal, "time", "signal")
    start, stop = _scalar(start, "start"), _scalar(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the record")
    span = stop - start
    for f in (f_pass, f_stop):
        f = _scalar(f, "tone frequency")
        periods = span * f
        if f <= 0 or abs(periods - round(periods)) > 1e-6 * max(periods, 1):
            raise ValueError(f"the window does not hold whole periods of {f:g} Hz")
    points = POINTS_PER_PERIOD * int(round(span * max(f_pass, f_stop)))
    grid = start + span * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    amplitude = {}
    for f in (f_pass, f_stop):
        amplitude[f] = 2 * abs(np.sum(samples * np.exp(-2j * np.pi * f * (grid - start)))) / points
    if amplitude[f_stop] == 0:
        raise ValueError("no stopband tone in the signal")
    return float(20 * np.log10(amplitude[f_pass] / amplitude[f_stop]))


def read_wrdata(path, columns):
    """Read a wrdata file that must have exactly the given number of columns."""
    rows = []
    with open(path, encoding="ascii") as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from error
    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows).T


def _ac(path):
    freq, real, imag = read_wrdata(path, 3)
    magnitude = np.hypot(real, imag)
    if np.any(magnitude == 0):
        raise ValueError(f"{path}: zero gain cannot be expressed in dB")
    gain_db = 20 * np.log10(magnitude)
    edge = cutoff(freq, gain_db)
    print(f"cutoff_mhz = {edge / 1e6:.4f}")
    print(f"ripple_db = {ripple(freq, gain_db, edge):.4f}")
    print(f"atten240_db = {attenuation(freq, gain_db, STOPBAND_HZ):.3f}")


def _thd(path, f0, periods):
    try:
        periods = int(periods)
    except ValueError as error:
        raise ValueError(f"PERIODS must be a whole number, got {periods!r}") from error
    time, signal = read_wrdata(path, 2)
    print(f"thd_pct = {thd(time, signal, f0, periods):.5f}")


def _reject(path, start, stop):
    time, signal = read_wrdata(path, 2)
    print(f"reject_db = {tone_ratio(time, signal, 10e6, 240e6, float(start), float(stop)):.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = "usage: python3 -m robfilt.measure ac FILE | thd FILE F0 PERIODS | reject FILE START STOP"
    try:
        if len(argv) == 2 and argv[0] == "ac":
            _ac(argv[1])
        elif len(argv) == 4 and argv[0] == "thd":
            _thd(argv[1], argv[2], argv[3])
        elif len(argv) == 4 and argv[0] == "reject":
            _reject(argv[1], argv[2], argv[3])
        else:
            print(usage, file=sys.stderr)
            return 2
    except (OSError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
