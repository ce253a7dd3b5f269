"""lna915 drawn core: input pair with cascodes and the Q-cell array, from the SG13G2 PCells."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import PAD, RING_WIDTH, Drawing, check_vss, current_table, lef_resistances, microns, write  # noqa: E402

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

# Largest DC currents, mA: the operating point of every block at ff_cold and Q code 31, the
# highest of the four corners (tt gives 0.094 mA a unit tail, 4.33 mA a tank node).
UNIT_TAIL = 0.1023
INPUT_CURRENT = 0.974

# pitches and margins, um
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
TRACK_SPACE = 0.24
STUB_WIDTH = 0.2
# Tail straps keep the width of the other tracks: every unit's tail and source capacitance sets
# its conductance at RF, and the Q step near onset is the difference between groups, so the
# array's wiring is left as matched and only the spines outside it are widened.
TAIL_WIDTH = TRACK_WIDTH
STRAP = {group: TAIL_WIDTH for group in ("bb", "b0", "b1", "b2", "b3", "b4")}
BUS_WIDTH = 0.3
RING_GAP = 1.0
# tail spines, wide for the group's current (current table below); source spines carry none
SPINE_WIDTH = {"bb": 0.8, "b0": 0.2, "b1": 0.2, "b2": 1.0, "b3": 3.0, "b4": 6.0}
SPINE_SPACE = 0.3
# Metal4 beside a heavy tail strap from its spine to the dummy column, where it meets no unit
BYPASS = 0.8
# tank rails on Metal5
RAIL_WIDTH = 3.0
# input tracks that carry the pair's current, um wide
INPUT_TRACK = {"sp": 0.8, "sn": 0.8, "tp": 0.8, "tn": 0.8}
ROW_LINE = 0.45
# offset of a bus's Metal3 jog from the unit's centre
JOG = 1.0


# Q-cell unit doublet

class Unit:
    """Geometry of one unit doublet: devices over resistors over the strap channel."""

    def __init__(self, drawing, widths, swapped=False):
        self.drawing = drawing
        self.widths = widths
        layout = drawing.layout
        self.wide = drawing.mos(WIDE, LENGTH)
        self.narrow = drawing.mos(NARROW, LENGTH)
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
        self.track_y = [0.5]
        for below, above in zip(widths, widths[1:]):
            self.track_y.append(self.track_y[-1] + (below + above) / 2 + TRACK_SPACE)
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

def vss_track(drawing, top, ring, y):
    """A Metal2 vss track across the ring's inside, tied to the ring at both ends."""
    drawing.rect(top, "Metal2", ring[0], y - TRACK_WIDTH / 2, ring[2], y + TRACK_WIDTH / 2)
    for x in (ring[0] + RING_WIDTH / 2, ring[2] - RING_WIDTH / 2):
        drawing.via(top, x, y, 1, 2)


def orientation(row, column, rows, columns):
    """(mirrored, swapped) of the active unit at row, column of the floor plan, top row first.

    Units right of the vertical axis are mirrored, and units above the horizontal axis carry tp
    on the upper bus, so every group of two or more units has equal halves of each kind. On an
    axis, the centre column splits by row and the centre row by side.
    """
    middle_row, middle_column = rows // 2, columns // 2
    if column == middle_column:
        mirrored = row > middle_row
    else:
        mirrored = column > middle_column
    if row == middle_row:
        swapped = column < middle_column
    else:
        swapped = row < middle_row
    return mirrored, swapped


