"""The kit's layer numbers and the drawing primitives that each block's script uses.

A script calls begin(CELL), draws with box, label, place, stack, via, Device, gate_bar and taps in
um, and ends with write(PATH). Devices come from the kit's PCells (library SG13_dev); nothing here
routes or sizes anything.
"""
import os

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
TEXT_LAYERS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {("m1", "m2"): "v1", ("m2", "m3"): "v2", ("m3", "m4"): "v3", ("m4", "m5"): "v4", ("m5", "tm1"): "tv1"}

layout = None
top = None


def begin(name):
    """A new layout of one top cell, which every primitive below draws into."""
    global layout, top
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return top


def write(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(metal, text, x, y, x1, y1, x2, y2):
    top.shapes(layout.layer(*TEXT_LAYERS[metal])).insert(pya.DText(text, x, y))
    top.shapes(layout.layer(*PIN_LAYERS[metal])).insert(pya.DBox(x1, y1, x2, y2))
    box(metal, x1, y1, x2, y2)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def place_turned(pcell, params, x, y):
    """A PCell turned a quarter turn anticlockwise about its origin, which then lands on (x, y)."""
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R90, x, y)))
    return cell


# via arrays

def cut_array(cut, x1, y1, x2, y2):
    if cut == "tv1":
        size, space, inner = 0.42, 0.42, 0.42
    else:
        size, space, inner = 0.19, 0.29, 0.06
    nx = max(1, int((x2 - x1 - 2 * inner + space) // (size + space)))
    ny = max(1, int((y2 - y1 - 2 * inner + space) // (size + space)))
    sx = x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2
    sy = y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            box(cut, sx + i * (size + space), sy + j * (size + space),
                sx + i * (size + space) + size, sy + j * (size + space) + size)


def stack(bottom, upper, x1, y1, x2, y2):
    first, last = METALS.index(bottom), METALS.index(upper)
    for k in range(first, last + 1):
        metal = METALS[k]
        box(metal, x1, y1, x2, y2)
        if k < last:
            cut_array(CUTS[(metal, METALS[k + 1])], x1, y1, x2, y2)


def via(bottom, upper, x, y):
    half = 0.2
    stack(bottom, upper, x - half, y - half, x + half, y + half)


# transistors

def pitch(length):
    return length + 0.38


class Device:
    def __init__(self, kind, width, length, fingers, x, y_bottom):
        self.kind, self.length, self.fingers = kind, length, fingers
        self.finger = width / fingers
        self.x, self.y0 = x, y_bottom
        self.y1 = y_bottom + self.finger
        self.right = x + 0.3 + fingers * pitch(length)
        place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, x, y_bottom)

    def column(self, j):
        return self.x + j * pitch(self.length) + 0.15

    def gate(self, i):
        return self.x + 0.34 + i * pitch(self.length)

    def middle(self):
        return (self.y0 + self.y1) / 2

    def to_rail(self, columns, y_rail):
        for j in columns:
            c = self.column(j)
            box("m1", c - 0.08, y_rail, c + 0.08, self.y0 if y_rail < self.y0 else self.y1)

    # the PCell's 0.16 um source and drain strips can't hold a Via1, so each gets a wider pad
    def pads(self, columns, y, half=0.15):
        for j in columns:
            c = self.column(j)
            box("m1", c - 0.145, y - 0.15, c + 0.145, y + 0.15)
            box("v1", c - 0.095, y - 0.095, c + 0.095, y + 0.095)
            box("m2", c - half, y - 0.15, c + half, y + 0.15)

    def strap(self, columns, y):
        self.pads(columns, y)
        xs = [self.column(j) for j in columns]
        box("m2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)


def gate_bar(devices, y1, y2, x_left=None, x_right=None, contact_y=None):
    xs = [d.gate(0) for d in devices] + [d.gate(d.fingers - 1) + d.length for d in devices]
    gx1, gx2 = min(xs) - 0.1, max(xs) + 0.1
    box("poly", gx1, y1, gx2, y2)
    cy = (y1 + y2) / 2 if contact_y is None else contact_y
    n = max(1, int((gx2 - gx1 - 0.14 + 0.2) // 0.4))
    start = (gx1 + gx2) / 2 - (n * 0.16 + (n - 1) * 0.24) / 2
    for i in range(n):
        box("cont", start + i * 0.4, cy - 0.08, start + i * 0.4 + 0.16, cy + 0.08)
    mx1 = gx1 if x_left is None else min(gx1, x_left)
    mx2 = gx2 if x_right is None else max(gx2, x_right)
    box("m1", mx1, cy - 0.13, mx2, cy + 0.13)
    return cy


def taps(kind, x1, x2, y1, y2):
    box("activ", x1, y1, x2, y2)
    if kind == "p":
        box("psd", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    n = int((x2 - x1 - 0.14 + 0.24) // 0.4)
    start = (x1 + x2) / 2 - (n * 0.16 + (n - 1) * 0.24) / 2
    cy = (y1 + y2) / 2
    for i in range(n):
        box("cont", start + i * 0.4, cy - 0.08, start + i * 0.4 + 0.16, cy + 0.08)


STANDARD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                              "gds", "sg13g2_stdcell.gds")
_library = None


def standard_cell(name, x, y, mirror=False):
    """One of the kit's standard cells, copied from its GDS, at (x, y); mirror flips it about its x axis."""
    global _library
    if _library is None:
        _library = pya.Layout()
        _library.read(STANDARD_CELLS)
    cell = layout.cell(name)
    if cell is None:
        source = _library.cell(name)
        if source is None:
            raise ValueError(f"no standard cell {name} in {STANDARD_CELLS}")
        cell = layout.create_cell(name)
        cell.copy_tree(source)
    trans = pya.DTrans(pya.DTrans.M0, x, y) if mirror else pya.DTrans(x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell
