import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import netlist_count

LEAF = """
.subckt kaomul_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' nrd='0.29 / W' sa=0 m=1
xr a y vss sky130_fd_pr__res_high_po_0p35 l=10
cw y vss 2f
.ends
"""

TOP = """
.subckt kaomul_top a y vdd vss
x1 a b vdd vss kaomul_inv
x2 b c vdd vss kaomul_inv
x3 c y vdd vss kaomul_inv
xf c vss vss vdd vdd q sky130_fd_sc_hd__cell
.ends kaomul_top
.subckt sky130_fd_sc_hd__cell a b c d e q
x0 q a b c sky130_fd_pr__special_nfet_01v8 w=1 l=0.15
.ends
"""


def test_counts_through_hierarchy():
    subckts = netlist_count.read_subckts([LEAF, TOP])
    assert netlist_count.count_transistors(subckts, "kaomul_inv") == 2
    assert netlist_count.count_transistors(subckts, "kaomul_top") == 7


def test_resistors_and_wire_caps_are_not_ideal():
    subckts = netlist_count.read_subckts([LEAF, TOP])
    assert netlist_count.ideal_elements(subckts) == []


def test_behavioural_source_is_found():
    bad = LEAF.replace("cw y vss 2f", "bgain y vss v = 2*v(a)")
    subckts = netlist_count.read_subckts([bad])
    assert netlist_count.ideal_elements(subckts) == ["kaomul_inv.bgain"]


def test_missing_subckt_fails():
    subckts = netlist_count.read_subckts([TOP])
    with pytest.raises(ValueError):
        netlist_count.count_transistors(subckts, "kaomul_top")


@pytest.mark.parametrize("text", [
    "+ l=1\n.subckt a x\n.ends",
    ".subckt a x\n.subckt b y\n.ends\n.ends",
    ".subckt a x\nxm x x x x sky130_fd_pr__nfet_01v8",
    ".ends",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        netlist_count.read_subckts([text])


def test_check_ip_leaf_without_transistors_and_ideal_element():
    good = netlist_count.read_subckts([".subckt kaomul_a a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"])
    netlist_count.check_ip(good, ["kaomul_a"])
    empty = netlist_count.read_subckts([".subckt kaomul_a a b\nr1 a b 1k\n.ends\n"])
    with pytest.raises(ValueError, match="no transistors"):
        netlist_count.check_ip(empty, ["kaomul_a"])
    ideal = netlist_count.read_subckts([".subckt kaomul_a a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                                        "b1 a 0 v=1\n.ends\n"])
    with pytest.raises(ValueError, match="ideal"):
        netlist_count.check_ip(ideal, ["kaomul_a"])
