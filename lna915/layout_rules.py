"""Three of the kit's layout rules whose breaches in the project's layouts signoff's DRC run misses.

    python -m lna915.layout_rules build/layout/q_dac.gds [...]

The rules, with the values of the kit's KLayout DRC rule deck (sections Metal(n), TopMetal2 and
Latch-up):

    Mn.e    Metal2 to Metal5: space of at least 0.24 um beside a line wider than 0.39 um, where the two
            run side by side for more than 1.0 um
    TM2.bR  TopMetal2: space of at least 5.0 um beside a line wider than 5.0 um, over a side-by-side
            run of more than 50.0 um
    LU.b    every part of N+ Activ outside NWell within 20.0 um of a p+ substrate tie (p+ Activ outside
            NWell)

A line is wide where the metal is left after it is shrunk by half the width and grown back. A pair of
edges closer than the space, facing each other over more than the run, breaks the rule when one of
the two edges bounds wide metal. Each place is the middle of a pair of edges, or of a part of N+ Activ
too far from a tie, in the top cell's um. Prints one line a rule and layout, then 'violations N' for
all of them, and exits 1 when N is not zero or a layout cannot be read.
"""

import sys

import klayout.db as db

DBU = 0.001
ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
METALS = {"M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
TOPMETAL2 = (134, 0)

# name, layer, width a line must exceed, space, run the edges must exceed (um)
WIDE_SPACE = [(f"{name}.e", layer, 0.39, 0.24, 1.0) for name, layer in METALS.items()]
WIDE_SPACE.append(("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0))
TIE_REACH = 20.0


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def units(value):
    return int(round(value / DBU))


def wide_space(metal, width, space, run):
    """Middles of the edge pairs closer than space over more than run, one edge on a line wider than width."""
    half = units(width / 2)
    # a line exactly as wide as the limit vanishes when shrunk by half of it, so only wider ones are left
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(units(space), False, db.Metrics.Euclidian, None, units(run) + 1, None)
    places = []
    for pair in pairs.each():
        if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            centre = pair.bbox().center()
            places.append((centre.x * DBU, centre.y * DBU))
    return places


def far_from_ties(active, plus, well, reach=TIE_REACH):
    """Middles of the parts of N+ Activ outside NWell farther than reach from every p+ tie outside NWell."""
    ties = (active & plus) - well
    n_active = (active - plus) - well
    far = n_active - ties.sized(units(reach))
    return [(polygon.bbox().center().x * DBU, polygon.bbox().center().y * DBU) for polygon in far.each()]


def check(path):
    """(rule, places) for each rule on the layout's top cell."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    results = []
    for name, layer, width, space, run in WIDE_SPACE:
        metal = region(layout, top, layer)
        if name == "TM2.bR":
            metal -= region(layout, top, IND)
        results.append((name, wide_space(metal, width, space, run)))
    active, plus, well = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    results.append(("LU.b", far_from_ties(active, plus, well)))
    return top.name, results


def main(paths):
    if not paths:
        print("usage: python -m lna915.layout_rules LAYOUT.gds [...]", file=sys.stderr)
        return 2
    total = 0
    for path in paths:
        try:
            cell, results = check(path)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"cannot check {path}: {error}")
            return 1
        for name, places in results:
            total += len(places)
            where = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places)
            print(f"{cell} {name}: {len(places)}" + (f" at {where}" if places else ""))
    print(f"violations {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
