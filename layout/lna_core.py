"""lna915 drawn core: input pair with cascodes and the Q-cell array, from the SG13G2 PCells."""

import os
import sys

import klayout.db as db

# unit doublet and input sizes, as in spice/lna_core.spice
LENGTH = "0.13u"
WIDE = {"w": "4.5u", "ng": 2}
NARROW = {"w": "3u", "ng": 2}
RESISTOR = {"w": "0.5u", "l": "5.25u"}
INPUT_PIECE = {"w": "40u", "ng": 8}
END_DUMMY = {"w": "5u", "ng": 1}

# Q-cell floor plan, top row first
FLOORPLAN = [
    "b3 b4 b4 b2 b4 b4 b3",
    "b4 b4 b3 b1 b3 b4 b4",
    "bb bb b2 b0 b2 bb bb",
    "b4 b4 b3 b1 b3 b4 b4",
    "b3 b4 b4 b2 b4 b4 b3",
]
TAILS = {
    "bb": ("tab", "tbb"),
    "b0": ("ta0", "tb0"),
    "b1": ("ta1", "tb1"),
    "b2": ("ta2", "tb2"),
    "b3": ("ta3", "tb3"),
    "b4": ("ta4", "tb4"),
}

OUTPUT = "build/layout/lna_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# pitches and margins, um
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
STUB_WIDTH = 0.2
PAD = 0.29
STACK_PAD = 0.4
BUS_WIDTH = 0.3
RING_WIDTH = 0.78
RING_GAP = 1.0

# The kit's library imports pya and cni, so klayout.db stands in for pya.
sys.modules["pya"] = db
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

    def mos(self, params):
        return self.device("nmos", {"w": params["w"], "l": LENGTH, "ng": params["ng"]})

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


# Q-cell unit doublet

