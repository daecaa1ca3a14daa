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
    top = ".subckt top x y\nxcell x y n1\n+ n2 n3 cell\n.ends\n"
    assert netlist.instance(top, "top", "xcell") == ["x", "y", "n1", "n2", "n3"]
    with pytest.raises(NetlistError):
        netlist.instance(top, "top", "xmissing")
    with pytest.raises(NetlistError):
        netlist.mosfets(".subckt cell a\nxm a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "cell")
