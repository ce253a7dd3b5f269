"""lna915 macro: the drawn blocks and the routed test logic, wired on written-out tracks."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from drawing import current_table, lef_resistances  # noqa: E402

OUTPUT = "build/layout/lna915_macro.gds"
LEF = "build/layout/lna915_macro.lef"
LOGIC = "build/flow/results/ihp-sg13g2/test_ctrl/base/6_final.gds"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
ENABLE_CELL = "sg13g2_nor2b_1"

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size, cut space, enclosure below and above, um (SG13G2 layout rules)
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05), "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05), "TopVia1": (0.42, 0.42, 0.1, 0.42), "TopVia2": (0.9, 1.06, 0.5, 0.5),
}
SINGLE_SPACE = {"Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
             "TopMetal1": 1.64, "TopMetal2": 2.0}

# largest DC currents, mA: tt figures of the netlists with 30% for corner and code spread
SPREAD = 1.3
UNIT_TAIL = 0.084
TAIL_UNITS = {"tab": 4, "ta0": 1, "ta1": 2, "ta2": 4, "ta3": 8, "ta4": 16}
INPUT_DEVICE = 1.07
TANK_SIDE = SPREAD * (INPUT_DEVICE + UNIT_TAIL * sum(TAIL_UNITS.values()))
SOURCE_SIDE = SPREAD * INPUT_DEVICE
DAC_RETURN = SPREAD * 2 * UNIT_TAIL * sum(TAIL_UNITS.values())

# floorplan, um
# The two supply rings are TopMetal2 lines wider than 5 um side by side all round, so they keep 5 um
# apart (TM2.bR). EDGE is the band they take with room inside them: every block keeps at least 18 um
# from the inner ring.
RING_WIDTH = 6.0
RING_GAP = 5.0
VDD_INSET = 1.0
VSS_INSET = VDD_INSET + RING_WIDTH + RING_GAP
EDGE = 2 * RING_WIDTH + 2 * RING_GAP + 2.0
# q_dac's bottom above the digital edge: the rings, then room for the routes to the south pins
AXIS_BOTTOM = 60.0
CHANNEL = 14.0
TANK_TRACK = (8.86, 30.0)
PIN_DEPTH = 2.0
GRID = 0.005
WEST = -130.0
LOGIC_EAST = -145.0
BIAS_BOTTOM = 230.0
ENABLE_X = -170.0
ENABLE_Y = 203.5
# west channel: Metal3 columns between the left-hand blocks and the axis, x
COLUMNS = {
    "fcode3": -129.6, "fcode2": -129.0, "fcode1": -128.4, "fcode0": -127.8, "outp": -90.0,
    "vbin": -125.4, "vbn": -124.8, "det": -124.2, "ten": -123.6, "kick": -123.0, "pdb": -122.4,
    "s0": -121.2, "s1": -120.6, "s2": -120.0, "s3": -119.4, "s4": -118.8,
    "pd": -117.6, "test": -117.0, "iref": -116.4,
    "qcode0": -115.8, "qcode1": -115.2, "qcode3": -114.6, "done": -114.0,
}
WIRE = 0.3
# input nets from the core to the pad: Via2 span on the core's line (core-local x), the band of
# its stack and TopMetal1 run (core-local y), and the pad's entry (pad-local x span). The bands
# sit above the core's tank rows at local y 140.
INPUTS = {
    "sp": ((-11.6, -8.0), (141.65, 146.15), (-45.0, -34.0), "Metal5"),
    "gp": ((-5.0, -2.0), (148.45, 152.45), (-18.0, -12.0), "TopMetal1"),
    "gn": ((2.0, 5.0), (154.75, 158.75), (12.0, 18.0), "TopMetal1"),
    "sn": ((8.0, 11.6), (161.05, 165.55), (34.0, 45.0), "Metal5"),
}


# half width of the core's tank rail, and the TopVia2 landing at each end of a hop over it
RAIL_HALF = 1.5
BRIDGE_LANDING = 4.0


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Macro:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lna915_macro")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.blocks = {}
        self.paths = []
        self.pins = []
        self.lengths = {}

    # drawing

    def rect(self, layer, x1, y1, x2, y2):
        # every edge on the kit's 5 nm drawing grid
        x1, y1, x2, y2 = (round(value / GRID) * GRID for value in (x1, y1, x2, y2))
        self.top.shapes(self.index[layer]).insert(box(x1, y1, x2, y2))

    def wire(self, layer, points, width, net=None):
        """Orthogonal wire through points on one layer, its length added to net."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if abs(x1 - x2) > 1e-6 and abs(y1 - y2) > 1e-6:
                raise ValueError(f"wire {net} is not orthogonal at {x1, y1} {x2, y2}")
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
            if net:
                self.lengths.setdefault(net, []).append((layer, width, abs(x1 - x2) + abs(y1 - y2)))

    def cuts(self, cut, area):
        """Fill area with the largest array of cuts; returns the count."""
        size, space, _, _ = CUT_RULES[cut]
        pitch = size + space
        nx = max(int((area.width() - size) / pitch + 1e-6) + 1, 0)
        ny = max(int((area.height() - size) / pitch + 1e-6) + 1, 0)
        # a single row or column may keep the plain space (Vn.b) instead of the array's (Vn.b1)
        if cut in SINGLE_SPACE and min(nx, ny) == 1:
            pitch = size + SINGLE_SPACE[cut]
            nx = max(int((area.width() - size) / pitch + 1e-6) + 1, 0)
            ny = max(int((area.height() - size) / pitch + 1e-6) + 1, 0)
            if min(nx, ny) != 1:
                nx, ny = (nx, 1) if area.width() > area.height() else (1, ny)
        if area.width() < size - 1e-6 or area.height() < size - 1e-6:
            return 0
        x0 = round((area.center().x - (nx - 1) * pitch / 2) / GRID) * GRID
        y0 = round((area.center().y - (ny - 1) * pitch / 2) / GRID) * GRID
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return nx * ny

    def stack(self, area, lower, upper):
        """Via arrays over area from metal lower to metal upper, plates on every metal between.

        The cuts keep the lower enclosure inside area, and each upper plate grows by what its
        own enclosure needs beyond that. Returns (cut, count) segments for the current table.
        """
        low, high = METALS.index(lower), METALS.index(upper)
        segments = []
        grow = {level: 0.0 for level in range(low, high + 1)}
        for level in range(low, high):
            cut = CUTS[level]
            _, _, below, above = CUT_RULES[cut]
            inner = box(area.left + below, area.bottom + below, area.right - below, area.top - below)
            count = self.cuts(cut, inner)
            if count == 0:
                raise ValueError(f"no {cut} fits in {area}")
            segments.append((cut, count))
            grow[level + 1] = max(grow[level + 1], above - below)
        for level in range(low, high + 1):
            width = MIN_WIDTH[METALS[level]]
            plate = area.enlarged(grow[level], grow[level])
            grow_x = max(0.0, (width - plate.width()) / 2)
            grow_y = max(0.0, (width - plate.height()) / 2)
            plate = plate.enlarged(grow_x, grow_y)
            self.rect(METALS[level], plate.left, plate.bottom, plate.right, plate.top)
        return segments

    def via_at(self, x, y, lower, upper, nx=1, ny=1):
        """A stack of nx by ny cuts at every level, centred on x, y."""
        low, high = METALS.index(lower), METALS.index(upper)
        width = height = 0.0
        for level in range(low, high):
            size, space, below, _ = CUT_RULES[CUTS[level]]
            width = max(width, nx * size + (nx - 1) * space + 2 * below)
            height = max(height, ny * size + (ny - 1) * space + 2 * below)
        return self.stack(box(x - width / 2, y - height / 2, x + width / 2, y + height / 2), lower, upper)

    def pin(self, layer, area, net):
        """A macro pin: its shape on the pin purpose and its label, on metal at the edge."""
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(area)
        centre = area.center()
        for datatype in (2, 25):
            self.top.shapes(self.layout.layer(number, datatype)).insert(db.DText(net, db.DTrans(centre.x, centre.y)))
        self.pins.append((net, layer, area))

    # blocks

    def place_again(self, block, y_top):
        """The block as placed; its outline's top must meet y_top."""
        if abs(block.outline.top - y_top) > 0.5:
            raise SystemExit(f"{block.name}: top at {block.outline.top:.2f}, not {y_top:.2f}")
        return block

    def place_cell(self, name, path, x, y):
        """One kit cell, its origin at x, y."""
        source = db.Layout()
        source.read(path)
        found = source.cell(name)
        if found is None:
            raise SystemExit(f"{path} has no {name}")
        cell = self.layout.cell(name) or self.layout.create_cell(name)
        if cell.is_empty():
            cell.copy_tree(found)
        trans = db.DTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def signal(self, net, points, width=WIRE):
        """A signal track: horizontal runs on Metal4, vertical on Metal3, Via3 at each turn."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            layer = "Metal4" if abs(y1 - y2) < 1e-6 else "Metal3"
            self.wire(layer, [(x1, y1), (x2, y2)], width, net)
        for before, (x, y), after in zip(points, points[1:], points[2:]):
            turn = (abs(before[1] - y) < 1e-6) != (abs(after[1] - y) < 1e-6)
            if turn:
                self.via_at(x, y, "Metal3", "Metal4")

    def south_pin(self, net, x, y):
        """A Metal3 track from x, y straight down to a pin at the digital edge."""
        self.wire("Metal3", [(x, y), (x, self.south + WIRE / 2)], WIRE, net)
        self.pin("Metal3", box(x - WIRE / 2, self.south, x + WIRE / 2, self.south + PIN_DEPTH), net)

    def place(self, name, path, y_bottom, rotation=db.DTrans.R0, centre=None, x=0.0, top=None):
        """Place a block's top cell with its outline's bottom at y_bottom.

        Its local x = 0 goes to x, or the midpoint of the two ports named in centre goes to
        x = 0, so that a block's tp and tn land mirrored about the tank's axis.
        """
        source = db.Layout()
        source.read(path)
        tops = [cell for cell in source.top_cells() if cell.name == (top or name)]
        if len(tops) != 1:
            raise SystemExit(f"{path}: no top cell {top or name}")
        trial = Block(name, source, tops[0], db.DTrans(rotation, db.DVector(0, 0)))
        if centre:
            one, two = (trial.port(net)[2] for net in centre)
            x = -(min(one.left, two.left) + max(one.right, two.right)) / 2
        trans = db.DTrans(rotation, db.DVector(x, y_bottom - trial.outline.bottom))
        cell = self.layout.create_cell(name)
        cell.copy_tree(tops[0])
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        block = Block(name, source, tops[0], trans)
        self.blocks[name] = block
        return block


def _itrans(trans):
    """A placement in um as a transformation in database units of 1 nm."""
    return db.DCplxTrans(trans).to_itrans(0.001)


class Block:
    """A placed block: its outline and its labelled ports, in macro coordinates."""

    def __init__(self, name, layout, cell, trans):
        self.name = name
        self.trans = trans
        self.layout = layout
        self.cell = cell
        self.outline = cell.dbbox().transformed(trans)
        self.ports = {}
        numbers = {spec[0]: layer for layer, spec in LAYERS.items() if layer in METALS}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != 25 or info.layer not in numbers:
                continue
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                point = db.DPoint(shape.dtext.x, shape.dtext.y)
                metal = numbers[info.layer]
                drawn = layout.find_layer(*LAYERS[metal])
                region = db.Region(cell.begin_shapes_rec(drawn))
                region.merge()
                probe = db.Box(db.Point(round(point.x * 1000), round(point.y * 1000)),
                               db.Point(round(point.x * 1000), round(point.y * 1000))).enlarged(1, 1)
                shapes = [polygon for polygon in region.interacting(db.Region(probe)).each()]
                if not shapes:
                    raise SystemExit(f"{name}: port {shape.text.string} has no {metal} under its label")
                area = shapes[0].bbox().to_dtype(layout.dbu).transformed(trans)
                self.ports.setdefault(shape.text.string, []).append((metal, trans * point, area))

    def region(self, layer):
        """The block's merged shapes on one layer, in macro coordinates (database units)."""
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region.transformed(_itrans(self.trans))

    def port(self, name, layer=None):
        found = [entry for entry in self.ports.get(name, []) if layer in (None, entry[0])]
        if not found:
            raise SystemExit(f"{self.name} has no port {name}" + (f" on {layer}" if layer else ""))
        return found[0]


