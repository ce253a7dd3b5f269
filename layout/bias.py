"""lna915 bias: reference diode, mirrors, input-pair replica, power-down switches and decoupling, from the SG13G2 PCells."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import PAD, RING_WIDTH, Drawing, check_vss, current_table, write  # noqa: E402

OUTPUT = "build/layout/bias.gds"

# Each mirror pair is one PCell of four fingers drawn ABBA. The pair shares its gate, so one
# poly bar joins all fingers and only the drain strips tell A from B.
NMOS_MIRROR = {"w": "16u", "l": "1u", "ng": 4}
PMOS_MIRROR = {"w": "16u", "l": "0.5u", "ng": 4}
REPLICA = {"w": "3u", "l": "0.13u", "ng": 1}
HOLD_MIRROR = {"w": "4u", "l": "2u", "ng": 2}
HOLD_PMOS = {"w": "1.2u", "l": "2u", "ng": 1}
# the pull-downs of iref, vbn and vbin and the inverter's NMOS, one finger each but two for vbn and vbin
SWITCHES = {"w": "6u", "l": "0.13u", "ng": 6}
INVERTER_PMOS = {"w": "2u", "l": "0.13u", "ng": 1}
PARK = {"w": "1u", "l": "0.13u", "ng": 1}
STACK = {"w": "4u", "l": "0.13u", "ng": 1}
RESISTOR = {"w": "1u", "l": "3.5u"}
DECOUPLING = {"w": "36.5u", "l": "36.5u"}

# layers that drawing.py does not name, GDS numbers
NWELL = (31, 0)
TOP_VIA = (125, 0)
TOP_METAL = (126, 0)

# tracks above the device row, bottom first
TRACKS = ("pdb", "pd", "sk", "pg", "xr", "vbin", "vbn", "iref")
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
DEVICE_GAP = 2.0
RING_GAP = 1.0


def gate_bar(drawing, top, px, dy, width, fingers):
    """Poly bar under the fingers with a contact past each end; returns the contacts' x."""
    bar = (dy - 0.55, dy - 0.25)
    for left, right in fingers:
        drawing.rect(top, "GatPoly", px + left, bar[1] - 0.01, px + right, dy)
    drawing.rect(top, "GatPoly", px - 0.6, bar[0], px + width + 0.6, bar[1])
    contacts = (px - 0.45, px + width + 0.45)
    for cx in contacts:
        drawing.rect(top, "Cont", cx - 0.08, bar[0] + 0.07, cx + 0.08, bar[1] - 0.07)
    return contacts, bar


def to_track(drawing, top, x, y_from, y_track):
    drawing.rect(top, "Metal1", x - 0.08, y_from, x + 0.08, y_track + PAD / 2)
    drawing.via(top, x, y_track, 1, 2)


def mos_row(drawing, top, device, px, dy, strip_nets, gate_net, tracks, bar_y):
    """One device: drains and gate up to their tracks, sources down to the supply bar."""
    cell, strips, fingers = device
    # The PMOS PCell draws its first strip and finger twice.
    strips, fingers = sorted(set(strips)), sorted(set(fingers))
    drawing.place(top, cell, px, dy)
    width = strips[-1][1]
    contacts, bar = gate_bar(drawing, top, px, dy, width, fingers)
    for cx in contacts:
        to_track(drawing, top, cx, bar[0] + 0.02, tracks[gate_net])
    for (left, right, height), net in zip(strips, strip_nets):
        if net in tracks:
            drawing.rect(top, "Metal1", px + left, dy + 0.1, px + right, tracks[net] + PAD / 2)
            drawing.via(top, px + (left + right) / 2, tracks[net], 1, 2)
        else:
            drawing.rect(top, "Metal1", px + left, bar_y[0], px + right, dy + 0.1)
    return px + width


