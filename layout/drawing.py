"""Shared drawing helpers of the lna915 layout scripts: kit PCells, via stacks, labels, tap rings."""

import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# via pads and tap rings, um
PAD = 0.29
STACK_PAD = 0.4
RING_WIDTH = 0.78

# The kit's library imports pya and cni, so klayout.db stands in for pya.
sys.modules["pya"] = db

# The kit's library writes its preprocessed modules under fixed names in the temporary folder and
# deletes them, so two scripts started together (as the fault builds are) race on the same files.
# Each script gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="lna915-pycell-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401


def microns(text):
    return float(text.rstrip("u"))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.devices = {}

    def layer(self, name):
        return self.index[name]

    def rect(self, cell, name, x1, y1, x2, y2):
        cell.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, cell, name, x, y, size):
        self.rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, cell, x, y, lower, upper):
        """Vias from metal index lower up to upper (1 = Metal1), with pads on every metal."""
        for level in range(lower, upper):
            self.square(cell, CUTS[level - 1], x, y, 0.19)
        for level in range(lower, upper + 1):
            inner = lower < level < upper
            self.square(cell, METALS[level - 1], x, y, STACK_PAD if inner else PAD)

    def label(self, cell, metal, x, y, text):
        number = LAYERS[metal][0]
        pin = self.layout.layer(number, 2)
        cell.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        cell.shapes(pin).insert(db.DText(text, db.DTrans(x, y)))
        cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)))

    def device(self, name, params):
        """A kit PCell, with its Metal1 strips and gate fingers as x spans."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            cell = self.layout.create_cell(name, "SG13_dev", dict(params))
            if cell is None:
                raise SystemExit(f"the kit has no PCell {name}")
            strips = sorted((box.left, box.right, box.top) for box in self.boxes(cell, "Metal1"))
            fingers = sorted((box.left, box.right) for box in self.boxes(cell, "GatPoly"))
            self.devices[key] = (cell, strips, fingers)
        return self.devices[key]

    def boxes(self, cell, name):
        return [shape.dbox for shape in cell.shapes(self.layer(name)).each() if shape.is_box()]

    def mos(self, params, length="0.13u", kind="nmos"):
        return self.device(kind, {"w": params["w"], "l": length, "ng": params["ng"]})

    def place(self, parent, cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        parent.insert(db.DCellInstArray(cell.cell_index(), trans))

    def ring(self, parent, x1, y1, x2, y2):
        """ptap ring whose inner edge is the box given; four PCell bars that abut, joined in Metal1."""
        w = RING_WIDTH
        outer = (x1 - w, y1 - w, x2 + w, y2 + w)
        length = round(x2 - x1 + 2 * w, 2)
        height = round(y2 - y1, 2)
        across = self.device("ptap1", {"w": f"{length}u", "l": f"{w}u"})[0]
        side = self.device("ptap1", {"w": f"{w}u", "l": f"{height}u"})[0]
        self.place(parent, across, outer[0], outer[1])
        self.place(parent, across, outer[0], y2)
        self.place(parent, side, outer[0], y1)
        self.place(parent, side, x2, y1)
        inset = 0.14
        for a, b, c, d in (
            (outer[0], outer[1], outer[2], y1),
            (outer[0], y2, outer[2], outer[3]),
            (outer[0], outer[1], x1, outer[3]),
            (x2, outer[1], outer[2], outer[3]),
        ):
            self.rect(parent, "Metal1", a + inset, b + inset, c - inset, d - inset)
        return outer


def write(layout, cell, path):
    """Write the layout and print the top cell's size."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, written to {path}")
