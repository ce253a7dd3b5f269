"""lna915 Q DAC: common-centroid sink array, cascode switches, bit drivers, local reference and power-down."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import PAD, RING_WIDTH, Drawing, check_vss, current_table, write  # noqa: E402

OUTPUT = "build/layout/q_dac.gds"

# sizes, as in spice/q_dac.spice
SINK = {"w": "80u", "l": "1u", "ng": 20}
REFERENCE = {"w": "24u", "l": "1u", "ng": 6}
SLOT_DUMMY = {"w": "20u", "l": "1u", "ng": 5}
END_DUMMY = {"w": "8u", "l": "1u", "ng": 2}
SWITCH_FINGERS = {"b": 16, "0": 4, "1": 8, "2": 16, "3": 32, "4": 64}

# Sink array, columns -2 to 2, rows 7 down to 1. The rows below the centre are these read
# backwards, so every group is symmetric about the centre, and each side's group is the
# mirror image of the other side's about the vertical axis. The one-unit LSB sits beside the
# reference, which has dummies above and below.
UPPER = [
    "A3 A4 B4 B4 B3",
    "Ab A3 A4 B3 Bb",
    "A4 A2 B4 B2 B4",
    "A4 A3 A4 B3 B4",
    "A4 Ab B4 Bb B4",
    "A4 A3 A4 B3 B4",
    "A2 A1 DD B1 B2",
]
CENTRE = "DD A0 RR B0 DD"

# switch order from the centre out, and the gate net of each bit
SWITCH_ORDER = ("0", "1", "b", "2", "3", "4")
GATE = {"0": "g0", "1": "g1", "b": "vcas", "2": "g2", "3": "g3", "4": "g4"}

# pitches, um
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
SPINE_WIDTH = 0.2
GAP = 1.5
TAP = 0.78
ROW_TRACKS = 6

# Largest DC currents, mA: the operating point of every block at ff_cold and Q code 31, the
# highest of the four corners (tt gives 0.094 mA a unit).
UNIT_CURRENT = 0.1023
UNITS = {"b": 4, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16}
CONTROL_CURRENT = 0.087
# drain spines and switch source tracks, um wide for their group's current
# Metal5 doubles each drain spine, and Metal4 each drain row track, source track and tail track.
SPINE = {"b": 2.0, "0": 1.64, "1": 1.64, "2": 2.0, "3": 2.4, "4": 4.0}
SOURCE_TRACK = {"b": 1.3, "0": 1.3, "1": 1.3, "2": 1.3, "3": 1.6, "4": 2.0}
# Inside the rows Metal3 joins them as well, and TopMetal1 runs over every drain spine.
TOP_SPACE = 1.7
DRAIN_TRACK = 1.3
ROW_TRACK = 0.8
ROW_PITCH = 1.1
# vss straps: Metal4 over every tap bar, Metal5 and TopMetal1 up the block
STRAPS = 6
STRAP_WIDTH = 5.0


def tail(group):
    side, bit = group[0].lower(), group[1]
    return f"t{side}{bit}"


def drain(group):
    side, bit = group[0].lower(), group[1]
    return f"d{side}{bit}"


class Dac:
    def __init__(self):
        self.drawing = Drawing()
        self.layout = self.drawing.layout
        self.top = self.layout.create_cell("q_dac")
        self.bars = []
        self.sinks = {}
        self.row_cuts = {}

    def rect(self, name, x1, y1, x2, y2):
        self.drawing.rect(self.top, name, x1, y1, x2, y2)

    def via(self, x, y, lower, upper):
        self.drawing.via(self.top, x, y, lower, upper)

    def device(self, params, kind="nmos"):
        cell, strips, fingers = self.drawing.mos(params, params["l"], kind)
        # The PMOS PCell draws its first strip and finger twice.
        return cell, sorted(set(strips)), sorted(set(fingers))

    def width(self, params, kind="nmos"):
        return self.device(params, kind)[1][-1][1]

    def drawn_width(self, params):
        """Width of a sink or the reference with its two abutted dummy fingers."""
        return self.width(with_dummies(params))

    def tap_bar(self, kind, x1, x2, y):
        params = {"w": f"{round(x2 - x1, 3)}u", "l": f"{TAP if kind == 'ptap1' else 1.0}u"}
        cell = self.drawing.device(kind, params)[0]
        self.drawing.place(self.top, cell, x1, y)
        height = TAP if kind == "ptap1" else 1.0
        self.rect("Metal1", x1 + 0.14, y + 0.14, x2 - 0.14, y + height - 0.14)
        if kind == "ptap1":
            self.bars.append((x1, x2, y + 0.14, y + height - 0.14))
        return y + height - 0.14

    def mos(self, params, px, dy, targets, gate, kind="nmos", bar_above=False, dummies=None):
        """Place a device; each strip runs to its target (y, needs a via), the gate likewise.

        With dummies (the ground target), a dummy finger is abutted at each end: its gate and
        outer strip go to ground and the gate bar, drawn lower, joins only the inner fingers.
        """
        cell, strips, fingers = self.device(with_dummies(params) if dummies else params, kind)
        self.drawing.place(self.top, cell, px, dy)
        height = strips[0][2]
        width = strips[-1][1]
        bar = (dy + height + 0.25, dy + height + 0.55) if bar_above else (dy - 0.55, dy - 0.25)
        if dummies:
            bar = (dy - 0.75, dy - 0.45)
            targets = [dummies] + list(targets) + [dummies]
            for (left, right), (outer_left, outer_right, _) in ((fingers[0], strips[0]), (fingers[-1], strips[-1])):
                middle = (left + right) / 2
                top = dy + height
                self.rect("GatPoly", px + left, top, px + right, top + 0.55)
                self.rect("Cont", px + middle - 0.08, top + 0.27, px + middle + 0.08, top + 0.43)
                self.rect("Metal1", px + min(middle - 0.15, outer_left), top + 0.2,
                          px + max(middle + 0.15, outer_right), top + 0.5)
                self.rect("Metal1", px + outer_left, top - 0.1, px + outer_right, top + 0.5)
            fingers = fingers[1:-1]
        for left, right in fingers:
            if bar_above:
                self.rect("GatPoly", px + left, dy + height, px + right, bar[0] + 0.01)
            else:
                self.rect("GatPoly", px + left, bar[1] - 0.01, px + right, dy)
        self.rect("GatPoly", px - 0.6, bar[0], px + width + 0.6, bar[1])
        gate_y, gate_via = gate
        for cx in (px - 0.45, px + width + 0.45):
            self.rect("Cont", cx - 0.08, bar[0] + 0.07, cx + 0.08, bar[1] - 0.07)
            start = bar[0] + 0.02 if gate_y > bar[1] else bar[1] - 0.02
            self.stub(cx - 0.08, cx + 0.08, start, gate_y, gate_via)
        for (left, right, _), (y, needs_via) in zip(strips, targets):
            start = dy + height - 0.1 if y > dy else dy + 0.1
            self.stub(px + left, px + right, start, y, needs_via)
        return px + width

    def stub(self, x1, x2, start, y, needs_via):
        """A Metal1 strip out to y; needs_via True for one via, or a track's height for a column of cuts."""
        end = y + PAD / 2 if y > start else y - PAD / 2
        self.rect("Metal1", x1, min(start, end), x2, max(start, end))
        if needs_via is True:
            self.via((x1 + x2) / 2, y, 1, 2)
        elif needs_via:
            middle = (x1 + x2) / 2
            self.drawing.via_array(self.top, middle - PAD / 2, y - needs_via / 2, middle + PAD / 2, y + needs_via / 2, 1, 2)

    def track(self, name, x1, x2, y, width=TRACK_WIDTH):
        self.rect(name, x1, y - width / 2, x2, y + width / 2)

    def label(self, metal, x, y, text):
        self.drawing.label(self.top, metal, x, y, text)