def draw_qcell(drawing, top):
    rows = [line.split() for line in FLOORPLAN]
    groups_by_row = []
    for row in rows:
        seen = []
        for group in row:
            if group not in seen:
                seen.append(group)
        groups_by_row.append(seen)

    # each group's six tracks sit between vss shields, so that ta and tb see the same neighbours
    group_tracks = 7
    group_widths = [TRACK_WIDTH, TAIL_WIDTH] + [TRACK_WIDTH] * 4 + [TAIL_WIDTH]
    widths = group_widths * max(len(groups) for groups in groups_by_row) + [TRACK_WIDTH]

    # Row bus heights alternate as in the dummies; a unit drawn the other way jogs on Metal3.
    units = [Unit(drawing, widths), Unit(drawing, widths, swapped=True)]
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
    span = 4 * unit.column

    # every position: its group and drawing or None for a dummy, bottom row first
    grid = []
    tally = {}
    for j in range(count):
        line = []
        for i in range(columns):
            r = count - 2 - j
            if 0 <= r < len(rows) and 1 <= i <= len(rows[0]):
                group = rows[r][i - 1]
                mirrored, swapped = orientation(r, i - 1, len(rows), len(rows[0]))
                line.append((group, mirrored, swapped))
                counts = tally.setdefault(group, [0, 0, 0, 0])
                counts[0 if not mirrored else 1] += 1
                counts[2 if swapped else 3] += 1
            else:
                line.append(None)
        grid.append(line)
    for group in TAILS:
        plain, mirror, upper, lower = tally[group]
        print(f"group {group}: {plain} plain, {mirror} mirrored; tp on the upper bus in {upper}, "
              f"on the lower in {lower}")

    for j, line in enumerate(grid):
        for i, place in enumerate(line):
            ux, uy = x0 + i * unit.width, y0 + j * unit.height
            if place is None:
                # dummies right of the axis are mirrored too, so that their stubs cross tb as
                # the left ones cross ta
                if i > columns // 2:
                    drawing.place(top, units[j % 2].cell, ux + span, uy, mirror=True)
                else:
                    drawing.place(top, units[j % 2].cell, ux, uy)
                continue
            _, mirrored, swapped = place
            cell = units[1 if swapped else 0].cell
            if mirrored:
                drawing.place(top, cell, ux + span, uy, mirror=True)
            else:
                drawing.place(top, cell, ux, uy)

    ring = drawing.ring(top, x0 - RING_GAP, y0 - RING_GAP, x0 + width + RING_GAP, y0 + height + RING_GAP)

    # strap spines: pair a on the left, pair b on the right
    group_names = list(TAILS)
    spine_x = {}
    spine_width = {}
    left, right = ring[0] - 1.0, ring[2] + 1.0
    mirrored = (("ta", "tb"), ("sa1", "sb2"), ("sa2", "sb1"))
    for group, net_a, net_b in [(group, a, b) for group in group_names for a, b in mirrored]:
        thickness = SPINE_WIDTH[group] if net_a == "ta" else STUB_WIDTH
        spine_x[(group, net_a)] = left - thickness / 2
        spine_x[(group, net_b)] = right + thickness / 2
        spine_width[(group, net_a)] = spine_width[(group, net_b)] = thickness
        left -= thickness + SPINE_SPACE
        right += thickness + SPINE_SPACE
    spine_span = {}

    strap_rows = {}
    stubs_at = {}
    bypass = {}
    stack_x = {"tp": [], "tn": []}
    line_y = {"tp": [], "tn": []}
    for j, line in enumerate(grid):
        base = units[j % 2]
        base_y = y0 + j * unit.height
        groups = []
        for place in line:
            if place and place[0] not in groups:
                groups.append(place[0])
        track_of = {}
        for b, group in enumerate(groups):
            for n, net in enumerate(order):
                track_of[(group, net)] = base_y + unit.track_y[b * group_tracks + 1 + n]
        shields = [base_y + unit.track_y[b * group_tracks] for b in range(max(len(groups), 1))]
        vss = base_y + unit.track_y[-1]

        # vss track and shields across the row and into the ring, dummy rows too, because
        # the bus lines of the row below face the first shield
        for y in shields + [vss]:
            vss_track(drawing, top, ring, y)

        reach = {}
        for i, place in enumerate(line):
            ux = x0 + i * unit.width
            if place is None:
                for x, _ in unit.stubs:
                    drawing.via(top, ux + (span - x if i > columns // 2 else x), vss, 1, 2)
                drawing.rect(top, "Metal2", ux + unit.centre - 0.15, vss, ux + unit.centre + 0.15,
                             base_y + unit.bus_top)
                continue
            group, mirrored, swapped = place
            for x, net in unit.stubs:
                x = ux + (span - x if mirrored else x)
                y = track_of[(group, net)]
                drawing.via(top, x, y, 1, 2)
                if net in ("ta", "tb"):
                    stubs_at.setdefault((group, net, y), []).append(x)
                low, high = reach.get((group, net), (x, x))
                reach[(group, net)] = (min(low, x), max(high, x))
            own = units[1 if swapped else 0]
            centre = ux + unit.centre
            for net, side in (("tp", -1), ("tn", 1)):
                row_y = base_y + base.bus_y[net]
                if own is base:
                    drawing.via(top, centre, row_y, 2, 4)
                    stack_x[net].append(centre)
                    continue
                x = centre + side * JOG
                bus_y = base_y + own.bus_y[net]
                drawing.via(top, x, bus_y, 2, 3)
                drawing.rect(top, "Metal3", x - 0.1, min(bus_y, row_y), x + 0.1, max(bus_y, row_y))
                drawing.via(top, x, row_y, 3, 4)
                stack_x[net].append(x)
        if any(line):
            line_y["tp"].append(base_y + base.bus_y["tp"])
            line_y["tn"].append(base_y + base.bus_y["tn"])

        # group straps out to their spines
        # Pair a's stubs lie outward and pair b's inward, so every strap of a group spans the
        # group's widest stub on both sides, which gives ta and tb the same length.
        extent = {}
        for (group, net), (low, high) in reach.items():
            extent[group] = max(extent.get(group, 0.0), abs(low), abs(high))
        for (group, net), (low, high) in reach.items():
            y = track_of[(group, net)]
            sx = spine_x[(group, net)]
            half = spine_width[(group, net)] / 2
            if net in a_nets:
                low, high = sx - half, extent[group] + PAD / 2
            else:
                low, high = -extent[group] - PAD / 2, sx + half
            if net in ("ta", "tb"):
                drawing.rect(top, "Metal2", low, y - STRAP[group] / 2, high, y + STRAP[group] / 2)
                if half > 0.2:
                    drawing.via_array(top, sx - half, y - STRAP[group] / 2, sx + half, y + STRAP[group] / 2, 2, 3)
                    inner = (x0 + 1.0, x0 + 5.0) if net in a_nets else (x0 + width - 5.0, x0 + width - 1.0)
                    near = inner[1] if net in a_nets else inner[0]
                    drawing.rect(top, "Metal4", min(sx - half, near), y - BYPASS / 2, max(sx + half, near), y + BYPASS / 2)
                    drawing.rect(top, "Metal3", inner[0], y - BYPASS / 2, inner[1], y + BYPASS / 2)
                    bypass[(group, net)] = (
                        drawing.cuts(top, "Via3", sx - half, y - BYPASS / 2, sx + half, y + BYPASS / 2),
                        drawing.cuts(top, "Via3", inner[0], y - BYPASS / 2, inner[1], y + BYPASS / 2),
                        drawing.cuts(top, "Via2", inner[0], y - STRAP[group] / 2, inner[1], y + STRAP[group] / 2),
                        abs(near - sx))
                else:
                    drawing.via(top, sx, y, 2, 3)
                strap_rows.setdefault((group, net), []).append((y, low, high))
            else:
                drawing.rect(top, "Metal2", low - PAD / 2, y - TRACK_WIDTH / 2, high + PAD / 2,
                             y + TRACK_WIDTH / 2)
                drawing.via(top, sx, y, 2, 3)
            span_y = spine_span.get((group, net), (y, y))
            spine_span[(group, net)] = (min(span_y[0], y), max(span_y[1], y))

    for (group, net), (low, high) in spine_span.items():
        x = spine_x[(group, net)]
        half = spine_width[(group, net)] / 2
        port_y = low
        # A spine of one row runs on by 1 um, up on side a and down on side b, so that both
        # cross the mirrored source straps of their group.
        if high - low < 1.0:
            if net in b_nets:
                low = high - 1.0
            else:
                high = low + 1.0
        end = PAD / 2
        if net in ("ta", "tb"):
            end = BYPASS / 2 if spine_width[(group, net)] > 0.4 else STRAP[group] / 2
        drawing.rect(top, "Metal3", x - half, low - end, x + half, high + end)
        if net in ("ta", "tb"):
            drawing.label(top, "Metal3", x, port_y, TAILS[group][0 if net == "ta" else 1])

    # tp on the left and tn on the right, on Metal4 rows and Metal5 rails
    far = max(abs(x) + spine_width[key] / 2 for key, x in spine_x.items()) + 1.0 + RAIL_WIDTH / 2
    rails = {"tp": -far, "tn": far}
    rail_half = RAIL_WIDTH / 2
    row_cuts = 0
    for net in ("tp", "tn"):
        rail = rails[net]
        xs = stack_x[net]
        for y in line_y[net]:
            if net == "tp":
                drawing.rect(top, "Metal4", rail - rail_half, y - ROW_LINE / 2, max(xs) + 0.2, y + ROW_LINE / 2)
            else:
                drawing.rect(top, "Metal4", min(xs) - 0.2, y - ROW_LINE / 2, rail + rail_half, y + ROW_LINE / 2)
            row_cuts = drawing.via_array(top, rail - rail_half, y - ROW_LINE / 2, rail + rail_half,
                                         y + ROW_LINE / 2, 4, 5)

    drawing.label(top, "Metal1", ring[0] + RING_WIDTH / 2, (ring[1] + ring[3]) / 2, "vss")
    # both rails start at the lowest row line, so that they have the same length
    start = min(line_y["tp"] + line_y["tn"])
    paths = tail_paths(unit, strap_rows, stubs_at, spine_x, spine_width, bypass)
    rows = max(len([place for place in line if place]) for line in grid)
    paths.append(("tank row line", "tank", rows * UNIT_TAIL,
                  [("Metal4", ROW_LINE, width + RAIL_WIDTH), ("Via4", row_cuts)]))
    return ring, rails, (start, start), paths, line_y


def tail_paths(unit, strap_rows, stubs_at, spine_x, spine_width, bypass):
    """The worst tail path of each group: spine, strap and stub out to its farthest resistor.

    Where Metal4 runs beside a strap, the strap is listed with its share of the current, which
    gives the drop of the two in parallel, and the Metal4 branch follows as a path of its own.
    """
    resistance = lef_resistances()
    stub_current = UNIT_TAIL / 2
    paths = []
    for (group, net), rows in sorted(strap_rows.items()):
        if net != "ta":
            continue
        sx = spine_x[(group, net)]
        ys = sorted(y for y, _, _ in rows)
        row_current = {y: stub_current * len(stubs_at[(group, net, y)]) for y in ys}
        worst = None
        for k, y in enumerate(ys):
            segments = []
            # spine from the port at its low end up to this row
            for low, high in zip(ys[:k], ys[1:k + 1]):
                carried = sum(row_current[above] for above in ys if above >= high)
                segments.append(("Metal3", spine_width[(group, net)], high - low, carried))
            # strap from the spine out past each stub, beside Metal4 as far as the dummy column
            spine_cuts = via_count(spine_width[(group, net)], STRAP[group])
            xs = sorted(stubs_at[(group, net, y)], key=lambda x: abs(x - sx))
            position = sx
            branch = None
            if (group, net) in bypass:
                top_cuts, inner_top, inner_bottom, length = bypass[(group, net)]
                strap = resistance["Via2"] / spine_cuts + resistance["Metal2"] * length / STRAP[group]
                upper = (resistance["Via3"] / top_cuts + resistance["Metal4"] * length / BYPASS
                         + resistance["Via3"] / inner_top + resistance["Via2"] / inner_bottom)
                share = row_current[y] * upper / (strap + upper)
                segments += [("Via2", spine_cuts, share), ("Metal2", STRAP[group], length, share)]
                rest = row_current[y] - share
                branch = [("Via3", top_cuts, rest), ("Metal4", BYPASS, length, rest), ("Via3", inner_top, rest),
                          ("Via2", inner_bottom, rest)]
                position = sx + (length if sx < 0 else -length)
            else:
                segments.append(("Via2", spine_cuts, row_current[y]))
            for index, x in enumerate(xs):
                if abs(x - position) > 1e-6:
                    segments.append(("Metal2", STRAP[group], abs(x - position), stub_current * (len(xs) - index)))
                position = x
            segments.append(("Via1", 1, stub_current))
            segments.append(("Metal1", STUB_WIDTH, stub_length(unit, y), stub_current))
            drop = sum(segment_drop(resistance, segment) for segment in segments)
            if worst is None or drop > worst[0]:
                worst = (drop, segments, branch)
        total = sum(row_current.values())
        name = f"{TAILS[group][0]} and {TAILS[group][1]}"
        paths.append((name, "tail", total, worst[1]))
        if worst[2]:
            paths.append((f"{name} beside", "branch", worst[2][0][2], worst[2]))
    return paths


def via_count(width, height):
    """Cuts of a via array over a box of this width and height, as drawing.cuts lays them."""
    columns = max(1, int((width - 0.12 - 0.19) / 0.48 + 1e-6) + 1)
    rows = max(1, int((height - 0.12 - 0.19) / 0.48 + 1e-6) + 1)
    return columns * rows


def stub_length(unit, y):
    """Metal1 from a resistor's lower head down to its strap at y, y taken within its row."""
    return unit.res_y - 0.13 - (y % unit.height)


def segment_drop(resistance, segment):
    if isinstance(segment[1], int):
        layer, count, current = segment
        return current * resistance[layer] / count
    layer, width, length, current = segment
    return current * resistance[layer] * length / width


# input pair and cascodes

def draw_input(drawing, top, bottom, rails, rail_start, line_y):
    piece_cell, strips, fingers = drawing.mos(INPUT_PIECE, LENGTH)
    dummy_cell, dummy_strips, dummy_fingers = drawing.mos(END_DUMMY, LENGTH)
    piece_width = piece_cell.dbbox().width()
    dummy_width = dummy_cell.dbbox().width()
    active = strips[0][2]
    pitch = piece_width + 1.6
    names = "ABBA"
    span = len(names) * pitch - 1.6
    x0 = -span / 2

    # rows and tracks, from the bottom up
    # Strips reach their tracks from one side, so both gates lie below both sources and each
    # pair sits between vss shields: gp and gn (sp and sn) then cross and face the same nets.
    tracks = {}
    shields = []
    y = bottom + 2 * RING_WIDTH + RING_GAP + 0.5
    previous = 0.3
    for net in ("vss", "gp", "gn", "vss", "sn", "sp", "vss"):
        y += (previous + INPUT_TRACK.get(net, 0.3)) / 2 + 0.25
        previous = INPUT_TRACK.get(net, 0.3)
        if net == "vss":
            shields.append(y)
        else:
            tracks[net] = y
    y += previous / 2
    input_y = y + 0.7
    tracks["cp"] = input_y + active + 0.7
    tracks["cn"] = tracks["cp"] + 0.55
    cascode_y = tracks["cn"] + 0.7
    shields.append(cascode_y + active + 1.2)
    tracks["tp"] = shields[-1] + 0.8
    tracks["tn"] = tracks["tp"] + 1.05
    shields.append(tracks["tn"] + 0.8)
    tracks["vdd"] = shields[-1] + 0.6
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

    # shields into the ring
    for y in shields:
        vss_track(drawing, top, ring, y)

    # tracks, with tp and tn out to their rails
    first = x0 - 0.6
    last = x0 + span + 0.6
    for net, y in tracks.items():
        low, high = first - PAD / 2, last + PAD / 2
        width = INPUT_TRACK.get(net, 0.3)
        if net == "tp":
            low = rails["tp"] - RAIL_WIDTH / 2
        if net == "tn":
            high = rails["tn"] + RAIL_WIDTH / 2
        drawing.rect(top, "Metal2", low, y - width / 2, high, y + width / 2)
        if net in rails:
            x = rails[net]
            cuts = drawing.via_array(top, x - RAIL_WIDTH / 2, y - width / 2, x + RAIL_WIDTH / 2, y + width / 2, 2, 5)
            rail_y = rail_start[0 if net == "tp" else 1]
            box = (x - RAIL_WIDTH / 2, rail_y - ROW_LINE / 2, x + RAIL_WIDTH / 2, y + width / 2)
            drawing.rect(top, "Metal5", *box)
            # TopMetal1 over the whole rail, which carries the Q cell's half of every tail
            drawing.rect(top, "TopMetal1", *box)
            drawing.cuts(top, "TopVia1", *box)
            drawing.label(top, "Metal5", x, y, net)
        elif net not in ("cp", "cn"):
            drawing.label(top, "Metal2", low + 0.5, y, net)

    # Each tank node carries the Q cell's half of every tail and its input cascode's current.
    qcell = 31 * UNIT_TAIL + 4 * UNIT_TAIL
    row_current = qcell / len(line_y["tp"])
    fingers = INPUT_PIECE["ng"] // 2 * 2
    paths = [
        ("tank rail", "tank", qcell,
         [("TopMetal1", RAIL_WIDTH, high - low, qcell - k * row_current)
          for k, (high, low) in enumerate(zip([tracks["tp"]] + sorted(line_y["tp"], reverse=True),
                                               sorted(line_y["tp"], reverse=True)))]),
        ("tank input track", "tank", INPUT_CURRENT,
         [("Metal2", INPUT_TRACK["tp"], last - rails["tp"]), ("Via2", cuts), ("Via3", cuts), ("Via4", cuts)]),
        ("input source track", "supply", INPUT_CURRENT, [("Metal2", INPUT_TRACK["sp"], last - first)]),
        ("input drain strip", "supply", INPUT_CURRENT / fingers, [("Via1", 1)]),
    ]
    return ring, paths


def main():
    drawing = Drawing()
    top = drawing.layout.create_cell("lna_core")
    qring, rails, rail_start, qcell_paths, line_y = draw_qcell(drawing, top)
    iring, input_paths = draw_input(drawing, top, qring[3], rails, rail_start, line_y)

    # the two rings share vss
    for x in (-5.0, 0.0, 5.0):
        drawing.rect(top, "Metal1", x - 0.5, qring[3] - RING_WIDTH + 0.14, x + 0.5, iring[1] + 0.14)

    current_table("lna_core", qcell_paths + input_paths)
    check_vss(drawing.layout, top)
    write(drawing.layout, top, OUTPUT)


if __name__ == "__main__":
    main()
