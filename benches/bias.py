"""bias: g_m R against code and temperature, loop margin and start-up of the bias cell on its own.

The cell runs from an ideal 10 uA IREF with its code pins driven directly and
TE low, loaded by capacitors that stand for the filter. A probe copy of the
integrator's copy device sits on VBN. R is the drop across its two halves over
the currents that the mirrors feed into them, which differ from IREF by the
mirrors' error (printed as iref_r_err_pct).
"""

import numpy as np

from benches.tran import settle_time
from robfilt import bench, measure

CELL = "bias_dac"
OPEN_CELL = "bias_dac_open"
# the loop is broken where vbn feeds the resistor string and the temperature share. vbn comes from
# a diode and those pins draw next to nothing, so the voltage injection reads the loop as it is
BREAK_PINS = {"xrh": "vbn", "xrl": "vbn", "xtcm": "vbn"}
BREAK_NET = "vbn_fwd"
# above the current bound the limiter's own loop takes over. it is broken by current injection
# where the cascoded copy feeds the limiter's diode, a high impedance into a low one; a voltage
# injection at the diode reads the ratio of the two nodes' capacitances above about 30 MHz
LIMIT_PINS = {"xlmc": "lim"}
LIMIT_NET = "lim_src"
LIMIT_CELL = "bias_dac_limit"
CODES = (0, 16, 31)
REFERENCE_TEMP = 27
IREF = 10e-6
PROBE = "@m.xprobe.msky130_fd_pr__nfet_01v8_lvt"
MIRROR_HIGH = "@m.xbias.xgps.msky130_fd_pr__pfet_01v8"
MIRROR_LOW = "@m.xbias.xgnc.msky130_fd_pr__nfet_01v8"
# the node replica runs at twice I_B
NODE_REPLICA = "0.5 * @m.xbias.xnm.msky130_fd_pr__pfet_01v8_lvt"
BAND = 0.02
RAMPS = {"fast": (100e-9, 3e-6, 2e-9), "slow": (10e-6, 15e-6, 20e-9)}

# filter load on each bias net
# measured by an ac run of the whole filter at tt and code 16 (extracted integrator), with a 0 V source
# between the cell and each net, and flat within 3% from 100 kHz to 10 MHz. W x L at 8.5 fF/um^2 gives
# 11, 21, 27, 0.34 and 1.2 pF, too much because saturated gates show about two thirds of it and the
# cascodes' sources follow their gates. The PMOS loads return to vdd, as the filter's gates do.
LOADS = {"vbp": (5.67e-12, "vdd"), "vbpc": (4.07e-12, "vdd"), "vbn": (23.8e-12, "vss"),
         "vbnc": (0.131e-12, "vss"), "vbx": (0.287e-12, "vss")}


def subcircuit(text, name):
    """Lines of one .subckt in a netlist, from its header to its .ends, continuations kept."""
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise ValueError(f"no complete subcircuit {name} in the netlist")


def open_loop(text, name=CELL, pins=BREAK_PINS, opened=OPEN_CELL, net=BREAK_NET):
    """A copy of the subcircuit named opened, with the named net of each listed device moved to net.

    A source vinj with ac 1 joins net to the old one, positive side on net. Raises ValueError
    unless each device appears exactly once as a single-line instance with the old net among its
    pins, and unless the devices name one old net.
    """
    lines = subcircuit(text, name)
    header = lines[0].split()
    lines[0] = " ".join([header[0], opened] + header[2:])
    olds = set(pins.values())
    if len(olds) != 1:
        raise ValueError("the broken pins must share one net")
    old = olds.pop()
    last = 0
    for device in pins:
        found = [index for index, line in enumerate(lines)
                 if line.split() and line.split()[0].lower() == device]
        if len(found) != 1:
            raise ValueError(f"{name} has {len(found)} instances named {device}")
        index = found[0]
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise ValueError(f"{device} spans more than one line")
        words = lines[index].split()
        nodes = [position for position, word in enumerate(words[1:], 1) if "=" not in word][:-1]
        hits = [position for position in nodes if words[position] == old]
        if len(hits) != 1:
            raise ValueError(f"{device} has {len(hits)} pins on {old}")
        words[hits[0]] = net
        lines[index] = " ".join(words)
        last = max(last, index)
    lines.insert(last + 1, f"vinj {net} {old} dc 0 ac 1")
    return "\n".join(lines) + "\n", old


