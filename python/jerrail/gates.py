"""Convert the controller's Yosys JSON gate netlist into a SPICE subcircuit of kit cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLY_NETS = {"VPWR": "vin", "VPB": "vin", "VGND": "vss", "VNB": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vin"}
DEFAULT_CELLS = Path("rtl/cells.txt")


class NetlistError(Exception):
    pass


def default_kit_spice():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_cell_list(path):
    names = []
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            names.append(line)
    if not names:
        raise NetlistError(f"{path}: no cells listed")
    return set(names)


def read_kit_ports(path, wanted):
    """Port order of each wanted cell, as the kit's SPICE library declares it."""
    ports = {}
    with open(path) as handle:
        for line in handle:
            if line[:7].lower() != ".subckt":
                continue
            fields = line.split()
            if len(fields) >= 2 and fields[1] in wanted:
                ports[fields[1]] = fields[2:]
    return ports


def spice_name(name):
    name = re.sub(r"\[(\d+)\]$", r"\1", name.lstrip("\\"))
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name or not (name[0].isalpha() or name[0] == "_"):
        name = "n" + name
    return name.lower()


def load_module(path, top):
    try:
        design = json.loads(Path(path).read_text())
        module = design["modules"][top]
        ports = module["ports"]
        cells = module["cells"]
        netnames = module.get("netnames", {})
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not a JSON netlist ({error})")
    except (KeyError, TypeError) as error:
        raise NetlistError(f"{path}: no module {top!r} with ports and cells ({error})")
    if not isinstance(ports, dict) or not isinstance(cells, dict):
        raise NetlistError(f"{path}: module {top!r} is malformed")
    return ports, cells, netnames


def check_bits(bits, where):
    if not isinstance(bits, list):
        raise NetlistError(f"{where}: connection is not a bit list")
    for bit in bits:
        if isinstance(bit, bool) or not isinstance(bit, (int, str)):
            raise NetlistError(f"{where}: bad bit {bit!r}")
        if isinstance(bit, str) and bit not in CONSTANT_NETS:
            raise NetlistError(f"{where}: undriven or unknown constant {bit!r}")


def unique(base, used):
    name = base
    count = 1
    while name in used:
        name = f"{base}_{count}"
        count += 1
    used.add(name)
    return name


def name_nets(ports, netnames):
    """Map each bit id to one SPICE net name, ports first."""
    names = {}
    used = set(SUPPLY_NETS.values())
    ordered = []

    for port, data in ports.items():
        check_bits(data.get("bits"), f"port {port}")
        bits = data["bits"]
        for index, bit in enumerate(bits):
            label = f"{port}{index}" if len(bits) > 1 else port
            ordered.append((label, bit, True))

    visible = sorted(netnames.items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for net, data in visible:
        bits = data.get("bits", [])
        for index, bit in enumerate(bits):
            label = f"{net}[{index}]" if len(bits) > 1 else net
            ordered.append((label, bit, False))

    for label, bit, is_port in ordered:
        if not isinstance(bit, int) or bit in names:
            continue
        base = spice_name(label)
        if is_port and base in used:
            raise NetlistError(f"port {label} clashes with another net name")
        names[bit] = unique(base, used)
    return names, used


def net_of(bit, names, used):
    if isinstance(bit, str):
        return CONSTANT_NETS[bit]
    if bit not in names:
        names[bit] = unique(f"net{bit}", used)
    return names[bit]


def convert(netlist, cells_path, kit_path, top="controller"):
    allowed = read_cell_list(cells_path)
    ports, cells, netnames = load_module(netlist, top)
    names, used = name_nets(ports, netnames)

    used_types = set()
    for instance, data in cells.items():
        kind = data.get("type") if isinstance(data, dict) else None
        if not isinstance(kind, str):
            raise NetlistError(f"cell {instance}: no type")
        if kind not in allowed:
            raise NetlistError(f"cell {instance}: {kind} is not in {cells_path}")
        used_types.add(kind)

    kit_ports = read_kit_ports(kit_path, used_types)
    missing = sorted(used_types - set(kit_ports))
    if missing:
        raise NetlistError(f"{kit_path} has no subcircuit for {', '.join(missing)}")

    # Port list
    header = []
    for port, data in ports.items():
        if data.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {port}: direction {data.get('direction')!r}")
        header.extend(net_of(bit, names, used) for bit in data["bits"])
        if any(isinstance(bit, str) for bit in data["bits"]):
            raise NetlistError(f"port {port} is tied to a constant")
    header += ["vin", "vss"]

    # Instances
    lines = []
    labels = set()
    for index, (instance, data) in enumerate(sorted(cells.items())):
        kind = data["type"]
        connections = data.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {instance}: no connections")
        signal_ports = [port for port in kit_ports[kind] if port not in SUPPLY_NETS]
        unknown = sorted(set(connections) - set(signal_ports))
        if unknown:
            raise NetlistError(f"cell {instance} ({kind}): unknown port {', '.join(unknown)}")
        nodes = []
        for port in kit_ports[kind]:
            if port in SUPPLY_NETS:
                nodes.append(SUPPLY_NETS[port])
                continue
            bits = connections.get(port)
            if not bits:
                raise NetlistError(f"cell {instance} ({kind}): port {port} is unconnected")
            check_bits(bits, f"cell {instance} port {port}")
            if len(bits) != 1:
                raise NetlistError(f"cell {instance} ({kind}): port {port} is {len(bits)} bits wide")
            nodes.append(net_of(bits[0], names, used))
        label = spice_name(instance) if not instance.startswith("$") else f"g{index}"
        while label in labels:
            label += "_"
        labels.add(label)
        lines.append(f"X{label} {' '.join(nodes)} {kind}")

    text = [
        f"* Generated by jerrail.gates from {Path(netlist).name}, do not edit",
        f".subckt {top} {' '.join(header)}",
        *lines,
        f".ends {top}",
    ]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json netlist")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--cells", default=str(DEFAULT_CELLS), help="allowed kit cells")
    parser.add_argument("--kit", default=None, help="kit standard-cell SPICE library")
    parser.add_argument("--top", default="controller")
    args = parser.parse_args(argv)

    kit = Path(args.kit) if args.kit else default_kit_spice()
    try:
        if not kit.is_file():
            raise NetlistError(f"{kit}: kit SPICE library not found")
        text = convert(args.netlist, args.cells, kit, args.top)
    except (NetlistError, OSError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
