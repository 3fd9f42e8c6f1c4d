import math

import pytest

from benches import headroom
from robfilt import bench

NETLIST = """\
.subckt bias_dac vdd vss iref vbp
xrm rx iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10
xrc iref iref rx vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=10
xsw vbp code vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpm vbp vbp vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt w=88 l=1
.ends
.subckt integrator vdd vss inp
xmdp1 inp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
.ends
.subckt steer vdd vss in
xna in teb out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends
.subckt robfilt vdd vss iref
xbias vdd vss iref vbp bias_dac
xint1 vdd vss n1 integrator
xsa1 vdd vss n1 steer
.ends
"""


def reading(current, vds, vdsat):
    return {"id": current, "vds": vds, "vdsat": vdsat}


def test_walk_keeps_analog_devices_of_the_judged_blocks(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    names = [name for _, name in headroom.judged_devices(headroom.subcircuits([path]))]
    assert names == ["xbias.xrc", "xbias.xpm", "xint1.xmdp1"]


def test_probe_path_names_the_model_device(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    probes = dict((name, probe) for probe, name in headroom.judged_devices(headroom.subcircuits([path])))
    assert probes["xbias.xpm"] == "@m.xdut.xbias.xpm.msky130_fd_pr__pfet_01v8_lvt"


def test_no_judged_device_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt robfilt vdd vss\nr1 vdd vss 1k\n.ends\n")
    with pytest.raises(bench.SimulationError):
        headroom.judged_devices(headroom.subcircuits([path]))


def test_known_margins_for_both_polarities():
    found = headroom.margins({
        "n": reading(50e-6, 0.40, 0.25),
        "p": reading(-80e-6, -0.33, -0.30),
    })
    assert found[0] == (pytest.approx(0.03), "p")
    assert found[1] == (pytest.approx(0.15), "n")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_smallest_margin_comes_first_in_either_order(order):
    values = {"a": reading(10e-6, 0.50, 0.20), "b": reading(10e-6, 0.21, 0.20)}
    found = headroom.margins({name: values[name] for name in order})
    assert [name for _, name in found] == ["b", "a"]
    assert found[0][0] == pytest.approx(0.01)


def test_device_in_triode_reads_negative():
    found = headroom.margins({"x": reading(100e-6, 0.10, 0.30)})
    assert found[0][0] == pytest.approx(-0.20)


def test_off_device_is_left_out():
    found = headroom.margins({"on": reading(5e-6, 0.5, 0.2), "off": reading(1e-9, 0.0, 0.1)})
    assert [name for _, name in found] == ["on"]


def test_missing_field_fails():
    with pytest.raises(ValueError):
        headroom.margins({"x": {"id": 1e-5, "vds": 0.3}})


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        headroom.margins({"x": reading(1e-5, math.nan, 0.2)})


def test_nothing_conducting_fails():
    with pytest.raises(ValueError):
        headroom.margins({"x": reading(0.0, 0.3, 0.2)})
