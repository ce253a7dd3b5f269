"""Generator of the results table in README.md, from a whole signoff run's values.csv.

Usage: python3 doc/results_table.py build/signoff/lna/spec/values.csv
It prints a Markdown table with the typical figure and the worst corner of each row.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows():
    with open(ROOT / "signoff" / "lna.limits.toml", "rb") as handle:
        locked = tomllib.load(handle)["spec"]
    with open(ROOT / "signoff" / "lna.toml", "rb") as handle:
        own = tomllib.load(handle).get("spec", [])
    return locked + own


def drawn_benches():
    """Benches that simulate a drawn cell from its extraction, beside schematics of the rest."""
    with open(ROOT / "signoff" / "lna.toml", "rb") as handle:
        project = tomllib.load(handle)
    drawn = {cell["name"] for cell in project.get("cell", []) if cell.get("layout")}
    return {bench["name"] for bench in project.get("bench", [])
            if drawn & set(bench.get("cell", []))}


# Benches whose figures come from the model or the logic rather than from transistors
SOURCES = {
    "model": "model, fitted to the extracted core",
    "search": "logic on the model",
    "flow": "routed layout",
}
COMPARED = {"model_gain": "model against extracted core", "model_g3": "model against extracted core"}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def main(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)

    extracted = drawn_benches()
    print("| Row | Limit | Typical (tt) | Worst | Worst at | Bench | From |")
    print("|---|---|---|---|---|---|---|")
    for row in rows():
        records = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        if not records:
            print(f"| {row['name']} | {limit_text(row)} {unit} | not built | | | {bench} | |")
            continue
        numbers = [(float(r["value"]), r["where"], r["netlist"]) for r in records]
        typical = [n for n in numbers if n[1] == "tt"]
        shown = f"{typical[0][0]:.4g}" if typical else ""
        kind = ", ".join(sorted({"RTL" if n[2] == "configured" else n[2] for n in numbers}))
        if kind == "schematic" and bench in extracted:
            kind = "extracted core"
        kind = COMPARED.get(row["name"], SOURCES.get(bench, kind))
        stretch = " (stretch)" if row.get("stretch") else ""
        if "min" in row and "max" in row:
            low, high = min(numbers), max(numbers)
            worst_text = f"{low[0]:.4g} to {high[0]:.4g} | {low[1]}, {high[1]}"
        else:
            worst = min(numbers) if "min" in row else max(numbers)
            worst_text = f"{worst[0]:.4g} | {worst[1]}"
        print(f"| {row['name']}{stretch} | {limit_text(row)} {unit} | {shown} | {worst_text} "
              f"| {bench} | {kind} |")


if __name__ == "__main__":
    main(sys.argv[1])
