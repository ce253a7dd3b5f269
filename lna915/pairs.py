"""Wiring capacitance of matched net pairs, from an extracted netlist: the core's, or the macro's."""

import argparse
import math
import re
import os
import shutil
import sys
import tempfile
from pathlib import Path

from .merge import MergeError, cards, number

PAIRS = [("gp", "gn"), ("sp", "sn"), ("tp", "tn"), ("tab", "tbb")] + [
    (f"ta{bit}", f"tb{bit}") for bit in range(5)]
# The macro's tank sides are compared whole, devices included, at the bank's two end codes, since
# the bank's switches load them differently with the code; its other pairs by their wiring.
MACRO_PAIRS = [("gp", "gn"), ("sp", "sn"), ("outp", "outn"), ("tab", "tbb")] + [
    (f"ta{bit}", f"tb{bit}") for bit in range(5)]
TANK_CODES = (0, 15)
TANK_FREQ = 915e6
# Two nets of a pair agree when they differ by at most 1% of the larger or 0.5 fF.
RELATIVE = 0.01
ABSOLUTE = 0.5e-15


def net_capacitance(text, nets):
    """Total capacitance from each named net to every other net, in F."""
    totals = {net: 0.0 for net in nets}
    found = False
    for card in cards(text):
        words = card.split()
        if len(words) < 4 or words[0][0].lower() != "c" or "=" in card:
            continue
        found = True
        one, two, value = words[1], words[2], number(words[3])
        for net in {one, two} & totals.keys():
            if one != two:
                totals[net] += value
    if not found:
        raise MergeError("no capacitor in the netlist")
    return totals


def balance(one, two):
    """A pair's difference over its tolerance; at most 1 means the two nets agree."""
    return abs(one - two) / max(ABSOLUTE, RELATIVE * max(one, two))


def report(text, pairs=PAIRS):
    totals = net_capacitance(text, [net for pair in pairs for net in pair])
    worst = None
    for one, two in pairs:
        if totals[one] == 0.0 or totals[two] == 0.0:
            raise MergeError(f"no capacitance on {one if totals[one] == 0.0 else two}")
        over = balance(totals[one], totals[two])
        print(f"{one} {1e15 * totals[one]:.2f} fF, {two} {1e15 * totals[two]:.2f} fF, "
              f"difference {1e15 * (totals[one] - totals[two]):+.2f} fF")
        worst = over if worst is None else max(worst, over)
    return worst


def tank_sides(netlist, corner_name="tt"):
    """Each tank side's capacitance in F at each end code of the bank, {code: (tp, tn)}."""
    from .runner import Ngspice
    from .setup import KIT, ROOT, corner, header_text

    # the runner loads the kit's OSDI models by this name, whatever the shell had
    os.environ["PDK"] = KIT
    sides = {}
    with tempfile.TemporaryDirectory(prefix="lna915-tank-") as folder:
        run = Path(folder)
        (run / "header.spice").write_text(header_text(corner(corner_name)))
        (run / "cells.spice").write_text(Path(netlist).read_text() + "\n" + (ROOT / "spice" / "inductors.spice").read_text())
        shutil.copyfile(ROOT / "benches" / "macro_tank.sp", run / "macro_tank.sp")
        here = os.getcwd()
        os.chdir(run)
        ng = Ngspice(run, seed=1)
        try:
            ng.source(str(run / "macro_tank.sp"))
            for code in TANK_CODES:
                for side, drive in (("tp", 1), ("tn", 0)):
                    ng.alter(fcode=code, drive_tp=drive)
                    ng.run(f"ac lin 1 {TANK_FREQ:g} {TANK_FREQ:g}")
                    current = ng.vector(f"i(v{side})")[0]
                    value = abs(current.imag) / (2 * math.pi * TANK_FREQ)
                    if not math.isfinite(value) or value == 0.0:
                        raise MergeError(f"tank side {side} at code {code} reads {value}")
                    sides.setdefault(code, {})[side] = value
        finally:
            ng.close()
            os.chdir(here)
    return {code: (values["tp"], values["tn"]) for code, values in sides.items()}


def macro_report(netlist):
    """The macro's pairs: tank sides at both end codes, then the wiring of the others."""
    worst = 0.0
    for code, (tp, tn) in sorted(tank_sides(netlist).items()):
        over = balance(tp, tn)
        print(f"macro pair tp/tn code {code}: tp {1e15 * tp:.2f} fF, tn {1e15 * tn:.2f} fF, "
              f"difference {1e15 * (tp - tn):+.2f} fF, over tolerance {over:.3f}")
        worst = max(worst, over)
    totals = net_capacitance(Path(netlist).read_text(), [net for pair in MACRO_PAIRS for net in pair])
    for one, two in MACRO_PAIRS:
        if totals[one] == 0.0 or totals[two] == 0.0:
            raise MergeError(f"no capacitance on {one if totals[one] == 0.0 else two}")
        over = balance(totals[one], totals[two])
        print(f"macro pair {one}/{two}: {one} {1e15 * totals[one]:.2f} fF, {two} {1e15 * totals[two]:.2f} fF, "
              f"difference {1e15 * (totals[one] - totals[two]):+.2f} fF, over tolerance {over:.3f}")
        worst = max(worst, over)
    return worst


MACRO_LINE = re.compile(r"macro pair (\w+)/(\w+)(?: code (\d+))?: \w+ ([-+0-9.eE]+) fF, \w+ ([-+0-9.eE]+) fF, ")


def macro_pairs(text):
    """The pairs printed by macro_report: {name: (first F, second F)}, every expected one present.

    A tank line's name carries its code (tp/tn code 0); a line that names a pair but does not
    parse, or an expected pair with no line, raises MergeError.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith("macro pair "):
            continue
        match = MACRO_LINE.match(line)
        if not match:
            raise MergeError(f"unparsed pair line: {line}")
        one, two, code, first, second = match.groups()
        name = f"{one}/{two}" + (f" code {code}" if code else "")
        found[name] = (float(first) * 1e-15, float(second) * 1e-15)
    expected = [f"tp/tn code {code}" for code in TANK_CODES] + [f"{one}/{two}" for one, two in MACRO_PAIRS]
    missing = [name for name in expected if name not in found]
    if missing:
        raise MergeError(f"no figure for {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.pairs")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--macro", action="store_true", help="the macro's pairs, tank sides simulated")
    args = parser.parse_args(argv)
    if not args.netlist:
        parser.error("no netlist: give one or run under signoff")
    try:
        worst = macro_report(args.netlist) if args.macro else report(Path(args.netlist).read_text())
    except (OSError, MergeError, RuntimeError) as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    print(f"{'macro_' if args.macro else ''}pair_balance = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
