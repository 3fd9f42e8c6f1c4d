import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "cutoff_counter_cosim.so"
SMOKE = ROOT / "tests" / "cases" / "cosim_counter.sp"

DECK = """cutoff counter d_cosim variant
vclk clk_src 0 pulse(0 1.8 50n 0.5n 0.5n 49.5n 100n)
vosc osc_src 0 pulse(0 1.8 3n {edge} {edge} {width} {period})
vte te_src 0 pwl({te})
rclk clk_src clk_pin 1k
cclk clk_pin 0 0.2p
rosc osc_src osc_pin 1k
cosc osc_pin 0 {load}
rte te_src te_pin 1k
cte te_pin 0 0.2p
ain [clk_pin osc_pin te_pin] [clk_ref osc te] tobit
.model tobit adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
adut [te osc clk_ref] [done c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dut
.model dut d_cosim simulation="{library}" delay=100p
aout [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a_done] toanalog
.model toanalog dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
bcount count 0 v = v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5)
+ + 64*v(a6) + 128*v(a7) + 256*v(a8) + 512*v(a9)
.control
set num_threads=1
tran 20p {stop}
meas tran t_done when v(a_done)=0.5 rise=1
echo "t_done = $&t_done"
{probes}
quit
.endc
.end
"""

PROBE = """meas tran {name}_count_raw find v(count) at={time}
meas tran {name}_done_raw find v(a_done) at={time}
let {name}_count_value = floor({name}_count_raw + 0.5)
let {name}_done_value = floor({name}_done_raw + 0.5)
echo "{name}_count = $&{name}_count_value"
echo "{name}_done = $&{name}_done_value"
"""


def simulate(deck, cwd):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run 'make cosim' first"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Cannot open" not in result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.M)}


def variant(tmp_path, osc_hz, te, probes, stop):
    period = 1 / osc_hz
    edge = min(0.5e-9, period / 10)
    text = DECK.format(
        edge=edge, width=period / 2 - edge, period=period, te=te, load=f"{edge * 0.4:g}",
        library=LIBRARY, stop=stop,
        probes="".join(PROBE.format(name=name, time=time) for name, time in probes),
    )
    deck = tmp_path / "variant.sp"
    deck.write_text(text)
    return simulate(deck, tmp_path)


def test_smoke_deck():
    result = simulate(SMOKE, ROOT)
    assert abs(result["count"] - round(60.5e6 * 3.2e-6)) <= 1
    assert result["done"] == 1
    assert result["count_hold"] == result["count"]
    assert (result["count_cleared"], result["done_cleared"]) == (0, 0)
    assert (result["count_dead"], result["done_dead"]) == (0, 1)


@pytest.mark.parametrize("osc_hz, expected", [(45e6, 144), (60.5e6, 194), (400e6, 1023)])
def test_count_and_window_timing(tmp_path, osc_hz, expected):
    te = "0 0 100n 0 100.5n 1.8"
    result = variant(tmp_path, osc_hz, te, [("before", "4.4u"), ("after", "4.7u")], "4.8u")
    assert abs(result["after_count"] - expected) <= 1
    assert expected != 1023 or result["after_count"] == 1023
    assert (result["before_count"], result["before_done"], result["after_done"]) == (0, 0, 1)
    assert result["t_done"] == pytest.approx(4.45e-6, abs=5e-9)


def test_te_dropped_mid_window(tmp_path):
    te = "0 0 100n 0 100.5n 1.8 2.5u 1.8 2.5005u 0 3.0u 0 3.0005u 1.8"
    probes = [("dropped", "2.7u"), ("original", "4.6u"), ("restart", "7.6u")]
    result = variant(tmp_path, 60.5e6, te, probes, "7.7u")
    assert (result["dropped_count"], result["dropped_done"]) == (0, 0)
    assert (result["original_count"], result["original_done"]) == (0, 0)
    assert abs(result["restart_count"] - 194) <= 1
    assert result["restart_done"] == 1
    assert result["t_done"] == pytest.approx(7.35e-6, abs=5e-9)
