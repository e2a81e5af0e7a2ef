#!/usr/bin/env python3
"""Wire capacitance of the pixel's nets between blocks: estimated against extracted."""

import argparse
import os
import re
import sys

# wire loads that the schematic pixel carried before the top was drawn (20 um by 40 um assumed)
ESTIMATED_FF = {
    "ANODE": 8, "QN_H": 6, "R_H": 6, "RLATE": 3, "DET": 3,
    "QOFF": 4, "ROFF": 4, "START": 3, "TEND": 3, "VDT": 5,
}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")


class LoadError(Exception):
    pass


def value(text):
    """A SPICE number in farads, with or without a scale suffix."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise LoadError(f"unreadable value '{text}'")
    number, unit = float(match.group(1)), match.group(2).lower()
    if not unit:
        return number
    if unit[0] in SUFFIX:
        return number * SUFFIX[unit[0]]
    raise LoadError(f"unknown scale in '{text}'")


def subcircuit(text, name):
    """Port names and capacitors of one subcircuit in a netlist."""
    lines, ports, inside = [], None, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, inside = fields[2:], True
            continue
        if inside and fields[0].lower() == ".ends":
            break
        if inside:
            lines.append(fields)
    if ports is None:
        raise LoadError(f"no subcircuit {name}")
    capacitors = []
    for fields in lines:
        if fields[0][0] in "cC" and fields[0].lower() != "cparasitic":
            if len(fields) < 4:
                raise LoadError(f"capacitor line too short: {' '.join(fields)}")
            capacitors.append((fields[1], fields[2], value(fields[3])))
    return ports, capacitors


def net_total(capacitors, net):
    """Every capacitor on a net, to ground and to its neighbours; SPICE names ignore case."""
    net = net.lower()
    return sum(c for a, b, c in capacitors if (a.lower() == net) != (b.lower() == net))


def instances(text, parent):
    """Instance lines of the parent's schematic: (cell, nets in port order)."""
    found = []
    inside = False
    for raw in text.splitlines():
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == parent
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][0] in "xX":
            nets = [field for field in fields[1:] if "=" not in field]
            found.append((nets[-1], nets[:-1]))
    if not found:
        raise LoadError(f"no instances in {parent}")
    return found


def between_blocks(top_netlist, leaf_netlists, schematic, nets):
    """Each net's capacitance in the extracted top, whole and less what the blocks' own extractions hold."""
    _, top_capacitors = subcircuit(top_netlist, "aqc_pixel")
    leaves = {}
    placed = instances(schematic, "aqc_pixel")
    for cell, _ in placed:
        if cell not in leaf_netlists:
            raise LoadError(f"no extracted netlist of {cell}")
        leaves[cell] = subcircuit(leaf_netlists[cell], cell)
    loads = {}
    for net in nets:
        total = net_total(top_capacitors, net)
        if total <= 0:
            raise LoadError(f"the extracted top has no capacitance on {net}")
        own = 0.0
        for cell, connected in placed:
            ports, capacitors = leaves[cell]
            if len(ports) != len(connected):
                raise LoadError(f"{cell} has {len(ports)} ports but is placed with {len(connected)}")
            for port, attached in zip(ports, connected):
                if attached.lower() == net.lower():
                    own += net_total(capacitors, port)
        loads[net] = (total, total - own)
    return loads


def wire_loads(top_netlist, leaf_netlists, schematic, nets):
    """Estimated, extracted and between-block capacitance of each net, in farads."""
    missing = [net for net in nets if net not in ESTIMATED_FF]
    if missing:
        raise LoadError(f"no estimate for {', '.join(missing)}")
    loads = between_blocks(top_netlist, leaf_netlists, schematic, nets)
    return [(net, ESTIMATED_FF[net] * 1e-15, *loads[net]) for net in nets]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff's extracted netlists")
    parser.add_argument("--schematic", default="cells/aqc_pixel.sp")
    arguments = parser.parse_args(argv[1:])
    print(f"reading {arguments.extracted} and {arguments.schematic}", file=sys.stderr)
    try:
        with open(arguments.schematic) as handle:
            schematic = handle.read()
        cells = sorted({cell for cell, _ in instances(schematic, "aqc_pixel")})
        texts = {}
        for cell in cells + ["aqc_pixel"]:
            path = os.path.join(arguments.extracted, f"{cell}.spice")
            if not os.path.isfile(path):
                raise LoadError(f"no {path}; run signoff extract first")
            with open(path) as handle:
                texts[cell] = handle.read()
        top = texts.pop("aqc_pixel")
        rows = wire_loads(top, texts, schematic, list(ESTIMATED_FF))
    except (LoadError, OSError) as error:
        print(f"wire_loads.py: {error}", file=sys.stderr)
        return 1
    print("| net | estimated (fF) | extracted, whole net (fF) | extracted, between blocks (fF) |")
    print("|---|---|---|---|")
    for net, estimate, total, between in rows:
        print(f"| {net} | {estimate * 1e15:.0f} | {total * 1e15:.1f} | {between * 1e15:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
