import pytest

from robfilt import bench, measure
from lowpass import full_answer, response


def fake_sweep(monkeypatch, curve):
    swept = []

    def code_sweep(codes=bench.CODES, stem="code_sweep"):
        swept.extend(codes)
        return {code: response(curve(code)) for code in codes}

    monkeypatch.setattr(bench, "code_sweep", code_sweep)
    return swept


def test_response_edge():
    assert measure.cutoff(*response(80e6)) == pytest.approx(80e6, rel=1e-3)


@pytest.mark.parametrize("first_hz", [45e6, 52e6, 61.3e6, 70e6, 79.9e6, 81e6, 20e6])
def test_rising_curve_matches_full_sweep(monkeypatch, first_hz):
    curve = lambda code: first_hz * 1.035 ** code
    swept = fake_sweep(monkeypatch, curve)
    code, cutoffs, sweep = bench.trim_search()
    assert code == full_answer(curve)
    assert code in cutoffs and code in sweep
    assert len(set(swept)) < 16


@pytest.mark.parametrize("peak", [5, 14, 22, 27])
def test_folding_curve_sweeps_every_code(monkeypatch, peak):
    # rises to a peak above the target, then falls back through it
    curve = lambda code: 90e6 * 0.96 ** abs(code - peak)
    swept = fake_sweep(monkeypatch, curve)
    code, _, _ = bench.trim_search()
    assert code == full_answer(curve)
    assert sorted(set(swept)) == list(bench.CODES)


@pytest.mark.parametrize("jump, nearer", [(-0.4e6, 10), (0.8e6, 9)])
def test_target_in_fine_span_picks_nearer_side(monkeypatch, jump, nearer):
    # 80 MHz lies between codes 9 and 10
    curve = lambda code: 61e6 + 2e6 * code + (jump if code >= 10 else 0)
    fake_sweep(monkeypatch, curve)
    assert bench.trim_search()[0] == nearer == full_answer(curve)


@pytest.mark.parametrize("first_hz", [50e6, 58e6, 66e6])
def test_straight_curve_takes_few_codes(monkeypatch, first_hz):
    # the g_m loop makes the cutoff nearly straight in the code
    curve = lambda code: first_hz + 1.9e6 * code
    swept = fake_sweep(monkeypatch, curve)
    assert bench.trim_search()[0] == full_answer(curve)
    assert len(set(swept)) <= 5


@pytest.mark.parametrize("first_hz, end", [(82e6, 0), (55e6, 31)])
def test_target_beyond_an_end_sweeps_its_neighbour(monkeypatch, first_hz, end):
    curve = lambda code: first_hz * 1.01 ** code
    swept = fake_sweep(monkeypatch, curve)
    assert bench.trim_search()[0] == end == full_answer(curve)
    assert (1 if end == 0 else 30) in swept