def with_dummies(params):
    """The PCell of a device with one more finger of its own size at each end."""
    fingers = params["ng"]
    width = float(params["w"].rstrip("u")) * (fingers + 2) / fingers
    return {"w": f"{width:g}u", "l": params["l"], "ng": fingers + 2}


def places(dac, line, left, right, pitch):
    """(group, x, size) of every device in a row, end dummies included."""
    end_width = dac.width(END_DUMMY)
    unit_width = dac.drawn_width(SINK)
    first = left + end_width + GAP
    result = [("DD", left, END_DUMMY), ("DD", right - end_width, END_DUMMY)]
    if "RR" not in line:
        for c, group in enumerate(line):
            result.append((group, first + c * pitch, SINK))
        return result

    # The centre row is built out from the reference, flanked by dummies, with its two
    # neighbours beside them and the rest filled with dummies of whatever width is left.
    ref_width = dac.drawn_width(REFERENCE)
    flank_width = dac.width(SLOT_DUMMY)
    near = ref_width / 2 + GAP + flank_width + GAP
    result += [("RR", -ref_width / 2, None),
               ("DD", -ref_width / 2 - GAP - flank_width, SLOT_DUMMY),
               ("DD", ref_width / 2 + GAP, SLOT_DUMMY),
               (line[1], -near - unit_width, SINK),
               (line[3], near, SINK)]
    space = -near - unit_width - GAP - first
    fingers = int((space - 0.3) / 1.38)
    if fingers > 0:
        filler = {"w": f"{4 * fingers}u", "l": "1u", "ng": fingers}
        width = dac.width(filler)
        result += [("DD", first, filler), ("DD", right - end_width - GAP - width, filler)]
    return result


