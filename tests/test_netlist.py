import pytest

from jerrail import netlist
from jerrail.netlist import NetlistError

CELL = """* test cell
.subckt cell vin vss vout
+ a1 b1
xc1 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25 ; flying
xcout vout vss sky130_fd_pr__cap_mim_m3_1 w=30
+ l=20 m=2
xother vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xn vout a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt elsewhere a b
xc a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100
.ends
"""


def test_areas_and_capacitances():
    found = netlist.mim_capacitors(CELL, "cell")
    assert [(top, bottom, area) for top, bottom, area, _ in found] == [
        ("a1", "b1", 22500), ("vout", "vss", 1200), ("vout", "vss", 100)]
    assert found[0][3] == pytest.approx(25 * 2e-15 * 30.15 * 30.15)


def test_capacitance_between_adds_both_orders():
    found = netlist.mim_capacitors(CELL, "cell")
    expected = 2 * 2e-15 * 30.15 * 20.15 + 2e-15 * 10.15 * 10.15
    assert netlist.capacitance_between(found, "vss", "vout") == pytest.approx(expected)
    assert netlist.capacitance_between(found, "vout", "vss") == pytest.approx(expected)
    with pytest.raises(NetlistError):
        netlist.capacitance_between(found, "a2", "b2")


@pytest.mark.parametrize("text", [
    ".subckt cell a b\nxc a b sky130_fd_pr__cap_mim_m3_1 w=30\n.ends\n",
    ".subckt cell a b\nxc a b sky130_fd_pr__cap_mim_m3_1 w=30 l=thirty\n.ends\n",
    ".subckt cell a b\nxc a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n",
    ".subckt other a b\n.ends\n",
    "+ w=1\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        netlist.mim_capacitors(text, "cell")


def test_mosfets_and_instances():
    assert netlist.mosfets(CELL, "cell") == [("vout", "a1", "vss", "vss")]
    assert netlist.mosfets(CELL, "cell", named=True) == [("xn", ("vout", "a1", "vss", "vss"))]
    top = ".subckt top x y\nxcell x y n1\n+ n2 n3 cell\n.ends\n"
    assert netlist.instance(top, "top", "xcell") == ["x", "y", "n1", "n2", "n3"]
    with pytest.raises(NetlistError):
        netlist.instance(top, "top", "xmissing")
    with pytest.raises(NetlistError):
        netlist.mosfets(".subckt cell a\nxm a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "cell")


UNITS = """* three units of one leg, one drawn the other way round, and their neighbours
.subckt leg vin vss sense out
x1 out sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1 as=0.3 pd=1 ps=3
x2 vss sense out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.5 as=0.2 pd=5
+ ps=2 ; drawn mirrored
x3 out sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1 as=0.3 pd=1 ps=3 m=2
x4 out sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1 as=0.3 pd=1 ps=3
x5 out vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1 as=0.3 pd=1 ps=3
x6 out sense vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=10
x7 out sense vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=10
c1 out vss 1f
.ends
.subckt other out sense vss
x1 out sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1 as=0.3 pd=1 ps=3
.ends
"""


def _device(text, name, cell):
    _, body = netlist.subcircuit(text, cell)
    words = next(card.split() for card in body if card.split()[0] == name)
    return words[1:5], {key: float(value) for key, value in (word.split("=") for word in words[6:])}


def test_merge_parallel_units():
    merged = netlist.merge_parallel(UNITS)
    _, body = netlist.subcircuit(merged, "leg")
    assert [card.split()[0] for card in body] == ["x1", "x4", "x5", "x6", "c1"]
    nodes, values = _device(merged, "x1", "leg")
    # x2's drain and source swapped back, x3 counts twice: four copies in all
    assert sorted([nodes[0], nodes[2]]) == ["out", "vss"] and nodes[1] == "sense"
    assert values["m"] == 4
    drain_area = values["ad"] if nodes[0] == "out" else values["as"]
    assert drain_area * 4 == pytest.approx(0.1 + 0.2 + 2 * 0.1)
    source_perimeter = values["ps"] if nodes[2] == "vss" else values["pd"]
    assert source_perimeter * 4 == pytest.approx(3 + 5 + 2 * 3)
    # the lengths differ, the gates differ: kept apart, and units without areas get none
    assert _device(merged, "x4", "leg")[1]["l"] == 8 and "m" not in _device(merged, "x4", "leg")[1]
    _, pfet = _device(merged, "x6", "leg")
    assert pfet == {"w": 0.42, "l": 10, "m": 2}
    # a cell's groups stay in it
    assert "m" not in _device(merged, "x1", "other")[1]


@pytest.mark.parametrize("card", [
    "x1 out sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=10",
    "x1 out sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=ten",
    "x1 out sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l",
])
def test_merge_parallel_refuses_garbled_cards(card):
    with pytest.raises(NetlistError):
        netlist.merge_parallel(f".subckt leg out sense vss\n{card}\n.ends\n")
