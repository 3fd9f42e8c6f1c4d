import pytest

from benches import ac, drift
from robfilt import bench
from lowpass import full_answer, response


def fake_sweep(monkeypatch, curve):
    swept = []

    def trim_sweep(codes, stem):
        swept.extend(codes)
        return {code: response(curve(code)) for code in codes}

    monkeypatch.setattr(drift, "trim_sweep", trim_sweep)
    return swept


def test_drift_pct():
    assert drift.drift_pct(76e6, 80e6) == pytest.approx(-5)
    assert drift.drift_pct(84e6, 80e6) == pytest.approx(5)
    assert drift.drift_pct(80e6, 80e6) == 0


@pytest.mark.parametrize("trim_cutoff", [0, -80e6, float("nan")])
def test_drift_pct_rejects_bad_trim(trim_cutoff):
    with pytest.raises(ValueError):
        drift.drift_pct(80e6, trim_cutoff)


@pytest.mark.parametrize("code, low, high", [(0, 0, 31), (1, 1, 30), (16, 16, 15), (29, 29, 2), (31, 31, 0)])
def test_spares(code, low, high):
    assert ac.spares(code) == (low, high)


@pytest.mark.parametrize("code", [-1, 32, 2.5])
def test_spares_rejects_other_codes(code):
    with pytest.raises(ValueError):
        ac.spares(code)


@pytest.mark.parametrize("first_hz", [45e6, 52e6, 61.3e6, 79.9e6, 20e6])
def test_rising_curve_matches_full_sweep(monkeypatch, first_hz):
    curve = lambda code: first_hz * 1.035 ** code
    swept = fake_sweep(monkeypatch, curve)
    code, cutoffs = drift.trim_search()
    assert code == full_answer(curve)
    assert code in cutoffs
    assert len(set(swept)) < 16


@pytest.mark.parametrize("peak", [5, 14, 27])
def test_folding_curve_sweeps_every_code(monkeypatch, peak):
    # rises to a peak above the target, then falls back through it
    curve = lambda code: 90e6 * 0.96 ** abs(code - peak)
    swept = fake_sweep(monkeypatch, curve)
    assert drift.trim_search()[0] == full_answer(curve)
    assert sorted(set(swept)) == list(bench.CODES)


def test_dip_inside_fine_span_sweeps_every_code(monkeypatch):
    # rising at the coarse codes, falling once between 9 and 10
    curve = lambda code: 61e6 + 2e6 * code - (3e6 if code == 10 else 0)
    swept = fake_sweep(monkeypatch, curve)
    assert drift.trim_search()[0] == full_answer(curve)
    assert sorted(set(swept)) == list(bench.CODES)