class Unit:
    """Geometry of one unit doublet: devices over resistors over the strap channel."""

    def __init__(self, drawing, tracks, swapped=False):
        self.drawing = drawing
        self.tracks = tracks
        layout = drawing.layout
        self.wide = drawing.mos(WIDE)
        self.narrow = drawing.mos(NARROW)
        self.resistor = drawing.device("rppd", RESISTOR)[0]
        for _, strips, fingers in (self.wide, self.narrow):
            if len(strips) != len(fingers) + 1 or len(fingers) % 2:
                raise SystemExit("unit devices need an even number of gates")
        self.res_width = microns(RESISTOR["w"])
        self.res_length = microns(RESISTOR["l"])

        # columns: pair a, then pair b as its mirror image
        self.columns = [
            (self.wide, False, "tp", "tn", "sa1", "ta"),
            (self.narrow, False, "tn", "tp", "sa2", "ta"),
            (self.narrow, True, "tp", "tn", "sb1", "tb"),
            (self.wide, True, "tn", "tp", "sb2", "tb"),
        ]
        device_width = max(self.wide[0].dbbox().width(), self.narrow[0].dbbox().width())
        last = self.wide[1][-1]
        self.source_x = (last[0] + last[1]) / 2
        self.res_x = last[0] - 0.02 - 0.25 - (self.res_width - 0.02)
        self.tail_x = self.res_x + self.res_width / 2
        self.column = max(device_width, self.res_x + self.res_width + 0.2) + 0.5
        self.width = 4 * self.column + 0.5

        # heights
        self.track_y = [0.5 + TRACK_PITCH * i for i in range(tracks)]
        channel_top = self.track_y[-1] + TRACK_WIDTH / 2
        self.res_y = channel_top + 0.8 + 0.61
        self.device_y = self.res_y + self.res_length + 0.61 + 0.6
        tallest = max(self.wide[1][0][2], self.narrow[1][0][2])
        lower, upper = ("tn", "tp") if swapped else ("tp", "tn")
        self.bus_y = {lower: self.device_y + tallest + 1.0}
        self.bus_y[upper] = self.bus_y[lower] + 0.7
        self.bus_top = self.bus_y[upper]
        self.height = self.bus_top + BUS_WIDTH / 2 + 0.35
        self.centre = 2 * self.column

        self.cell = layout.create_cell("qcell_unit_swapped" if swapped else "qcell_unit")
        self.stubs = []
        for index, column in enumerate(self.columns):
            self.draw_column(index, *column)
        for net in ("tp", "tn"):
            y = self.bus_y[net]
            drawing.rect(self.cell, "Metal2", 0.0, y - BUS_WIDTH / 2, 4 * self.column, y + BUS_WIDTH / 2)

        # Latch-up needs a substrate tie within 20 um of every device, so each unit has its own on the vss track.
        tap = drawing.device("ptap1", {"w": f"{RING_WIDTH}u", "l": f"{RING_WIDTH}u"})[0]
        drawing.place(self.cell, tap, self.centre - RING_WIDTH / 2, self.track_y[-1] - RING_WIDTH / 2)
        drawing.via(self.cell, self.centre, self.track_y[-1], 1, 2)

    def draw_column(self, index, device, mirror, drain_net, gate_net, source_net, tail_net):
        d = self.drawing
        cell = self.cell
        device_cell, strips, fingers = device
        origin = index * self.column

        def x_of(x):
            return origin + self.column - x if mirror else origin + x

        def rect(name, x1, y1, x2, y2):
            d.rect(cell, name, x_of(x1), y1, x_of(x2), y2)

        dy = self.device_y
        top = strips[0][2]
        if mirror:
            d.place(cell, device_cell, origin + self.column, dy, mirror=True)
            d.place(cell, self.resistor, x_of(self.res_x + self.res_width), self.res_y)
        else:
            d.place(cell, device_cell, origin, dy)
            d.place(cell, self.resistor, origin + self.res_x, self.res_y)

        # gate fingers joined above the active, contact over the first source strip
        bar = (dy + top + 0.25, dy + top + 0.55)
        for left, right in fingers:
            rect("GatPoly", left, dy + top, right, bar[0] + 0.01)
        first = strips[0]
        contact_x = (first[0] + first[1]) / 2
        rect("GatPoly", contact_x - 0.15, bar[0], fingers[-1][1], bar[1])
        rect("Cont", contact_x - 0.08, bar[0] + 0.07, contact_x + 0.08, bar[1] - 0.07)
        rect("Metal1", first[0], bar[0] + 0.02, first[1], self.bus_y[gate_net])
        d.via(cell, x_of(contact_x), self.bus_y[gate_net], 1, 2)

        # drains up to their bus, sources down to the source bar
        for left, right, _ in strips[1::2]:
            rect("Metal1", left, dy + top - 0.1, right, self.bus_y[drain_net])
            d.via(cell, x_of((left + right) / 2), self.bus_y[drain_net], 1, 2)
        source_bar = (dy - 0.62, dy - 0.42)
        for left, right, _ in strips[0::2]:
            rect("Metal1", left, source_bar[0], right, dy + 0.1)
        rect("Metal1", strips[0][0], source_bar[0], max(strips[-1][1], self.source_x + STUB_WIDTH / 2), source_bar[1])

        # resistor top to the source bar, bottom to the channel
        res_left = self.res_x + 0.02
        res_right = self.res_x + self.res_width - 0.02
        rect("Metal1", res_left, self.res_y + self.res_length + 0.13, res_right, source_bar[1])
        bottom = self.track_y[0] - PAD / 2
        half = STUB_WIDTH / 2
        rect("Metal1", self.tail_x - half, bottom, self.tail_x + half, self.res_y - 0.13)
        rect("Metal1", self.source_x - half, bottom, self.source_x + half, source_bar[1])
        self.stubs.append((x_of(self.source_x), source_net))
        self.stubs.append((x_of(self.tail_x), tail_net))


# Q-cell array

