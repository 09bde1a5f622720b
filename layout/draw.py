import os

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
THICKOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

WIRE = 0.3  # not wide: Metal1 is wide above 0.3 um, Metal2..5 above 0.39 um
PAD = 0.38  # Metal2..5, 0.144 um2 minimum area
RAIL = 0.6

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


# SCHEMATIC SIZES

def read_schematic(*names):
    """Parameters of every subcircuit instance in the given files of cells/, by lower-case instance name."""
    devices = {}
    for name in names:
        with open(os.path.join(ROOT, "cells", name)) as deck:
            for line in deck:
                fields = line.split()
                if fields and fields[0].lower().startswith("x"):
                    devices[fields[0].lower()] = {key: value for key, value in
                                                  (field.split("=", 1) for field in fields if "=" in field)}
    return devices


def microns(value):
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


def finger_size(block, schematic, fingers, name):
    """Width of one finger and length of a device, once its finger count in the schematic is the drawn one."""
    params = schematic[name]
    count = int(params.get("ng", "1"))
    if count != fingers[name]:
        raise SystemExit(f"{block}: {name} has ng={count} in the schematic, the layout draws {fingers[name]} fingers")
    return round(microns(params["w"]) / count, 3), microns(params["l"])


class Sheet:
    """One top cell drawn in um, with the kit's PCells placed by name."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, layer, x1, x2, y, width=WIRE):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, level, x, y):
        """Via from METALS[level] up to the next metal, with a pad on both."""
        self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if level == 0:
            self.box(METAL1, x - 0.13, y - 0.15, x + 0.13, y + 0.15)
        else:
            self.box(METALS[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.box(METALS[level + 1], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def label(self, net, layer, x, y):
        self.box((layer[0], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.layout.layer(layer[0], 25)).insert(db.DText(net, db.DTrans(x, y)))

    def place(self, name, x, y, **params):
        """A PCell of SG13_dev at (x, y); returns a function giving its box on a layer, in place."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"{self.name}: no PCell {name} in SG13_dev (is KLAYOUT_PATH set?)")
            self.pcells[key] = cell
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return lambda layer: cell.dbbox_per_layer(self.layout.layer(*layer)).moved(x, y)

    def tie_rail(self, x1, x2, y, well=False):
        """Substrate tie (or N-well tie with well=True) from x1 to x2, RAIL high, bottom edge at y."""
        self.box(ACTIV, x1, y, x2, y + RAIL)
        self.box(METAL1, x1, y, x2, y + RAIL)
        if not well:
            self.box(PSD, x1 - 0.18, y - 0.18, x2 + 0.18, y + RAIL + 0.18)
        x = x1 + 0.2
        while x + 0.16 < x2 - 0.2:
            self.box(CONT, x, y + 0.22, x + 0.16, y + 0.38)
            x += 0.5

    def gate_contact(self, activ, poly):
        """Poly, contact and Metal1 above a finger's gate, since the MOS PCells draw none; returns the contact's x."""
        center = poly.center().x
        self.box(GATPOLY, poly.left, activ.top, poly.right, activ.top + 0.53)
        self.box(CONT, center - 0.08, activ.top + 0.30, center + 0.08, activ.top + 0.46)
        self.box(METAL1, center - 0.14, activ.top + 0.21, center + 0.14, activ.top + 0.55)
        return center

    def mim(self, x, y, width, length):
        """cmim with its top plate taken out through TopVia1 to a Metal5 island left of the plate; returns the
        island's Metal4 pad. The bottom plate is the cmim's own Metal5."""
        self.place("cmim", x, y, w=f"{width}u", l=f"{length}u")
        middle = y + length / 2
        self.box(TOPMETAL1, x - 3.4, middle - 1.0, x + 1.5, middle + 1.0)
        self.box(METAL5, x - 3.4, middle - 1.0, x - 1.4, middle + 1.0)
        self.box(TOPVIA1, x - 2.21, middle - 0.21, x - 1.79, middle + 0.21)
        self.via(3, x - 3.0, middle)
        return x - 3.0, middle

    def write(self):
        folder = os.path.join(ROOT, "build", "gds")
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        return path