def loop_crossings(freq, real, imag):
    """(frequency, phase margin in degrees) at every unity crossing of the loop gain, in frequency order.

    The loop gain is given with the sign that makes negative feedback positive at the lowest
    frequency. Its phase is unwrapped from there, and the margin is 180 degrees plus that phase.
    Raises ValueError if the gain is not positive at the start or never crosses unity.
    """
    freq, real = measure._series(freq, real, "freq", "real")
    _, imag = measure._series(freq, imag, "freq", "imag")
    gain = real + 1j * imag
    if real[0] <= 0:
        raise ValueError("the loop gain is not negative feedback at the lowest frequency")
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for index in np.where(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        at = np.exp(np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index])))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((float(at), float(180 + angle)))
    if not found:
        raise ValueError(f"the loop gain does not cross unity between {freq[0]:g} and {freq[-1]:g} Hz")
    return found


def drift_pct(hot, reference):
    """Largest |hot / reference - 1| in percent over the keys of reference."""
    if not reference or set(hot) != set(reference):
        raise ValueError("drift needs the same codes at both temperatures")
    return max(abs(hot[key] / reference[key] - 1) * 100 for key in reference)


def code_alters(code, level):
    return [f"alter vcode{bit} dc={level if code >> bit & 1 else 0}" for bit in range(5)]


def deck(cell, supply, header=None, code=bench.MID_CODE):
    """Bias cell, probe copy and loads around the given cell name, with the supply source given."""
    level = bench.vdd()
    lines = [
        f".include {header or bench.setting('SIGNOFF_HEADER')}",
        f".include {bench.setting('SIGNOFF_NETLIST')}",
        supply,
        "vss vss 0 0",
        # from ground, so that i(vdd) is the cell's own current
        f"iref 0 iref {IREF}",
        *[f"vcode{bit} code{bit} 0 dc {level if code >> bit & 1 else 0}" for bit in range(5)],
        "vte te 0 dc 0",
        f"xbias vdd vss iref code0 code1 code2 code3 code4 te vbp vbpc vbnc vbn vbx icm1 icm2 icm3 ipf {cell}",

        # sinks and test output held at mid supply
        "vhold hold 0 dc 0.9",
        "vicm1 icm1 hold dc 0",
        "vicm2 icm2 hold dc 0",
        "vicm3 icm3 hold dc 0",
        "vipf ipf hold dc 0",

        # probe copy
        "xprobe probex vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.8 l=1 ad=3.132 as=3.132 pd=22.3 ps=22.3",
        "xprobec probed vbnc probex vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.9 ps=19.9",
        "vprobe probed 0 dc 0.9",

        # filter's gates
        *[f"cload_{net} {net} {ground} {value:.4g}" for net, (value, ground) in LOADS.items()],
    ]
    return "\n".join(lines)