def draw_qcell(drawing, top):
    rows = [line.split() for line in FLOORPLAN]
    groups_by_row = []
    for row in rows:
        seen = []
        for group in row:
            if group not in seen:
                seen.append(group)
        groups_by_row.append(seen)
    tracks = 6 * max(len(groups) for groups in groups_by_row) + 1

    # The net on the upper bus gets the longer stubs, so tp and tn swap buses from row to row.
    units = [Unit(drawing, tracks), Unit(drawing, tracks, swapped=True)]
    unit = units[0]
    a_nets = ("ta", "sa1", "sa2")
    b_nets = ("sb1", "sb2", "tb")
    order = a_nets + b_nets

    columns = len(rows[0]) + 2
    count = len(rows) + 2
    width = columns * unit.width
    height = count * unit.height
    x0 = -width / 2
    y0 = 0.0

    # every position: its group or None for a dummy, bottom row first
    grid = []
    for j in range(count):
        line = []
        for i in range(columns):
            r = count - 2 - j
            if 0 <= r < len(rows) and 1 <= i <= len(rows[0]):
                line.append(rows[r][i - 1])
            else:
                line.append(None)
        grid.append(line)

    for j in range(count):
        for i in range(columns):
            drawing.place(top, units[j % 2].cell, x0 + i * unit.width, y0 + j * unit.height)

    ring = drawing.ring(top, x0 - RING_GAP, y0 - RING_GAP, x0 + width + RING_GAP, y0 + height + RING_GAP)

    # strap spines: pair a on the left, pair b on the right
    group_names = list(TAILS)
    spine_x = {}
    for g, group in enumerate(group_names):
        for n, net in enumerate(a_nets):
            k = g * 3 + n
            spine_x[(group, net)] = ring[0] - 1.0 - k * TRACK_PITCH
        for n, net in enumerate(b_nets):
            k = g * 3 + (2 - n)
            spine_x[(group, net)] = ring[2] + 1.0 + k * TRACK_PITCH
    spine_span = {}

    stack_x = {"tp": [], "tn": []}
    line_y = {"tp": [], "tn": []}
    for j, line in enumerate(grid):
        unit = units[j % 2]
        base_y = y0 + j * unit.height
        active = [group for group in line if group]
        groups = []
        for group in active:
            if group not in groups:
                groups.append(group)
        track_of = {}
        for b, group in enumerate(groups):
            for n, net in enumerate(order):
                track_of[(group, net)] = base_y + unit.track_y[b * 6 + n]
        vss = base_y + unit.track_y[-1]

        # vss track across the row and into the ring
        drawing.rect(top, "Metal2", ring[0], vss - TRACK_WIDTH / 2, ring[2], vss + TRACK_WIDTH / 2)
        for x in (ring[0] + RING_WIDTH / 2, ring[2] - RING_WIDTH / 2):
            drawing.via(top, x, vss, 1, 2)

        reach = {}
        for i, group in enumerate(line):
            ux = x0 + i * unit.width
            if group is None:
                for x, _ in unit.stubs:
                    drawing.via(top, ux + x, vss, 1, 2)
                drawing.rect(top, "Metal2", ux + unit.centre - 0.15, vss, ux + unit.centre + 0.15,
                             base_y + unit.bus_top)
                continue
            for x, net in unit.stubs:
                y = track_of[(group, net)]
                drawing.via(top, ux + x, y, 1, 2)
                low, high = reach.get((group, net), (ux + x, ux + x))
                reach[(group, net)] = (min(low, ux + x), max(high, ux + x))
            for net in ("tp", "tn"):
                drawing.via(top, ux + unit.centre, base_y + unit.bus_y[net], 2, 4)
                stack_x[net].append(ux + unit.centre)
            if base_y + unit.bus_y["tp"] not in line_y["tp"]:
                line_y["tp"].append(base_y + unit.bus_y["tp"])
                line_y["tn"].append(base_y + unit.bus_y["tn"])

        # group straps out to their spines
        for (group, net), (low, high) in reach.items():
            y = track_of[(group, net)]
            sx = spine_x[(group, net)]
            if net in a_nets:
                low = sx
            else:
                high = sx
            drawing.rect(top, "Metal2", low - PAD / 2, y - TRACK_WIDTH / 2, high + PAD / 2, y + TRACK_WIDTH / 2)
            drawing.via(top, sx, y, 2, 3)
            span = spine_span.get((group, net), (y, y))
            spine_span[(group, net)] = (min(span[0], y), max(span[1], y))

    for (group, net), (low, high) in spine_span.items():
        x = spine_x[(group, net)]
        if high - low < 1.0:
            high = low + 1.0
        drawing.rect(top, "Metal3", x - 0.1, low - PAD / 2, x + 0.1, high + PAD / 2)
        if net in ("ta", "tb"):
            drawing.label(top, "Metal3", x, low, TAILS[group][0 if net == "ta" else 1])

    # tp on the left and tn on the right, on Metal4 rows and Metal5 spines
    far = max(abs(x) for x in spine_x.values()) + 1.5
    rails = {"tp": -far, "tn": far}
    for net in ("tp", "tn"):
        rail = rails[net]
        xs = stack_x[net]
        for y in line_y[net]:
            if net == "tp":
                drawing.rect(top, "Metal4", rail - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
            else:
                drawing.rect(top, "Metal4", min(xs) - 0.2, y - 0.2, rail + 0.2, y + 0.2)
            drawing.via(top, rail, y, 4, 5)

    drawing.label(top, "Metal1", ring[0] + RING_WIDTH / 2, (ring[1] + ring[3]) / 2, "vss")
    return ring, rails, (min(line_y["tp"]), min(line_y["tn"]))


# input pair and cascodes

def draw_input(drawing, top, bottom, rails, rail_start):
    piece_cell, strips, fingers = drawing.mos(INPUT_PIECE)
    dummy_cell, dummy_strips, dummy_fingers = drawing.mos(END_DUMMY)
    piece_width = piece_cell.dbbox().width()
    dummy_width = dummy_cell.dbbox().width()
    active = strips[0][2]
    pitch = piece_width + 1.6
    names = "ABBA"
    span = len(names) * pitch - 1.6
    x0 = -span / 2

    # rows and tracks, from the bottom up
    tracks = {}
    y = bottom + 2 * RING_WIDTH + RING_GAP + 0.5
    for net in ("gn", "gp", "sn", "sp"):
        tracks[net] = y
        y += 0.55
    input_y = y + 0.7
    tracks["cp"] = input_y + active + 0.7
    tracks["cn"] = tracks["cp"] + 0.55
    cascode_y = tracks["cn"] + 0.7
    tracks["tp"] = cascode_y + active + 1.2
    tracks["tn"] = tracks["tp"] + 0.6
    tracks["vdd"] = tracks["tn"] + 0.6
    nets = {
        ("input", "A"): ("gp", "sp", "cp"), ("input", "B"): ("gn", "sn", "cn"),
        ("cascode", "A"): ("vdd", "cp", "tp"), ("cascode", "B"): ("vdd", "cn", "tn"),
    }

    left_edge = x0 - 1.2 - dummy_width
    right_edge = x0 + span + 1.2 + dummy_width
    ring = drawing.ring(top, left_edge - RING_GAP, bottom + RING_WIDTH + RING_GAP,
                        right_edge + RING_GAP, tracks["vdd"] + 0.6)

    for row, dy in (("input", input_y), ("cascode", cascode_y)):
        gate_below = row == "input"
        for p, name in enumerate(names):
            px = x0 + p * pitch
            gate, source, drain = nets[(row, name)]
            drawing.place(top, piece_cell, px, dy)

            # gate fingers joined by a bar with contacts past both ends
            if gate_below:
                bar = (dy - 0.55, dy - 0.25)
                for left, right in fingers:
                    drawing.rect(top, "GatPoly", px + left, bar[1] - 0.01, px + right, dy)
            else:
                bar = (dy + active + 0.25, dy + active + 0.55)
                for left, right in fingers:
                    drawing.rect(top, "GatPoly", px + left, dy + active, px + right, bar[0] + 0.01)
            drawing.rect(top, "GatPoly", px - 0.6, bar[0], px + piece_width + 0.6, bar[1])
            for cx in (px - 0.45, px + piece_width + 0.45):
                drawing.rect(top, "Cont", cx - 0.08, bar[0] + 0.07, cx + 0.08, bar[1] - 0.07)
                end = tracks[gate]
                drawing.rect(top, "Metal1", cx - 0.08, min(bar[0] + 0.02, end), cx + 0.08, max(bar[1] - 0.02, end))
                drawing.via(top, cx, end, 1, 2)

            # sources and drains out to their tracks
            source_track = tracks[source]
            drain_track = tracks[drain]
            for k, (left, right, _) in enumerate(strips):
                cx = px + (left + right) / 2
                end = source_track if k % 2 == 0 else drain_track
                drawing.rect(top, "Metal1", px + left, min(dy + 0.1, end), px + right, max(dy + active - 0.1, end))
                drawing.via(top, cx, end, 1, 2)

        # end dummies, every terminal on the ring
        for dx, toward in ((x0 - 1.2 - dummy_width, ring[0]), (x0 + span + 1.2, ring[2])):
            drawing.place(top, dummy_cell, dx, dy)
            finger = dummy_fingers[0]
            fx = dx + (finger[0] + finger[1]) / 2
            drawing.rect(top, "GatPoly", dx + finger[0], dy - 0.6, dx + finger[1], dy)
            drawing.rect(top, "GatPoly", fx - 0.15, dy - 0.6, fx + 0.15, dy - 0.3)
            drawing.rect(top, "Cont", fx - 0.08, dy - 0.53, fx + 0.08, dy - 0.37)
            for left, right, _ in dummy_strips:
                drawing.rect(top, "Metal1", dx + left, dy - 0.6, dx + right, dy + 0.1)
            drawing.rect(top, "Metal1", min(dx, toward), dy - 0.6, max(dx + dummy_width, toward), dy - 0.3)

    # tracks, with tp and tn out to their rails
    first = x0 - 0.6
    last = x0 + span + 0.6
    for net, y in tracks.items():
        low, high = first - PAD / 2, last + PAD / 2
        width = 0.36 if net in ("tp", "tn") else 0.3
        if net == "tp":
            low = rails["tp"] - 0.2
        if net == "tn":
            high = rails["tn"] + 0.2
        drawing.rect(top, "Metal2", low, y - width / 2, high, y + width / 2)
        if net in rails:
            drawing.via(top, rails[net], y, 2, 5)
            rail_y = rail_start[0 if net == "tp" else 1]
            drawing.rect(top, "Metal5", rails[net] - 0.4, rail_y - 0.2, rails[net] + 0.4, y + 0.2)
            drawing.label(top, "Metal5", rails[net], y, net)
        elif net not in ("cp", "cn"):
            drawing.label(top, "Metal2", low + 0.5, y, net)
    return ring


def main():
    drawing = Drawing()
    top = drawing.layout.create_cell("lna_core")
    qring, rails, rail_start = draw_qcell(drawing, top)
    iring = draw_input(drawing, top, qring[3], rails, rail_start)

    # the two rings share vss
    for x in (-5.0, 0.0, 5.0):
        drawing.rect(top, "Metal1", x - 0.5, qring[3] - RING_WIDTH + 0.14, x + 0.5, iring[1] + 0.14)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    box = top.dbbox()
    print(f"lna_core: {box.width():.2f} x {box.height():.2f} um, written to {OUTPUT}")


if __name__ == "__main__":
    main()
