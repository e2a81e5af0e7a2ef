#!/usr/bin/env python3
"""SPICE subcircuit of kit standard cells from a synthesised yosys JSON netlist.

Each instance lists its nets in the order of the kit's own .subckt line. yosys's write_spice orders
them otherwise (A B X for sg13g2_or2_1, whose kit line reads X A B).
"""

import argparse
import json
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")
CONSTANTS = {"0": "VSS", "1": "VDD"}


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    """Port list of every .subckt in a SPICE library, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"{path} holds no .subckt")
    return ports


def read_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read {path}: {error}")
    try:
        return design["modules"][top]
    except (KeyError, TypeError):
        raise NetlistError(f"{path} has no module {top}")


def single_bit(bits, what):
    if not isinstance(bits, list) or len(bits) != 1:
        raise NetlistError(f"{what} is not one bit wide")
    return bits[0]


def net_names(module, port_order):
    """Name of each net: the port's own name, else a visible wire name, else n<bit>."""
    ports = module.get("ports", {})
    if sorted(ports) != sorted(port_order):
        raise NetlistError(f"ports {' '.join(port_order)} differ from the module's {' '.join(ports)}")
    names = {}
    for name in port_order:
        bit = single_bit(ports[name]["bits"], f"port {name}")
        if bit in names or bit in CONSTANTS:
            raise NetlistError(f"port {name} is tied to {names.get(bit, bit)} with no cell between")
        names[bit] = name
    for name, net in sorted(module.get("netnames", {}).items()):
        bits = net.get("bits", [])
        if not net.get("hide_name", 1) and len(bits) == 1 and bits[0] not in names and bits[0] not in CONSTANTS:
            names[bits[0]] = re.sub(r"\W", "_", name)
    return names


def net(bit, names):
    if bit in CONSTANTS:
        return CONSTANTS[bit]
    if not isinstance(bit, int):
        raise NetlistError(f"undriven or unknown bit {bit!r}")
    return names.get(bit, f"n{bit}")


def instance_lines(module, kit_ports, names):
    lines = []
    for number, (name, cell) in enumerate(module.get("cells", {}).items(), start=1):
        kind = cell.get("type")
        if kind not in kit_ports:
            raise NetlistError(f"cell {name} is {kind}, which the kit's SPICE does not define")
        connections = cell.get("connections", {})
        unknown = sorted(set(connections) - set(kit_ports[kind]))
        if unknown:
            raise NetlistError(f"{kind} has no pin {' '.join(unknown)} in the kit's SPICE")
        nodes = []
        for pin in kit_ports[kind]:
            if pin in connections:
                nodes.append(net(single_bit(connections[pin], f"{kind} pin {pin}"), names))
            elif pin in SUPPLIES:
                nodes.append(pin)
            else:
                raise NetlistError(f"{kind} pin {pin} of cell {name} is unconnected")
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
    if not lines:
        raise NetlistError("the module holds no cell")
    return lines


def convert(module, kit_ports, top, port_order):
    names = net_names(module, port_order)
    body = instance_lines(module, kit_ports, names)
    return "\n".join([f"* {top}, kit standard cells", f".subckt {top} {' '.join(port_order + list(SUPPLIES))}",
                      *body, f".ends {top}", ""])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="yosys write_json output")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, supplies left out")
    parser.add_argument("--kit", required=True, help="the kit's standard-cell SPICE")
    arguments = parser.parse_args(argv[1:])

    print(f"kit_netlist: {arguments.netlist} to {arguments.output}", file=sys.stderr)
    try:
        text = convert(read_module(arguments.netlist, arguments.top), read_kit_ports(arguments.kit),
                       arguments.top, arguments.ports.split())
    except NetlistError as error:
        print(f"kit_netlist: {error}", file=sys.stderr)
        return 1

    # write through a temporary file so that a failed run leaves no output
    temporary = arguments.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, arguments.output)
    instances = sum(line.startswith("X") for line in text.splitlines())
    print(f"kit_netlist: {instances} instances", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
