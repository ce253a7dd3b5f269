"""lna915 kick: inverter with a resistive pull-up and the coupling MIM, with its tied-off mirror image on tn."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from drawing import PAD, Drawing, check_vss, current_table, write  # noqa: E402

OUTPUT = "build/layout/kick.gds"

NMOS = {"w": "2u", "ng": 1}
PMOS = {"w": "0.5u", "ng": 1}
RESISTOR = {"w": "0.5u", "l": "12.5u"}
CAPACITOR = {"w": "4.5u", "l": "4.5u"}

# layers the shared helpers leave out
TOP_METAL = (126, 0)
NWELL = (31, 0)
BURIED = (32, 0)

# rows and columns, um
NMOS_Y = 6.0
PMOS_Y = 10.0
GATE_Y = 9.0
RESISTOR_X = [2.5, 4.3, 6.1, 7.9]
DRIVE_X = 9.4
DRIVE_Y = 5.6
CAP_X = 10.6
CAP_Y = 8.3
PLATE = 4.5
STRAP_END = CAP_X + 6.5
PIN_X = CAP_X + 8.3
TAP_Y = -2.4

# The dummy side is the same cell mirrored about x = -AXIS, left of the kick's input.
AXIS = 2.4


def top_rect(drawing, cell, x1, y1, x2, y2):
    cell.shapes(drawing.layout.layer(*TOP_METAL)).insert(db.DBox(x1, y1, x2, y2))


def top_label(drawing, cell, x, y, text):
    number = TOP_METAL[0]
    cell.shapes(drawing.layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    for datatype in (2, 25):
        cell.shapes(drawing.layout.layer(number, datatype)).insert(db.DText(text, db.DTrans(x, y)))


def draw_side(drawing, cell):
    """Inverter, pull-up and MIM of one side; pins and ties are left to the top cell."""

    # inverter, PMOS over NMOS on one gate line
    nmos, nstrips, nfingers = drawing.mos(NMOS)
    pmos, pstrips, _ = drawing.mos(PMOS, kind="pmos")
    drawing.place(cell, nmos, 0.0, NMOS_Y)
    drawing.place(cell, pmos, 0.0, PMOS_Y)
    gate_left, gate_right = nfingers[0]
    drawing.rect(cell, "GatPoly", gate_left, NMOS_Y + 2.0, gate_right, PMOS_Y)
    drawing.rect(cell, "GatPoly", -0.6, GATE_Y - 0.3, gate_right, GATE_Y + 0.3)
    drawing.rect(cell, "Cont", -0.43, GATE_Y - 0.08, -0.27, GATE_Y + 0.08)
    drawing.rect(cell, "Metal1", -1.3, GATE_Y - 0.18, -0.19, GATE_Y + 0.18)
    source, drain = nstrips[0], nstrips[1]
    psource, pdrain = pstrips[0], pstrips[-1]

    # vss tap along the bottom, NMOS source down to it
    tap = drawing.device("ptap1", {"w": "10.5u", "l": "0.78u"})[0]
    drawing.place(cell, tap, -1.8, TAP_Y)
    drawing.rect(cell, "Metal1", -1.64, TAP_Y + 0.14, 8.54, TAP_Y + 0.64)
    drawing.rect(cell, "Metal1", source[0], TAP_Y + 0.3, source[1], NMOS_Y + 0.1)

    # vdd tap in the PMOS well, beside its source
    ntap = drawing.device("ntap1", {"w": "1u", "l": "1u"})[0]
    drawing.place(cell, ntap, -1.7, PMOS_Y - 0.25)
    cell.shapes(drawing.layout.layer(*NWELL)).insert(db.DBox(-1.94, PMOS_Y - 0.6, 1.3, PMOS_Y + 1.1))
    drawing.rect(cell, "Metal1", -0.78, PMOS_Y + 0.05, psource[1], PMOS_Y + 0.45)

    # pull-up resistor, four bars in series from the PMOS drain
    resistor, heads, _ = drawing.device("rhigh", RESISTOR)
    for x in RESISTOR_X:
        drawing.place(cell, resistor, x, 0.0)
    low = (heads[0][2] - 0.26, heads[0][2])
    high = (heads[1][2] - 0.26, heads[1][2])
    x1, x2, x3, x4 = RESISTOR_X
    drawing.rect(cell, "Metal1", pdrain[0], PMOS_Y + 0.4, pdrain[1], high[1])
    drawing.rect(cell, "Metal1", pdrain[0], high[0], x1 + 0.48, high[1])
    drawing.rect(cell, "Metal1", x1 + 0.02, low[0], x2 + 0.48, low[1])
    drawing.rect(cell, "Metal1", x2 + 0.02, high[0], x3 + 0.48, high[1])
    drawing.rect(cell, "Metal1", x3 + 0.02, low[0], x4 + 0.48, low[1])

    # drive node: NMOS drain, last bar and the capacitor's bottom plate on one via stack
    stack_y = high[1] + 0.07
    drawing.rect(cell, "Metal1", drain[0], DRIVE_Y - PAD / 2, drain[1], NMOS_Y + 0.1)
    drawing.via(cell, (drain[0] + drain[1]) / 2, DRIVE_Y, 1, 2)
    drawing.rect(cell, "Metal2", (drain[0] + drain[1]) / 2, DRIVE_Y - 0.15, DRIVE_X + 0.15, DRIVE_Y + 0.15)
    drawing.rect(cell, "Metal2", DRIVE_X - 0.15, DRIVE_Y - 0.15, DRIVE_X + 0.15, stack_y)
    drawing.rect(cell, "Metal1", x4 + 0.02, high[0], DRIVE_X, stack_y + PAD / 2)
    drawing.via(cell, DRIVE_X, stack_y, 1, 5)

    # coupling capacitor, bottom plate to the stack, top plate strapped out by the top cell
    capacitor = drawing.device("cmim", CAPACITOR)[0]
    drawing.place(cell, capacitor, CAP_X, CAP_Y)
    drawing.rect(cell, "Metal5", DRIVE_X, stack_y - 0.15, CAP_X, stack_y + 0.15)


def main():
    drawing = Drawing()
    top = drawing.layout.create_cell("kick")
    side = drawing.layout.create_cell("kick_side")
    draw_side(drawing, side)
    drawing.place(top, side, 0.0, 0.0)
    drawing.place(top, side, -2 * AXIS, 0.0, mirror=True)

    # supplies joined across the axis, one well over both PMOS
    drawing.rect(top, "Metal1", -2 * AXIS + 1.64, TAP_Y + 0.14, -1.64, TAP_Y + 0.64)
    drawing.rect(top, "Metal1", -2 * AXIS + 0.78, PMOS_Y + 0.05, -0.78, PMOS_Y + 0.45)
    top.shapes(drawing.layout.layer(*NWELL)).insert(db.DBox(-2 * AXIS + 1.94, PMOS_Y - 0.6, -1.94, PMOS_Y + 1.1))
    top.shapes(drawing.layout.layer(*BURIED)).insert(db.DBox(-2 * AXIS + 0.46, PMOS_Y - 0.49, -0.46, PMOS_Y + 0.99))
    drawing.label(top, "Metal1", -1.2, TAP_Y + 0.39, "vss")
    drawing.label(top, "Metal1", -1.2, PMOS_Y + 0.25, "vdd")

    # KICK on the kicking side's gate, the dummy's gate held at vss
    drawing.label(top, "Metal1", -1.0, GATE_Y, "kick")
    tie_x = -2 * AXIS + 1.05
    drawing.rect(top, "Metal1", tie_x - 0.15, TAP_Y + 0.14, tie_x + 0.15, GATE_Y + 0.18)

    # tp from the kicking side's top plate, tn from the dummy's, mirrored
    low, high = CAP_Y + 0.36, CAP_Y + PLATE - 0.36
    top_rect(drawing, top, CAP_X + 0.36, low, STRAP_END, high)
    top_rect(drawing, top, STRAP_END, low, PIN_X, high)
    top_rect(drawing, top, PIN_X, low, PIN_X + 1.8, high)
    top_label(drawing, top, PIN_X + 0.9, CAP_Y + PLATE / 2, "tp")
    left = -2 * AXIS
    top_rect(drawing, top, left - PIN_X - 1.8, low, left - CAP_X - 0.36, high)
    top_label(drawing, top, left - PIN_X - 0.9, CAP_Y + PLATE / 2, "tn")

    # No static path but the 136 kohm return, under 0.01 mA at 1.32 V; the edges are brief.
    current_table("kick", [("inverter supply", "supply", 0.01, [("Cont", 1)])])
    check_vss(drawing.layout, top)
    write(drawing.layout, top, OUTPUT)


if __name__ == "__main__":
    main()
