# Netlist node name tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import netnames  # noqa: E402

NESTED = """\
* two levels
.subckt inner a b
R1 a mid 1k
C1 mid 0 1f
.ends inner
.subckt outer in out vss
Xa in link inner
Xb link out inner
Mn out link vss vss nmos w=1
.ends outer
Vin src 0 pulse(0 1 1n 1n 1n 5n 20n)
Xtop src load 0 outer
Rload load 0 1k
"""

EXTRACTED = """\
.subckt core IN OUT VDD VSS
X1 hxb xrecharge_hx VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 w=1 l=0.15
X2 OUT hxb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 w=1 l=0.15
C1 xrecharge_hx VSS 0.5f
.ends core
Xcore a b vdd 0 core
"""


def test_ports_take_the_parent_name():
    nodes = netnames.node_names(NESTED)
    assert nodes == {"0", "gnd", "src", "load", "xtop.link", "xtop.xa.mid", "xtop.xb.mid"}
    assert "xtop.xa.a" not in nodes and "xtop.in" not in nodes


def test_extraction_keeps_its_flat_names():
    nodes = netnames.node_names(EXTRACTED)
    assert nodes == {"0", "gnd", "a", "b", "vdd", "xcore.hxb", "xcore.xrecharge_hx"}
    assert netnames.missing(["xcore.xrecharge_hxb", "xcore.hxb", "XCORE.XRECHARGE_HX"], nodes) == [
        "xcore.xrecharge_hxb"]


def test_texts_add_up_in_either_order():
    definition, use = NESTED.split("Vin", 1)
    forward = netnames.node_names(definition, "Vin" + use)
    backward = netnames.node_names("Vin" + use, definition)
    assert forward == backward == netnames.node_names(NESTED)


def test_comments_continuations_and_control_blocks():
    text = """\
* title
V1 a 0 pwl(0 0
+ 1n 1) $ ramp
R1 a
+ b 1k ; load
.control
let c = v(x)
.endc
"""
    assert netnames.node_names(text) == {"0", "gnd", "a", "b"}


def test_sources_and_xspice_bridges():
    text = """\
Gibias vdd ibias ibset 0 {ibias}
Eamp out 0 value={v(in) * 2}
Blatch set 0 V = v(photon)
Ain [clk_a ~rst_a] [clk rst_n] to_digital
Aosc %vd(x y) null osc
"""
    assert netnames.node_names(text) == {
        "0", "gnd", "vdd", "ibias", "ibset", "out", "set", "clk_a", "rst_a", "clk", "rst_n",
        "x", "y"}


def test_probes_are_the_voltages_read():
    control = "save v(anode) i(vforce_rch) v( xcore.hxb )\nmeas tran x find v(XSPAD.STATE) at=5n\nlet d = dev(a)"
    assert netnames.probes(control) == ["anode", "xcore.hxb", "xspad.state"]


def test_missing_names_come_once_in_order():
    assert netnames.missing(["q", "a", "p", "q", "A"], {"a"}) == ["q", "p"]


@pytest.mark.parametrize("text, message", [
    (".subckt inner a b\nR1 a b 1k\n", "no .ends"),
    (".ends\n", "without a .subckt"),
    ("+ a b\n", "continuation"),
    ("X1 w=1\n", "names no subcircuit"),
    ("M1 d g s\n", "fewer than 4 nodes"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(netnames.NetlistError, match=message):
        netnames.node_names(text)