# tail bands on the core's spines, core-local y: (first, last) of the Via3 span, and for the
# two short stubs the inner Metal3 plate that reaches them (x from the spine inward, y span).
# The spans keep 0.6 um (M4.f) from the core's own Metal4 rows, which are its tank rows and the
# tails' straps into the pairs (left 24.05 to 28.35, 31.05, 46.2 to 51.8, 68.9 to 75.25, 93.1 to 98.7,
# 115.8 and up; right 26.55 to 34.35, 45.5, 50.0 to 54.3, 69.6 to 77.75, 92.4 to 101.2, 116.5 and up).
# Each pair's bands have one height, so that ta and tb carry the same strip.
TAIL_BANDS = {
    "ta4": ((33.0, 39.0), None), "tab": ((61.0, 66.9), (-36.2, 61.0, 72.75)),
    "ta1": ((55.0, 60.0), None), "ta0": ((76.0, 81.0), (-36.2, 76.0, 81.0)),
    "ta3": ((39.6, 45.0), None), "ta2": ((82.0, 89.0), None),
    "tb4": ((35.5, 41.5), None), "tbb": ((63.1, 69.0), (36.2, 63.1, 74.25)),
    "tb1": ((57.5, 62.5), None), "tb0": ((79.0, 84.0), (36.2, 79.0, 84.0)),
    "tb3": ((102.8, 108.2), None), "tb2": ((108.8, 115.8), None),
}
# columns outside the core, from the core's edge outward, and their order in the channel
TAIL_ORDER = ["0", "1", "b", "2", "3"]
TAIL_WIDTH = {"4": 16.0, "3": 4.0, "2": 2.0, "b": 2.0, "1": 1.64, "0": 1.64}
TOP_SPACE = 2.4


def tail_current(net):
    key = "tab" if net in ("tab", "tbb") else "ta" + net[-1]
    return SPREAD * UNIT_TAIL * TAIL_UNITS[key]


