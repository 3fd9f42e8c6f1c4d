import numpy as np
import pytest

from benches import limiter
from robfilt import limiter_page

DECK = "robfilt limiter\n.param vdd=1.8 code=13\nvdd vdd 0 {vdd}\n.control\nset num_threads=1\nop\n.endc\n.end\n"
LOG = """rest_ua = 7.985e+01
cm_v = 7.36e-01
landing_ib = 3.53e-01
knee_pos            =  1.7e-01
g0 = 5.20e-01
knee_pos = 1.72e-01
knee_neg = -1.72e-01
clip_pos = -2.1e-02
clip_neg = 2.1e-02
peak_pos = -3.9e-02
peak_neg = 3.9e-02
balance_pos = 2.18e-01
balance_neg = -2.18e-01
"""


def cubic(a=0.5, b=8.0, reach=0.5, points=1001):
    """-a x + b x^3, whose describing function is zero at sqrt(4a / 3b)."""
    state = np.linspace(-reach, reach, points)
    return state, -a * state + b * state ** 3


def test_describing_zero_of_a_cubic():
    state, current = cubic()
    assert limiter.describing_zero(state, current) == pytest.approx(np.sqrt(4 * 0.5 / (3 * 8.0)), rel=2e-3)


def test_describing_zero_of_a_clipped_line():
    # pair clipped at 0.1 under a damping line of slope 0.2: the first harmonics cancel near 0.31
    state = np.linspace(-1, 1, 4001)
    current = -np.clip(state, -0.1, 0.1) * 0.5 / 0.1 * 0.1 + 0.2 * state
    amplitude = limiter.describing_zero(state, current)
    angle = np.linspace(0, 2 * np.pi, 20001)[:-1]
    first = np.mean(np.interp(amplitude * np.sin(angle), state, current) * np.sin(angle))
    assert abs(first) < 1e-4
    assert 0.25 < amplitude < 0.4


def test_describing_zero_needs_negative_conductance():
    state, current = cubic()
    with pytest.raises(ValueError):
        limiter.describing_zero(state, -current)


def test_describing_zero_needs_a_sign_change():
    state, current = cubic(b=0.1)
    with pytest.raises(ValueError):
        limiter.describing_zero(state, current)


@pytest.mark.parametrize("garble", ["unsorted", "nan", "short", "one_sided"])
def test_describing_zero_rejects_garbled_sweeps(garble):
    state, current = cubic()
    if garble == "unsorted":
        state = state[::-1]
    elif garble == "nan":
        current[10] = np.nan
    elif garble == "short":
        state, current = state[:1], current[:1]
    else:
        state = state - state[0] + 0.01
    with pytest.raises(ValueError):
        limiter.describing_zero(state, current)


def test_figures_read_the_last_value():
    found = limiter.figures(LOG)
    assert found["knee_pos"] == pytest.approx(0.172)
    assert found["g0"] == pytest.approx(0.52)
    assert set(found) == set(limiter.FIGURES)


def test_figures_missing_one_fails():
    with pytest.raises(ValueError, match="balance_neg"):
        limiter.figures(LOG.replace("balance_neg = -2.18e-01\n", ""))


def test_figures_not_a_number_fails():
    with pytest.raises(ValueError, match="g0"):
        limiter.figures(LOG.replace("g0 = 5.20e-01", "g0 = nan"))


def test_assemble_puts_the_corner_last():
    body, control = limiter.assemble(DECK, "/h.spice", "/c.spice", 1.62, 21)
    lines = body.strip().splitlines()
    assert lines[0] == ".include /h.spice"
    assert lines[1] == ".include /c.spice"
    assert lines[-1] == ".param vdd=1.62 code=21"
    assert "robfilt limiter" not in body
    assert "num_threads" not in control and "op" in control


@pytest.mark.parametrize("deck", ["", "* no title\n.control\nop\n.endc\n", "robfilt limiter\nvdd vdd 0 1.8\n.end\n"])
def test_assemble_rejects_a_broken_deck(deck):
    with pytest.raises(ValueError):
        limiter.assemble(deck, "/h.spice", "/c.spice", 1.8, 13)


def command_log(code=13, knee=0.172):
    lines = [f"code = {code}"] + [f"{name} = {knee if name == 'knee_pos' else 0.5}"
                                   for name in limiter.FIGURES + ("df_amplitude_ib",)]
    return "\n".join(lines) + "\n"


def test_page_reads_every_corner(tmp_path):
    for corner in ("tt", "slow_cold"):
        folder = tmp_path / "spec" / "limiter" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(command_log(knee=0.18 if corner == "tt" else 0.16))
    found = limiter_page.runs(tmp_path)
    assert list(found) == ["tt", "slow_cold"]
    assert found["tt"]["knee_pos"] == pytest.approx(0.18)
    assert found["slow_cold"]["code"] == 13


def test_page_fails_on_a_corner_without_figures(tmp_path):
    folder = tmp_path / "spec" / "limiter" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("limiter: ngspice failed in limiter: timestep too small\n")
    with pytest.raises(ValueError, match="tt"):
        limiter_page.runs(tmp_path)


def test_page_fails_without_runs(tmp_path):
    with pytest.raises(ValueError):
        limiter_page.runs(tmp_path)
