#!/usr/bin/env python3
"""Gate voltages of the pixel's MOS against the process ratings."""

import math
import os
import re
import struct
import sys
from dataclasses import dataclass

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
HV_RATED_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
FULL_SWING_SHARE = 0.9
LENGTH_TOLERANCE = 1e-9
OUT_LEVEL_SHARE = 0.5
EVENTS = 2
EVENTS_FROM_S = 50e-9
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class RatingError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    length: float
    drain: str
    gate: str
    source: str
    bulk: str


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise RatingError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def spice_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RatingError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Each .subckt of a netlist: its ports and its instance lines, keyed by lower-case name."""
    cells, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = cells[words[1].lower()] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm":
            current[1].append(words)
    return cells


def flatten(cells, top, instance, nodes):
    """The MOS of one instance of cell top, with nets named as ngspice names them."""
    if top not in cells:
        raise RatingError(f"no subcircuit {top}")
    ports, lines = cells[top]
    if len(ports) != len(nodes):
        raise RatingError(f"{instance}: {len(nodes)} nodes for the {len(ports)} ports of {top}")
    mapping = dict(zip(ports, nodes))

    def net(name):
        name = name.lower()
        return mapping.get(name, f"{instance}.{name}")

    devices = []
    for words in lines:
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1].lower() if positional else ""
        name = f"{instance}.{words[0].lower()}"
        if model in MOS_MODELS:
            if len(positional) != 5 or "l" not in parameters:
                raise RatingError(f"{name}: a MOS needs four nodes and l")
            drain, gate, source, bulk = (net(node) for node in positional[:4])
            devices.append(Device(name, model, number(parameters["l"]), drain, gate, source, bulk))
        elif model in cells:
            devices += flatten(cells, model, name, [net(node) for node in positional[:-1]])
    return devices


def pixel_devices(netlist, deck):
    """The MOS of the deck's XDUT, from the run's netlist."""
    for line in spice_lines(deck):
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower() == "xdut":
            return flatten(subcircuits(netlist), words[-1].lower(), "xdut", [word.lower() for word in words[1:-1]])
    raise RatingError("the deck has no XDUT")


def read_raw(path):
    """Vectors of an ngspice binary raw file of a transient run, keyed by lower-case name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RatingError(f"cannot read {path}: {error}")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RatingError(f"{path} is no binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split()[1].lower() for row in header[index + 1:] if row.strip()]
            break
        fields[key] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RatingError(f"{path} gives no variable or point count")
    if fields.get("Flags") != "real" or len(names) != count or not names or names[0] != "time":
        raise RatingError(f"{path} is no real transient with {count} named variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise RatingError(f"{path} holds {len(body)} bytes for {points} points of {count} variables")
    values = struct.unpack(f"<{count * points}d", body)
    if not all(math.isfinite(value) for value in values):
        raise RatingError(f"{path} holds a value that is not finite")
    vectors = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = values[index::count]
    return vectors


def voltage(vectors, net):
    if net == "0":
        return None
    if net not in vectors:
        raise RatingError(f"no voltage of {net} in the run")
    return vectors[net]


def gate_maxima(devices, vectors):
    """Largest of |VGS|, |VGD| and |VGB| of each device over the run, with its time."""
    time = vectors["time"]
    zero = [0.0] * len(time)
    result = {}
    for device in devices:
        gate = voltage(vectors, device.gate) or zero
        others = [voltage(vectors, net) or zero for net in (device.source, device.drain, device.bulk)]
        across = [max(abs(g - s), abs(g - d), abs(g - b)) for g, s, d, b in zip(gate, *others)]
        index = max(range(len(across)), key=across.__getitem__)
        result[device.name] = (across[index], time[index])
    return result


def rating_figures(devices, maxima, vddh):
    """The largest hv gate voltage, and the hv devices below their rated L that swing the full VDDH."""
    high = [device for device in devices if device.model in HV_RATED_LENGTH]
    if not high:
        raise RatingError("the pixel has no hv MOS")
    worst = max(high, key=lambda device: maxima[device.name][0])
    short = [device for device in high
             if maxima[device.name][0] > FULL_SWING_SHARE * vddh
             and device.length < HV_RATED_LENGTH[device.model] - LENGTH_TOLERANCE]
    return {"hv_gate_max_v": maxima[worst.name][0], "hv_short_full_swing": len(short)}, worst, short


def out_edges(vectors, vdd, start):
    """Rising edges of OUT through half VDD after start."""
    time, out = vectors["time"], voltage(vectors, "out")
    level = OUT_LEVEL_SHARE * vdd
    return sum(1 for when, before, after in zip(time[1:], out, out[1:]) if when > start and before < level <= after)


def deck_parameter(deck, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", deck)
    if not found:
        raise RatingError(f"the deck sets no {name}")
    return number(found[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading device voltages in {folder}", file=sys.stderr)
    try:
        with open(os.path.join(folder, "run.sp")) as handle:
            deck = handle.read()
        with open(os.path.join(folder, "cells.spice")) as handle:
            netlist = handle.read()
    except OSError as error:
        print(f"ratings.py: {error}", file=sys.stderr)
        return 1
    try:
        devices = pixel_devices(netlist, deck)
        vectors = read_raw(os.path.join(folder, "ratings.raw"))
        vdd, vddh = deck_parameter(deck, "vdd"), deck_parameter(deck, "vddh")
        edges = out_edges(vectors, vdd, EVENTS_FROM_S)
        if edges != EVENTS:
            raise RatingError(f"OUT rose {edges} times for {EVENTS} photons, so the run did not cover both events")
        maxima = gate_maxima(devices, vectors)
        figures, worst, short = rating_figures(devices, maxima, vddh)
    except RatingError as error:
        print(f"ratings.py: {error}", file=sys.stderr)
        return 1

    # list every hv device by its gate voltage
    with open(os.path.join(folder, "ratings.txt"), "w") as handle:
        for device in sorted(devices, key=lambda device: -maxima[device.name][0]):
            volts, when = maxima[device.name]
            handle.write(f"{device.name} {device.model} l={device.length * 1e6:.3g}u gate {volts:.3f} V "
                         f"at {when * 1e9:.3f} ns ({device.drain} {device.gate} {device.source} {device.bulk})\n")
    volts, when = maxima[worst.name]
    print(f"largest hv gate voltage {volts:.3f} V on {worst.name} ({worst.gate}) at {when * 1e9:.3f} ns; "
          f"{len(short)} hv devices below their rated L swing over {FULL_SWING_SHARE} x VDDH", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