def build():
    m = Macro()

    # the tank's axis, from the digital edge up to the RF edge
    q_dac = m.place("q_dac", "build/layout/q_dac.gds", AXIS_BOTTOM)
    core = m.place("lna_core", "build/layout/lna_core.gds", q_dac.outline.top + 34.0)
    buffer = m.place("out_buffer", "build/layout/out_buffer.gds", core.outline.top + CHANNEL)
    kick = m.place("kick", "build/layout/kick.gds", buffer.outline.top + CHANNEL, db.DTrans.M90, ("tp", "tn"))
    detector = m.place("env_det", "build/layout/env_det.gds", kick.outline.top + CHANNEL, centre=("tp", "tn"))
    bank = m.place("cap_bank", "build/layout/cap_bank.gds", detector.outline.top + CHANNEL, db.DTrans.M0)

    pad = m.place("input_pad", "build/layout/input_pad.gds", bank.outline.top - 149.0, x=WEST - 62.29)
    pad = m.place_again(pad, bank.outline.top)
    logic = m.place("test_ctrl", LOGIC, q_dac.outline.bottom, db.DTrans.M90, x=LOGIC_EAST)
    bias = m.place("bias", "build/layout/bias.gds", BIAS_BOTTOM, db.DTrans.M90, x=LOGIC_EAST - 2.81)
    enable = m.place_cell(ENABLE_CELL, os.path.join(os.environ["PDK_ROOT"], STDCELLS), ENABLE_X, ENABLE_Y)
    m.north = bank.outline.top + 12.0 + EDGE
    m.south = 0.0
    m.west = min(logic.outline.left, pad.outline.left) - 12.0 - EDGE
    m.east = max(q_dac.outline.right, bank.outline.right) + 48.0 + EDGE
    _, _, plate = q_dac.port("vdd")
    STRAPS["vdd"][1] = (plate.bottom + 1.2, plate.top - 0.6)
    STRAPS["vdd"][2] = (core.outline.top + 1.0, core.outline.top + 5.0)
    STRAPS["vss"][1] = (core.outline.top + 7.5, core.outline.top + 12.5)
    tails(m, q_dac, core)
    tank(m, core, buffer, kick, detector, bank)
    tank_pins(m, bank)
    inputs(m, core, pad)
    signals(m, q_dac, core, buffer, kick, detector, bank, pad, logic, bias, enable)
    supplies(m, q_dac, core, buffer, kick, detector, bank, pad, logic, bias, enable)
    rings(m)
    return m


def dac_straps(q_dac, y):
    """x spans of the DAC's VSS straps on TopMetal1 (Metal5 below them) where they cross y."""
    cut = db.Region(box(q_dac.outline.left, y - 0.05, q_dac.outline.right, y + 0.05).to_itype(0.001))
    spans = [polygon.bbox().to_dtype(0.001) for polygon in (q_dac.region("TopMetal1") & cut).each()]
    return sorted((shape.left, shape.right) for shape in spans)


def clear_span(straps, low, high, space=1.0):
    """The widest part of low..high that keeps space from every strap."""
    pieces = [(low, high)]
    for left, right in straps:
        cut = []
        for a, b in pieces:
            if b <= left - space or a >= right + space:
                cut.append((a, b))
                continue
            if a < left - space:
                cut.append((a, left - space))
            if b > right + space:
                cut.append((right + space, b))
        pieces = cut
    if not pieces:
        raise SystemExit(f"no gap between the DAC's straps over {low:.2f}..{high:.2f}")
    return max(pieces, key=lambda piece: piece[1] - piece[0])


def tails(m, q_dac, core):
    """The twelve tail lines, q_dac to the core, ta mirrored to tb about the axis."""
    low = q_dac.outline.top
    heights = {}
    level = low + 3.0
    for key in ["3", "2", "b", "1", "0"]:
        heights[key] = level + TAIL_WIDTH[key] / 2
        level += TAIL_WIDTH[key] + TOP_SPACE
    if level > core.outline.bottom - 1.0:
        raise SystemExit("the tail channel is too low for its tracks")

    straps = dac_straps(q_dac, q_dac.port("ta0")[2].top + 1.8)
    for side, prefix in ((-1, "ta"), (1, "tb")):
        x = abs(core.outline.left if side < 0 else core.outline.right) + 2.0
        columns = {}
        for key in TAIL_ORDER + ["4"]:
            columns[key] = side * (x + TAIL_WIDTH[key] / 2)
            x += TAIL_WIDTH[key] + TOP_SPACE
        for key in TAIL_ORDER + ["4"]:
            net = prefix + key if key != "b" else ("tab" if side < 0 else "tbb")
            width = TAIL_WIDTH[key]
            current = tail_current(net)
            segments = []

            # core end: Via3 along the spine over the band, Metal4 out to the column
            (first, last), plate = TAIL_BANDS[net]
            _, _, strand = core.port(net)
            y1 = (core.trans * db.DPoint(0, first)).y
            y2 = (core.trans * db.DPoint(0, last)).y
            if plate:
                inner, plate_low, plate_high = plate
                inner = (core.trans * db.DPoint(inner, 0)).x
                # from the spine's middle, since the spine is narrower than its via pads
                far = strand.center().x
                m.rect("Metal3", far, (core.trans * db.DPoint(0, plate_low)).y, inner,
                       (core.trans * db.DPoint(0, plate_high)).y)
                landing = box(far, y1, inner, y2)
            else:
                # the spine is filled out to its via pads' width from its end, so that no notch is left
                m.rect("Metal3", strand.left, strand.bottom, strand.right, y2)
                landing = box(strand.left, y1, strand.right, y2)
            segments += m.stack(landing, "Metal3", "Metal4")
            column = columns[key]
            edge = column + side * width / 2
            reach = landing.right if side < 0 else landing.left
            m.rect("Metal4", edge, y1, reach, y2)
            m.lengths.setdefault(net, []).append(("Metal4", y2 - y1, abs(reach - edge)))
            segments.append(("Metal4", y2 - y1, abs(reach - column)))
            segments += m.stack(box(column - width / 2, y1, column + width / 2, y2), "Metal4", "TopMetal1")

            # q_dac end: Via2 and Via3 along the line, a Metal4 plate above it
            # The DAC's VSS straps come down to Metal4 over the lines, so the cuts keep clear of them.
            _, _, full = q_dac.port(net)
            left, right = clear_span(straps, full.left, full.right)
            line = box(left, full.bottom, right, full.top)
            # the line is already a Metal2 and Metal4 track joined by the DAC's own cuts

            if key == "4":
                # The widest tail comes down its column beside the DAC's array and joins the line's
                # end on Metal4, since the DAC's VSS straps cover the line on Metal5 and TopMetal1.
                points = [(column, y1 + (y2 - y1) / 2), (column, line.center().y)]
                m.wire("TopMetal1", points, width, net)
                foot = box(column - width / 2, line.bottom - 1.0, column + width / 2, line.top + 1.0)
                segments.append(("TopMetal1", width, abs(points[0][1] - points[1][1])))
                segments += m.stack(foot, "Metal4", "TopMetal1")
                reach = line.left if side < 0 else line.right
                m.rect("Metal4", foot.right if side < 0 else reach, line.bottom, reach if side < 0 else foot.left,
                       line.top)
                segments.append(("Metal4", line.height(), abs(reach - column) - width / 2))
                m.paths.append((net, "tail", current, segments))
                continue

            # the rest rise on Metal5 through the gaps between the DAC's VSS straps
            plate_box = box(line.left, line.bottom, line.right, line.top + 3.0)
            m.rect("Metal4", plate_box.left, plate_box.bottom, plate_box.right, plate_box.top)
            segments += m.stack(box(left, line.top + 0.6, right, line.top + 3.0), "Metal4", "Metal5")
            # each drop keeps to the outer end of its gap, so that the ta0 and tb0 stacks stay 1.64 um apart
            drop_width = min(width, right - left)
            drop_x = left + drop_width / 2 if side < 0 else right - drop_width / 2
            level = heights[key]
            m.wire("Metal5", [(drop_x, line.top + 1.8), (drop_x, level)], drop_width, net)
            segments += m.stack(box(drop_x - drop_width / 2, level - width / 2, drop_x + drop_width / 2,
                                    level + width / 2), "Metal5", "TopMetal1")
            segments.append(("Metal5", drop_width, level - line.top - 1.8))

            # TopMetal1 from the column down the channel to the drop
            points = [(column, y1 + (y2 - y1) / 2), (column, level)]
            m.wire("TopMetal1", points, width, net)
            m.wire("TopMetal1", [(column, level), (drop_x, level)], width, net)
            segments.append(("TopMetal1", width, abs(points[0][1] - level) + abs(column - drop_x)))
            m.paths.append((net, "tail", current, segments))



