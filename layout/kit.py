# Shared layout helpers: kit PCells, wires, taps and GDS output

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
    "topmetal1": (126, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}
METALS = ("metal1", "metal2", "metal3", "metal4")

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


class Leaf:
    """A drawn block placed in a parent, mirrored as asked, with its lower-left corner at x, y."""

    def __init__(self, name, x, y, mirror_x=False, mirror_y=False):
        library = gdstk.read_gds(os.path.join(OUT, f"{name}.gds"))
        self.cells = library.cells
        top = next(cell for cell in library.top_level() if cell.name == name)
        (x0, y0), (x1, y1) = top.bounding_box()
        self.mirror_x, self.mirror_y = mirror_x, mirror_y
        self.width, self.height = x1 - x0, y1 - y0
        self.origin = (x + (x1 if mirror_x else -x0), y + (y1 if mirror_y else -y0))
        rotation = 3.141592653589793 if mirror_x else 0
        self.reference = gdstk.Reference(top, self.origin, rotation=rotation, x_reflection=mirror_x != mirror_y)
        self.pins = {label.text: label.origin for label in top.labels}
        self.box = (x, y, x + self.width, y + self.height)

    def point(self, x, y):
        """A point of the block in parent coordinates."""
        return (snap(self.origin[0] + (-x if self.mirror_x else x)),
                snap(self.origin[1] + (-y if self.mirror_y else y)))

    def pin(self, name):
        return self.point(*self.pins[name])

    def shapes(self, layer):
        """Bounding boxes of the block's shapes on a layer, in parent coordinates."""
        number, datatype = LAYERS[layer]
        boxes = []
        for polygon in self.reference.get_polygons(layer=number, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
        return boxes


class Block:
    def __init__(self, name):
        self.name = name
        self.top = gdstk.Cell(name)
        self.kit = kdb.Layout()
        self.kit.dbu = 0.001
        self.placed = []
        self.leaves = []

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYERS[layer]
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                     (snap(max(x0, x1)), snap(max(y0, y1))),
                                     layer=layer_number, datatype=datatype))

    def hwire(self, layer, x0, x1, y, width=0.2):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=0.2):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def path(self, layer, points, width=0.2):
        """A wire through the points, each segment extended by half its width so corners fill."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def label(self, text, x, y, layer="metal1"):
        layer_number, texttype = TEXT[layer]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    def via1(self, x, y, reach=0.145):
        """Via1 with its landing pads; reach 0 leaves the Metal1 to a gate pad already there."""
        self.rect("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        if reach:
            self.rect("metal1", x - 0.145, y - reach, x + 0.145, y + reach)
        self.rect("metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via(self, lower, upper, x, y):
        """A via stack from one metal up to another; the lowest pad lands on a wire already there,
        the others take the minimum isolated area."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            self.rect(f"via{level + 1}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        for level in range(first, last + 1):
            half = 0.145 if level == first else 0.19
            self.rect(METALS[level], x - half, y - half, x + half, y + half)

    def instance(self, name, x, y, mirror_x=False, mirror_y=False):
        leaf = Leaf(name, x, y, mirror_x, mirror_y)
        self.leaves.append(leaf)
        self.top.add(leaf.reference)
        return leaf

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
        named = {cell.name for cell in library.cells}
        for leaf in self.leaves:
            for cell in leaf.cells:
                if cell.name not in named:
                    named.add(cell.name)
                    library.add(cell)
        library.add(self.top)
        os.makedirs(OUT, exist_ok=True)
        library.write_gds(os.path.join(OUT, f"{self.name}.gds"))
        x0y0, x1y1 = self.top.bounding_box()
        print(f"{self.name}: {x1y1[0] - x0y0[0]:.2f} x {x1y1[1] - x0y0[1]:.2f} um")