def column_cuts(height):
    """Cuts in the column under one strip on a track of this height, as drawing.cuts lays them."""
    return max(1, int((height - 0.31) / 0.48 + 1e-6) + 1)


def switch_stacks(px, width):
    """x of the via stacks that join a switch's Metal2 tracks to the Metal4 over them."""
    count = int((width - 3.0) / 8.0) + 1
    if count < 2:
        return [px + width / 2]
    return [px + 1.5 + k * (width - 3.0) / (count - 1) for k in range(count)]


def dac_paths(dac, straps, stack_cuts, switch_paths, spine_span, spine_width, drain_y, ring):
    """Each group's tail path on side A (side B is its mirror image) and the vss return.

    Tracks carry half their current on the Metal2 listed and the other half on the Metal4 of the
    same width drawn over them; inside the rows, Metal3 takes a third of a row track's current.
    Source tracks are counted without their Metal3. Spines are listed by their TopMetal1.
    """
    paths = []
    for bit in SWITCH_ORDER:
        group = "A" + bit
        net = drain(group)
        total = UNITS[bit] * UNIT_CURRENT
        px, width, reach, cuts = switch_paths[group]
        fingers = SWITCH_FINGERS[bit]

        # tail track out from its middle, switch strips, source track in from the spine
        segments = [("Metal2", DRAIN_TRACK, width / 4, total / 4),
                    ("Via1", column_cuts(DRAIN_TRACK), total / (fingers // 2)),
                    ("Via1", column_cuts(SOURCE_TRACK[bit]), total / (fingers // 2 + 1)),
                    ("Metal2", SOURCE_TRACK[bit], width / 2, total / 2),
                    ("Metal2", SOURCE_TRACK[bit], max(reach - width / 2, 0.0), total / 2),
                    ("Via2", cuts, total / 2)]

        # down the spine to each row, along its track to the farthest sink; the worst one is kept
        rows = sorted(((y, xs) for (name, y), xs in dac.sinks.items() if name == net), reverse=True)
        upper = spine_span[net][1]
        spine, worst = [], None
        for row_y, xs in rows:
            carried = UNIT_CURRENT * sum(len(other) for y, other in rows if y <= row_y)
            # TopMetal1 takes 0.71 of the current beside Metal3 and Metal5 (sheet resistance)
            spine.append(("TopMetal1", spine_width[net], upper - row_y, 0.71 * carried))
            upper = row_y
            row_current = UNIT_CURRENT * len(xs)
            row = [("Via2", dac.row_cuts[net], row_current / 2),
                   ("Metal2", ROW_TRACK, abs(dac.row_left - dac.spine_x[net]), row_current / 2)]
            position = dac.row_left
            ordered = sorted(xs, key=lambda x: abs(x - position))
            for index, x in enumerate(ordered):
                row.append(("Metal2", ROW_TRACK, abs(x - position), UNIT_CURRENT * (len(ordered) - index) / 3))
                position = x
            row.append(("Via1", 1, UNIT_CURRENT / 10))
            candidate = list(spine) + row
            drop = sum(current * length / width for _, width, length, current in
                       [segment for segment in candidate if len(segment) == 4])
            if worst is None or drop > worst[0]:
                worst = (drop, candidate)
        paths.append((f"t{group[0].lower()}{bit} and tb{bit}", "tail", total, segments + worst[1]))

    # vss: foot bar, one strap, a row's stack and its tap bar
    total = 2 * sum(UNITS.values()) * UNIT_CURRENT + CONTROL_CURRENT
    row_current = max(UNIT_CURRENT * len(xs) for xs in dac.sinks.values()) * 3
    height = ring[3] - ring[1]
    paths.append(("vss return", "supply", total, [
        ("TopMetal1", STRAP_WIDTH, (straps[-1] - straps[0]) / 2, total / 2),
        ("TopMetal1", STRAP_WIDTH, height, total / STRAPS),
        ("TopVia1", 9, row_current / 4), ("Via4", stack_cuts, row_current / 4), ("Via3", stack_cuts, row_current / 4),
        ("Via2", stack_cuts, row_current / 4), ("Via1", stack_cuts, row_current / 4),
        ("Metal1", 0.5, (straps[1] - straps[0]) / 2, row_current / 8)]))
    return paths


def main():
    dac = Dac()
    unit_width = dac.drawn_width(SINK)
    end_width = dac.width(END_DUMMY)
    pitch = unit_width + GAP
    row_width = 2 * (end_width + GAP) + 5 * unit_width + 4 * GAP
    left = -row_width / 2
    dac.row_left = left
    right = row_width / 2

    # spines: side a and the reference nets on the left, side b on the right
    a_nets = [drain("A" + bit) for bit in SWITCH_ORDER]
    b_nets = [drain("B" + bit) for bit in SWITCH_ORDER]
    spine_x = {}
    spine_width = {}
    dac.spine_x = spine_x
    for nets, sign in ((a_nets + ["vbq", "dq"], -1), (b_nets + ["vbq_right"], 1)):
        edge = (right if sign > 0 else left) + sign * 1.2
        for net in nets:
            width = SPINE[net[2]] if net.startswith("d") and net != "dq" else SPINE_WIDTH
            spine_x[net] = edge + sign * width / 2
            spine_width[net] = width
            edge += sign * (width + (TOP_SPACE if net in a_nets[:-1] + b_nets[:-1] else 0.3))
    inner_left = min(x - spine_width[net] / 2 for net, x in spine_x.items()) - 0.9
    inner_right = max(x + spine_width[net] / 2 for net, x in spine_x.items()) + 0.9

    # floor plan, bottom row first: a dummy row, rows -7 to 7, a dummy row
    upper = [line.split() for line in UPPER]
    rows = [["DD"] * 5]
    rows += [list(reversed(line)) for line in upper]
    rows += [CENTRE.split()]
    rows += list(reversed(upper))
    rows += [["DD"] * 5]

    # each row as tall as its tallest device, so the tracks clear the reference too
    dev_rise = TAP + 1.0
    sink_height = dac.device(SINK)[1][0][2]
    ref_height = dac.device(REFERENCE)[1][0][2]
    spine_span = {}
    y0 = 0.0
    for j, line in enumerate(rows):
        tallest = max(sink_height, ref_height if "RR" in line else 0.0)
        track_rise = dev_rise + tallest + 0.8
        vss = dac.tap_bar("ptap1", inner_left, inner_right, y0)
        dy = y0 + dev_rise
        nets = ["vbq"] if any(group != "DD" for group in line) else []
        for group in line:
            if group == "RR":
                nets.append("dq")
            elif group != "DD" and drain(group) not in nets:
                nets.append(drain(group))
        ys = {net: y0 + track_rise + i * ROW_PITCH for i, net in enumerate(nets)}
        ground = (vss, False)
        reach = {}

        def use(net, x):
            low, high = reach.get(net, (x, x))
            reach[net] = (min(low, x), max(high, x))

        for group, px, params in places(dac, line, left, right, pitch):
            if group == "DD":
                fingers = params["ng"]
                dac.mos(params, px, dy, [ground] * (fingers + 1), ground)
            elif group == "RR":
                fingers = REFERENCE["ng"]
                targets = [ground if k % 2 == 0 else (ys["dq"], True) for k in range(fingers + 1)]
                end = dac.mos(REFERENCE, px, dy, targets, (ys["vbq"], True), dummies=ground)
                use("dq", px)
                use("dq", end)
            else:
                net = drain(group)
                dac.sinks.setdefault((net, ys[net]), []).append(px + unit_width / 2)
                targets = [ground if k % 2 == 0 else (ys[net], ROW_TRACK) for k in range(21)]
                dac.mos(SINK, px, dy, targets, (ys["vbq"], True), dummies=ground)
                use(net, px)
                use(net, px + unit_width)
        if nets:
            reach["vbq"] = (left, right)

        # row tracks out to their spines
        for net, (low, high) in reach.items():
            y = ys[net]
            if net == "vbq":
                ends = (spine_x["vbq"], spine_x["vbq_right"])
            elif net in b_nets:
                ends = (low, spine_x[net])
            else:
                ends = (spine_x[net], high)
            wide = net.startswith("d") and net != "dq"
            for end, spine in ((ends[0], net), (ends[1], "vbq_right" if net == "vbq" else net)):
                if spine in spine_x and abs(end - spine_x[spine]) < 1e-6:
                    span = spine_span.get(spine, (y, y))
                    spine_span[spine] = (min(span[0], y), max(span[1], y))
                    if not wide:
                        dac.via(end, y, 2, 3)
                        continue
                    half = spine_width[net] / 2
                    ends = (end - half, ends[1]) if end == ends[0] else (ends[0], end + half)
                    dac.row_cuts[net] = dac.drawing.via_array(dac.top, end - half, y - ROW_TRACK / 2, end + half,
                                                              y + ROW_TRACK / 2, 2, 5)
            if wide:
                for metal in ("Metal2", "Metal4"):
                    dac.track(metal, ends[0], ends[1], y, ROW_TRACK)
                dac.track("Metal3", max(ends[0], left), min(ends[1], right), y, ROW_TRACK)
                for x in dac.sinks[(net, y)]:
                    dac.drawing.via_array(dac.top, x - 1.0, y - ROW_TRACK / 2, x + 1.0, y + ROW_TRACK / 2, 2, 4)
            else:
                dac.track("Metal2", ends[0] - PAD / 2, ends[1] + PAD / 2, y)
        y0 += track_rise + ROW_TRACKS * ROW_PITCH + 0.2
    array_top = y0

    # switch row: ties, source tracks, devices, drain segments, gate tracks
    dac.tap_bar("ptap1", inner_left, inner_right, array_top)
    source_y = {}
    y = array_top + TAP + 0.75
    for bit in SWITCH_ORDER:
        y += SOURCE_TRACK[bit] / 2 + 0.25
        source_y[bit] = y
        y += SOURCE_TRACK[bit] / 2
    sw_y = y + 1.2
    switch_height = 10.0
    drain_y = sw_y + switch_height + 1.1 + DRAIN_TRACK / 2
    gate_y = {net: drain_y + DRAIN_TRACK / 2 + 0.65 + k * TRACK_PITCH
              for k, net in enumerate(GATE[bit] for bit in SWITCH_ORDER)}
    gate_reach = {}
    switch_paths = {}
    for side, sign in (("A", -1), ("B", 1)):
        cursor = GAP / 2
        for bit in SWITCH_ORDER:
            fingers = SWITCH_FINGERS[bit]
            params = {"w": f"{10 * fingers}u", "l": "0.13u", "ng": fingers}
            width = dac.width(params)
            px = -cursor - width if sign < 0 else cursor
            cursor += width + GAP
            group = side + bit
            source = (source_y[bit], SOURCE_TRACK[bit])
            drain_target = (drain_y, DRAIN_TRACK)
            targets = [source if k % 2 == 0 else drain_target for k in range(fingers + 1)]
            gate = GATE[bit]
            dac.mos(params, px, sw_y, targets, (gate_y[gate], True), bar_above=True)
            first_drain = px + 0.58
            for metal in ("Metal2", "Metal4"):
                dac.track(metal, first_drain, px + width - 0.58, drain_y, DRAIN_TRACK)
            for x in switch_stacks(px, width):
                dac.drawing.via_array(dac.top, x - 1.0, drain_y - DRAIN_TRACK / 2, x + 1.0, drain_y + DRAIN_TRACK / 2,
                                      2, 4)
            dac.label("Metal2", px + width / 2, drain_y, tail(group))
            spine = spine_x[drain(group)]
            half = spine_width[drain(group)] / 2
            low, high = (spine - half, px + width + PAD / 2) if sign < 0 else (px - PAD / 2, spine + half)
            track = SOURCE_TRACK[bit]
            for metal in ("Metal2", "Metal4"):
                dac.track(metal, low, high, source_y[bit], track)
            cuts = dac.drawing.via_array(dac.top, spine - half, source_y[bit] - track / 2, spine + half,
                                         source_y[bit] + track / 2, 2, 5)
            for x in switch_stacks(px, width):
                dac.drawing.via_array(dac.top, x - 1.0, source_y[bit] - track / 2, x + 1.0, source_y[bit] + track / 2,
                                      2, 4)
            inside = (max(px, left), min(px + width, right))
            if inside[1] > inside[0]:
                dac.track("Metal3", *inside, source_y[bit], track)
            switch_paths[group] = (px, width, abs(spine - (px + width / 2)), cuts)
            span = spine_span[drain(group)]
            spine_span[drain(group)] = (span[0], source_y[bit])
            g_low, g_high = gate_reach.get(gate, (px - 0.45, px - 0.45))
            gate_reach[gate] = (min(g_low, px - 0.45), max(g_high, px + width + 0.45))
    for gate, (low, high) in gate_reach.items():
        dac.track("Metal2", low - PAD / 2, high + PAD / 2, gate_y[gate])

    # a tie across the block over the switches' gate tracks: without it the top of the switches, 10 um
    # tall, lies more than 20 um from every tie where the control row's well is above them (LU.b)
    guard = max(gate_y.values()) + 1.0
    dac.tap_bar("ptap1", inner_left, inner_right, guard)

    # control row: local reference and bit drivers over one bus
    base = guard + TAP + 1.0
    dy = base + TAP + 1.0
    bus = ["vbn", "pd", "pdb", "pr", "vbq", "vcas", "dq", "xc"]
    bus += [f"s{k}" for k in range(5)] + [f"sb{k}" for k in range(5)] + [f"g{k}" for k in range(5)]
    bus_y = {net: dy + 16.0 + 0.8 + k * TRACK_PITCH for k, net in enumerate(bus)}
    vss_bar = None
    vdd_bar = None

    def to(net):
        if net == "vss":
            return (vss_bar, False)
        if net == "vdd":
            return (vdd_bar, False)
        return (bus_y[net], True)

    nmos_list = [("nmos", {"w": "2u", "l": "0.5u", "ng": 1}, ["xc", "vcas"], "vcas"),
                 ("nmos", {"w": "12u", "l": "0.13u", "ng": 2}, ["dq", "vbq", "dq"], "vcas"),
                 ("nmos", {"w": "4u", "l": "1u", "ng": 1}, ["vss", "pr"], "vbn")]
    pmos_list = []

    # power-down inverter and parking switches
    switch = {"w": "1u", "l": "0.13u", "ng": 1}
    nmos_list.append(("nmos", switch, ["vss", "pdb"], "pd"))
    nmos_list.append(("nmos", switch, ["vss", "vbq"], "pd"))
    nmos_list.append(("nmos", switch, ["vss", "vcas"], "pd"))
    nmos_list += [("nmos", switch, ["vss", f"g{k}"], "pd") for k in range(5)]
    pmos_list.append(("pmos", {"w": "2u", "l": "0.13u", "ng": 1}, ["vdd", "pdb"], "pd"))
    pmos_list.append(("pmos", switch, ["vdd", "pr"], "pdb"))
    widths = {"0": 1, "1": 1, "2": 2, "3": 4, "4": 8}
    for k in range(5):
        n = widths[str(k)]
        small = {"w": f"{n}u", "l": "0.13u", "ng": 1}
        large = {"w": f"{2 * n}u", "l": "0.13u", "ng": 1}
        nmos_list.append(("nmos", small, ["vss", f"sb{k}"], f"s{k}"))
        nmos_list.append(("nmos", small, ["vss", f"g{k}"], f"sb{k}"))
        pmos_list.append(("pmos", large, ["vdd", f"sb{k}"], f"s{k}"))
        pmos_list.append(("pmos", large, ["vcas", f"g{k}"], f"sb{k}"))
    mirror = {"w": "24u", "l": "0.5u", "ng": 6}
    pmos_list.append(("pmos", mirror, ["vdd", "vbq", "vdd", "pr", "vdd", "vcas", "vdd"], "pr"))

    # widths first, so the row is centred
    resistor = dac.drawing.device("rppd", {"w": "0.5u", "l": "13.5u"})[0]
    n_width = sum(dac.width(p, kind) + GAP + 0.9 for kind, p, _, _ in nmos_list)
    p_width = sum(dac.width(p, kind) + GAP + 0.9 for kind, p, _, _ in pmos_list)
    well_gap = 3.0
    start = -(2.5 + n_width + well_gap + p_width) / 2
    vss_end = start + 2.5 + n_width
    vss_bar = dac.tap_bar("ptap1", inner_left, vss_end, base)
    well_left = vss_end + well_gap - 1.0
    vdd_bar = dac.tap_bar("ntap1", well_left + 0.6, well_left + 0.6 + p_width + 0.4, base - 0.11)

    # cascode bias resistor, lower end to vss
    rx = start + 0.5
    dac.drawing.place(dac.top, resistor, rx, dy)
    dac.stub(rx + 0.02, rx + 0.48, dy - 0.3, vss_bar, False)
    dac.stub(rx + 0.02, rx + 0.48, dy + 13.78, bus_y["xc"], True)
    px = start + 2.5
    for kind, params, nets, gate in nmos_list:
        px = dac.mos(params, px + 0.45, dy, [to(net) for net in nets], to(gate), kind) + GAP + 0.45
    px = well_left + 1.5
    for kind, params, nets, gate in pmos_list:
        px = dac.mos(params, px + 0.45, dy, [to(net) for net in nets], to(gate), kind) + GAP + 0.45
    well = (well_left, base - 0.5, px + 0.3, dy + 16.5)
    dac.top.shapes(dac.layout.layer(31, 0)).insert(db.DBox(*well))
    bus_left = min(spine_x.values())
    bus_right = max(spine_x.values())
    for net, y in bus_y.items():
        dac.track("Metal2", bus_left - PAD / 2, bus_right + PAD / 2, y)

    # bus down to the switch gates and the array
    for k, gate in enumerate(["vcas", "g0", "g1", "g2", "g3", "g4"]):
        x = -3.0 + k * 1.2 if gate != "vcas" else -4.2
        dac.via(x, bus_y[gate], 2, 3)
        dac.via(x, gate_y[gate], 2, 3)
        dac.rect("Metal3", x - SPINE_WIDTH / 2, gate_y[gate], x + SPINE_WIDTH / 2, bus_y[gate])
    for net, spine in (("vbq", "vbq"), ("vbq", "vbq_right"), ("dq", "dq")):
        x = spine_x[spine]
        dac.via(x, bus_y[net], 2, 3)
        low, _ = spine_span[spine]
        spine_span[spine] = (low, bus_y[net])
    for spine, (low, high) in spine_span.items():
        x = spine_x[spine]
        half = spine_width[spine] / 2
        end = SOURCE_TRACK["4"] / 2 if spine.startswith("d") and spine != "dq" else PAD / 2
        dac.rect("Metal3", x - half, low - end, x + half, high + end)
        if spine.startswith("d") and spine != "dq":
            dac.rect("Metal5", x - half, low - end, x + half, high + end)
        if spine.startswith("d") and spine != "dq":
            dac.rect("TopMetal1", x - half, low - end, x + half, high + end)
            dac.drawing.cuts(dac.top, "TopVia1", x - half, low - end, x + half, high + end)

    # ring and ports
    ring = dac.drawing.ring(dac.top, inner_left, -1.0, inner_right, bus_y[bus[-1]] + 1.0)
    for net in ["vbn", "pd", "pdb"] + [f"s{k}" for k in range(5)]:
        dac.label("Metal2", bus_left + 0.5, bus_y[net], net)
    dac.label("Metal1", well_left + 2.0, (vdd_bar + base) / 2, "vdd")

    # vss: every tap bar joins the ring's Metal1 at its ends and the straps through via stacks
    # The sinks' sources land on the row bars, so the tails return through these and never
    # through tap diffusion.
    straps = [left + 3.0 + k * (right - left - 6.0) / (STRAPS - 1) for k in range(STRAPS)]
    stack_cuts = 0
    for x1, x2, y1, y2 in dac.bars:
        dac.rect("Metal1", x1 - 0.3, y1, x1 + 0.3, y2)
        if abs(x2 - inner_right) < 1e-6:
            dac.rect("Metal1", x2 - 0.3, y1, x2 + 0.3, y2)
        reached = [x for x in straps if x1 + STRAP_WIDTH / 2 < x < x2 - STRAP_WIDTH / 2]
        for x in reached:
            stack_cuts = dac.drawing.via_array(dac.top, x - STRAP_WIDTH / 2, y1, x + STRAP_WIDTH / 2, y2, 1, 5)
        if len(reached) > 1:
            dac.rect("Metal4", reached[0], y1, reached[-1], y2)
    foot = (straps[0] - STRAP_WIDTH / 2, ring[1] + 0.2, straps[-1] + STRAP_WIDTH / 2, ring[1] + 0.2 + STRAP_WIDTH)
    for box in [(x - STRAP_WIDTH / 2, ring[1] + 0.2, x + STRAP_WIDTH / 2, ring[3] - 0.2) for x in straps] + [foot]:
        dac.rect("Metal5", *box)
        dac.rect("TopMetal1", *box)
    for x in straps:
        dac.drawing.cuts(dac.top, "TopVia1", x - STRAP_WIDTH / 2, ring[1] + 0.2, x + STRAP_WIDTH / 2, ring[3] - 0.2)
    for x, following in zip(straps, straps[1:]):
        dac.drawing.cuts(dac.top, "TopVia1", x + STRAP_WIDTH / 2, foot[1], following - STRAP_WIDTH / 2, foot[3])
    dac.label("TopMetal1", 0.0, ring[1] + 0.2 + STRAP_WIDTH / 2, "vss")

    current_table("q_dac", dac_paths(dac, straps, stack_cuts, switch_paths, spine_span, spine_width, drain_y,
                                     ring))
    check_vss(dac.layout, dac.top)
    write(dac.layout, dac.top, OUTPUT)


if __name__ == "__main__":
    main()