def tank(m, core, buffer, kick, detector, bank):
    """tp and tn from the core's rails up the axis to the bank, every tank block tapped on the way."""
    inner, outer = TANK_TRACK
    middle = (inner + outer) / 2
    for side, net in ((-1, "tp"), (1, "tn")):
        segments = []

        # core rail up to TopMetal1 and across to the axis track
        _, _, rail = core.port(net)
        # the core's rail carries its own TopMetal1 and TopVia1 along its length
        low = rail.top - 12.0
        m.rect("TopMetal1", rail.left - 0.42 if side < 0 else rail.right + 0.42, low, side * inner, rail.top + 0.42)
        m.lengths.setdefault(net, []).append(("TopMetal1", 12.0, abs(rail.center().x) - inner))
        segments.append(("TopMetal1", 12.0, abs(rail.center().x) - middle))

        # axis track to the bank, and a tab onto the bank's spine
        _, _, spine = bank.port(net)
        top = bank.outline.bottom
        m.rect("TopMetal1", side * inner, low, side * outer, top)
        m.lengths.setdefault(net, []).append(("TopMetal1", outer - inner, top - low))
        tab = (spine.left, spine.right) if spine.width() < 4 else (side * (inner + 2.0), side * inner)
        m.rect("TopMetal1", tab[0], top - 1.0, tab[1], top + 3.5)
        segments.append(("TopMetal1", outer - inner, top - low))
        m.paths.append((f"{net}_core", "tank", TANK_SIDE, segments))

        # out_buffer and env_det: their Metal3 tank ports up out of the block, Metal4 to the track
        for block, rise in ((buffer, 4.0), (detector, 4.0)):
            _, _, port = block.port(net)
            y = block.outline.top + rise
            m.rect("Metal3", port.left, port.top - 0.3, port.right, y + 0.15)
            m.via_at(port.center().x, y, "Metal3", "Metal4")
            m.wire("Metal4", [(port.center().x, y), (side * middle, y)], 0.4, net)
            m.via_at(side * middle, y, "Metal4", "TopMetal1", 2, 2)
            m.lengths.setdefault(net, []).append(("Metal3", port.width(), y - port.top))



def tank_pins(m, bank):
    """The tank's inductor pins: TopMetal1 from the bank's inner fixed MIM plates to the RF edge."""
    resistance = lef_resistances()["TopMetal1"]
    for side, net in ((-1, "tp"), (1, "tn")):
        plate = None
        region = bank.region("TopMetal1")
        for polygon in region.each():
            shape = polygon.bbox().to_dtype(0.001)
            if shape.top > bank.outline.top - 10.0 and (shape.center().x < 0) == (side < 0):
                if plate is None or abs(shape.center().x) < abs(plate.center().x):
                    plate = shape
        if plate is None:
            raise SystemExit(f"cap_bank: no TopMetal1 plate of {net} at its RF end")
        inner = side * max(abs(plate.left if side > 0 else plate.right), 0.0)
        outer = side * (abs(inner) + 30.0)
        top = m.north
        m.rect("TopMetal1", inner, plate.top - 2.0, outer, top)
        m.pin("TopMetal1", box(inner, top - PIN_DEPTH, outer, top), net)
        length = top - plate.top
        ohms = resistance * length / 30.0
        print(f"tank loop {net}: pin to the bank's fixed MIM plate {length:.1f} um of 30 um TopMetal1, "
              f"{1000 * ohms:.1f} mohm")


def inputs(m, core, pad):
    """gp, gn, sp and sn: the core's Metal2 lines to the pad's plates, and their pins."""
    columns, x = {}, WEST + 3.0
    for net in ("sp", "gp", "gn", "sn"):
        low, high = INPUTS[net][1]
        width = max(high - low, 6.0)
        columns[net] = x + width / 2
        x += width + TOP_SPACE
    under = {"sp": pad.outline.bottom - 40.0, "gp": pad.outline.bottom - 28.0,
             "gn": pad.outline.bottom - 18.0, "sn": pad.outline.bottom - 8.0}
    _, rail_point, _ = core.port("tp")
    rail = box(rail_point.x - RAIL_HALF, 0.0, rail_point.x + RAIL_HALF, 1.0)
    for net, ((x1, x2), (low, high), (e1, e2), layer) in INPUTS.items():
        _, _, line = core.port(net)
        span = box(x1, line.bottom, x2, line.top)
        cuts = m.stack(span, "Metal2", "Metal3")
        low, high = ((core.trans * db.DPoint(0, value)).y for value in (low, high))
        width = high - low
        y = (low + high) / 2
        m.rect("Metal3", x1, low, x2, line.top)
        cuts += m.stack(box(x1, y - width / 2, x2, y + width / 2), "Metal3", "TopMetal1")
        column = columns[net]
        # the core's tp rail runs up its west edge on Metal5 and TopMetal1, so the run hops it on TopMetal2
        east, west = rail.right + TOP_SPACE + BRIDGE_LANDING, rail.left - TOP_SPACE - BRIDGE_LANDING
        m.wire("TopMetal1", [(x2, y), (east, y)], width, net)
        hop = m.stack(box(east - BRIDGE_LANDING, y - width / 2, east, y + width / 2), "TopMetal1", "TopMetal2")
        m.wire("TopMetal2", [(east, y), (west, y)], width, net)
        hop += m.stack(box(west, y - width / 2, west + BRIDGE_LANDING, y + width / 2), "TopMetal1", "TopMetal2")
        m.wire("TopMetal1", [(west, y), (column, y), (column, under[net]), (pad.trans.disp.x + (e1 + e2) / 2, under[net])],
               width, net)
        entry_x = pad.trans.disp.x + (e1 + e2) / 2
        _, _, plate = pad.port(net)
        if layer == "TopMetal1":
            m.wire("TopMetal1", [(entry_x, under[net]), (entry_x, plate.bottom + 4.0)], e2 - e1, net)
        else:
            # the plate lies under the gate's TopMetal1, so it is reached from a Metal5 extension beside it
            reach = box(pad.trans.disp.x + e1, plate.bottom + 1.0, pad.trans.disp.x + e2, plate.top - 1.0)
            near = plate.left if e1 < 0 else plate.right
            m.rect("Metal5", reach.left if e1 < 0 else near, reach.bottom, near if e1 < 0 else reach.right, reach.top)
            m.stack(reach, "Metal5", "TopMetal1")
            m.wire("TopMetal1", [(entry_x, under[net]), (entry_x, reach.bottom + 1.0)], e2 - e1, net)

        # the pin on TopMetal2 up from the column's corner, down to TopMetal1 under the ring
        up = m.stack(box(column - width / 2, under[net] - width / 2, column + width / 2, under[net] + width / 2),
                     "TopMetal1", "TopMetal2")
        below_ring = m.north - EDGE - 4.0
        m.wire("TopMetal2", [(column, under[net]), (column, below_ring)], width, net)
        down = m.stack(box(column - width / 2, below_ring - 4.0, column + width / 2, below_ring + 1.0),
                       "TopMetal1", "TopMetal2")
        m.rect("TopMetal1", column - width / 2, below_ring - 4.0, column + width / 2, m.north)
        if net.startswith("s"):
            # the source's DC path: the core's line out to the pin, where the off-chip coil returns it
            m.paths.append((net, "source", SOURCE_SIDE, cuts + hop + [("TopMetal2", width, east - west),
                ("TopMetal1", width, abs(column - x2) - (east - west) + abs(under[net] - y))] + up + [
                ("TopMetal2", width, below_ring - under[net])] + down + [
                ("TopMetal1", width, m.north - below_ring)]))
        m.pin("TopMetal1", box(column - width / 2, m.north - PIN_DEPTH, column + width / 2, m.north), net)

    # inp, inn on TopMetal1 straight up; ap, an from their Metal5 plates through TopVia1
    for side, signal, coil in ((-1, "inp", "ap"), (1, "inn", "an")):
        _, _, plate = pad.port(signal)
        centre = pad.trans.disp.x + side * 25.0
        m.rect("TopMetal1", centre - 10.0, plate.top - 3.0, centre + 10.0, m.north)
        m.pin("TopMetal1", box(centre - 10.0, m.north - PIN_DEPTH, centre + 10.0, m.north), signal)
        _, _, metal5 = pad.port(coil)
        centre = pad.trans.disp.x + side * 50.0
        m.rect("Metal5", centre - 8.0, metal5.top - 2.0, centre + 8.0, metal5.top + 6.0)
        m.stack(box(centre - 8.0, metal5.top + 2.0, centre + 8.0, metal5.top + 6.0), "Metal5", "TopMetal1")
        m.rect("TopMetal1", centre - 8.0, metal5.top + 2.0, centre + 8.0, m.north)
        m.pin("TopMetal1", box(centre - 8.0, m.north - PIN_DEPTH, centre + 8.0, m.north), coil)



