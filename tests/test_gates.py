from pathlib import Path

import pytest

from jerrail import gates

CASES = Path(__file__).parent / "cases" / "gates"
CELLS = CASES / "cells.txt"
KIT = gates.default_kit_spice()


def convert(name):
    return gates.convert(CASES / name, CELLS, KIT, top="toggle")


def test_small_netlist():
    assert convert("small.json") == (CASES / "small.spice").read_text()


def test_kit_port_order_and_supplies():
    lines = convert("small.json").splitlines()
    inverter = next(line for line in lines if line.endswith("sky130_fd_sc_hd__inv_1"))
    # A VGND VNB VPB VPWR Y
    assert inverter.split()[1:7] == ["q0", "vss", "vss", "vin", "vin", "state_next"]


@pytest.mark.parametrize(
    "name, message",
    [
        ("not_listed.json", "sky130_fd_sc_hd__nor2_1 is not in"),
        ("kit_lacks.json", "no subcircuit for sky130_fd_sc_hd__nokit_1"),
        ("unconnected.json", "port B is unconnected"),
        ("unknown_port.json", "unknown port Z"),
        ("undriven.json", "undriven or unknown constant 'x'"),
        ("garbled.json", "not a JSON netlist"),
        ("missing.json", "no such file"),
    ],
)
def test_bad_netlist(name, message):
    with pytest.raises(gates.NetlistError, match=message):
        convert(name)


def test_wrong_top():
    with pytest.raises(gates.NetlistError, match="no module 'controller'"):
        gates.convert(CASES / "small.json", CELLS, KIT)


def test_command_line(tmp_path, capsys):
    output = tmp_path / "toggle.spice"
    arguments = ["--cells", str(CELLS), "--top", "toggle"]
    assert gates.main([str(CASES / "small.json"), str(output), *arguments]) == 0
    assert output.read_text() == (CASES / "small.spice").read_text()

    failed = tmp_path / "failed.spice"
    assert gates.main([str(CASES / "unknown_port.json"), str(failed), *arguments]) == 1
    assert "unknown port Z" in capsys.readouterr().err
    assert not failed.exists()


def test_missing_kit(tmp_path, capsys):
    arguments = ["--cells", str(CELLS), "--top", "toggle", "--kit", str(tmp_path / "nokit.spice")]
    assert gates.main([str(CASES / "small.json"), str(tmp_path / "out.spice"), *arguments]) == 1
    assert "kit SPICE library not found" in capsys.readouterr().err
