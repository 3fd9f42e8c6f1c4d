import numpy as np
import pytest

from benches import bias

NETLIST = """\
.subckt other a b
r1 a b 1k
.ends
.subckt bias_dac vdd vss vbp
+ vbn
.param rl=10.3
xrh ghi vbn vss sky130_fd_pr__res_high_po w=1 l={rl}
xrl vbn glo vss sky130_fd_pr__res_high_po w=1 l={rl}
xtcm vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2
xnd1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
.ends bias_dac
"""


def single_pole(freq, dc_gain, pole, extra=()):
    s = 1j * freq
    gain = dc_gain / (1 + s / pole)
    for each in extra:
        gain = gain / (1 + s / each)
    return freq, gain.real, gain.imag


def test_subcircuit_keeps_continuations_and_stops_at_its_ends():
    lines = bias.subcircuit(NETLIST, "bias_dac")
    assert lines[0] == ".subckt bias_dac vdd vss vbp"
    assert lines[1] == "+ vbn"
    assert lines[-1] == ".ends bias_dac"
    assert len(lines) == 8


def test_subcircuit_missing_or_unterminated():
    with pytest.raises(ValueError):
        bias.subcircuit(NETLIST, "nothing")
    with pytest.raises(ValueError):
        bias.subcircuit(".subckt bias_dac a\nr1 a 0 1k\n", "bias_dac")


def test_open_loop_moves_only_the_listed_pins_and_feeds_them_from_the_old_net():
    text, old = bias.open_loop(NETLIST)
    lines = text.splitlines()
    assert old == "vbn"
    assert lines[0] == ".subckt bias_dac_open vdd vss vbp"
    assert "xrh ghi vbn_fwd vss sky130_fd_pr__res_high_po w=1 l={rl}" in lines
    assert "xrl vbn_fwd glo vss sky130_fd_pr__res_high_po w=1 l={rl}" in lines
    assert "xtcm vbp vbn_fwd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2" in lines
    assert "xnd1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2" in lines
    assert lines[lines.index("xtcm vbp vbn_fwd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2") + 1] == \
        "vinj vbn_fwd vbn dc 0 ac 1"
    assert "r1 a b 1k" not in text


def test_open_loop_needs_exactly_one_single_line_device_with_one_pin_on_the_net():
    with pytest.raises(ValueError):
        bias.open_loop(NETLIST, pins={"xq": "vbn"})
    doubled = NETLIST.replace("xnd1 vbn", "xrh vbn")
    with pytest.raises(ValueError):
        bias.open_loop(doubled)
    split = NETLIST.replace("vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2", "vss vss\n+ sky130_fd_pr__nfet_01v8_lvt w=1 l=2")
    with pytest.raises(ValueError):
        bias.open_loop(split)
    with pytest.raises(ValueError):
        bias.open_loop(NETLIST, pins={"xrh": "vbn", "xnd1": "vbn"})
    with pytest.raises(ValueError):
        bias.open_loop(NETLIST, pins={"xrh": "vbn", "xrl": "glo"})


def test_two_pole_loop_margin_and_crossover():
    freq = np.logspace(1, 9, 801)
    # 1000 with poles at 1 kHz and 1 MHz crosses near 1 MHz with about 52 degrees
    found = bias.loop_crossings(*single_pole(freq, 1000.0, 1e3, (1e6,)))
    assert len(found) == 1
    at, margin = found[0]
    a, b = 1e3 ** 2, 1e6 ** 2
    exact_at = np.sqrt(max(np.roots([1 / (a * b), 1 / a + 1 / b, 1 - 1000.0 ** 2]).real))
    assert at == pytest.approx(exact_at, rel=2e-3)
    exact_margin = 180 - np.degrees(np.arctan(at / 1e3) + np.arctan(at / 1e6))
    assert margin == pytest.approx(exact_margin, abs=0.2)


def test_three_poles_give_a_negative_margin():
    freq = np.logspace(1, 9, 801)
    (at, margin), = bias.loop_crossings(*single_pole(freq, 1e4, 1e3, (1e5, 2e5)))
    assert margin < 0
    assert 1e5 < at < 1e6


def test_every_crossing_is_listed():
    freq = np.logspace(1, 9, 801)
    _, real, imag = single_pole(freq, 10.0, 1e4)
    # down through unity near 100 kHz, up again past the zeros, down past the last poles
    gain = (real + 1j * imag) * (1 + 1j * freq / 2e5) ** 2 / (1 + 1j * freq / 2e6) ** 2 / (1 + 1j * freq / 1e7) ** 2
    found = bias.loop_crossings(freq, gain.real, gain.imag)
    assert len(found) == 3
    assert [at for at, _ in found] == sorted(at for at, _ in found)


def test_loop_gain_must_start_as_negative_feedback_and_cross():
    freq = np.logspace(1, 9, 801)
    _, real, imag = single_pole(freq, 1000.0, 1e3)
    with pytest.raises(ValueError):
        bias.loop_crossings(freq, -real, -imag)
    _, real, imag = single_pole(freq, 0.5, 1e3)
    with pytest.raises(ValueError):
        bias.loop_crossings(freq, real, imag)


def test_drift_takes_the_largest_change_either_way():
    reference = {0: 2.0, 16: 4.0, 31: 5.0}
    hot = {0: 2.02, 16: 3.9, 31: 5.0}
    assert bias.drift_pct(hot, reference) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        bias.drift_pct({0: 2.0}, reference)
    with pytest.raises(ValueError):
        bias.drift_pct({}, {})


def test_header_temperature_is_replaced_once():
    header = ".include models.spice\n.option seed=1\n.temp -40\n.param vdd=1.62\n"
    assert bias.at_temperature(header, 27) == ".include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.62\n"
    with pytest.raises(ValueError):
        bias.at_temperature(".param vdd=1.8\n", 27)
    with pytest.raises(ValueError):
        bias.at_temperature(".temp 27\n.temp 85\n", 27)


def test_active_loop_is_the_one_with_gain_at_the_lowest_frequency():
    freq = np.logspace(3, 9, 601)
    strong = single_pole(freq, 100.0, 1e5, (1e7,))
    weak = single_pole(freq, 0.05, 1e5)
    for loops in ({"gm": strong, "limit": weak}, {"limit": weak, "gm": strong}):
        name, found = bias.active_loop(loops)
        assert name == "gm"
        assert found == bias.loop_crossings(*strong)


def test_no_loop_with_gain_anywhere_has_no_crossing():
    freq = np.logspace(3, 9, 601)
    assert bias.active_loop({"gm": single_pole(freq, 0.8, 1e5), "limit": single_pole(freq, 0.002, 1e5)}) == (None, [])


def test_both_loops_or_a_peaking_loop_are_refused():
    freq = np.logspace(3, 9, 601)
    with pytest.raises(ValueError):
        bias.active_loop({"gm": single_pole(freq, 2.0, 1e5), "limit": single_pole(freq, 10.0, 1e5)})
    # 0.8 at the lowest frequency, rising through one past the zero at 100 kHz
    _, real, imag = single_pole(freq, 0.8, 1e7)
    gain = (real + 1j * imag) * (1 + 1j * freq / 1e5) / (1 + 1j * freq / 1e6)
    with pytest.raises(ValueError):
        bias.active_loop({"gm": (freq, gain.real, gain.imag), "limit": single_pole(freq, 0.002, 1e5)})
