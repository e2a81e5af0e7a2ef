# Core layout: det, timer and switch

import os
import sys
import tempfile

import gdstk
import klayout.db as kdb

# The kit's PCells run on klayout.db alone once it stands in for the application's pya module.
sys.modules["pya"] = kdb
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "nwell": (31, 0), "tgo": (44, 0), "metal5": (67, 0),
    "topmetal1": (126, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25)}

CONT, VIA = 0.16, 0.19


def snap(value):
    return round(value / 0.005) * 0.005


class Device:
    """A placed PCell: its Metal1 strips, gate fingers and Activ, in block coordinates."""

    def __init__(self, kit_cell, x, y):
        layout = kit_cell.layout()

        def boxes(layer):
            region = kdb.Region(kit_cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
            found = [p.bbox().to_dtype(layout.dbu) for p in region.each()]
            return sorted((snap(b.left + x), snap(b.bottom + y), snap(b.right + x), snap(b.top + y))
                          for b in found)

        self.strips = boxes("metal1")
        self.fingers = boxes("gatpoly")
        active = boxes("activ")
        if active:
            self.active = (min(b[0] for b in active), min(b[1] for b in active),
                           max(b[2] for b in active), max(b[3] for b in active))

    def strip_x(self, index):
        x0, _, x1, _ = self.strips[index]
        return snap((x0 + x1) / 2)


class Abutted:
    """Devices that share a diffusion strip, seen as one for their gate bar."""

    def __init__(self, devices):
        self.strips = [s for d in devices for s in d.strips]
        self.fingers = [f for d in devices for f in d.fingers]
        self.active = (min(d.active[0] for d in devices), min(d.active[1] for d in devices),
                       max(d.active[2] for d in devices), max(d.active[3] for d in devices))


class Block:
    def __init__(self, name):
        self.name = name
        self.top = gdstk.Cell(name)
        self.kit = kdb.Layout()
        self.kit.dbu = 0.001
        self.placed = []

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYERS[layer]
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                     (snap(max(x0, x1)), snap(max(y0, y1))),
                                     layer=layer_number, datatype=datatype))

    def hwire(self, layer, x0, x1, y, width=0.2):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=0.2):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def label(self, text, x, y, layer="metal1"):
        layer_number, texttype = TEXT[layer]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    def via1(self, x, y, reach=0.145):
        """Via1 with its landing pads; reach 0 leaves the Metal1 to a gate pad already there."""
        self.rect("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        if reach:
            self.rect("metal1", x - 0.145, y - reach, x + 0.145, y + reach)
        self.rect("metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def place(self, kind, x, y, **params):
        cell = self.kit.create_cell(kind, "SG13_dev", params)
        self.placed.append((cell.cell_index(), x, y))
        return Device(cell, x, y)

    def mos(self, kind, x, y, w, l, ng=1):
        return self.place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))

    def gate(self, device, side="top", x=None, lift=0.0):
        """Join the fingers with a poly bar and contact it; return the Metal1 pad's centre."""
        if isinstance(device, (list, tuple)):
            device = Abutted(device)
        left = min(f[0] for f in device.fingers)
        right = max(f[2] for f in device.fingers)
        centre = snap((left + right) / 2) if x is None else x
        if len(device.fingers) == 1 and left <= centre - 0.15 and centre + 0.15 <= right:
            left, right = centre - 0.15, centre + 0.15
        left, right = min(left, centre - 0.15), max(right, centre + 0.15)

        # clear the strips by Metal1 space where the pad overlaps them
        near = [s for s in device.strips if s[0] < centre + 0.18 + 0.18 and s[2] > centre - 0.18 - 0.18]
        if side == "top":
            edge = device.active[3]
            ends = max([s[3] for s in near], default=edge)
            bottom = max(edge + 0.14, ends + 0.23 if near else 0) + lift
            cont = (bottom, bottom + CONT)
            bar = (edge + 0.07, cont[1] + 0.07)
        else:
            edge = device.active[1]
            ends = min([s[1] for s in near], default=edge)
            top = min(edge - 0.14, ends - 0.23 if near else edge) - lift
            cont = (top - CONT, top)
            bar = (cont[0] - 0.07, edge - 0.07)
        self.rect("gatpoly", left, bar[0], right, bar[1])
        self.rect("cont", centre - CONT / 2, cont[0], centre + CONT / 2, cont[1])
        self.rect("metal1", centre - 0.18, cont[0] - 0.05, centre + 0.18, cont[1] + 0.05)
        return centre, snap((cont[0] + cont[1]) / 2)

    def tap(self, x0, y0, x1, y1, kind="p"):
        """A substrate (p) or well (n) tie: Activ with a row of contacts under Metal1."""
        self.rect("activ", x0, y0, x1, y1)
        if kind == "p":
            self.rect("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        along = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if along else (y1 - y0)
        count = int((length - 0.14 + 0.2) // 0.5)
        for i in range(count):
            offset = (i - (count - 1) / 2) * 0.5
            xc = (x0 + x1) / 2 + (offset if along else 0)
            yc = (y0 + y1) / 2 + (0 if along else offset)
            self.rect("cont", xc - CONT / 2, yc - CONT / 2, xc + CONT / 2, yc + CONT / 2)
        self.rect("metal1", x0, y0, x1, y1)

    def ring(self, x0, y0, x1, y1, kind, width=0.4):
        """A closed guard ring of ties around a device."""
        self.tap(x0, y0, x1, y0 + width, kind)
        self.tap(x0, y1 - width, x1, y1, kind)
        self.tap(x0, y0 + width, x0 + width, y1 - width, kind)
        self.tap(x1 - width, y0 + width, x1, y1 - width, kind)

    def write(self):
        # KLayout writes only the PCell variants that are placed, so they go into a holder first
        holder = self.kit.create_cell("holder")
        for index, x, y in self.placed:
            holder.insert(kdb.DCellInstArray(index, kdb.DTrans(x, y)))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "devices.gds")
            self.kit.write(path)
            devices = {cell.name: cell for cell in gdstk.read_gds(path).cells}

        # give the device cells names of their own block
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        for name, cell in devices.items():
            if name not in ("holder", "$$$CONTEXT_INFO$$$"):
                cell.name = f"{self.name}_{name.replace('$', '_')}"
                library.add(cell)
        for reference in devices["holder"].references:
            self.top.add(reference)
        library.add(self.top)
        os.makedirs(OUT, exist_ok=True)
        library.write_gds(os.path.join(OUT, f"{self.name}.gds"))
        x0y0, x1y1 = self.top.bounding_box()
        print(f"{self.name}: {x1y1[0] - x0y0[0]:.2f} x {x1y1[1] - x0y0[1]:.2f} um")


def det():
    block = Block("det")
    width = 12.8

    # draw the substrate rails, joined at the right edge
    block.rect("metal1", 0, 0, width, 0.6)
    block.tap(0.3, 0.1, width - 0.3, 0.5)
    block.rect("metal1", 0, 12.2, width, 12.8)
    block.tap(0.3, 12.3, width - 0.3, 12.7)
    block.vwire("metal2", 12.55, 0.1, 12.7, 0.4)
    for y in (0.3, 12.5):
        block.via1(12.55, y)
    block.label("VSS", 6.4, 0.3)

    # place the clamp beside the anode port
    clamp = block.mos("nmosHV", 1.1, 1.4, 4, 0.45)
    block.rect("tgo", 0.83, 0.88, 2.5, 6.2)
    block.rect("metal1", 0, 1.6, clamp.strips[0][2], 5.2)
    block.label("ANODE", 0.4, 3.4)
    vclamp = block.gate(clamp, lift=0.1)
    block.hwire("metal1", 0, vclamp[0], vclamp[1], 0.26)
    block.label("VCLAMP", 0.3, vclamp[1])

    # place the skewed first inverter
    pull_down = block.mos("nmos", 3.2, 1.4, 3.4, 0.3, ng=2)
    upper = block.mos("pmos", 3.37, 4.3, 1.2, 0.13, ng=2)
    lower = block.mos("pmos", 5.1, 4.3, 1.2, 0.13)
    sense_n = block.gate(pull_down)
    sense_p = block.gate(upper, "bottom")
    sense_q = block.gate(lower, "bottom")
    block.vwire("metal1", sense_n[0], sense_n[1], sense_p[1], 0.16)
    block.hwire("metal1", sense_p[0], sense_q[0], sense_p[1], 0.26)
    block.hwire("metal1", clamp.strips[1][0], sense_n[0], sense_n[1], 0.26)
    for index in (0, 2):
        block.vwire("metal1", pull_down.strip_x(index), 0.6, 1.5, 0.16)

    # join the stack node over the PMOS
    for index in (0, 2):
        block.vwire("metal1", upper.strip_x(index), 4.5, 5.3, 0.16)
    block.rect("metal1", upper.strips[0][0], 5.1, lower.strips[0][2], 5.3)
    block.vwire("metal1", lower.strip_x(1), 5.3, 6.4, 0.16)

    # join the SENSEB drains on Metal2
    drain_x = pull_down.strip_x(1)
    block.via1(drain_x, 2.2)
    block.via1(upper.strip_x(1), 4.6)
    block.vwire("metal2", drain_x, 2.2, 4.6, 0.29)
    block.hwire("metal2", drain_x, 5.2, 3.4, 0.29)
    block.via1(5.2, 3.4)

    # place the output inverter and bring DET out
    out_n = block.mos("nmos", 6.4, 1.4, 0.8, 0.13)
    out_p = block.mos("pmos", 6.4, 4.3, 0.5, 0.13)
    senseb_n = block.gate(out_n)
    senseb_p = block.gate(out_p, "bottom")
    block.vwire("metal1", senseb_n[0], senseb_n[1], senseb_p[1], 0.16)
    block.hwire("metal1", 5.2, senseb_n[0], 3.4, 0.2)
    block.vwire("metal1", out_n.strip_x(0), 0.6, 1.5, 0.16)
    block.vwire("metal1", out_p.strip_x(0), 4.5, 6.4, 0.16)
    block.via1(out_n.strip_x(1), 1.8)
    block.via1(out_p.strip_x(1), 4.55)
    block.vwire("metal2", out_n.strip_x(1), 1.8, 4.55, 0.29)
    block.rect("metal1", out_n.strips[1][0], 1.5, width, 1.8)
    block.label("DET", width - 0.3, 1.65)

    # draw the well, the PMOS implant and the VDD rail
    block.rect("psd", 3.19, 4.0, 7.39, 5.8)
    block.rect("nwell", 3.0, 3.95, 7.6, 7.05)
    block.rect("metal1", 0, 6.3, width, 6.9)
    block.tap(3.3, 6.4, 7.3, 6.8, "n")
    block.label("VDD", 5.3, 6.6)

    # fold the sense bleed into four rows
    bleed = [block.mos("nmosHV", 1.1, 7.8 + 1.1 * i, 0.3, 10) for i in range(4)]
    block.rect("tgo", 0.83, 7.28, 12.05, 11.92)
    pads = [block.gate(device, x=10.0) for device in bleed]
    block.vwire("metal1", 10.0, 6.9, pads[-1][1], 0.16)
    for i in range(3):
        side = 1 if i % 2 == 0 else 0
        x = bleed[i].strip_x(side)
        block.vwire("metal1", x, bleed[i].active[1], bleed[i + 1].active[3], 0.16)
    block.vwire("metal1", bleed[3].strip_x(0), bleed[3].active[1], 12.2, 0.16)

    # take SENSE from the clamp up to the bleed
    sense_x = clamp.strip_x(1)
    block.via1(sense_x, 5.0)
    block.via1(bleed[0].strip_x(0), 7.95, 0.17)
    block.vwire("metal2", sense_x, 5.0, 7.95, 0.29)
    block.hwire("metal2", bleed[0].strip_x(0), sense_x, 7.95, 0.29)

    block.write()


def timer():
    block = Block("timer")
    width = 22.5

    # rows, from the bottom: starving NMOS, minimum-current device, lower logic, upper logic
    n_bottom, n_top, p_bottom = 7.1, 10.1, 12.7
    vdd_y = 17.5
    upper_p, upper_top, upper_n = 18.4, 19.4, 22.0
    rails = (0.0, 5.8, 23.1)

    # draw the substrate rails, joined on Metal2 at the right edge
    for y in rails:
        block.rect("metal1", 0, y, width, y + 0.6)
        block.tap(0.3, y + 0.1, width - 0.3, y + 0.5)
        block.via1(width - 0.3, y + 0.3)
    block.vwire("metal2", width - 0.3, 0.3, rails[-1] + 0.3, 0.29)
    block.label("VSS", 1.0, 0.3)

    # place the starving NMOS in two fingers, a shorted dummy abutting each end
    dummies = [block.mos("nmos", 0.8, 1.4, 2.2, 4.5), block.mos("nmos", 15.44, 1.4, 2.2, 4.5)]
    starve = block.mos("nmos", 5.68, 1.4, 4.4, 4.5, ng=2)
    for x in (dummies[0].strip_x(0), starve.strip_x(0), starve.strip_x(2), dummies[1].strip_x(1)):
        block.vwire("metal1", x, 0.6, 1.5, 0.16)
    for dummy in dummies:
        pad = block.gate(dummy, "bottom")
        block.vwire("metal1", pad[0], 0.6, pad[1], 0.16)
    vdt = block.gate(starve, x=starve.fingers[0][0] + 2.25, lift=0.1)
    block.hwire("metal1", 0, vdt[0], vdt[1], 0.26)
    block.label("VDT", 0.3, vdt[1])

    # place the minimum-current device above the starving NMOS, gate to VDD
    minimum = block.mos("nmosHV", 8.56, 4.7, 0.32, 12)
    block.rect("tgo", 8.29, 4.18, 21.51, 5.54)
    hold = block.gate(minimum, x=20.0)
    block.via1(*hold, reach=0)
    block.vwire("metal2", hold[0], hold[1], vdd_y, 0.29)
    block.via1(hold[0], vdd_y)
    block.vwire("metal1", minimum.strip_x(1), 0.6, 4.8, 0.16)

    # jog the starving drain over to the minimum-current drain
    sink_x, drain_x = starve.strip_x(1), minimum.strip_x(0)
    block.vwire("metal1", sink_x, 3.6, 4.4, 0.16)
    block.hwire("metal1", drain_x - 0.08, sink_x + 0.08, 4.4)
    block.vwire("metal1", drain_x, 4.4, 4.8, 0.16)
    block.via1(drain_x, 4.86)

    # place the lower row: start buffer, enable driver, trip clear, ramp switches, sink clear
    c1 = (block.mos("nmos", 0.6, n_bottom, 0.5, 0.13), block.mos("pmos", 0.6, p_bottom, 1, 0.13))
    c2 = (block.mos("nmos", 1.8, n_bottom, 1, 0.13), block.mos("pmos", 1.8, p_bottom, 2, 0.13))
    clear = block.mos("nmos", 3.1, n_bottom, 0.3, 0.13)
    c3 = (block.mos("nmos", 4.4, n_bottom, 3, 0.13), block.mos("pmos", 4.4, p_bottom, 4, 0.13))
    c9 = (block.mos("nmos", 5.6, n_bottom, 0.5, 0.13), block.mos("pmos", 5.6, p_bottom, 1, 0.13))

    # contact the gates in line above the tallest NMOS
    links = {}
    for name, (nmos, pmos) in {"c1": c1, "c2": c2, "c3": c3, "c9": c9}.items():
        x = nmos.strip_x(0)
        lower = block.gate(nmos, x=x, lift=n_top - nmos.active[3])
        upper = block.gate(pmos, "bottom", x=x)
        block.vwire("metal1", x, lower[1], upper[1], 0.16)
        links[name] = (x, upper[1])
    for nmos, pmos in (c1, c2, c3):
        block.vwire("metal1", nmos.strip_x(1), nmos.active[3] - 0.1, pmos.active[1] + 0.1, 0.16)
    clear_gate = block.gate(clear, x=clear.strip_x(0), lift=n_top - clear.active[3])

    # tie the lower row to its rails
    for device in (c1[0], c2[0], clear):
        block.vwire("metal1", device.strip_x(0), rails[1] + 0.6, n_bottom + 0.1, 0.16)
    block.vwire("metal1", c9[0].strip_x(1), rails[1] + 0.6, n_bottom + 0.1, 0.16)
    for device in (c1[1], c2[1], c3[1], c9[1]):
        block.vwire("metal1", device.strip_x(0), device.active[3] - 0.1, vdd_y - 0.3, 0.16)

    # join the sink node under the row and take it down to the starving drain
    sink = (c3[0].strip_x(0), c9[0].strip_x(0))
    for x in sink:
        block.vwire("metal1", x, 6.75, n_bottom + 0.1, 0.16)
    block.hwire("metal1", sink[0] - 0.08, sink[1] + 0.08, 6.75)
    drop_x = c3[0].strip_x(1)
    block.via1(drop_x, 6.75)
    block.vwire("metal2", drop_x, 5.45, 6.75, 0.29)
    block.hwire("metal2", drop_x - 0.145, drain_x + 0.145, 5.45, 0.29)
    block.vwire("metal2", drain_x, 4.86, 5.45, 0.29)

    # route START, start_inv and enable on Metal2 tracks over the gate zone
    tracks = (n_top + 0.78, n_top + 1.28, n_top + 1.78)
    block.hwire("metal2", 0, links["c1"][0], tracks[0], 0.29)
    block.via1(links["c1"][0], tracks[0])
    block.label("START", 0.2, tracks[0], "metal2")
    block.vwire("metal1", clear_gate[0], clear_gate[1], tracks[1], 0.16)
    for x in (c1[0].strip_x(1), links["c2"][0], clear_gate[0], links["c9"][0]):
        block.via1(x, tracks[1])
    block.hwire("metal2", c1[0].strip_x(1), links["c9"][0], tracks[1], 0.29)
    for x in (c2[0].strip_x(1), links["c3"][0]):
        block.via1(x, tracks[2])
    block.hwire("metal2", c2[0].strip_x(1), links["c3"][0], tracks[2], 0.29)

    # draw the well, the PMOS implant and the VDD rail
    block.rect("nwell", 0.29, p_bottom - 0.31, 9.3, upper_top + 0.31)
    block.rect("psd", 0.42, p_bottom - 0.3, 6.59, vdd_y - 0.5)
    block.rect("psd", 0.42, upper_p - 0.3, 9.14, upper_top + 0.3)
    block.rect("metal1", 0, vdd_y - 0.3, width, vdd_y + 0.3)
    block.tap(0.6, vdd_y - 0.2, 9.0, vdd_y + 0.2, "n")
    block.label("VDD", 1.0, vdd_y)

    # place the upper row: output inverter, NAND, hysteresis device and Schmitt stacks
    out = (block.mos("nmos", 0.6, upper_n, 0.5, 0.13), block.mos("pmos", 0.6, upper_p, 1, 0.13))
    nand_p = (block.mos("pmos", 2.2, upper_p, 0.5, 0.13), block.mos("pmos", 2.71, upper_p, 0.5, 0.13))
    nand_n = (block.mos("nmos", 2.2, upper_n, 0.5, 0.13), block.mos("nmos", 2.71, upper_n, 0.5, 0.13))
    feedback = block.mos("nmos", 4.0, upper_n, 0.15, 0.5)
    schmitt_p = (block.mos("pmos", 5.9, upper_p, 1, 1), block.mos("pmos", 7.28, upper_p, 1, 1))
    schmitt_n = (block.mos("nmos", 5.9, upper_n, 0.15, 2), block.mos("nmos", 8.34, upper_n, 0.15, 2))
    tracks = (upper_top + 0.77, upper_top + 1.27, upper_top + 1.77)

    # wire the output inverter and bring TEND out
    x = out[0].strip_x(0)
    lower = block.gate(out[1], x=x)
    upper = block.gate(out[0], "bottom", x=x)
    block.vwire("metal1", x, lower[1], upper[1], 0.16)
    tend_x = out[0].strip_x(1)
    block.vwire("metal1", tend_x, upper_top - 0.1, upper_n + 0.1, 0.16)
    block.via1(tend_x, tracks[0])
    block.hwire("metal2", 0, tend_x, tracks[0], 0.29)
    block.label("TEND", 0.2, tracks[0], "metal2")

    # contact the NAND gates: START on the first finger, trip on the second
    start_p = block.gate(nand_p[0], x=nand_p[0].strip_x(0), lift=upper_top - nand_p[0].active[3])
    start_n = block.gate(nand_n[0], "bottom", x=nand_n[0].strip_x(0) - 0.45)
    jog = tracks[0] - 0.05
    block.vwire("metal1", start_p[0], start_p[1], jog, 0.16)
    block.hwire("metal1", start_n[0] - 0.08, start_p[0] + 0.08, jog, 0.16)
    block.vwire("metal1", start_n[0], jog, start_n[1], 0.16)
    trip_x = nand_p[1].strip_x(1)
    trip_p = block.gate(nand_p[1], x=trip_x, lift=upper_top - nand_p[1].active[3])
    trip_n = block.gate(nand_n[1], "bottom", x=trip_x)
    block.vwire("metal1", trip_x, trip_p[1], trip_n[1], 0.16)

    # route tend_inv from the NAND drains to the output inverter
    block.vwire("metal1", nand_p[0].strip_x(1), nand_p[0].active[3] - 0.1, tracks[1], 0.16)
    block.vwire("metal1", nand_n[0].strip_x(0), tracks[1], upper_n + 0.1, 0.16)
    for x in (out[0].strip_x(0), nand_n[0].strip_x(0), nand_p[0].strip_x(1)):
        block.via1(x, tracks[1])
    block.hwire("metal2", out[0].strip_x(0), nand_p[0].strip_x(1), tracks[1], 0.29)
    nand = nand_n[0].strips[1]
    block.rect("metal1", nand[0] - 0.06, upper_n, nand[2] + 0.06, upper_n + 0.5)

    # contact the Schmitt gates on the ramp and route trip
    ramp = block.gate(list(schmitt_p), x=schmitt_p[1].strip_x(0), lift=upper_top - schmitt_p[0].active[3])
    ramp_n = block.gate(list(schmitt_n), "bottom", x=ramp[0])
    block.vwire("metal1", ramp[0], ramp[1], ramp_n[1], 0.16)
    feedback_gate = block.gate(feedback, "bottom", x=feedback.strip_x(1))
    schmitt_trip = schmitt_p[0].strip_x(0)
    block.vwire("metal1", schmitt_trip, schmitt_p[0].active[3] - 0.1, upper_n + 0.1, 0.16)
    block.vwire("metal1", feedback_gate[0], upper_top + 0.3, feedback_gate[1], 0.16)
    for x in (trip_x, feedback_gate[0], schmitt_trip):
        block.via1(x, tracks[2])
    block.hwire("metal2", trip_x, schmitt_trip, tracks[2], 0.29)

    # label the nets that the timer testbench probes, so that they keep their names under a layout fault
    block.label("ramp", *ramp)
    block.label("trip", schmitt_trip, tracks[2], "metal2")

    # join the pulldown node above the NMOS
    pulldown = (feedback.strip_x(1), schmitt_n[0].strip_x(1))
    for x in pulldown:
        block.vwire("metal1", x, upper_n + 0.2, upper_n + 0.75, 0.16)
    block.hwire("metal1", pulldown[0] - 0.08, pulldown[1] + 0.08, upper_n + 0.65)

    # tie the upper row to its rails
    for x in (out[0].strip_x(0), nand_n[1].strip_x(1), schmitt_n[1].strip_x(1)):
        block.vwire("metal1", x, upper_n + 0.2, rails[2], 0.16)
    for x in (out[1].strip_x(0), nand_p[0].strip_x(0), nand_p[1].strip_x(1)):
        block.vwire("metal1", x, vdd_y + 0.3, upper_p + 0.1, 0.16)
    vdd_x = feedback.strip_x(0)
    block.vwire("metal1", vdd_x, upper_top + 0.3, upper_n + 0.1, 0.16)
    block.via1(vdd_x, upper_top + 0.3)
    block.vwire("metal2", vdd_x, vdd_y, upper_top + 0.3, 0.29)
    block.via1(vdd_x, vdd_y)

    # climb between the rows on Metal2; the net furthest right jogs lowest so none cross
    supply_x = schmitt_p[1].strip_x(1)
    block.via1(c9[1].strip_x(1), p_bottom + 0.2)
    block.vwire("metal2", c9[1].strip_x(1), p_bottom + 0.2, p_bottom + 0.4, 0.29)
    block.hwire("metal2", c9[1].strip_x(1), supply_x, p_bottom + 0.4, 0.29)
    block.vwire("metal2", supply_x, p_bottom + 0.4, upper_p + 0.15, 0.29)
    block.via1(supply_x, upper_p + 0.15, 0.17)

    block.via1(c3[1].strip_x(1), p_bottom + 0.3)
    block.vwire("metal2", c3[1].strip_x(1), p_bottom + 0.3, p_bottom + 1.0, 0.29)
    block.hwire("metal2", c3[1].strip_x(1), ramp[0], p_bottom + 1.0, 0.29)
    block.vwire("metal2", ramp[0], p_bottom + 1.0, ramp[1], 0.29)
    block.via1(*ramp, reach=0)

    clear_x = clear.strip_x(1)
    block.vwire("metal1", clear_x, clear.active[3] - 0.1, p_bottom + 0.25, 0.16)
    block.via1(clear_x, p_bottom + 0.25)
    block.vwire("metal2", clear_x, p_bottom + 0.25, p_bottom + 1.6, 0.29)
    block.hwire("metal2", clear_x, feedback_gate[0], p_bottom + 1.6, 0.29)
    block.vwire("metal2", feedback_gate[0], p_bottom + 1.6, upper_top + 0.3, 0.29)
    block.via1(feedback_gate[0], upper_top + 0.3)

    block.via1(*links["c1"], reach=0)
    block.vwire("metal2", links["c1"][0], links["c1"][1], p_bottom + 0.4, 0.29)
    block.hwire("metal2", links["c1"][0], start_p[0], p_bottom + 0.4, 0.29)
    block.vwire("metal2", start_p[0], p_bottom + 0.4, start_p[1], 0.29)
    block.via1(*start_p, reach=0)

    # place the ramp capacitor and bring its top plate over to the ramp line
    block.place("cmim", 10.5, 9.0, w="10u", l="10u")
    block.place("via_stack", ramp[0], 16.0, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    block.rect("topmetal1", ramp[0], 15.18, 10.7, 16.82)
    block.place("via_stack", 21.4, vdd_y, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    block.rect("metal5", 21.0, vdd_y - 0.4, 21.75, vdd_y + 0.4)

    block.write()


def switch():
    block = Block("switch")
    width = 23.3

    # place the reset NMOS in a p+ ring, gate contacted below
    reset = block.mos("nmosHV", 2.0, 2.2, 6, 0.45, ng=2)
    block.ring(1.0, 0.9, 4.95, 6.1, "p")
    for index in (0, 2):
        block.vwire("metal1", reset.strip_x(index), 1.3, 2.3, 0.16)
    r_h = block.gate(reset, "bottom")
    block.via1(*r_h, reach=0)
    block.hwire("metal2", 0, 6.7, r_h[1], 0.29)
    block.label("R_H", 0.2, r_h[1], "metal2")
    block.label("VSS", 1.2, 1.1)

    # place the quench PMOS in an n-well ring on VDDH, gate contacted above
    quench = block.mos("pmosHV", 2.05, 8.3, 7, 0.4, ng=2)
    block.ring(1.05, 7.4, 4.9, 12.9, "n")
    block.rect("nwell", 0.43, 6.78, 5.52, 13.52)
    for index in (0, 2):
        block.vwire("metal1", quench.strip_x(index), 7.8, 8.4, 0.16)
    qn_h = block.gate(quench)
    block.via1(*qn_h, reach=0)
    block.hwire("metal2", 0, qn_h[0], qn_h[1], 0.29)
    block.label("QN_H", 0.2, qn_h[1], "metal2")
    block.label("VDDH", 1.25, 10.0)
    block.rect("tgo", 0.43, 0.63, 5.67, 13.52)

    # strap ANODE from drain to drain over both rings
    anode_x = reset.strip_x(1)
    for y0, y1 in ((2.45, 5.05), (8.45, 11.45)):
        block.rect("metal1", anode_x - 0.145, y0 - 0.145, anode_x + 0.145, y1 + 0.145)
        count = int((y1 - y0) / 0.45)
        for i in range(count + 1):
            block.via1(anode_x, y0 + i * (y1 - y0) / count, reach=0)
    block.rect("metal2", anode_x - 0.5, 2.3, anode_x + 0.5, 11.6)
    block.label("ANODE", anode_x, 6.45, "metal2")

    # place the keeper beside the reset ring, gates to VDD
    keep = [block.mos("nmosHV", 5.6, y, 0.3, 10) for y in (1.5, 2.7)]
    block.rect("tgo", 5.33, 0.98, 16.55, 3.52)
    pads = [block.gate(device, x=15.6) for device in keep]
    block.vwire("metal1", 15.6, pads[0][1], pads[1][1], 0.16)
    block.vwire("metal1", keep[0].strip_x(1), 1.5, 3.0, 0.16)
    block.rect("metal1", 4.95, 1.5, keep[0].strips[0][2], 1.8)
    block.via1(keep[1].strip_x(0), 2.85, 0.17)
    block.hwire("metal2", anode_x, keep[1].strip_x(0), 2.85, 0.29)

    # draw the VSS rail of the replica and detector
    block.rect("metal1", 4.55, 4.0, width, 4.6)
    block.tap(5.94, 4.1, width - 0.3, 4.5)

    # place the replica and detector columns, VDDH pair first, then the VDD pair past the well gap
    n_bottom, p_bottom = 5.4, 7.9
    columns = [
        (block.mos("nmosHV", 7.2, n_bottom, 0.3, 0.45), block.mos("pmosHV", 7.2, p_bottom, 1, 0.4)),
        (block.mos("nmosHV", 8.9, n_bottom, 0.6, 0.45), block.mos("pmosHV", 8.9, p_bottom, 0.3, 0.4)),
        (block.mos("nmosHV", 13.05, n_bottom, 0.6, 0.45), block.mos("pmosHV", 13.05, p_bottom, 1, 0.4)),
        (block.mos("nmos", 15.2, n_bottom, 0.84, 0.13), block.mos("pmos", 15.2, p_bottom, 1.68, 0.13)),
    ]
    top = max(nmos.active[3] for nmos, _ in columns)
    links = []
    for nmos, pmos in columns:
        x = nmos.strip_x(0)
        lower = block.gate(nmos, x=x, lift=top - nmos.active[3])
        upper = block.gate(pmos, "bottom", x=x)
        block.vwire("metal1", x, lower[1], upper[1], 0.16)
        links.append(lower)
        drain = (min(nmos.strips[1][0], pmos.strips[1][0]), max(nmos.strips[1][2], pmos.strips[1][2]))
        block.rect("metal1", drain[0], nmos.active[3] - 0.1, drain[1], pmos.active[1] + 0.1)
        block.vwire("metal1", x, 4.6, n_bottom + 0.1, 0.16)
        block.vwire("metal1", x, pmos.active[3] - 0.1, 9.9, 0.16)

    # chain REPLICA, DONE, LATEB and RLATE across the gate zone
    for (nmos, _), (after, _) in zip(columns, columns[1:]):
        block.hwire("metal1", nmos.strip_x(1), after.strip_x(0), 7.07, 0.16)
    block.hwire("metal1", columns[-1][0].strip_x(1), width, 7.07, 0.16)
    block.label("RLATE", width - 0.3, 7.07)
    block.via1(*links[0], reach=0)
    block.vwire("metal2", 6.7, r_h[1], links[0][1], 0.29)
    block.hwire("metal2", 6.7, links[0][0], links[0][1], 0.29)

    # draw the wells and ties: VDDH for the replica and its inverter, VDD for the level-down
    block.rect("tgo", 6.58, 4.88, 14.75, 11.1)
    block.rect("nwell", 6.58, 7.28, 10.6, 11.02)
    # bridge the pSD of the VDDH pair, whose PCells leave 0.26 um between them (pSD.b wants 0.31)
    block.rect("psd", 8.4, 7.5, 8.8, 8.6)
    block.rect("nwell", 12.4, 6.9, 16.4, 11.02)
    block.rect("psd", 15.02, 7.6, 16.19, 9.88)
    block.rect("metal1", 4.5, 9.9, 10.3, 10.5)
    block.tap(7.2, 10.0, 9.9, 10.4, "n")
    block.rect("metal1", 12.4, 9.9, width, 10.5)
    block.tap(13.05, 10.0, 15.95, 10.4, "n")
    block.label("VDD", 20.0, 10.2)
    block.via1(15.6, pads[1][1], reach=0)
    block.vwire("metal2", 15.6, pads[1][1], 10.2, 0.29)
    block.via1(15.6, 10.2)

    # place the replica capacitor, top plate to REPLICA over the inverter gate, bottom plate to the rail
    block.place("cmim", 16.6, 4.3, w="5.6u", l="5.6u")
    replica_x = links[1][0]
    block.via1(replica_x, 7.07)
    block.place("via_stack", replica_x, 7.07, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    block.rect("topmetal1", replica_x, 6.25, 17.6, 7.89)
    block.place("via_stack", 22.6, 4.3, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    block.rect("metal5", 22.2, 3.7, 22.95, 4.65)

    block.write()


if __name__ == "__main__":
    det()
    timer()
    switch()
