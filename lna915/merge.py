"""Merge an extracted core's parallel MOS fingers and units, as LVS does, for simulation.

Magic gives every finger of every unit as its own device, so the core's 35 units and its
dummy ring come out as several hundred PSP instances. MOS fingers on the same nets with the
same model and length are one device to the circuit: they are summed here, shorted dummies
are dropped, resistors are kept unit by unit, and every extracted capacitor is kept.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
CAPACITOR_MODELS = ("cap_cmim",)
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class MergeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?",
                         text.strip().lower())
    if not match:
        raise MergeError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cards(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise MergeError("continuation line before any card")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_card(card):
    words = card.split()
    nodes = [w for w in words[1:] if "=" not in w]
    params = OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return words[0], nodes, params


def merge(text):
    """(merged netlist text, counts) of one flat extracted subcircuit."""
    header, footer, floating = None, None, set()
    mos, resistors, capacitors = OrderedDict(), OrderedDict(), OrderedDict()
    mims = []
    counts = {"mos_in": 0, "mos_out": 0, "res_in": 0, "res_out": 0, "dropped": 0}

    for card in cards(text):
        words = card.split()
        if not words or card.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if header is not None:
                raise MergeError("more than one subcircuit: merge takes a flat extraction")
            header = card
            continue
        if keyword == ".ends":
            footer = card
            continue
        if header is None or footer is not None:
            raise MergeError(f"card outside the subcircuit: {card}")

        name, nodes, params = split_card(card)
        first = name[0].lower()
        if first == "x" and not ("w" in params and "l" in params):
            raise MergeError(f"device without w and l: {card}")
        if first == "x" and nodes and nodes[-1].lower() in MOS_MODELS:
            if len(nodes) != 5:
                raise MergeError(f"MOS card with {len(nodes) - 1} nodes: {card}")
            counts["mos_in"] += 1
            drain, gate, source, bulk, model = nodes
            if drain == source == gate == bulk:
                counts["dropped"] += 1
                continue
            swapped = source < drain
            if swapped:
                drain, source = source, drain
                params = _swap(params)
            key = (model.lower(), number(params["l"]), drain, gate, source, bulk, _fixed(params))
            _add(mos, key, params)
        elif first == "x" and nodes and nodes[-1].lower() in RESISTOR_MODELS:
            if len(nodes) != 4:
                raise MergeError(f"resistor card with {len(nodes) - 1} nodes: {card}")
            counts["res_in"] += 1
            plus, minus, bulk, model = nodes
            if plus == minus:
                counts["dropped"] += 1
                continue
            # A poly resistor's width offset makes n narrow units differ from one of n times the
            # width, so each unit stays a device of its own.
            key = (model.lower(), number(params["l"]), min(plus, minus), max(plus, minus), bulk,
                   _fixed(params), counts["res_in"])
            _add(resistors, key, params)
        elif first == "x" and nodes and nodes[-1].lower() in CAPACITOR_MODELS:
            # MIM units are kept one by one, as drawn
            if len(nodes) != 3:
                raise MergeError(f"capacitor card with {len(nodes) - 1} nodes: {card}")
            mims.append((nodes, params))
        elif first == "c" and len(nodes) == 3 and not params:
            pair = tuple(sorted(nodes[:2]))
            capacitors[pair] = capacitors.get(pair, 0.0) + number(nodes[2])
        elif first == "r" and len(nodes) == 3 and nodes[1] == "0" and number(nodes[2]) >= 1e12:
            floating.add(nodes[0])
        else:
            raise MergeError(f"unexpected card: {card}")

    if header is None or footer is None:
        raise MergeError("no complete subcircuit in the netlist")

    lines = [header]
    for index, ((model, length, drain, gate, source, bulk, fixed), entry) in enumerate(mos.items()):
        params = " ".join(f"{k}={_si(v)}" for k, v in entry["sum"].items())
        lines.append(f"xm{index} {drain} {gate} {source} {bulk} {model} {params} "
                     f"l={_si(length)} ng={entry['count']}{_text(fixed)}")
    for index, ((model, length, plus, minus, bulk, fixed, _), entry) in enumerate(resistors.items()):
        lines.append(f"xr{index} {plus} {minus} {bulk} {model} w={_si(entry['sum']['w'])} "
                     f"l={_si(length)}{_text(fixed)}")
    for index, ((plus, minus, model), params) in enumerate(mims):
        lines.append(f"xc{index} {plus} {minus} {model}{_text(tuple(params.items()))}")
    # Magic leaves a corner of each resistor body as a net of its own, which signoff ties off
    # through 1e15 ohm. Those nets and their sub-fF capacitors are dropped, since a thousand
    # femto-siemens nodes slowed every AC run tenfold.
    kept = {pair: value for pair, value in capacitors.items() if not floating & set(pair)}
    counts["floating_capacitance"] = sum(capacitors.values()) - sum(kept.values())
    for index, ((one, two), value) in enumerate(kept.items()):
        lines.append(f"cw{index} {one} {two} {value:.6g}")
    lines.append(footer)
    counts["mos_out"] = len(mos)
    counts["res_out"] = len(resistors)
    counts["capacitance"] = sum(kept.values())
    counts["floating_nets"] = len(floating)
    return "\n".join(lines) + "\n", counts


def _fixed(params):
    """Parameters other than the summed ones, l and ng, which merged devices must share."""
    return tuple((k, v) for k, v in params.items() if k not in SUMMED + ("l", "ng"))


def _text(fixed):
    return "".join(f" {k}={v}" for k, v in fixed)


def _swap(params):
    swapped = OrderedDict(params)
    for one, two in (("as", "ad"), ("ps", "pd")):
        if one in params or two in params:
            swapped[one], swapped[two] = params.get(two, "0"), params.get(one, "0")
    return swapped


def _add(table, key, params):
    entry = table.setdefault(key, {"sum": OrderedDict((k, 0.0) for k in SUMMED if k in params
                                                      or k == "w"), "count": 0})
    for name in entry["sum"]:
        entry["sum"][name] += number(params.get(name, "0"))
    entry["count"] += int(number(params.get("ng", "1")))


def _si(value):
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.merge")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    text, counts = merge(Path(args.extracted).read_text())
    Path(args.merged).write_text(
        f"* {Path(args.merged).name}: written by lna915.merge from {args.extracted}, do not edit\n"
        + text)
    print(f"merged {counts['mos_in']} MOS into {counts['mos_out']} and {counts['res_in']} "
          f"resistors into {counts['res_out']}, dropped {counts['dropped']} shorted, "
          f"{1e15 * counts['capacitance']:.1f} fF of wiring kept, {counts['floating_nets']} "
          f"floating nets with {1e15 * counts['floating_capacitance']:.2f} fF dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