def extend(m, block, net, x_to, layer="Metal2"):
    """A block's horizontal line port continued on its own layer to x_to; returns its y."""
    _, _, line = block.port(net)
    y = line.center().y
    left, right = (x_to, line.left) if x_to < line.left else (line.right, x_to)
    m.rect(layer, left - 0.2, line.bottom, right + 0.2, line.top)
    m.lengths.setdefault(net, []).append((layer, line.height(), right - left))
    return y


def signals(m, q_dac, core, buffer, kick, detector, bank, pad, logic, bias, enable):
    """Every signal between the blocks and to the pins, on Metal3 and Metal4 tracks."""
    column = COLUMNS

    # the DAC's control lines west to their columns
    dac = {}
    for net in ("vbn", "pd", "pdb", "s0", "s1", "s2", "s3", "s4"):
        y = extend(m, q_dac, net, column[net])
        m.via_at(column[net], y, "Metal2", "Metal3")
        dac[net] = y

    # the bias lines east to their columns
    lines = {}
    for net in ("iref", "vbn", "vbin", "pd"):
        y = extend(m, bias, net, column[net])
        m.via_at(column[net], y, "Metal2", "Metal3")
        lines[net] = y

    # test_ctrl: its east pins (QSEL, QCODE, DONE), south pins, west pins and north pins
    def pin_out(net, x_step):
        metal, point, area = logic.port(net)
        y = area.center().y
        edge = logic.outline.right if x_step > 0 else logic.outline.left
        x = edge + x_step
        y = point.y
        m.rect(metal, edge - 0.5 if x_step > 0 else x - 0.2, y - 0.1, x + 0.2 if x_step > 0 else edge + 0.5, y + 0.1)
        m.via_at(x, y, metal, "Metal4")
        return x, y

    for net, target in (("qsel[0]", "s0"), ("qsel[1]", "s1"), ("qsel[3]", "s3")):
        x, y = pin_out(net, 1.5)
        m.signal(target, [(x, y), (column[target], y), (column[target], dac[target])])
    for net, target in (("qcode[0]", "qcode0"), ("qcode[1]", "qcode1"), ("qcode[3]", "qcode3"), ("done", "done")):
        x, y = pin_out(net, 1.5)
        m.signal(target, [(x, y), (column[target], y)])
        m.via_at(column[target], y, "Metal3", "Metal4")
        m.south_pin(target, column[target], y)

    # south-edge Metal2 pins of the logic: QCODE2 and QCODE4 straight down, QSEL2 and QSEL4 east
    low = logic.outline.bottom
    for net, target, level in (("qsel[2]", "s2", 45.0), ("qsel[4]", "s4", 43.0), ("qcode[2]", "qcode2", None),
                               ("qcode[4]", "qcode4", None)):
        metal, point, area = logic.port(net)
        x = point.x
        m.rect(metal, x - 0.1, low - 1.5, x + 0.1, low + 0.5)
        m.via_at(x, low - 1.2, metal, "Metal3")
        if level is None:
            m.south_pin(target, x, low - 1.2)
        else:
            m.signal(target, [(x, low - 1.2), (x, level), (column[target], level), (column[target], dac[target])])

    # west pins of the logic: CLK and SDO down to the edge, KICK under the logic to its column
    for net, target, x_off in (("clk", "clk", 3.0), ("sdo", "sdo", 4.2)):
        x, y = pin_out(net, -1.5)
        m.signal(target, [(x, y), (logic.outline.left - x_off, y)])
        m.via_at(logic.outline.left - x_off, y, "Metal3", "Metal4")
        m.south_pin(target, logic.outline.left - x_off, y)
    x, y = pin_out("kick", -1.5)
    kick_metal, kick_point, kick_area = kick.port("kick")
    above = kick.outline.top + 2.8
    m.signal("kick", [(x, y), (logic.outline.left - 5.4, y), (logic.outline.left - 5.4, 52.0),
                      (column["kick"], 52.0), (column["kick"], above), (kick_point.x, above), (kick_point.x, kick_point.y)])
    m.via_at(kick_point.x, kick_point.y, "Metal1", "Metal3")
    m.rect("Metal2", kick_point.x - 0.145, kick_point.y - 0.145, kick_point.x + 0.145, kick_point.y + 0.45)

    # north pins of the logic: TEST, PD, DET; the detector's enable cell between the logic and the bias
    top = logic.outline.top
    levels = {"test": 209.0, "pd": 210.5, "ten": 212.0, "det": 213.5}
    for net in ("test", "pd", "det"):
        metal, point, area = logic.port(net)
        x = point.x
        m.rect(metal, x - 0.1, top - 0.5, x + 0.1, top + 1.5)
        m.via_at(x, top + 1.2, metal, "Metal3")
        m.signal(net, [(x, top + 1.2), (x, levels[net]), (column[net], levels[net])])
        m.via_at(column[net], levels[net], "Metal3", "Metal4")
    ex, ey = enable.disp.x, enable.disp.y
    # enable cell pins on Metal1: A at (1.895, 1.685), B_N at (0.445, 1.685), Y at (1.895, 2.85)
    for net, (px, py), (tx, ty) in (("pd", (1.895, 1.685), (3.5, 1.685)), ("test", (0.445, 1.685), (-1.0, 1.685)),
                                    ("ten", (1.895, 2.85), (4.5, 2.85))):
        m.via_at(ex + px, ey + py, "Metal1", "Metal2")
        m.wire("Metal2", [(ex + px, ey + py), (ex + tx, ey + ty)], 0.29, net)
        m.via_at(ex + tx, ey + ty, "Metal2", "Metal3")
        m.signal(net, [(ex + tx, ey + ty), (ex + tx, levels[net])])
        if net == "ten":
            m.signal(net, [(ex + tx, levels[net]), (column[net], levels[net])])
            m.via_at(ex + tx, levels[net], "Metal3", "Metal4")
            m.via_at(column[net], levels[net], "Metal3", "Metal4")
        else:
            m.via_at(ex + tx, levels[net], "Metal3", "Metal4")

    # south pins on the columns
    m.south_pin("pd", column["pd"], dac["pd"])
    m.south_pin("test", column["test"], levels["test"])
    m.south_pin("iref", column["iref"], lines["iref"])
    m.wire("Metal3", [(column["vbn"], lines["vbn"]), (column["vbn"], dac["vbn"])], WIRE, "vbn")
    m.wire("Metal3", [(column["pd"], lines["pd"]), (column["pd"], dac["pd"])], WIRE, "pd")

    # vbn to out_buffer (below it) and env_det (below it)
    # out_buffer's VSS plate wraps the foot of its vbn line on Metal3, so the line is reached on Metal4
    _, point, port = buffer.port("vbn")
    y = buffer.outline.bottom - 11.15
    m.signal("vbn", [(column["vbn"], dac["vbn"]), (column["vbn"], y), (point.x, y)])
    m.wire("Metal4", [(point.x, y), (point.x, point.y)], WIRE, "vbn")
    m.via_at(point.x, point.y, "Metal3", "Metal4")
    channel = kick.outline.top
    rows = m.rows = {"kick": channel + 2.8, "vbn": channel + 4.0, "det": channel + 5.2, "vdd": channel + 6.4,
            "vss": channel + 8.2, "ten": channel + 9.6}
    for net, port_name in (("vbn", "vbn"), ("det", "det"), ("ten", "en")):
        _, _, port = detector.port(port_name)
        x = port.center().x
        y = rows[net]
        m.rect("Metal3", x - 0.15, y, x + 0.15, port.bottom + 0.3)
        start = levels.get(net, dac.get(net, y))
        m.signal(net, [(column[net], start if net != "vbn" else buffer.outline.bottom - 11.15), (column[net], y), (x, y)])
        m.via_at(x, y, "Metal3", "Metal4")

    # pdb: the DAC's output to out_buffer's top line
    # Its line is reached from above at the axis, since Metal2 of the outputs' hold straps lies in line
    # with it on both sides.
    metal, point, area = buffer.port("pdb")
    y = buffer.outline.top + 1.6
    m.via_at(area.center().x, area.center().y, "Metal2", "Metal3")
    m.signal("pdb", [(column["pdb"], dac["pdb"]), (column["pdb"], y), (area.center().x, y), (area.center().x, area.center().y)])

    # vbin: bias to the pad's bottom line
    metal, point, area = pad.port("vbin")
    y = pad.outline.bottom - 2.0
    m.signal("vbin", [(column["vbin"], lines["vbin"]), (column["vbin"], y), (area.left - 0.6, y), (area.left - 0.6, area.center().y)])
    m.rect("Metal2", area.left - 0.8, area.bottom, area.right, area.top)
    m.via_at(area.left - 0.6, area.center().y, "Metal2", "Metal3")

    # outp and outn: the followers' outputs up beside the axis blocks to the RF edge
    for side, net in ((-1, "outp"), (1, "outn")):
        _, _, port = buffer.port(net)
        y = buffer.outline.top + 8.2
        m.rect("Metal3", port.left, port.top - 0.3, port.right, y)
        x = -side * column["outp"]
        m.via_at(port.center().x, y, "Metal3", "Metal4")
        m.signal(net, [(port.center().x, y), (x, y), (x, m.north - WIRE / 2)])
        m.pin("Metal3", box(x - WIRE / 2, m.north - PIN_DEPTH, x + WIRE / 2, m.north), net)

    # FCODE: Via2 on each of the bank's lines, Metal3 out of its RF end, round to the digital edge
    for k, net in enumerate(("fcode3", "fcode2", "fcode1", "fcode0")):
        metal, point, area = bank.port(f"f{3 - k}")
        x = area.left + 0.2 + 0.6 * k
        m.via_at(x, area.center().y, "Metal2", "Metal3")
        y = bank.outline.top + 2.2 + 1.5 * k
        m.signal(net, [(x, area.center().y), (x, y), (column[net], y)])
        m.via_at(column[net], y, "Metal3", "Metal4")
        m.south_pin(net, column[net], y)



