"""lna915 envelope detector: preamp, rectifier with its replica, comparator and enable logic, from the SG13G2 PCells."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import PAD, Drawing, write  # noqa: E402

OUTPUT = "build/layout/env_det.gds"
PORTS = ["tp", "tn", "en", "det", "vbn", "vdd", "vss"]

# Devices: name, PCell, size, nets. A MOS has (drain, gate, source) and a resistor (bottom, top).
# Pairs split into halves (a, b) are placed ABBA; the schematic's device is their sum.
PREAMP = {"w": "8u", "l": "0.13u", "ng": 1}
PAIR = {"w": "8u", "l": "1u", "ng": 2}
UNIT = {"w": "4u", "l": "1u", "ng": 1}
HALF_UNIT = {"w": "2u", "l": "1u", "ng": 1}
MIRROR = {"w": "4u", "l": "2u", "ng": 1}
SMALL_N = {"w": "0.5u", "l": "0.13u", "ng": 1}
SMALL_P = {"w": "1u", "l": "0.13u", "ng": 1}
LOAD = {"w": "1u", "l": "9.65u"}

# rows from the bottom; each a well ("p", "n" or "tc" for the comparator pair's own n-well) and its devices
ROWS = [
    ("p", [
        ("tap", "ptap", None, ("vss",)),
        ("xmpass", "nmos", {"w": "1u", "l": "0.13u", "ng": 1}, ("vbe", "en", "vbn")),
        ("xmoff", "nmos", SMALL_N, ("vbe", "enb", "vss")),
        ("xmeni_n", "nmos", SMALL_N, ("enb", "en", "vss")),
        ("xmcoff", "nmos", SMALL_N, ("co", "enb", "vss")),
        ("xmst1n", "nmos", SMALL_N, ("sz", "out2", "vss")),
        ("xmst2n", "nmos", SMALL_N, ("sy", "out2", "sz")),
        ("xmst3n", "nmos", SMALL_N, ("sz", "sy", "vdd")),
        ("xmi1n", "nmos", SMALL_N, ("db", "sy", "vss")),
        ("xmi2n", "nmos", {"w": "1u", "l": "0.13u", "ng": 1}, ("det", "db", "vss")),
        ("tap", "ptap", None, ("vss",)),
    ]),
    ("n", [
        ("tap", "ntap", None, ("vdd",)),
        ("xmeni_p", "pmos", SMALL_P, ("enb", "en", "vdd")),
        ("xmpbu", "pmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, ("pb", "en", "vdd")),
        ("xmoff2", "pmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, ("out2", "en", "vdd")),
        ("xmst1p", "pmos", SMALL_P, ("sx", "out2", "vdd")),
        ("xmst2p", "pmos", SMALL_P, ("sy", "out2", "sx")),
        ("xmst3p", "pmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, ("sx", "sy", "vss")),
        ("xmi1p", "pmos", SMALL_P, ("db", "sy", "vdd")),
        ("xmi2p", "pmos", {"w": "2u", "l": "0.13u", "ng": 1}, ("det", "db", "vdd")),
        ("tap", "ntap", None, ("vdd",)),
    ]),
    ("n", [
        ("tap", "ntap", None, ("vdd",)),
        ("xmpb", "pmos", UNIT, ("pb", "pb", "vdd")),
        ("xmct", "pmos", UNIT, ("tc", "pb", "vdd")),
        ("xmld", "pmos", {"w": "2u", "l": "1u", "ng": 1}, ("out2", "pb", "vdd")),
        ("xmpx", "pmos", {"w": "3.2u", "l": "4u", "ng": 1}, ("rpx", "pb", "vdd")),
        ("tap", "ntap", None, ("vdd",)),
    ]),
    ("tc", [
        ("tap", "ntap", None, ("tc",)),
        ("xm9a", "pmos", PAIR, ("cd", "hold", "tc")),
        ("xm10a", "pmos", PAIR, ("co", "refn", "tc")),
        ("xm10b", "pmos", PAIR, ("co", "refn", "tc")),
        ("xm9b", "pmos", PAIR, ("cd", "hold", "tc")),
        ("tap", "ntap", None, ("tc",)),
    ]),
    ("p", [
        ("tap", "ptap", None, ("vss",)),
        ("xm11", "nmos", MIRROR, ("cd", "cd", "vss")),
        ("xm12", "nmos", MIRROR, ("co", "cd", "vss")),
        ("xm13", "nmos", MIRROR, ("out2", "co", "vss")),
        ("xmix", "nmos", {"w": "3.2u", "l": "4u", "ng": 1}, ("rnx", "vbe", "vss")),
        ("tap", "ptap", None, ("vss",)),
    ]),
    ("p", [
        ("tap", "ptap", None, ("vss",)),
        ("xmt1", "nmos", {"w": "24u", "l": "1u", "ng": 6}, ("ts1", "vbe", "vss")),
        ("xmrs", "nmos", {"w": "6u", "l": "1u", "ng": 1}, ("vsr", "vbe", "vss")),
        ("xmpbs", "nmos", UNIT, ("pb", "vbe", "vss")),
        ("xmt2", "nmos", {"w": "24u", "l": "1u", "ng": 6}, ("ts2", "vbe", "vss")),
        ("tap", "ptap", None, ("vss",)),
    ]),
    ("p", [
        ("tap", "ptap", None, ("vss",)),
        ("xmrt", "nmos", HALF_UNIT, ("hold", "vbe", "vss")),
        ("xm5", "nmos", {"w": "8u", "l": "0.5u", "ng": 2}, ("vdd", "rgn", "hold")),
        ("xm6", "nmos", {"w": "8u", "l": "0.5u", "ng": 2}, ("vdd", "rgp", "hold")),
        ("xm8", "nmos", {"w": "8u", "l": "0.5u", "ng": 2}, ("vdd", "rnx", "refn")),
        ("xm7", "nmos", {"w": "8u", "l": "0.5u", "ng": 2}, ("vdd", "rpx", "refn")),
        ("xmrr", "nmos", HALF_UNIT, ("refn", "vbe", "vss")),
        ("tap", "ptap", None, ("vss",)),
    ]),
    ("p", [
        ("xrxp", "rppd", {"w": "0.5u", "l": "14u"}, ("rpx", "vb")),
        ("xrxn", "rppd", {"w": "0.5u", "l": "14u"}, ("rnx", "vb")),
        ("xrbp", "rhigh", {"w": "0.5u", "l": "18.4u"}, ("vb", "gp")),
        ("xrbn", "rhigh", {"w": "0.5u", "l": "18.4u"}, ("vb", "gn")),
        ("xrgn", "rhigh", {"w": "0.5u", "l": "36.8u"}, ("rgn", "vb")),
        ("xrgp", "rhigh", {"w": "0.5u", "l": "36.8u"}, ("rgp", "vb")),
    ]),
    ("p", [
        ("tap", "ptap", None, ("vss",)),
        ("xmrep", "nmos", PREAMP, ("vb", "vb", "vsr")),
        ("xm1a", "nmos", PREAMP, ("an", "gp", "ts1")),
        ("xm2a", "nmos", PREAMP, ("ap", "gn", "ts1")),
        ("xm2b", "nmos", PREAMP, ("ap", "gn", "ts1")),
        ("xm1b", "nmos", PREAMP, ("an", "gp", "ts1")),
        ("xm3a", "nmos", PREAMP, ("bn", "ap", "ts2")),
        ("xm4a", "nmos", PREAMP, ("bp", "an", "ts2")),
        ("xm4b", "nmos", PREAMP, ("bp", "an", "ts2")),
        ("xm3b", "nmos", PREAMP, ("bn", "ap", "ts2")),
        ("tap", "ptap", None, ("vss",)),
    ]),
    ("p", [
        ("xrl1a", "rppd", LOAD, ("an1", "vdd")),
        ("xrl1b", "rppd", LOAD, ("an", "an1")),
        ("xrl2a", "rppd", LOAD, ("ap1", "vdd")),
        ("xrl2b", "rppd", LOAD, ("ap", "ap1")),
        ("xrl3a", "rppd", LOAD, ("bn1", "vdd")),
        ("xrl3b", "rppd", LOAD, ("bn", "bn1")),
        ("xrl4a", "rppd", LOAD, ("bp1", "vdd")),
        ("xrl4b", "rppd", LOAD, ("bp", "bp1")),
        ("xrr1", "rppd", LOAD, ("rr1", "vdd")),
        ("xrr2", "rppd", LOAD, ("rr2", "rr1")),
        ("xrr3", "rppd", LOAD, ("rr3", "rr2")),
        ("xrr4", "rppd", LOAD, ("vb", "rr3")),
    ]),
]

# MIM capacitors: name, side, top plate, bottom plate
CAPS = [
    ("xch", 18.2, "hold", "vss"),
    ("xcr", 18.2, "refn", "vss"),
    ("xccp", 5.7, "tp", "gp"),
    ("xccn", 5.7, "tn", "gn"),
    ("xcrp", 10.0, "bn", "rgn"),
    ("xcrn", 10.0, "bp", "rgp"),
]

CAPS_NETS = sorted({net for _, _, plate, bottom in CAPS for net in (plate, bottom)})

# pitches, um
GAP = 1.6
TRACK_PITCH = 0.8
TRACK = PAD
SPINE_PITCH = 1.0
TAP = 0.6


class Stub:
    def __init__(self, x, y, net, up):
        self.x, self.y, self.net, self.up = x, y, net, up


class Detector:
    def __init__(self):
        self.d = Drawing()
        self.d.index["pSD"] = self.d.layout.layer(14, 0)
        self.d.index["NWell"] = self.d.layout.layer(31, 0)
        self.d.index["TopVia1"] = self.d.layout.layer(125, 0)
        self.d.index["TopMetal1"] = self.d.layout.layer(126, 0)
        self.top = self.d.layout.create_cell("env_det")
        self.channels = []
        self.spans = {}
        self.width = 0.0

    def rect(self, name, x1, y1, x2, y2):
        self.d.rect(self.top, name, x1, y1, x2, y2)

    # devices

    def tap(self, x, y, kind):
        """A 1 um square tap under Metal1: p+ in the substrate or n+ in a well."""
        self.rect("Activ", x, y, x + 1.0, y + 1.0)
        if kind == "ptap":
            self.rect("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)
        self.rect("Metal1", x + 0.05, y + 0.05, x + 0.95, y + 0.95)
        for i in range(2):
            for j in range(2):
                self.d.square(self.top, "Cont", x + 0.32 + 0.36 * i, y + 0.32 + 0.36 * j, 0.16)
        return 1.0, [Stub(x + 0.5, y + 0.05, None, False)]

    def mos(self, x, y, kind, size, nets):
        cell, strips, fingers = self.d.device(kind, size)
        strips = sorted(set(strips))
        fingers = sorted(set(fingers))
        width = max(right for _, right, _ in strips) + 0.07
        self.d.place(self.top, cell, x, y)
        drain, gate, source = nets
        stubs = [Stub(x + (left + right) / 2, y + 0.1, source if k % 2 == 0 else drain, False)
                 for k, (left, right, _) in enumerate(strips)]

        # gate fingers joined below the active, contacted past both ends
        bar = (y - 0.55, y - 0.25)
        for left, right in fingers:
            self.rect("GatPoly", x + left, bar[1] - 0.01, x + right, y)
        self.rect("GatPoly", x - 0.6, bar[0], x + width + 0.6, bar[1])
        for cx in (x - 0.45, x + width + 0.45):
            self.d.square(self.top, "Cont", cx, (bar[0] + bar[1]) / 2, 0.16)
            self.rect("Metal1", cx - 0.1, bar[0] - 0.05, cx + 0.1, bar[1] - 0.02)
            stubs.append(Stub(cx, bar[0] - 0.05, gate, False))
        return width, stubs

    def resistor(self, x, y, kind, size, nets):
        cell = self.d.device(kind, size)[0]
        self.d.place(self.top, cell, x + 0.2, y + 0.61)
        pads = sorted(self.d.boxes(cell, "Metal1"), key=lambda box: box.bottom)
        bottom, top = pads[0], pads[-1]
        cx = x + 0.2 + (bottom.left + bottom.right) / 2
        return cell.dbbox().width(), [Stub(cx, y + 0.61 + bottom.top, nets[0], False),
                                      Stub(cx, y + 0.61 + top.bottom, nets[1], True)]

    def row(self, y, well, devices):
        """Place one row from x = 0; returns its height and stubs."""
        x, stubs, height = 0.0, [], 0.0
        for name, kind, size, nets in devices:
            if kind in ("ptap", "ntap"):
                width, found = self.tap(x, y, kind)
                found[0].net = nets[0]
                height = max(height, 1.0)
            elif kind in ("nmos", "pmos"):
                width, found = self.mos(x, y, kind, size, nets)
                height = max(height, float(size["w"].rstrip("u")) / size["ng"])
            else:
                width, found = self.resistor(x, y, kind, size, nets)
                height = max(height, float(size["l"].rstrip("u")) + 1.22)
            stubs += found
            x += width + GAP
        if well in ("n", "tc"):
            self.rect("NWell", -0.8, y - 0.9, x - GAP + 0.8, y + height + 0.6)
        self.width = max(self.width, x - GAP)
        return height, stubs

    # channels

    def channel(self, y, below, above):
        """Tracks between two rows: nets reached from below first, shared ones next, nets from above last."""
        ups = [stub.net for stub in below if stub.up]
        downs = [stub.net for stub in above if not stub.up]
        order = []
        for net in [n for n in ups if n not in downs] + [n for n in ups if n in downs] + [n for n in downs if n not in ups]:
            if net not in order:
                order.append(net)
        tracks = {net: y + 0.5 + k * TRACK_PITCH for k, net in enumerate(order)}
        stubs = [stub for stub in below if stub.up] + [stub for stub in above if not stub.up]
        self.check(stubs, tracks)
        placed = []
        for stub in stubs:
            ty = tracks[stub.net]
            self.rect("Metal1", stub.x - 0.1, min(stub.y, ty), stub.x + 0.1, max(stub.y, ty))

            # A short-channel device puts two strips of one net closer than Via1 spacing
            # allows, so the second stub lands on the first one's via through the notch fill.
            if any(net == stub.net and abs(x - stub.x) < 0.45 for net, x in placed):
                continue
            placed.append((stub.net, stub.x))
            self.d.via(self.top, stub.x, ty, 1, 2)

        # close the notch between near vias of one net
        for one in stubs:
            for two in stubs:
                if one.net == two.net and 0 < two.x - one.x < 0.6:
                    ty = tracks[one.net]
                    for metal in ("Metal1", "Metal2"):
                        self.rect(metal, one.x - PAD / 2, ty - PAD / 2, two.x + PAD / 2, ty + PAD / 2)
        reach = {}
        for stub in stubs:
            low, high = reach.get(stub.net, (stub.x, stub.x))
            reach[stub.net] = (min(low, stub.x), max(high, stub.x))
        self.channels.append((tracks, reach))
        return 1.0 + len(order) * TRACK_PITCH

    def check(self, stubs, tracks):
        for one in stubs:
            for two in stubs:
                if one is two or one.net == two.net or abs(one.x - two.x) >= 0.5:
                    continue
                a = sorted((one.y, tracks[one.net]))
                b = sorted((two.y, tracks[two.net]))
                if a[0] < b[1] + 0.3 and b[0] < a[1] + 0.3:
                    raise SystemExit(f"stubs of {one.net} and {two.net} cross at x = {one.x:.2f}")

    # spines on Metal3, over the rows near each net's terminals

    def spines(self, caps, cap_x):
        """Give every net that spans channels, is a port or meets a capacitor a vertical Metal3 spine."""
        seen, where = {}, {}
        for tracks, reach in self.channels:
            for net, y in tracks.items():
                seen.setdefault(net, []).append(y)
                where.setdefault(net, []).extend(reach[net])
        for net, (low, high) in self.cap_y.items():
            seen.setdefault(net, []).extend([low, high])
        joined = [net for net in seen if len(seen[net]) > 1 or net in PORTS or net in caps]
        placed = []
        self.spine_x = {}
        for net in sorted(joined, key=lambda net: max(seen[net]) - min(seen[net])):
            low, high = min(seen[net]), max(seen[net])
            if net in self.cap_y:
                low, high = min(low, self.cap_y[net][0]), max(high, self.cap_y[net][1])
            wanted = round(sum(where[net]) / len(where[net]), 1) if net in where else cap_x
            for step in range(400):
                x = wanted + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
                if all(abs(x - other) >= SPINE_PITCH or high + 1.0 < a or low - 1.0 > b for other, a, b in placed):
                    break
            placed.append((x, low, high))
            self.spine_x[net] = x
        for tracks, reach in self.channels:
            for net, y in tracks.items():
                low, high = reach[net]
                if net in self.spine_x:
                    x = self.spine_x[net]
                    low, high = min(low, x), max(high, x)
                    if high - low < 0.5:
                        high = low + 0.5
                    self.d.via(self.top, x, y, 2, 3)
                    self.extend(net, y)
                self.rect("Metal2", low - PAD / 2, y - TRACK / 2, high + PAD / 2, y + TRACK / 2)

    def extend(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def draw_spines(self):
        for net, x in self.spine_x.items():
            low, high = self.spans[net]
            high = max(high, low + 0.6)
            self.rect("Metal3", x - 0.15, low - PAD / 2, x + 0.15, high + PAD / 2)
            if net in PORTS:
                self.d.label(self.top, "Metal3", x, high, net)

    # capacitors, right of the rows, each near its nets' tracks and wired to their spines on Metal4

    def capacitors(self, x0):
        heights = {}
        for tracks, _ in self.channels:
            for net, y in tracks.items():
                heights.setdefault(net, []).append(y)
        wanted = []
        for name, side, plate, bottom in CAPS:
            ys = [y for net in (plate, bottom) if net != "vss" for y in heights.get(net, [])]
            wanted.append((round(sum(ys) / len(ys), 1) if ys else 0.0, name, side, plate, bottom))
        self.cap_pins, self.cap_y = [], {}
        y = -1e9
        for target, name, side, plate, bottom in sorted(wanted):
            y = max(target - side / 2, y)
            cell = self.d.device("cmim", {"w": f"{side}u", "l": f"{side}u"})[0]
            self.d.place(self.top, cell, x0, y)

            # bottom plate: a Metal5 tab on the left, down to Metal4
            ty = y + side / 2 - 1.5
            self.rect("Metal5", x0 - 2.0, ty - 0.3, x0, ty + 0.3)
            self.d.via(self.top, x0 - 1.7, ty, 4, 5)
            self.cap_pins.append((bottom, x0 - 1.7, ty))

            # top plate: a TopMetal1 tab past the bottom plate's edge to a stack clear of it
            py = y + side / 2 + 1.5
            self.rect("TopMetal1", x0 - 3.0, py - 0.9, x0 + 1.0, py + 0.9)
            stack = self.d.device("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 2,
                                                "vn_rows": 2, "vt1_columns": 1, "vt1_rows": 1})[0]
            self.d.place(self.top, stack, x0 - 2.2, py)
            self.cap_pins.append((plate, x0 - 2.2, py))
            for net, pin_y in ((bottom, ty), (plate, py)):
                low, high = self.cap_y.get(net, (pin_y, pin_y))
                self.cap_y[net] = (min(low, pin_y), max(high, pin_y))
            y += side + 3.0

    def wires(self):
        for net, x, y in self.cap_pins:
            sx = self.spine_x[net]
            self.rect("Metal4", min(sx, x) - 0.2, y - 0.2, max(sx, x) + 0.2, y + 0.2)
            self.d.via(self.top, sx, y, 3, 4)
            self.extend(net, y)


def main():
    # Rows are drawn once into a scratch layout to learn their heights and the nets each channel needs.
    scratch = Detector()
    shapes = [scratch.row(0.0, well, devices) for well, devices in ROWS]
    det = Detector()
    y, below = 0.0, []
    for (well, devices), (height, stubs) in zip(ROWS, shapes):
        nets = {stub.net for stub in below if stub.up} | {stub.net for stub in stubs if not stub.up}
        row_y = y + 1.0 + len(nets) * TRACK_PITCH + 0.9
        _, placed = det.row(row_y, well, devices)
        det.channel(y, below, placed)
        below = placed
        y = row_y + height + 0.6
    det.channel(y, below, [])
    y += 1.0 + len({stub.net for stub in below if stub.up}) * TRACK_PITCH

    det.capacitors(det.width + 5.0)
    det.spines(CAPS_NETS, det.width + 3.0)
    det.wires()
    det.draw_spines()
    write(det.d.layout, det.top, OUTPUT)


if __name__ == "__main__":
    main()
