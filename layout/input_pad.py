"""lna915 input pads: DC blocks, gate padding MIMs and gate bias resistors, the two sides mirrored."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from drawing import PAD, Drawing, check_vss, current_table, write  # noqa: E402

OUTPUT = "build/layout/input_pad.gds"

BLOCK = 57.685
PADDING = 25.8
RESISTOR = {"w": "0.5u", "l": "5.5u"}

# layers the shared helpers leave out
TOP_VIA = (125, 0)
TOP_METAL = (126, 0)

# MIM inner edge from the axis, and rows from the bottom up, um
INNER = 4.0
TAP_Y = -1.0
RESISTOR_U = 1.0
RESISTOR_Y = 2.0
PADDING_Y = 2.0
BLOCK_Y = [30.0, 30.0 + BLOCK + 2.0]
STACK_U = 2.6
STRAP = 4.0

NETS = {
    -1: {"inp": "inp", "ap": "ap", "gp": "gp", "sp": "sp"},
    1: {"inp": "inn", "ap": "an", "gp": "gn", "sp": "sn"},
}


class Side:
    """One half of the block, drawn in distances from the axis: sign -1 is the p side, +1 the n side."""

    def __init__(self, drawing, cell, sign):
        self.drawing = drawing
        self.cell = cell
        self.sign = sign

    def x(self, u):
        return self.sign * u

    def rect(self, layer, u1, y1, u2, y2):
        self.drawing.rect(self.cell, layer, self.x(u1), y1, self.x(u2), y2)

    def top_rect(self, u1, y1, u2, y2):
        x1, x2 = sorted((self.x(u1), self.x(u2)))
        self.cell.shapes(self.drawing.layout.layer(*TOP_METAL)).insert(db.DBox(x1, y1, x2, y2))

    def top_label(self, u, y, text):
        layout = self.drawing.layout
        x = self.x(u)
        self.cell.shapes(layout.layer(TOP_METAL[0], 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        for datatype in (2, 25):
            self.cell.shapes(layout.layer(TOP_METAL[0], datatype)).insert(db.DText(text, db.DTrans(x, y)))

    def mim(self, size, y):
        capacitor = self.drawing.device("cmim", {"w": f"{size}u", "l": f"{size}u"})[0]
        left = INNER if self.sign > 0 else -(INNER + size)
        self.drawing.place(self.cell, capacitor, left, y)

    def draw(self):
        d = self.drawing
        nets = NETS[self.sign]

        # DC blocks: top plates joined on the inner side, bottom plates on the outer side
        for y in BLOCK_Y:
            self.mim(BLOCK, y)
        low, high = BLOCK_Y[0], BLOCK_Y[1] + BLOCK
        gap_y = (BLOCK_Y[0] + BLOCK + BLOCK_Y[1]) / 2
        self.top_rect(INNER + 0.36, low + 0.36, INNER + 0.36 + STRAP, high - 0.36)
        self.top_label(INNER + 0.36 + STRAP / 2, gap_y, nets["inp"])
        outer = INNER + BLOCK
        self.rect("Metal5", outer - 1.0, low - 0.6, outer + 0.6, high + 0.6)
        d.label(self.cell, "Metal5", self.x(outer - 0.2), gap_y, nets["ap"])

        # gate padding, source side on the bottom plate
        self.mim(PADDING, PADDING_Y)
        self.top_label(INNER + PADDING / 2, PADDING_Y + PADDING / 2, nets["gp"])
        edge = INNER + PADDING + 0.6
        self.rect("Metal5", edge - 0.3, PADDING_Y + 8.0, edge + 1.4, PADDING_Y + 10.0)
        d.label(self.cell, "Metal5", self.x(edge + 0.7), PADDING_Y + 9.0, nets["sp"])

        # bias resistor, its top to the padding plate through a stack and TopVia1
        resistor, heads, _ = d.device("rhigh", RESISTOR)
        d.place(self.cell, resistor, self.x(RESISTOR_U) - (0.5 if self.sign < 0 else 0.0), RESISTOR_Y)
        head = RESISTOR_Y + heads[1][2]
        stack_y = head - 0.13
        self.rect("Metal1", RESISTOR_U + 0.02, head - 0.26, STACK_U + PAD / 2, head)
        d.via(self.cell, self.x(STACK_U), stack_y, 1, 5)
        self.rect("Metal5", STACK_U - 0.31, stack_y - 0.31, STACK_U + 0.31, stack_y + 0.31)
        x = self.x(STACK_U)
        self.cell.shapes(d.layout.layer(*TOP_VIA)).insert(db.DBox(x - 0.21, stack_y - 0.21, x + 0.21, stack_y + 0.21))
        self.top_rect(STACK_U - 0.63, stack_y - 0.88, INNER + 1.5, stack_y + 0.88)

        # resistor bottom to the vbin strap
        foot = RESISTOR_Y + heads[0][2]
        self.rect("Metal1", RESISTOR_U + 0.02, foot - 0.42, RESISTOR_U + 0.48, foot)
        d.via(self.cell, self.x(RESISTOR_U + 0.25), foot - 0.21, 1, 2)


def main():
    drawing = Drawing()
    top = drawing.layout.create_cell("input_pad")
    for sign in (-1, 1):
        Side(drawing, top, sign).draw()

    # vbin across the axis, vss tap under the resistors
    heads = drawing.device("rhigh", RESISTOR)[1]
    foot = RESISTOR_Y + heads[0][2] - 0.21
    across = RESISTOR_U + 0.25
    drawing.rect(top, "Metal2", -across, foot - 0.15, across, foot + 0.15)
    drawing.label(top, "Metal2", 0.0, foot, "vbin")
    tap = drawing.device("ptap1", {"w": "5u", "l": "0.78u"})[0]
    drawing.place(top, tap, -2.5, TAP_Y)
    drawing.rect(top, "Metal1", -2.36, TAP_Y + 0.14, 2.36, TAP_Y + 0.64)
    drawing.label(top, "Metal1", 0.0, TAP_Y + 0.39, "vss")

    # The gate bias carries only gate leakage.
    current_table("input_pad", [("gate bias", "bias", 0.0, [("Cont", 1)])])
    check_vss(drawing.layout, top)
    write(drawing.layout, top, OUTPUT)


if __name__ == "__main__":
    main()