# supply straps on TopMetal2 across the macro, y spans
# The two lowest start east of the test logic's own rings, which fill its TopMetal1 and TopMetal2.
# The third VDD strap crosses q_dac over its VDD plate and the last pair runs just above the core;
# build() sets both from the placed blocks.
STRAPS = {"vdd": [(150.0, 170.0), None, None], "vss": [(100.0, 130.0), None]}
STRAP_START = {(150.0, 170.0): -143.5, (100.0, 130.0): -160.66}
# supply rails on Metal5 beside the tank's axis, x spans, from the core's top to the bank
RAILS = {"vdd": (-48.0, -43.0), "vss": (-40.5, -35.5)}


def rail_tap(m, net, y1, y2, x_from, layer="Metal4"):
    """A horizontal supply run on layer from x_from west to the rail, joined to it."""
    x1, x2 = RAILS[net]
    m.rect(layer, x1, y1, x_from, y2)
    m.stack(box(x1, y1, x2, y2), layer, "Metal5")


def supplies(m, q_dac, core, buffer, kick, detector, bank, pad, logic, bias, enable):
    """Every block's VDD and VSS joined on metal to the straps, rails and rings."""
    # test logic: VSS from its ring's inner stripe up to the strap over it, VDD from its outer
    # stripe east on TopMetal1 to the strap's start
    _, _, stripe = logic.port("VSS", "TopMetal1")
    y1, y2 = STRAPS["vss"][0]
    m.stack(box(stripe.left, y1, stripe.right, y2), "TopMetal1", "TopMetal2")
    _, _, stripe = logic.port("VDD", "TopMetal1")
    y1, y2 = STRAPS["vdd"][0]
    start = STRAP_START[(y1, y2)]
    m.rect("TopMetal1", stripe.left, y1, start + 4.0, y2)
    m.stack(box(start, y1, start + 4.0, y2), "TopMetal1", "TopMetal2")

    # q_dac: VSS from the foot bar of its TopMetal1 straps down the axis to the VSS ring
    _, point, _ = q_dac.port("vss", "TopMetal1")
    ring_top = m.south + VSS_INSET + RING_WIDTH
    foot = box(-10.0, point.y - 2.3, 10.0, point.y + 2.3)
    cuts = m.stack(foot, "TopMetal1", "TopMetal2")
    m.rect("TopMetal2", foot.left, m.south + VSS_INSET, foot.right, foot.top)
    m.paths.append(("q_dac_vss", "supply", DAC_RETURN, cuts + [("TopMetal2", 20.0, point.y - ring_top)]))
    # VDD from its Metal1 bar under the gate strips up to the strap across them, east of the
    # tb2 and tb3 drops and clear of the DAC's VSS strap beside it
    _, _, plate = q_dac.port("vdd")
    y1, y2 = STRAPS["vdd"][1]
    x1, x2 = plate.right - 6.15, plate.right - 0.15
    m.stack(box(x1, plate.bottom + 0.02, x2, plate.bottom + 0.92), "Metal1", "Metal2")
    m.rect("Metal2", x1, plate.bottom + 0.02, x2, y2)
    m.stack(box(x1, y1, x2, y2), "Metal2", "TopMetal2")

    # bias: VDD at its bottom up to a TopMetal2 column, VSS from its ring's bottom bar
    origin = bias.trans.disp
    # the VDD bar's upper part holds the gate strips of other nets, so only its foot is used
    m.stack(box(origin.x - 45.6, origin.y - 1.5, origin.x - 30.2, origin.y - 0.75), "Metal1", "Metal2")
    m.rect("Metal2", origin.x - 45.6, origin.y - 8.0, origin.x - 30.2, origin.y - 0.75)
    vdd_area = box(origin.x - 44.0, origin.y - 8.0, origin.x - 31.0, origin.y - 4.6)
    m.stack(vdd_area, "Metal2", "TopMetal2")
    m.rect("TopMetal2", vdd_area.left, 205.0, vdd_area.right, STRAPS["vdd"][1][1])
    ring_bar = origin.y - 3.5
    vss_area = box(origin.x - 25.0, ring_bar - 8.5, origin.x - 10.0, ring_bar)
    # the ring's bottom bar stops short of the lines' end, so the plate runs west under the VDD foot to it
    _, _, ring = bias.port("vss")
    m.rect("Metal1", ring.left + 3.0, vss_area.bottom, vss_area.right, ring.bottom + 0.6)
    # down on TopMetal1 between the logic's stripes into its VSS ring's top side
    column = box(vss_area.left, vss_area.bottom + 0.5, vss_area.right - 5.0, vss_area.top - 2.0)
    m.stack(column, "Metal1", "TopMetal1")
    _, _, ring_side = logic.port("VSS", "TopMetal2")
    m.rect("TopMetal1", column.left, logic.outline.top - 17.9, column.right, column.top)
    m.stack(box(column.left, logic.outline.top - 17.8, column.right, logic.outline.top - 13.8), "TopMetal1", "TopMetal2")

    # the enable cell's rails
    ex, ey = enable.disp.x, enable.disp.y
    m.stack(box(ex, ey - 0.22, ex + 2.4, ey + 0.22), "Metal1", "Metal2")
    m.rect("Metal2", ex, logic.outline.top + 0.3, ex + 2.4, ey + 0.22)
    m.stack(box(ex - 2.0, logic.outline.top + 0.3, ex + 4.0, ey - 0.5), "Metal2", "TopMetal1")
    m.stack(box(ex, ey + 3.56, ex + 2.4, ey + 4.0), "Metal1", "Metal2")
    m.wire("Metal2", [(ex + 1.2, ey + 4.1), (vdd_area.left + 4.5, ey + 4.1)], 0.6)
    m.stack(box(vdd_area.left, ey + 1.5, vdd_area.left + 9.0, ey + 4.7), "Metal2", "TopMetal2")

    # core: its VDD line west to the VDD rail's foot
    _, _, line = core.port("vdd")
    x1, x2 = RAILS["vdd"]
    m.rect("Metal2", x1 + 0.5, line.bottom, line.left, line.top)
    m.stack(box(x1 + 1.0, line.bottom, x2 - 1.0, line.top), "Metal2", "Metal5")

    # the core's ring down to the DAC's ring on Metal2, so that the core's VSS is on metal too
    for x in (-20.0, 20.0):
        upper, lower = core.outline.bottom + 0.4, q_dac.outline.top - 0.4
        m.via_at(x, upper, "Metal1", "Metal2")
        m.via_at(x, lower, "Metal1", "Metal2")
        m.wire("Metal2", [(x, upper), (x, lower)], 0.4)

    # rails, and their feet on the straps
    for net, (x1, x2) in RAILS.items():
        foot = STRAPS[net][-1]
        start = line.bottom if net == "vdd" else foot[0]
        m.rect("Metal5", x1, start, x2, bank.outline.bottom - 2.0)
        m.stack(box(x1, foot[0], x2, foot[1]), "Metal5", "TopMetal2")

    # out_buffer: VSS bar west to the VSS rail's foot, VDD up its Metal3 and west to the VDD rail
    _, _, bar = buffer.port("vss")
    x1, x2 = RAILS["vss"]
    # The block's VSS is a Metal3 plate along its bottom edge, so the run west keeps to that edge.
    plate_left = buffer.outline.left + 1.4
    low, high = buffer.outline.bottom + 0.05, buffer.outline.bottom + 3.05
    m.rect("Metal3", x1, low, plate_left + 0.6, high)
    vss_cuts = m.stack(box(x1, low, x2, high), "Metal3", "Metal5")
    m.paths.append(("out_buffer_vss", "supply", SPREAD * 2 * 1.4,
                    [("Metal3", high - low, plate_left - x2)] + vss_cuts))
    # VDD leaves its port on Metal4 over the port's top, below the pdb line that crosses above it
    _, _, port = buffer.port("vdd")
    low, high = port.top - 8.0, port.top
    vdd_cuts = m.stack(box(port.left, low, port.right, high), "Metal3", "Metal4")
    rail_tap(m, "vdd", low, high, port.left + 0.1)
    # the same plate across the tn and outn side, so that both sides see it alike
    m.rect("Metal4", port.right - 0.1, low, buffer.outline.right + 0.4, high)
    m.paths.append(("out_buffer_vdd", "supply", SPREAD * 2 * 1.4,
                    vdd_cuts + [("Metal4", high - low, port.left - RAILS["vdd"][1]), ("Via4", 40)]))

    # kick: VSS at its bottom strip, VDD at its Metal1 bar
    bottom = kick.outline.bottom
    m.stack(box(-3.0, bottom + 0.2, 3.0, bottom + 2.2), "Metal1", "Metal4")
    rail_tap(m, "vss", bottom + 0.7, bottom + 1.7, -2.9)
    _, _, bar = kick.port("vdd")
    m.stack(box(1.0, bar.bottom + 0.1, 2.6, bar.top - 0.1), "Metal1", "Metal4")
    rail_tap(m, "vdd", bar.bottom + 0.1, bar.top - 0.1, 1.1)

    # env_det: its VDD and VSS Metal3 lines down to Metal4 runs to the rails
    for net, row in (("vdd", m.rows["vdd"]), ("vss", m.rows["vss"])):
        _, _, line = detector.port(net)
        m.rect("Metal3", line.left, row - 0.5, line.right, line.bottom + 0.5)
        m.stack(box(line.left, row - 0.5, line.right, row + 0.5), "Metal3", "Metal4")
        rail_tap(m, net, row - 0.5, row + 0.5, line.right - 0.1)

    # cap_bank: VDD from its ntap strip up its middle to the RF edge's ring, VSS from its ring's bar
    _, point, _ = bank.port("vdd")
    m.stack(box(point.x - 0.15, point.y - 0.6, point.x + 0.15, point.y + 0.6), "Metal1", "Metal3")
    level = bank.outline.top + 8.7
    m.signal("vdd", [(point.x, point.y), (point.x, level), (-77.0, level)])
    m.stack(box(-80.0, level - 0.5, -74.0, level + 2.5), "Metal4", "TopMetal1")
    m.rect("TopMetal1", -80.0, level - 0.5, -74.0, m.north - 2.0)
    m.stack(box(-80.0, m.north - 6.5, -74.0, m.north - 1.5), "TopMetal1", "TopMetal2")
    top_bar = bank.outline.top - 0.6
    m.stack(box(45.0, top_bar - 0.25, 75.0, top_bar + 0.25), "Metal1", "Metal2")
    m.rect("Metal2", 45.0, top_bar - 0.25, 75.0, bank.outline.top + 9.0)
    m.stack(box(45.0, bank.outline.top + 3.0, 75.0, bank.outline.top + 9.0), "Metal2", "TopMetal2")
    m.rect("TopMetal2", 45.0, bank.outline.top + 3.0, 75.0, m.north - VSS_INSET)

    # input_pad: VSS at its bottom, west on Metal2 to the VSS ring
    _, _, bar = pad.port("vss")
    m.stack(bar, "Metal1", "Metal2")
    m.rect("Metal2", bar.left, bar.bottom - 3.0, bar.right, bar.top)
    ring = m.west + VSS_INSET
    m.rect("Metal2", ring, bar.bottom - 3.0, bar.right, bar.bottom - 2.5)
    m.stack(box(ring, bar.bottom - 6.0, ring + RING_WIDTH, bar.bottom - 2.5), "Metal2", "TopMetal2")


