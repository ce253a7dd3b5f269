"""lna915 capacitor bank: fixed MIMs and the 4-bit switched bank, tp and tn halves mirrored about x = 0."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from drawing import PAD, RING_WIDTH, Drawing, check_vss, current_table, write  # noqa: E402

OUTPUT = "build/layout/cap_bank.gds"

# sizes, as in spice/cap_bank.spice
# An odd number of gates gives xa and xb one end strip each and the same inner strips.
BITS = [
    {"mim": 10.95, "switch": {"w": "24.99u", "ng": 3}, "driver": 1},
    {"mim": 15.5, "switch": {"w": "50u", "ng": 5}, "driver": 2},
    {"mim": 21.9, "switch": {"w": "99.99u", "ng": 9}, "driver": 3},
    {"mim": 31.0, "switch": {"w": "199.92u", "ng": 17}, "driver": 4},
]
FIXED = 36.1
BIAS = {"w": "0.5u", "l": "18u"}

# layers the shared helpers leave out
TOP_METAL = (126, 0)
NWELL = (31, 0)

# centre column and MIM columns, um
INNER = 8.5
SPINE = 2.0
STACK_X = 5.0
RESISTOR_X = 6.5
LINE_PITCH = 0.8
LINES = ["fg3", "fb3", "fg2", "fb2", "vss", "fb1", "fg1", "fb0", "fg0"]
ROW_GAP = 1.5
MIM_GAP = 2.0

# heights within a bit row, from its bottom
FB_Y = 0.72
TAP_Y = 1.2
ACTIVE_Y = 2.92
GATE_TRACK = 16.6
DRAIN_BUS = 17.4
SOURCE_BUS = 18.2
RESISTOR_Y = 1.0
ROW_MIN = 20.2

# driver rows, from the active top
TRACKS = {"f": 1.1, "fb": 1.7, "fg": 2.3}
DRIVER_X = {"ni": -6.0, "no": -4.6, "pi": 1.0, "po": 3.0}
NWELL_X = (-1.2, 6.9)
NTAP_X = 5.4
PTAP_X = -7.4


def line_x(net):
    return (LINES.index(net) - (len(LINES) - 1) / 2) * LINE_PITCH


class Bank:
    def __init__(self):
        self.drawing = Drawing()
        self.layout = self.drawing.layout
        self.top = self.layout.create_cell("cap_bank")
        self.line_span = {net: [None, None] for net in LINES}

    def rect(self, name, x1, y1, x2, y2):
        self.drawing.rect(self.top, name, x1, y1, x2, y2)

    def raw(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def top_label(self, x, y, text):
        number = TOP_METAL[0]
        self.top.shapes(self.layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        for datatype in (2, 25):
            self.top.shapes(self.layout.layer(number, datatype)).insert(db.DText(text, db.DTrans(x, y)))

    def reach(self, net, y):
        """Extend a vertical Metal3 line so that it reaches y."""
        span = self.line_span[net]
        span[0] = y if span[0] is None else min(span[0], y)
        span[1] = y if span[1] is None else max(span[1], y)

    def mim(self, size, x, y):
        cell = self.drawing.device("cmim", {"w": f"{size}u", "l": f"{size}u"})[0]
        self.drawing.place(self.top, cell, x, y)

    # bit rows

    def bit_row(self, k, y0):
        d = self.drawing
        bit = BITS[k]
        size = bit["mim"]
        height = max(size + 1.2, ROW_MIN)

        # MIMs top-aligned on both sides, bottom plates to the stacks
        mim_y = y0 + height - 0.6 - size
        self.mim(size, -INNER - size, mim_y)
        self.mim(size, INNER, mim_y)
        for sign, bus in ((-1, DRAIN_BUS), (1, SOURCE_BUS)):
            self.rect("Metal5", sign * STACK_X, y0 + bus - 0.15, sign * (INNER - 0.55), y0 + bus + 0.15)
            d.via(self.top, sign * STACK_X, y0 + bus, 1, 5)

        # switch on the axis: every strip up past both buses, drains joined on the xa bus to the
        # left and sources on the xb bus to the right, so that both sides are wired alike
        cell, strips, fingers = d.mos(bit["switch"])
        width = cell.dbbox().width()
        sx = -width / 2
        ay = y0 + ACTIVE_Y
        active = strips[0][2]
        d.place(self.top, cell, sx, ay)
        for index, (left, right, _) in enumerate(strips):
            bus = DRAIN_BUS if index % 2 else SOURCE_BUS
            self.rect("Metal1", sx + left, ay + active - 0.1, sx + right, y0 + SOURCE_BUS + PAD / 2)
            d.via(self.top, sx + (left + right) / 2, y0 + bus, 1, 2)
        first, last = strips[0], strips[-1]
        self.rect("Metal2", -STACK_X, y0 + DRAIN_BUS - 0.15, sx + last[1], y0 + DRAIN_BUS + 0.15)
        self.rect("Metal2", sx + first[0], y0 + SOURCE_BUS - 0.15, STACK_X, y0 + SOURCE_BUS + 0.15)

        # gate bar with its contact past the first strip, out to the fg line
        bar = (ay + active + 0.25, ay + active + 0.55)
        for left, right in fingers:
            self.rect("GatPoly", sx + left, ay + active, sx + right, bar[0] + 0.01)
        contact_x = sx + first[0] - 0.45
        self.rect("GatPoly", contact_x - 0.15, bar[0], sx + fingers[-1][1], bar[1])
        self.rect("Cont", contact_x - 0.08, bar[0] + 0.07, contact_x + 0.08, bar[1] - 0.07)
        self.rect("Metal1", contact_x - 0.08, bar[0] + 0.02, contact_x + 0.08, y0 + GATE_TRACK)
        d.via(self.top, contact_x, y0 + GATE_TRACK, 1, 2)
        fg = f"fg{k}"
        self.rect("Metal2", contact_x, y0 + GATE_TRACK - 0.15, line_x(fg), y0 + GATE_TRACK + 0.15)
        d.via(self.top, line_x(fg), y0 + GATE_TRACK, 2, 3)
        self.reach(fg, y0 + GATE_TRACK)

        # bias resistors from each bottom plate to fb
        resistor, heads, _ = d.device("rhigh", BIAS)
        ry = y0 + RESISTOR_Y
        head = ry + heads[1][2]
        foot = ry + heads[0][2]
        for sign in (-1, 1):
            rx = sign * RESISTOR_X - (0.5 if sign < 0 else 0.0)
            d.place(self.top, resistor, rx, ry)
            near = rx + (0.48 if sign < 0 else 0.02)
            self.rect("Metal1", near, head - 0.26, sign * (STACK_X - 0.15), head)
            self.rect("Metal1", sign * STACK_X - 0.15, y0 + DRAIN_BUS, sign * STACK_X + 0.15, head)
        fb = f"fb{k}"
        self.rect("Metal1", -RESISTOR_X - 0.48, foot - 0.26, RESISTOR_X + 0.48, foot)
        d.via(self.top, line_x(fb), y0 + FB_Y, 1, 3)
        self.reach(fb, y0 + FB_Y)

        # substrate tie under the switch
        tap = d.device("ptap1", {"w": "5.72u", "l": "0.78u"})[0]
        d.place(self.top, tap, -2.86, y0 + TAP_Y)
        self.rect("Metal1", -2.72, y0 + TAP_Y + 0.14, 2.72, y0 + TAP_Y + 0.64)
        d.via(self.top, line_x("vss"), y0 + TAP_Y + 0.39, 1, 3)
        self.reach("vss", y0 + TAP_Y + 0.39)

    # drivers

    def driver_row(self, k, top_y):
        """Two inverters of bit k with their active tops at top_y: f to fb to fg."""
        d = self.drawing
        unit = BITS[k]["driver"]
        widths = {"ni": unit, "pi": 2 * unit, "no": 2 * unit, "po": 4 * unit}
        nets = {
            "ni": ("f", "fb", "vss"), "pi": ("f", "fb", "vdd"),
            "no": ("fb", "fg", "vss"), "po": ("fb", "fg", "vdd"),
        }
        spans = {net: [] for net in TRACKS}
        bottom = {"vss": top_y, "vdd": top_y}
        for name, width in widths.items():
            kind = "pmos" if name.startswith("p") else "nmos"
            cell, strips, fingers = d.mos({"w": f"{width}u", "ng": 1}, kind=kind)
            x = DRIVER_X[name]
            y = top_y - width
            d.place(self.top, cell, x, y)
            gate, drain, supply = nets[name]
            source, drain_strip = strips[0], strips[-1]
            bottom[supply] = min(bottom[supply], y)

            # gate bar and contact over the source strip
            bar = (top_y + 0.25, top_y + 0.55)
            finger = fingers[0]
            self.rect("GatPoly", x + finger[0], top_y, x + finger[1], bar[0] + 0.01)
            cx = x + (source[0] + source[1]) / 2
            self.rect("GatPoly", cx - 0.15, bar[0], x + finger[1], bar[1])
            self.rect("Cont", cx - 0.08, bar[0] + 0.07, cx + 0.08, bar[1] - 0.07)
            self.rect("Metal1", x + source[0], bar[0] + 0.02, x + source[1], top_y + TRACKS[gate])
            d.via(self.top, cx, top_y + TRACKS[gate], 1, 2)
            spans[gate].append(cx)

            # drain up to its track, source down to the supply bar
            dx = x + (drain_strip[0] + drain_strip[1]) / 2
            self.rect("Metal1", x + drain_strip[0], top_y - 0.1, x + drain_strip[1], top_y + TRACKS[drain])
            d.via(self.top, dx, top_y + TRACKS[drain], 1, 2)
            spans[drain].append(dx)
            self.source_strips.append((supply, x + source[0], x + source[1], y))

        for net, xs in spans.items():
            y = top_y + TRACKS[net]
            if net != "f":
                xs.append(line_x(f"{net}{k}"))
                d.via(self.top, line_x(f"{net}{k}"), y, 2, 3)
                self.reach(f"{net}{k}", y)
            self.rect("Metal2", min(xs) - PAD / 2, y - 0.15, max(xs) + PAD / 2, y + 0.15)
        d.label(self.top, "Metal2", DRIVER_X["ni"] + 0.15, top_y + TRACKS["f"], f"f{k}")

        # supply bars under each half
        for supply, low, high in (("vss", PTAP_X + 0.14, DRIVER_X["no"] + 0.3), ("vdd", DRIVER_X["pi"], NTAP_X + 0.86)):
            y = bottom[supply] - 0.5
            self.rect("Metal1", low, y - 0.1, high, y + 0.1)
            for name, left, right, device_y in self.source_strips:
                if name == supply:
                    self.rect("Metal1", left, y - 0.1, right, device_y + 0.1)
        self.source_strips = []
        return min(bottom.values()) - 1.3

    def build(self):
        d = self.drawing
        self.source_strips = []

        # bit rows from the top down, LSB nearest the tank pins
        y = 0.0
        for k in range(len(BITS)):
            y -= max(BITS[k]["mim"] + 1.2, ROW_MIN)
            self.bit_row(k, y)
            y -= ROW_GAP
        top = 0.0

        # fixed MIMs, 2 x 2 a side, bottom plates on one Metal5 plane per side
        column = [-INNER - FIXED, -INNER - 2 * FIXED - MIM_GAP]
        fixed_top = y - 0.6
        fixed_rows = [fixed_top - FIXED, fixed_top - 2 * FIXED - MIM_GAP]
        for x in column:
            for fy in fixed_rows:
                self.mim(FIXED, x, fy)
                self.mim(FIXED, -x - FIXED, fy)
        plane_bottom = fixed_rows[-1] - 3.0
        for sign in (-1, 1):
            self.rect("Metal5", sign * (INNER - 0.6), fixed_top + 0.6, sign * (INNER + 2 * FIXED + MIM_GAP + 0.6),
                      plane_bottom)

        # tp and tn spines over the inner MIM edges, outer fixed MIMs joined across
        bottom = fixed_rows[-1] + 0.36
        for sign, net in ((-1, "tp"), (1, "tn")):
            inner, outer = sign * (INNER + 0.36), sign * (INNER + 0.36 + SPINE)
            self.raw(TOP_METAL, inner, bottom, outer, top + 3.0)
            self.top_label((inner + outer) / 2, top + 2.0, net)
            for fy in fixed_rows:
                middle = fy + FIXED / 2
                self.raw(TOP_METAL, sign * (INNER + FIXED - 1.0), middle - 5.0,
                         sign * (INNER + FIXED + MIM_GAP + 1.0), middle + 5.0)

        # drivers in the centre column between the fixed MIMs
        driver_top = fixed_top - 1.0
        for k in (3, 2, 1, 0):
            driver_top = self.driver_row(k, driver_top - TRACKS["fg"] - 0.5)
        driver_bottom = driver_top

        # driver column taps: ptap strip on the left, ntap strip in the well on the right
        column_top = fixed_top - 0.5
        length = round(column_top - driver_bottom, 2)
        ptap = d.device("ptap1", {"w": "0.78u", "l": f"{length}u"})[0]
        d.place(self.top, ptap, PTAP_X, driver_bottom)
        self.rect("Metal1", PTAP_X + 0.14, driver_bottom + 0.14, PTAP_X + 0.64, column_top - 0.14)
        ntap = d.device("ntap1", {"w": "1u", "l": f"{length}u"})[0]
        d.place(self.top, ntap, NTAP_X, driver_bottom)
        self.raw(NWELL, NWELL_X[0], driver_bottom - 0.5, NWELL_X[1], column_top + 0.5)
        d.label(self.top, "Metal1", NTAP_X + 0.5, (driver_bottom + column_top) / 2, "vdd")

        # vss line down to the ptap strip
        self.rect("Metal1", PTAP_X + 0.14, column_top - 0.5, line_x("vss") + PAD / 2, column_top - 0.2)
        d.via(self.top, line_x("vss"), column_top - 0.35, 1, 3)
        self.reach("vss", column_top - 0.35)

        # Metal3 lines between the driver rows and the bit rows
        for net, (low, high) in self.line_span.items():
            x = line_x(net)
            self.rect("Metal3", x - 0.1, low - PAD / 2, x + 0.1, high + PAD / 2)

        # tap ring, joined to the fixed MIMs' plane and to the driver column
        half = INNER + 2 * FIXED + MIM_GAP + 1.6
        ring = d.ring(self.top, -half, plane_bottom - 1.0, half, top + 4.0)
        for sign in (-1, 1):
            for step in range(8):
                x = sign * (INNER + 2.0 + step * 9.0)
                self.rect("Metal1", x - 0.2, ring[1] + 0.14, x + 0.2, plane_bottom + 1.5)
                d.via(self.top, x, plane_bottom + 1.5, 1, 5)
        self.rect("Metal1", PTAP_X + 0.14, ring[1] + 0.14, PTAP_X + 0.64, driver_bottom + 0.3)
        d.label(self.top, "Metal1", 0.0, ring[1] + RING_WIDTH / 2, "vss")

        # Drivers and switches are static, so no path carries more than leakage.
        current_table("cap_bank", [("driver supply", "supply", 0.0, [("Cont", 1)])])
        check_vss(self.layout, self.top)
        write(self.layout, self.top, OUTPUT)


if __name__ == "__main__":
    Bank().build()