def main():
    drawing = Drawing()
    layout = drawing.layout
    top = layout.create_cell("bias")

    nmos = drawing.mos(NMOS_MIRROR, NMOS_MIRROR["l"])
    pmos = drawing.mos(PMOS_MIRROR, PMOS_MIRROR["l"], kind="pmos")
    replica = drawing.mos(REPLICA, REPLICA["l"])
    switches = drawing.mos(SWITCHES, SWITCHES["l"])
    inverter = drawing.mos(INVERTER_PMOS, INVERTER_PMOS["l"], kind="pmos")
    park = drawing.mos(PARK, PARK["l"], kind="pmos")
    hold_mirror = drawing.mos(HOLD_MIRROR, HOLD_MIRROR["l"])
    stack = drawing.mos(STACK, STACK["l"])
    hold_pmos = drawing.mos(HOLD_PMOS, HOLD_PMOS["l"], kind="pmos")
    resistor = drawing.device("rppd", RESISTOR)[0]

    dy = 0.0
    tallest = max(device[1][0][2] for device in (nmos, pmos, replica))
    tracks = {net: dy + tallest + 1.0 + TRACK_PITCH * i for i, net in enumerate(TRACKS)}
    supply_bar = (dy - 1.3, dy - 1.0)

    # reference resistor, its lower end to vbn through the mirror's gate contact
    rx = 0.0
    drawing.place(top, resistor, rx, dy)
    nx = rx + 3.0
    drawing.rect(top, "Metal1", rx + 0.02, dy - 0.43, nx - 0.37, dy - 0.13)
    to_track(drawing, top, rx + 0.5, dy + 3.63, tracks["iref"])

    # NMOS mirror: the reference diode on the outer fingers, the sink inside
    nmos_nets = ("vbn", "vss", "sk", "vss", "vbn")
    end = mos_row(drawing, top, nmos, nx, dy, nmos_nets, "vbn", tracks, supply_bar)

    # input-pair replica, a diode on vbin
    qx = end + DEVICE_GAP
    end = mos_row(drawing, top, replica, qx, dy, ("vss", "vbin"), "vbin", tracks, supply_bar)

    # power-down pull-downs and the inverter's NMOS, every one on pd
    sx = end + DEVICE_GAP
    switch_nets = ("iref", "vss", "vbn", "vss", "vbin", "vss", "pdb")
    end = mos_row(drawing, top, switches, sx, dy, switch_nets, "pd", tracks, supply_bar)

    # gm hold: the diode on xr and the sink on vbin
    end = mos_row(drawing, top, hold_mirror, end + DEVICE_GAP, dy, ("xr", "vss", "vbin"), "xr", tracks, supply_bar)

    # the switch stacked on the sink, off in power-down
    end = mos_row(drawing, top, stack, end + DEVICE_GAP, dy, ("sk", "pg"), "pdb", tracks, supply_bar)
    drawing.rect(top, "Metal1", nx, supply_bar[0], end, supply_bar[1])
    nmos_end = end

    # PMOS mirror in its own well: the pg diode outside, the vbin source inside; then the
    # inverter's PMOS, the switch that parks pg at vdd and the gm hold's PMOS
    px = end + DEVICE_GAP + 1.5
    pmos_nets = ("pg", "vdd", "vbin", "vdd", "pg")
    end = mos_row(drawing, top, pmos, px, dy, pmos_nets, "pg", tracks, supply_bar)
    end = mos_row(drawing, top, inverter, end + DEVICE_GAP, dy, ("vdd", "pdb"), "pd", tracks, supply_bar)
    end = mos_row(drawing, top, park, end + DEVICE_GAP, dy, ("vdd", "pg"), "pdb", tracks, supply_bar)
    end = mos_row(drawing, top, hold_pmos, end + DEVICE_GAP, dy, ("vdd", "xr"), "pd", tracks, supply_bar)
    tap = drawing.device("ntap1", {"w": "1u", "l": "1u"})[0]
    tap_x = end + 1.0
    drawing.place(top, tap, tap_x, dy - 1.6)
    drawing.rect(top, "Metal1", px, supply_bar[0], tap_x + 0.5, supply_bar[1])
    well = (px - 0.6, dy - 2.1, tap_x + 1.5, dy + tallest + 0.5)
    top.shapes(layout.layer(*NWELL)).insert(db.DBox(*well))

    # tracks and the substrate ring
    left = rx - 1.0
    right = well[2] + 1.0
    for net, y in tracks.items():
        drawing.rect(top, "Metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
    ring = drawing.ring(top, left - RING_GAP, well[1] - RING_GAP, right + RING_GAP,
                        tracks[TRACKS[-1]] + 1.0)
    for x in (nx + 0.7, nmos_end - 0.5):
        drawing.rect(top, "Metal1", x - 0.3, ring[1] + 0.14, x + 0.3, supply_bar[1])

    # decoupling capacitors above the ring, their Metal5 bottom plates merged on vss
    cap = drawing.device("cmim", DECOUPLING)[0]
    size = 36.5
    cap_y = ring[3] + 2.0
    cap_x = {"vbin": ring[0] + 0.6, "vbn": ring[0] + 0.6 + size + 2.0}
    bx = cap_x["vbin"] + 10.0
    by = ring[3] - RING_WIDTH / 2
    drawing.rect(top, "Metal5", bx - 0.5, by, bx + 0.5, cap_y - 0.3)
    drawing.via(top, bx, by, 1, 5)
    drawing.rect(top, "Metal5", cap_x["vbin"] + size, cap_y, cap_x["vbn"], cap_y + size)

    # top plates: TopMetal1 tongues down over the ring to a via stack on each track
    landing = {"vbin": cap_x["vbin"] + 3.0, "vbn": right - 2.0}
    for net, x in cap_x.items():
        drawing.place(top, cap, x, cap_y)
        tx, ty = landing[net], tracks[net]
        column = x + 3.0
        top_box(top, TOP_METAL, column - 1.0, ty - 1.0, column + 1.0, cap_y + 1.0)
        top_box(top, TOP_METAL, min(tx, column) - 1.0, ty - 1.0, max(tx, column) + 1.0, ty + 1.0)
        top_box(top, TOP_VIA, tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
        drawing.rect(top, "Metal5", tx - 0.4, ty - 0.4, tx + 0.4, ty + 0.4)
        drawing.via(top, tx, ty, 2, 5)

    # ports
    drawing.label(top, "Metal2", left + 0.5, tracks["iref"], "iref")
    drawing.label(top, "Metal2", left + 0.5, tracks["vbn"], "vbn")
    drawing.label(top, "Metal2", left + 0.5, tracks["vbin"], "vbin")
    drawing.label(top, "Metal2", left + 0.5, tracks["pd"], "pd")
    drawing.label(top, "Metal1", tap_x + 0.5, dy - 1.1, "vdd")
    drawing.label(top, "Metal1", ring[0] + RING_WIDTH / 2, (ring[1] + ring[3]) / 2, "vss")

    # The block draws 0.14 mA at most (operating point of every block at ff_cold and Q code 31),
    # which returns to vss on the ring's Metal1.
    perimeter = 2 * (ring[2] - ring[0] + ring[3] - ring[1])
    current_table("bias", [("vss ring", "supply", 0.14, [("Metal1", RING_WIDTH - 0.28, perimeter / 2)])])
    check_vss(layout, top)
    write(layout, top, OUTPUT)


def top_box(cell, spec, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*spec)).insert(db.DBox(x1, y1, x2, y2))


if __name__ == "__main__":
    main()