def rings(m):
    """VDD outside, VSS inside, on TopMetal2; VDD straps pass under the VSS ring on TopMetal1."""
    for net, inset in (("vdd", VDD_INSET), ("vss", VSS_INSET)):
        x1, y1, x2, y2 = m.west + inset, m.south + inset, m.east - inset, m.north - inset
        for area in (box(x1, y1, x2, y1 + RING_WIDTH), box(x1, y2 - RING_WIDTH, x2, y2),
                     box(x1, y1, x1 + RING_WIDTH, y2), box(x2 - RING_WIDTH, y1, x2, y2)):
            m.rect("TopMetal2", area.left, area.bottom, area.right, area.top)
    for y1, y2 in STRAPS["vss"]:
        m.rect("TopMetal2", STRAP_START.get((y1, y2), m.west + VSS_INSET), y1, m.east - VSS_INSET, y2)
    for y1, y2 in STRAPS["vdd"]:
        inner_west, inner_east = m.west + EDGE - 1.0, m.east - EDGE + 1.0
        m.rect("TopMetal2", STRAP_START.get((y1, y2), inner_west), y1, inner_east, y2)
        ends = [(inner_east, m.east - VDD_INSET)]
        if (y1, y2) not in STRAP_START:
            ends.append((inner_west, m.west + VDD_INSET))
        for x_in, x_out in ends:
            lo, hi = min(x_in, x_out), max(x_in, x_out)
            m.rect("TopMetal1", lo, y1, hi, y2)
            if x_out > x_in:
                inside, outside = box(x_in - 4.0, y1, x_in, y2), box(x_out - RING_WIDTH, y1, x_out, y2)
            else:
                inside, outside = box(x_in, y1, x_in + 4.0, y2), box(x_out, y1, x_out + RING_WIDTH, y2)
            m.stack(inside, "TopMetal1", "TopMetal2")
            m.stack(outside, "TopMetal1", "TopMetal2")

    # supply pins at the digital edge: VDD on its ring's TopMetal2, VSS brought out on TopMetal1
    vdd = box(40.0, m.south, 56.0, m.south + VDD_INSET + RING_WIDTH)
    m.rect("TopMetal2", vdd.left, vdd.bottom, vdd.right, vdd.top)
    m.pin("TopMetal2", box(vdd.left, m.south, vdd.right, m.south + PIN_DEPTH), "vdd")
    vss = box(64.0, m.south, 80.0, m.south + VSS_INSET + RING_WIDTH)
    m.rect("TopMetal1", vss.left, vss.bottom, vss.right, vss.top)
    m.stack(box(vss.left, m.south + VSS_INSET, vss.right, vss.top), "TopMetal1", "TopMetal2")
    m.pin("TopMetal1", box(vss.left, m.south, vss.right, m.south + PIN_DEPTH), "vss")
    m.top.shapes(m.layout.layer(189, 4)).insert(box(m.west, m.south, m.east, m.north))