def at_temperature(text, temp):
    """A header with its one .temp line set to temp; ValueError unless it has exactly one."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [".temp"]]
    if len(found) != 1:
        raise ValueError(f"the header has {len(found)} .temp lines")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def gmr_control(label, codes=CODES):
    level = bench.vdd()
    control = []
    for code in codes:
        tag = f"{label}_{code}"
        control += code_alters(code, level) + ["op"]
        readings = {
            "gm": f"{PROBE}[gm]",
            "vhigh": "v(xbias.ghi)-v(vbn)",
            "vlow": "v(vbn)-v(xbias.glo)",
            "ihigh": f"abs({MIRROR_HIGH}[id])",
            "ilow": f"abs({MIRROR_LOW}[id])",
            "ib": f"abs({NODE_REPLICA}[id])",
            "idd": "abs(i(vdd))",
        }
        for name, expression in readings.items():
            control += [f"let {name}_{tag} = {expression}", f"print {name}_{tag}"]
        control.append("destroy all")
    return "\n".join(control)


def reading(found, name):
    if name not in found or not np.isfinite(found[name]):
        raise bench.SimulationError(f"the operating point gave no {name}")
    return found[name]


def gm_r():
    # 27 C reference in a deck of its own, with the corner's header at that temperature
    reference = bench.folder() / "header_27c.spice"
    reference.write_text(at_temperature(open(bench.setting("SIGNOFF_HEADER")).read(), REFERENCE_TEMP))
    supply = f"vdd vdd 0 dc {bench.vdd()}"
    text = bench.run("bias_op", deck(CELL, supply), gmr_control("own"))
    text += bench.run("bias_op27", deck(CELL, supply, reference), gmr_control("ref"))
    found = bench.values(text)
    results = {}
    for label in ("own", "ref"):
        for code in CODES:
            tag = f"{label}_{code}"
            values = {name: reading(found, f"{name}_{tag}")
                      for name in ("gm", "vhigh", "vlow", "ihigh", "ilow", "ib", "idd")}
            values["r"] = values["vhigh"] / values["ihigh"] + values["vlow"] / values["ilow"]
            values["gmr"] = values["gm"] * values["r"]
            results[label, code] = values
    return results


def loop_response(pins, net, opened, stem, current=False):
    """Loop gain at each code, broken at pins; {code: (freq, real, imag)}.

    A voltage break feeds the moved pins from the old net through vinj and reads -v(old)/v(net).
    A current break joins net to the old one through a 0 V source and injects 1 A (ac) into the
    old net, which holds the load; the loop returns -i / (i + 1) of it through the source.
    """
    cell, old = open_loop(open(bench.setting("SIGNOFF_NETLIST")).read(), pins=pins, opened=opened, net=net)
    if current:
        cell = cell.replace(f"vinj {net} {old} dc 0 ac 1", f"vret {net} {old} dc 0\niinj 0 {old} dc 0 ac 1")

    # a port of the cell keeps its own name in the deck, an inner net is reached through xbias
    ports = cell.splitlines()[0].split()[2:]
    back = old if old in ports else f"xbias.{old}"
    forward = net if net in ports else f"xbias.{net}"
    gain = "-v.xbias.vret#branch/(v.xbias.vret#branch+1)" if current else f"-v({back})/v({forward})"
    path = bench.folder() / f"{opened}.spice"
    path.write_text(cell)
    level = bench.vdd()
    control = []
    for code in CODES:
        control += code_alters(code, level)
        control += ["ac dec 50 1k 1g", f"wrdata {stem}{code}.txt {gain}", "destroy all"]
    body = deck(opened, f"vdd vdd 0 dc {level}") + f"\n.include {path}"
    bench.run(f"bias_{stem}", body, "\n".join(control))
    return {code: measure.read_wrdata(bench.folder() / f"{stem}{code}.txt", 3) for code in CODES}


def active_loop(responses):
    """Name and crossings of the loop whose gain exceeds one at the lowest frequency.

    Below the bound only the g_m loop has gain and the limiter is off; above it the limiter holds
    the current and the g_m loop's gain falls under one. Just under the bound at 85 C and 1.62 V
    the g_m loop's gain can fall under one before the limiter turns on. Where neither loop's gain
    reaches one at any frequency there is no crossing, and (None, []) is returned. Raises
    ValueError if both loops have gain at the lowest frequency, or if neither has but one of them
    reaches one higher up.
    """
    magnitudes = {name: np.abs(np.asarray(real) + 1j * np.asarray(imag))
                  for name, (freq, real, imag) in responses.items()}
    active = [name for name, magnitude in magnitudes.items() if magnitude[0] > 1]
    if not active:
        peaking = [name for name, magnitude in magnitudes.items() if magnitude.max() >= 1]
        if peaking:
            raise ValueError(f"no loop has gain at the lowest frequency, but {', '.join(peaking)} reaches one higher up")
        return None, []
    if len(active) > 1:
        raise ValueError(f"{len(active)} loops have gain at the lowest frequency")
    return active[0], loop_crossings(*responses[active[0]])


def loop_gain():
    loops = {"gm": loop_response(BREAK_PINS, BREAK_NET, OPEN_CELL, "loop"),
             "limit": loop_response(LIMIT_PINS, LIMIT_NET, LIMIT_CELL, "limit", current=True)}
    return {code: active_loop({name: found[code] for name, found in loops.items()}) for code in CODES}


def startup(operating):
    level = bench.vdd()
    found = {}
    for name, (ramp, stop, step) in RAMPS.items():
        supply = f"vdd vdd 0 pwl(0 0 {ramp:g} {level})"
        control = ["save i(vdd)", f"tran {step:g} {stop:g} 0 {step:g} uic",
                   f"wrdata supply_{name}.txt abs(i(vdd))"]
        bench.run(f"bias_{name}", deck(CELL, supply, code=bench.MID_CODE), "\n".join(control))
        time, current = measure.read_wrdata(bench.folder() / f"supply_{name}.txt", 2)
        settled = settle_time(time, current, operating, ramp) - ramp
        found[name] = settled, float(current[-1])
    return found


def main():
    results = gm_r()
    own = {code: results["own", code]["gmr"] for code in CODES}
    reference = {code: results["ref", code]["gmr"] for code in CODES}
    mirror_error = max(abs(results[key][side] / IREF - 1) * 100
                       for key in results for side in ("ihigh", "ilow"))
    operating = results["own", bench.MID_CODE]["idd"]

    margins = loop_gain()
    crossings = [(code, crossing) for code in CODES for crossing in margins[code][1]]
    if not crossings:
        raise bench.SimulationError("no loop gain crosses unity at any code")
    worst_code, (ugf, pm) = min(crossings, key=lambda each: each[1][1])
    starts = startup(operating)

    for code in CODES:
        print(f"gmr_code{code} = {own[code]:.5g}")
    print(f"gmr_drift_pct = {drift_pct(own, reference):.4f}")
    print(f"ib_ua = {results['own', bench.MID_CODE]['ib'] * 1e6:.3f}")
    print(f"r_kohm = {results['own', bench.MID_CODE]['r'] / 1e3:.4f}")
    print(f"iref_r_err_pct = {mirror_error:.3f}")
    print(f"pm_deg = {pm:.2f}")
    print(f"ugf_mhz = {ugf / 1e6:.4g}")
    print(f"pm_code = {worst_code}")
    print(f"crossings_max = {max(len(each[1]) for each in margins.values())}")
    for code in CODES:
        if len(margins[code][1]) > 1:
            print(f"* code {code}: the loop gain crosses unity {len(margins[code][1])} times, pm_deg takes the worst")
    for code in CODES:
        loop, found = margins[code]
        listed = (f"{loop} loop crossings " + ", ".join(f"{at / 1e6:.3g} MHz at {margin:.1f} deg" for at, margin in found)
                  if loop else "neither loop reaches unity gain")
        print(f"* code {code}: gm R {own[code]:.4f} (27 C: {reference[code]:.4f}), "
              f"ib {results['own', code]['ib'] * 1e6:.2f} uA, {listed}")
    print(f"startup_fast_ns = {starts['fast'][0] * 1e9:.1f}")
    print(f"startup_slow_us = {starts['slow'][0] * 1e6:.3f}")
    print(f"idle_ma = {operating * 1e3:.4f}")
    print(f"idle_fast_ma = {starts['fast'][1] * 1e3:.4f}")
    print(f"idle_slow_ma = {starts['slow'][1] * 1e3:.4f}")

    for name, (_, final) in starts.items():
        if abs(final / operating - 1) > BAND:
            raise bench.SimulationError(f"the {name} ramp ends at {final * 1e3:.4f} mA against "
                                        f"{operating * 1e3:.4f} mA at the operating point")


if __name__ == "__main__":
    bench.guard(main, "bias")
