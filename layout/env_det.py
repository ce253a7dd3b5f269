"""lna915 envelope detector: preamp, rectifier with its replica, comparator and enable logic, from the SG13G2 PCells."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import PAD, Drawing, check_vss, current_table, write  # noqa: E402

OUTPUT = "build/layout/env_det.gds"
PORTS = ["tp", "tn", "en", "det", "vbn", "vdd", "vss"]

# device sizes
PAIR = {"w": "8u", "l": "1u", "ng": 2}
UNIT = {"w": "4u", "l": "1u", "ng": 1}
MIRROR = {"w": "4u", "l": "2u", "ng": 1}
SMALL_N = {"w": "0.5u", "l": "0.13u", "ng": 1}
SMALL_P = {"w": "1u", "l": "0.13u", "ng": 1}
FOLLOWER = {"w": "8u", "l": "1u", "ng": 2}
LOAD = {"w": "1u", "l": "7u"}
STRING = {"w": "1u", "l": "9.65u"}
HALF = {"w": "16u", "l": "0.13u", "ng": 2}
TAIL = {"w": "48u", "l": "1u", "ng": 12}
SWITCH = {"w": "8u", "l": "0.13u", "ng": 4}

# Rows from the bottom, each a well ("p", "n" or "tc" for the comparator pair's own n-well) and its
# devices: name, PCell, size, nets. A MOS has (drain, gate, source) and a resistor (bottom, top).
# A MOS reaches the channel below its row; a resistor reaches both channels. Pairs split into
# halves (a, b) are placed ABBA, and the schematic's device is their sum.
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
        ("xmpx", "pmos", {"w": "3.35u", "l": "4u", "ng": 1}, ("rpx", "pb", "vdd")),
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
        ("xmrs", "nmos", {"w": "6u", "l": "1u", "ng": 1}, ("vsr", "vbe", "vss")),
        ("xmpbs", "nmos", UNIT, ("pb", "vbe", "vss")),
        ("tap", "ptap", None, ("vss",)),
    ]),
    ("p", [
        ("tap", "ptap", None, ("vss",)),
        ("xmrep", "nmos", {"w": "8u", "l": "0.13u", "ng": 1}, ("vb", "vb", "vsr")),
        ("xmrt", "nmos", MIRROR, ("hold", "vbe", "vss")),
        ("xm5", "nmos", FOLLOWER, ("vdd", "rgn", "hold")),
        ("xm6", "nmos", FOLLOWER, ("vdd", "rgp", "hold")),
        ("xm8", "nmos", FOLLOWER, ("vdd", "rnx", "refn")),
        ("xm7", "nmos", FOLLOWER, ("vdd", "rpx", "refn")),
        ("xmrr", "nmos", MIRROR, ("refn", "vbe", "vss")),
        ("tap", "ptap", None, ("vss",)),
    ]),
    ("p", [
        ("xrxp1", "rppd", LOAD, ("rpx", "rx1")),
        ("xrxp2", "rppd", LOAD, ("rx2", "rx1")),
        ("xrxp3", "rppd", LOAD, ("rx2", "rx3")),
        ("xrxp4", "rppd", LOAD, ("vb", "rx3")),
        ("xrxn1", "rppd", LOAD, ("vb", "rx4")),
        ("xrxn2", "rppd", LOAD, ("rx5", "rx4")),
        ("xrxn3", "rppd", LOAD, ("rx5", "rx6")),
        ("xrxn4", "rppd", LOAD, ("rnx", "rx6")),
        ("xrgn", "rhigh", {"w": "0.5u", "l": "36.8u"}, ("rgn", "vb")),
        ("xrgp", "rhigh", {"w": "0.5u", "l": "36.8u"}, ("rgp", "vb")),
    ]),
    ("p", [
        ("xrr1", "rppd", STRING, ("vdd", "rr1")),
        ("xrr2", "rppd", STRING, ("rr2", "rr1")),
        ("xrr3", "rppd", STRING, ("rr2", "rr3")),
        ("xrr4", "rppd", STRING, ("vb", "rr3")),
        ("xrl1a", "rppd", LOAD, ("vdd", "an")),
        ("xrl2a", "rppd", LOAD, ("vdd", "ap")),
        ("xrl2b", "rppd", LOAD, ("vdd", "ap")),
        ("xrl1b", "rppd", LOAD, ("vdd", "an")),
    ]),
    ("p", [
        ("tap", "ptap", None, ("vss",)),
        ("xmta", "nmos", TAIL, ("tt", "vbe", "vss")),
        ("xmtsa", "nmos", SWITCH, ("ts", "en", "tt")),
        ("tap", "ptap", None, ("vss",)),
        ("xm1a", "nmos", HALF, ("an", "tp", "ts")),
        ("xm2a", "nmos", HALF, ("ap", "tn", "ts")),
        ("xm2b", "nmos", HALF, ("ap", "tn", "ts")),
        ("xm1b", "nmos", HALF, ("an", "tp", "ts")),
        ("tap", "ptap", None, ("vss",)),
        ("xmtsb", "nmos", SWITCH, ("ts", "en", "tt")),
        ("xmtb", "nmos", TAIL, ("tt", "vbe", "vss")),
        ("tap", "ptap", None, ("vss",)),
    ]),
]

# MIM capacitors: name, side, top plate, bottom plate, and the y of the lower edge. They stand
# right of the rows, each beside its nets' tracks; the coupling pair sits just under the preamp's
# channel to keep an and ap short, with their wires clear of the tp and tn tracks.
CAPS = [
    ("xch", 18.2, "hold", "vss", 42.2),
    ("xcr", 18.2, "refn", "vss", 63.4),
    ("xcrp", 11.4, "rgn", "an", 121.4),
    ("xcrn", 11.4, "rgp", "ap", 135.8),
]

# Metal2 tracks of each channel, from the bottom; channel k lies under row k. Nets that a resistor
# reaches from below come first, so that no Metal1 stub crosses another net's. A quiet track lies
# between an and ap, whose coupling would count twice in the preamp's load.
CHANNELS = [
    ["vss", "vbn", "vbe", "en", "enb", "co", "sz", "out2", "sy", "vdd", "db", "det"],
    ["vdd", "enb", "en", "pb", "out2", "sx", "sy", "vss", "db", "det"],
    ["vdd", "pb", "tc", "out2", "rpx"],
    ["tc", "cd", "hold", "co", "refn"],
    ["vss", "cd", "co", "out2", "rnx", "vbe", "vsr", "pb"],
    ["vss", "vsr", "vb", "hold", "vbe", "vdd", "rgn", "rgp", "refn", "rnx", "rpx"],
    ["rpx", "rx2", "vb", "rx5", "rnx", "rgn", "rgp"],
    ["rx1", "rx3", "rx4", "rx6", "vb", "vdd", "rr2"],
    ["rr1", "an", "rr3", "ap", "tt", "ts", "vbe", "tp", "vss", "tn", "en"],
    [],
]

# Metal3 spines, x in um, for nets that span channels, meet a capacitor or are ports. tp and tn
# stand mirrored about the pair's centre line (32.64 um), and their tracks lie between quiet nets.
SPINES = {
    "vbn": 2.8, "en": 3.6, "enb": 5.5, "vdd": 6.5, "cd": 7.6, "tc": 9.3, "vb": 9.8, "out2": 10.3,
    "hold": 11.7, "vsr": 13.0, "pb": 14.0, "co": 15.2, "rgn": 16.6, "sy": 16.8, "refn": 17.9,
    "rpx": 19.2, "db": 20.4, "rnx": 20.6, "rgp": 22.2, "det": 22.3, "ap": 23.6, "an": 24.6,
    "vss": 25.7, "vbe": 27.3, "tp": 32.14, "tn": 33.14,
}

# Nets of the preamp's supply and tail. Their tracks are 0.55 um wide and their spines 0.8 um, with
# two vias at each joint, for up to 0.8 mA in TEST.
POWER = {"vdd", "vss", "ts", "tt"}
POWER_TRACK = 0.55
POWER_SPINE = 0.8

# tp and tn tracks, and an and ap, span the same length so that both sides carry equal wiring
SAME_SPAN = [("tp", "tn"), ("an", "ap")]

CAP_X = 70.3

# Largest DC currents in TEST, mA: the operating point of every block at ff_cold and Q code 31
# with en high, 0.78 mA from vdd, of which the tail's 0.64 mA runs on one track and through one joint.
SUPPLY_CURRENT = 0.78
TAIL_CURRENT = 0.66
BRANCH_CURRENT = 0.17

# pitches, um
GAP = 1.6
TRACK_PITCH = 0.8
TRACK = PAD
SPINE = 0.3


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

    def channel(self, y, order, below, above):
        """The written-out tracks between two rows, with every stub dropped onto its net's track."""
        tracks = {net: y + 0.5 + k * TRACK_PITCH for k, net in enumerate(order)}
        stubs = [stub for stub in below if stub.up] + [stub for stub in above if not stub.up]
        missing = {stub.net for stub in stubs} - set(tracks)
        if missing:
            raise SystemExit(f"channel at y = {y:.2f} has no track for {sorted(missing)}")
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
        for pair in SAME_SPAN:
            if all(net in reach for net in pair):
                span = (min(reach[net][0] for net in pair), max(reach[net][1] for net in pair))
                for net in pair:
                    reach[net] = span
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

    # tracks and spines

    def joint(self, net, x, y, lower, upper):
        """A via stack, doubled side by side on the power nets."""
        if net in POWER:
            for dx in (-0.22, 0.22):
                self.d.via(self.top, x + dx, y, lower, upper)
        else:
            self.d.via(self.top, x, y, lower, upper)

    def tracks(self):
        for tracks, reach in self.channels:
            for net, y in tracks.items():
                low, high = reach[net]
                if net in SPINES:
                    x = SPINES[net]
                    low, high = min(low, x - 0.22), max(high, x + 0.22)
                    self.joint(net, x, y, 2, 3)
                    self.extend(net, y)
                width = POWER_TRACK if net in POWER else TRACK
                self.rect("Metal2", low - PAD / 2, y - width / 2, high + PAD / 2, y + width / 2)

    def extend(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def current_paths(self):
        """Supply and tail paths: a spine, its longest track and a doubled joint between them."""
        longest = {}
        for tracks, reach in self.channels:
            for net in tracks:
                low, high = reach[net]
                longest[net] = max(longest.get(net, 0.0), high - low)
        paths = []
        for net in sorted(POWER):
            current = SUPPLY_CURRENT if net in ("vdd", "vss") else TAIL_CURRENT
            segments = [("Metal2", POWER_TRACK, longest.get(net, 0.0))]
            if net in SPINES:
                low, high = self.spans[net]
                segments += [("Via2", 2), ("Metal3", POWER_SPINE, high - low)]
            paths.append((net, "supply", current, segments))
        paths.append(("preamp drain strip", "supply", BRANCH_CURRENT, [("Metal1", 0.2, 2.0), ("Via1", 1)]))
        return paths

    def draw_spines(self):
        for net, x in SPINES.items():
            low, high = self.spans[net]
            high = max(high, low + 0.6)
            half = (POWER_SPINE if net in POWER else SPINE) / 2
            self.rect("Metal3", x - half, low - PAD / 2, x + half, high + PAD / 2)
            if net in PORTS:
                self.d.label(self.top, "Metal3", x, high, net)

    # capacitors, right of the rows, wired to their spines on Metal4

    def capacitors(self):
        x0 = CAP_X
        self.cap_pins = []
        for name, side, plate, bottom, y in CAPS:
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

    def wires(self):
        for net, x, y in self.cap_pins:
            sx = SPINES[net]
            self.rect("Metal4", min(sx, x) - 0.2, y - 0.2, max(sx, x) + 0.2, y + 0.2)
            self.joint(net, sx, y, 3, 4)
            self.extend(net, y)


def main():
    # Rows are drawn once into a scratch layout to learn their heights.
    if len(CHANNELS) != len(ROWS) + 1:
        raise SystemExit("one channel under each row and one above the last")
    scratch = Detector()
    heights = [scratch.row(0.0, well, devices)[0] for well, devices in ROWS]
    det = Detector()
    y, below = 0.0, []
    for (well, devices), height, order in zip(ROWS, heights, CHANNELS):
        row_y = y + 1.0 + len(order) * TRACK_PITCH + 0.9
        _, placed = det.row(row_y, well, devices)
        det.channel(y, order, below, placed)
        below = placed
        y = row_y + height + 0.6
    det.channel(y, CHANNELS[-1], below, [])

    det.capacitors()
    det.tracks()
    det.wires()
    det.draw_spines()
    current_table("env_det", det.current_paths())
    check_vss(det.d.layout, det.top)
    write(det.d.layout, det.top, OUTPUT)


if __name__ == "__main__":
    main()