DIRECTIONS = {
    "clk": "INPUT", "test": "INPUT", "pd": "INPUT", "sdo": "OUTPUT", "done": "OUTPUT", "outp": "OUTPUT",
    "outn": "OUTPUT", "vdd": "INOUT", "vss": "INOUT",
}


def write_lef(m, path):
    """A LEF abstract from the drawn pins: size, pins on their metal, every metal layer obstructed."""
    width, height = m.east - m.west, m.north - m.south
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO lna915_macro",
             "  CLASS BLOCK ;", "  FOREIGN lna915_macro 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for net in sorted({net for net, _, _ in m.pins}):
        direction = DIRECTIONS.get(net, "INPUT" if net.startswith(("fcode", "qcode")) else "INOUT")
        use = {"vdd": "POWER", "vss": "GROUND"}.get(net, "ANALOG" if direction == "INOUT" or net in ("outp", "outn") else "SIGNAL")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for name, layer, area in m.pins:
            if name == net:
                lines += [f"      LAYER {layer} ;",
                          f"        RECT {area.left - m.west:.3f} {area.bottom - m.south:.3f} "
                          f"{area.right - m.west:.3f} {area.top - m.south:.3f} ;"]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer in METALS:
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
    lines += ["  END", "END lna915_macro", "", "END LIBRARY", ""]
    with open(path, "w") as stream:
        stream.write("\n".join(lines))
    print(f"{path}: {len(set(net for net, _, _ in m.pins))} pins, {width:.2f} x {height:.2f} um")


def report(m):
    """The current table, the tank loop and the drawn length of each matched pair's tracks."""
    current_table("lna915_macro", m.paths)
    for one, two in (("tp", "tn"), ("gp", "gn"), ("sp", "sn"), ("outp", "outn"), ("tab", "tbb")) + tuple(
            (f"ta{bit}", f"tb{bit}") for bit in range(5)):
        first = sum(length for _, _, length in m.lengths.get(one, []))
        second = sum(length for _, _, length in m.lengths.get(two, []))
        print(f"track length {one} {first:.1f} um, {two} {second:.1f} um")


if __name__ == "__main__":
    macro = build()
    # the macro's lower left corner goes to the origin
    macro.top.transform(db.DTrans(db.DVector(-macro.west, -macro.south)))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    macro.layout.write(OUTPUT)
    box_ = macro.top.dbbox()
    print(f"lna915_macro: {box_.width():.2f} x {box_.height():.2f} um, written to {OUTPUT}")
    write_lef(macro, LEF)
    report(macro)
