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
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# cut size and pitch in arrays, metal margin around an array, um
CUT = {"Via1": (0.19, 0.48), "Via2": (0.19, 0.48), "Via3": (0.19, 0.48), "Via4": (0.19, 0.48),
       "TopVia1": (0.42, 0.84)}
CUT_MARGIN = {"Via1": 0.06, "Via2": 0.06, "Via3": 0.06, "Via4": 0.06, "TopVia1": 0.42}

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


# Maximum current densities for 11 years at 105 C (SG13G2 process specification, Maximum Current
# Densities): mA per um of width above the narrow range, or mA for a narrow line; mA a cut.
# The two top via levels are held to the Via1 to Via4 figure, as their own figures were not read.
WIRE_LIMITS = {
    "Metal1": (0.36, 0.36, 1.0),
    "Metal2": (0.3, 0.6, 2.0), "Metal3": (0.3, 0.6, 2.0), "Metal4": (0.3, 0.6, 2.0), "Metal5": (0.3, 0.6, 2.0),
    "TopMetal1": (0.0, 0.0, 15.0), "TopMetal2": (0.0, 0.0, 16.0),
}
CUT_LIMITS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 0.4, "TopVia2": 0.4}

# sheet resistance in ohm a square and resistance in ohm a cut, from the kit's tech LEF
TECH_LEF = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
TAIL_DROP_MV = 3.0


def lef_resistances(path=TECH_LEF):
    values, layer = {}, None
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if words[:1] == ["LAYER"] and len(words) > 1:
                layer = words[1]
            elif words[:1] == ["END"]:
                layer = None
            elif layer and words[:1] == ["RESISTANCE"] and layer not in values:
                values[layer] = float(words[-2] if words[-1] == ";" else words[-1].rstrip(";"))
    return values


def wire_limit(layer, width):
    narrow, narrow_limit, per_um = WIRE_LIMITS[layer]
    return narrow_limit if width <= narrow else per_um * width


def current_table(block, paths):
    """Print each high-current path: current, layer, width, cuts, density over the limit, IR drop.

    paths: (name, kind, current_mA, segments), a segment being (layer, width_um, length_um) for a
    wire or (cut layer, count) for a via or contact array, with the segment's own current in mA
    last where it carries less than the path; kind "tail" paths are held to TAIL_DROP_MV.
    """
    resistance = lef_resistances()
    print(f"current table {block}: {len(paths)} paths")
    worst = 0.0
    for name, kind, current, segments in paths:
        drop = 0.0
        for segment in segments:
            if isinstance(segment[1], int):
                layer, count, own = (tuple(segment) + (current,))[:3]
                limit = CUT_LIMITS[layer] * count
                segment_drop = own * resistance[layer] / count
                where = f"cut={layer} count={count}"
            else:
                layer, width, length, own = (tuple(segment) + (current,))[:4]
                limit = wire_limit(layer, width)
                segment_drop = own * resistance[layer] * length / width
                where = f"layer={layer} width_um={width:.3f} length_um={length:.1f}"
            density = own / limit
            worst = max(worst, density)
            drop += segment_drop
            print(f"current path={name} kind={kind} {where} current_mA={own:.3f} "
                  f"limit_mA={limit:.3f} density={density:.3f} drop_mV={segment_drop:.3f}")
        print(f"current path={name} kind={kind} total_drop_mV={drop:.3f}")
    print(f"current table {block}: worst density {worst:.3f}")


def vss_pieces(layout, cell, net="vss"):
    """Metal pieces of the substrate ties and of the net's label, joined on metal and vias alone.

    A piece counts when it holds a contact on p+ tap diffusion or carries the label; diffusion and
    substrate join nothing here, so a return through a tap shows as a second piece.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = METALS + ["TopMetal1"]
    cuts = CUTS + ["TopVia1"]
    regions = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in metals + cuts}
    labels = {name: l2n.make_text_layer(layout.layer(LAYERS[name][0], 25), name + "_label") for name in metals}
    active = l2n.make_layer(layout.layer(*LAYERS["Activ"]), "active")
    plus = l2n.make_layer(layout.layer(14, 0), "psd")
    well = l2n.make_layer(layout.layer(31, 0), "nwell")
    # an isolbox's p-well (over nBuLay) is tied to its own net, not to the substrate
    buried = l2n.make_layer(layout.layer(32, 0), "nbulay")
    contact = l2n.make_layer(layout.layer(*LAYERS["Cont"]), "contact")
    tie = contact & ((active & plus) - well - buried)
    l2n.register(tie, "tie")
    for name in metals:
        l2n.connect(regions[name])
        l2n.connect(regions[name], labels[name])
    for lower, cut, upper in zip(metals, cuts, metals[1:]):
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.connect(tie)
    l2n.connect(tie, regions["Metal1"])
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(cell.name)
    pieces, labelled = 0, 0
    for piece in circuit.each_net():
        named = piece.name is not None and piece.name.lower() == net
        tied = not l2n.shapes_of_net(piece, tie, True).is_empty()
        if named or tied:
            pieces += 1
            labelled += named
    return pieces, labelled


def check_vss(layout, cell, net="vss"):
    """Fail the script unless the block's vss is one piece of metal that carries its label."""
    pieces, labelled = vss_pieces(layout, cell, net)
    print(f"{net} on metal: {pieces} piece{'s' if pieces != 1 else ''}, labelled {labelled}")
    if pieces != 1 or labelled != 1:
        raise SystemExit(f"{cell.name}: {net} is not one metal net ({pieces} pieces, {labelled} labelled)")


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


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
        """A box with its edges on the kit's 5 nm grid."""
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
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

    def cuts(self, cell, cut, x1, y1, x2, y2):
        """An array of cuts filling the box less the metal margin; returns the count."""
        size, pitch = CUT[cut]
        margin = CUT_MARGIN[cut]
        columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
        # cut edges on the kit's 5 nm grid
        left = snap((x1 + x2) / 2 - (columns - 1) * pitch / 2 - size / 2)
        bottom = snap((y1 + y2) / 2 - (rows - 1) * pitch / 2 - size / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(cell, cut, x, y, x + size, y + size)
        return columns * rows

    def via_array(self, cell, x1, y1, x2, y2, lower, upper):
        """Cut arrays from metal index lower up to upper (6 = TopMetal1) over one box, metal on every level.

        Returns the cut count of the thinnest level.
        """
        metals = METALS + ["TopMetal1"]
        cuts = CUTS + ["TopVia1"]
        counts = []
        for level in range(lower, upper + 1):
            self.rect(cell, metals[level - 1], x1, y1, x2, y2)
        for level in range(lower, upper):
            counts.append(self.cuts(cell, cuts[level - 1], x1, y1, x2, y2))
        return min(counts)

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
