"""lna915 output buffer: two source followers, each in its own isolbox, and their sinks, mirrored."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import PAD, Drawing, check_vss, current_table, write  # noqa: E402

# sizes, as in spice/out_buffer.spice
FOLLOWER = {"w": "120u", "ng": 12}
SINK_PIECE = {"w": "52u", "ng": 13}
SINK_PIECES = 4
ISOLBOX = {"w": "15u", "l": "11.5u", "cont_ring": "O"}
HOLD = {"w": "2u", "ng": 1}
WELL = 1.05

OUTPUT = "build/layout/out_buffer.gds"

# columns of one side, um from its outer edge
OUT_X = 0.55
VSS_X = 1.75
SINK_X = 2.6
TANK_X = 21.6
AXIS_X = 22.4
HALF_GAP = 0.6

# heights, um
ROW_PITCH = 6.0
STRAP = 0.5
TRACK = 0.3
TAP = 0.5

# Largest DC current of one follower and its sink, mA: the operating point of every block at
# ff_cold and Q code 31 (2.98 mA from vdd for both sides).
SIDE_CURRENT = 1.49
# spines that carry it, um wide; the vdd spine, wider than 0.39 um, keeps 0.25 um from the 0.4 um tank
# spine beside it (Mn.e asks 0.24 um beside a wide line)
POWER_SPINE = 0.9
VDD_SPINE = (TANK_X + 0.45, AXIS_X + HALF_GAP)


class Side:
    """The p side, drawn with its outer edge at x = 0 and the axis past AXIS_X; the n side is its mirror image."""

    def __init__(self, drawing):
        self.d = drawing
        self.cell = drawing.layout.create_cell("out_buffer_side")
        self.spans = {}
        self.cuts = {}
        self.draw_sinks()
        self.draw_follower()
        self.draw_spines()

    def rect(self, name, x1, y1, x2, y2):
        self.d.rect(self.cell, name, x1, y1, x2, y2)

    def via(self, x, y, lower, upper):
        self.d.via(self.cell, x, y, lower, upper)

    def reach(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def tap(self, x1, x2, y):
        """p+ substrate tap under a Metal1 strip, contacts every 0.36 um."""
        self.rect("Activ", x1, y - TAP / 2, x2, y + TAP / 2)
        self.rect("pSD", x1 - 0.1, y - TAP / 2 - 0.1, x2 + 0.1, y + TAP / 2 + 0.1)
        self.rect("Metal1", x1, y - 0.19, x2, y + 0.19)
        count = int((x2 - x1 - 0.5) / 0.36) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.18
        for k in range(count):
            self.d.square(self.cell, "Cont", start + 0.36 * k, y, 0.16)

    def gate_bar(self, x, dy, fingers, width, track_y, end_x=None):
        """Poly bar under the fingers, contacted past both ends, down to a Metal2 track."""
        bar = (dy - 0.55, dy - 0.25)
        for left, right in fingers:
            self.rect("GatPoly", x + left, bar[1] - 0.01, x + right, dy)
        self.rect("GatPoly", x - 0.6, bar[0], x + width + 0.6, bar[1])
        for cx in (x - 0.45, x + width + 0.45):
            self.d.square(self.cell, "Cont", cx, (bar[0] + bar[1]) / 2, 0.16)
            self.rect("Metal1", cx - 0.1, track_y, cx + 0.1, bar[1] - 0.02)
            self.via(cx, track_y, 1, 2)
        right = x + width + 0.45 + PAD / 2 if end_x is None else end_x
        self.rect("Metal2", x - 0.45 - PAD / 2, track_y - TRACK / 2, right, track_y + TRACK / 2)

    def straps(self, x, dy, strips, plan):
        """Metal2 straps across the strips, each (offset, net, parity, spine, width) tying every other strip to a spine."""
        for offset, net, parity, spine, width in plan:
            y = dy + offset
            for left, right, _ in strips[parity::2]:
                self.via(x + (left + right) / 2, y, 1, 2)
            low = min(spine, x + strips[0][0])
            high = max(spine, x + strips[-1][1])
            self.rect("Metal2", low - 0.2, y - width / 2, high + 0.2, y + width / 2)
            if net == "vdd":
                box = (VDD_SPINE[0], y - width / 2, VDD_SPINE[1], y + width / 2)
            else:
                box = (spine - POWER_SPINE / 2, y - width / 2, spine + POWER_SPINE / 2, y + width / 2)
            self.cuts[net] = self.d.via_array(self.cell, *box, 2, 3)
            self.strap_length = high - low
            self.reach(net, y)

    def draw_sinks(self):
        cell, strips, fingers = self.d.mos(SINK_PIECE, "1u")
        width = cell.dbbox().width()
        self.tap(0.0, AXIS_X + HALF_GAP, 0.0)
        self.via(VSS_X, 0.0, 1, 3)
        self.reach("vss", 0.0)
        for row in range(SINK_PIECES):
            base = 1.0 + row * ROW_PITCH
            dy = base + 1.45
            self.d.place(self.cell, cell, SINK_X, dy)
            self.gate_bar(SINK_X, dy, fingers, width, base + 0.3, AXIS_X)
            self.via(AXIS_X, base + 0.3, 2, 3)
            self.reach("vbn", base + 0.3)
            self.straps(SINK_X, dy, strips, [(1.0, "out", 1, OUT_X, STRAP), (3.0, "vss", 0, VSS_X, STRAP)])
        self.sink_top = 1.0 + SINK_PIECES * ROW_PITCH
        self.tap(0.0, AXIS_X + HALF_GAP, self.sink_top + 0.2)
        self.via(VSS_X, self.sink_top + 0.2, 1, 3)
        self.reach("vss", self.sink_top + 0.2)

    def draw_follower(self):
        box = self.d.device("isolbox", ISOLBOX)[0]
        cell, strips, fingers = self.d.mos(FOLLOWER, "0.13u")
        width = cell.dbbox().width()
        inner = (9.4, 12.9)
        xi = (SINK_X + TANK_X) / 2 - inner[0] / 2
        yi = self.sink_top + 3.0
        self.d.place(self.cell, box, xi, yi)
        self.box_top = yi + inner[1] + WELL

        # follower, gate track and source tap inside the well
        x = xi + (inner[0] - width) / 2
        dy = yi + 1.3
        self.d.place(self.cell, cell, x, dy)
        self.gate_bar(x, dy, fingers, width, yi + 0.6, TANK_X)
        self.via(TANK_X, yi + 0.6, 2, 3)
        self.reach("tank", yi + 0.6)
        plan = [(2.0, "out", 0, OUT_X, 0.8), (5.0, "vdd", 1, AXIS_X, 1.3), (8.0, "out", 0, OUT_X, 0.8)]
        self.straps(x, dy, strips, plan)
        # Active in the well keeps 1.24 um inside the buried layer, which ends 0.65 um past the well's inner edge.
        tap_y = yi + inner[1] - 0.95
        self.tap(xi + 0.7, xi + inner[0] - 0.7, tap_y)
        self.via(xi + 0.9, tap_y, 1, 2)
        self.rect("Metal2", OUT_X - 0.2, tap_y - STRAP / 2, xi + 1.1, tap_y + STRAP / 2)
        self.via(OUT_X, tap_y, 2, 3)
        self.reach("out", tap_y)

        # the well's ring to vdd where the vdd strap crosses it
        self.via(xi + inner[0] + WELL / 2 + 0.015, dy + 5.0, 1, 2)

    def draw_spines(self):
        columns = {"out": OUT_X, "vss": VSS_X, "vbn": AXIS_X, "vdd": AXIS_X, "tank": TANK_X}
        top = self.box_top + 1.0
        self.spans["out"] = (self.spans["out"][0], top)
        self.spans["vdd"] = (self.spans["vdd"][0], top)
        self.spans["tank"] = (self.spans["tank"][0], top)
        for net, (low, high) in self.spans.items():
            x = columns[net]
            if net == "vdd":
                self.rect("Metal3", VDD_SPINE[0], low - 0.65, VDD_SPINE[1], high + PAD / 2)
                continue
            half = POWER_SPINE / 2 if net in ("out", "vss") else 0.2
            self.rect("Metal3", x - half, low - PAD / 2, x + half, high + PAD / 2)
        self.ends = {net: (columns[net], high) for net, (low, high) in self.spans.items()}


def draw_hold(drawing, top, side):
    """The power-down pull-ups above the followers: one n-well row on the axis, with its tap
    on vdd, the drains taken out to the output spines and the gates to the pdb port."""
    cell, strips, fingers = drawing.mos(HOLD, "0.13u", "pmos")
    width = strips[-1][1]
    height = strips[0][2]
    offset = AXIS_X + HALF_GAP
    spine_top = side.ends["out"][1]
    row = spine_top + 1.5
    dy = row + 1.8
    bar = (dy + height + 0.25, dy + height + 0.55)
    track = dy + height + 1.0

    # tap and well
    tap = drawing.device("ntap1", {"w": "6u", "l": "1u"})[0]
    drawing.place(top, tap, -3.0, row)
    drawing.rect(top, "Metal1", -2.86, row + 0.14, 2.86, row + 0.86)
    drawing.rect(top, "NWell", -3.4, row - 0.45, 3.4, dy + height + 0.45)

    # vdd from the left spine, carried up to the tap
    vdd_x = -(offset - AXIS_X)
    drawing.rect(top, "Metal3", vdd_x - 0.2, spine_top - 0.2, vdd_x + 0.2, row + 0.5 + PAD / 2)
    drawing.via(top, vdd_x, row + 0.5, 1, 3)

    # Each device has its drain on the outer strip and its gate contact on the inner end.
    for sign, x in ((-1, -2.0), (1, 2.0 - width)):
        drawing.place(top, cell, x, dy)
        outer, inner = (strips[0], strips[-1]) if sign < 0 else (strips[-1], strips[0])
        for left, right in fingers:
            drawing.rect(top, "GatPoly", x + left, dy + height, x + right, bar[0] + 0.01)
        gate_x = x + width + 0.45 if sign < 0 else x - 0.45
        if sign < 0:
            low, high = x + fingers[0][0] - 0.1, gate_x + 0.15
        else:
            low, high = gate_x - 0.15, x + fingers[-1][1] + 0.1
        drawing.rect(top, "GatPoly", low, bar[0], high, bar[1])
        drawing.rect(top, "Cont", gate_x - 0.08, bar[0] + 0.07, gate_x + 0.08, bar[1] - 0.07)
        drawing.rect(top, "Metal1", gate_x - 0.08, bar[0] + 0.02, gate_x + 0.08, track + PAD / 2)
        drawing.via(top, gate_x, track, 1, 2)
        drawing.rect(top, "Metal1", x + inner[0], row + 0.5, x + inner[1], dy + 0.1)
        drain_x = x + (outer[0] + outer[1]) / 2
        drawing.rect(top, "Metal1", x + outer[0], dy + height - 0.1, x + outer[1], track + PAD / 2)
        drawing.via(top, drain_x, track, 1, 2)
        out_x = sign * (offset - OUT_X)
        drawing.rect(top, "Metal2", min(out_x, drain_x) - PAD / 2, track - TRACK / 2,
                     max(out_x, drain_x) + PAD / 2, track + TRACK / 2)
        drawing.via(top, out_x, track, 2, 3)
        drawing.rect(top, "Metal3", out_x - 0.2, spine_top - 0.2, out_x + 0.2, track + PAD / 2)
        if sign < 0:
            pdb_left = gate_x
        else:
            pdb_right = gate_x
    drawing.rect(top, "Metal2", pdb_left - PAD / 2, track - TRACK / 2, pdb_right + PAD / 2, track + TRACK / 2)
    drawing.label(top, "Metal2", 0.0, track, "pdb")


def main():
    drawing = Drawing()
    drawing.index["pSD"] = drawing.layout.layer(14, 0)
    drawing.index["NWell"] = drawing.layout.layer(31, 0)
    top = drawing.layout.create_cell("out_buffer")
    side = Side(drawing)
    offset = AXIS_X + HALF_GAP
    drawing.place(top, side.cell, -offset, 0.0)
    drawing.place(top, side.cell, offset, 0.0, mirror=True)

    # shared nets across the axis
    for net, y in (("vbn", 1.3), ("vdd", side.spans["vdd"][1])):
        drawing.rect(top, "Metal3", -HALF_GAP - 0.2, y - 0.2, HALF_GAP + 0.2, y + 0.2)

    draw_hold(drawing, top, side)

    # ports
    labels = {"outp": ("out", -1), "outn": ("out", 1), "tp": ("tank", -1), "tn": ("tank", 1), "vdd": ("vdd", -1)}
    for port, (net, sign) in labels.items():
        x, y = side.ends[net]
        drawing.label(top, "Metal3", sign * (offset - x), y, port)
    drawing.label(top, "Metal3", -(offset - AXIS_X), 1.3, "vbn")
    # both sinks return on a Metal3 bar across the bottom tap, with the vss port at its middle
    drawing.rect(top, "Metal3", -(offset - VSS_X), -0.5, offset - VSS_X, 0.5)
    drawing.label(top, "Metal3", 0.0, 0.0, "vss")

    spans = {net: high - low for net, (low, high) in side.spans.items()}
    current_table("out_buffer", [
        ("follower drain", "supply", SIDE_CURRENT,
         [("Metal3", VDD_SPINE[1] - VDD_SPINE[0], spans["vdd"]), ("Via2", side.cuts["vdd"]),
          ("Metal2", 1.3, side.strap_length), ("Via1", 1, SIDE_CURRENT / (FOLLOWER["ng"] // 2))]),
        ("follower source to sinks", "supply", SIDE_CURRENT,
         [("Via2", side.cuts["out"], SIDE_CURRENT / 2), ("Metal3", POWER_SPINE, spans["out"]),
          ("Via2", side.cuts["out"], SIDE_CURRENT / SINK_PIECES)]),
        ("sink return", "supply", SIDE_CURRENT,
         [("Via2", side.cuts["vss"], SIDE_CURRENT / SINK_PIECES), ("Metal3", POWER_SPINE, spans["vss"]),
          ("Metal3", 1.0, offset - VSS_X)]),
    ])
    check_vss(drawing.layout, top)
    write(drawing.layout, top, OUTPUT)


if __name__ == "__main__":
    main()
