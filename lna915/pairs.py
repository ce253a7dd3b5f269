"""Wiring capacitance of the drawn core's matched net pairs, from an extracted netlist."""

import argparse
import os
import sys
from pathlib import Path

from .merge import MergeError, cards, number

PAIRS = [("gp", "gn"), ("sp", "sn"), ("tp", "tn"), ("tab", "tbb")] + [
    (f"ta{bit}", f"tb{bit}") for bit in range(5)]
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.pairs")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not args.netlist:
        parser.error("no netlist: give one or run under signoff")
    try:
        worst = report(Path(args.netlist).read_text())
    except (OSError, MergeError) as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    print(f"pair_balance = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
