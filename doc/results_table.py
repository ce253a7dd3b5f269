"""Generator of the results tables in README.md and doc/datasheet.md, from a whole sign-off run.

Usage, from the project's root after `signoff run` on every configuration:
    python3 doc/results_table.py spec     the specification's rows (README)
    python3 doc/results_table.py own      the project's own rows of signoff/lna.toml (datasheet)
    python3 doc/results_table.py blocks   each drawn block's own row (datasheet)
    python3 doc/results_table.py cpu      the CPU seconds that each bench printed (datasheet)
Each prints a Markdown table with the typical figure and the worst corner of each row.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


# Benches whose figures come from the model or the logic rather than from transistors
SOURCES = {
    "model": "model, fitted to the extracted blocks",
    "search": "logic on the model",
    "flow": "routed layout",
    "logic": "RTL",
}
COMPARED = {"model_gain": "model against extracted blocks", "model_g3": "model against extracted blocks"}
NETLISTS = {"layout": "extracted", "extracted": "extracted", "schematic": "schematic"}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def values(config):
    found = {}
    with open(RUNS / config / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], []).append(record)
    return found


def drawn_benches():
    """Benches whose listed cells are all drawn, but for the lumped inductors and the logic."""
    project = load("signoff/lna.toml")
    drawn = {cell["name"] for cell in project.get("cell", []) if cell.get("layout")}
    undrawable = {"inductors", "test_ctrl"}
    return {bench["name"] for bench in project.get("bench", [])
            if bench.get("cell") and set(bench["cell"]) - undrawable <= drawn}


def table(rows, found, bench_column=True):
    extracted = drawn_benches()
    head = "| Row | Limit | Typical (tt) | Worst | Worst at |" + (" Bench | From |" if bench_column else "")
    print(head)
    print("|" + "---|" * (head.count("|") - 1))
    for row in rows:
        records = found.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        tail = f" {bench} | |" if bench_column else ""
        if not records:
            print(f"| {row['name']} | {limit_text(row)} {unit} | not run | | |{tail}")
            continue
        numbers = [(float(r["value"]), r["where"], r["netlist"]) for r in records]
        typical = [n for n in numbers if n[1] == "tt"]
        shown = f"{typical[0][0]:.4g}" if typical else ""
        kind = ", ".join(sorted({NETLISTS.get(n[2], n[2]) for n in numbers}))
        # signoff calls a run schematic while any listed cell (the inductors, the logic) has no layout
        if kind == "schematic" and bench in extracted:
            kind = "every block extracted (signoff: schematic)"
        kind = COMPARED.get(row["name"], SOURCES.get(bench, kind))
        stretch = " (stretch)" if row.get("stretch") else ""
        if "min" in row and "max" in row:
            low, high = min(numbers), max(numbers)
            worst_text = f"{low[0]:.4g} to {high[0]:.4g} | {low[1]}, {high[1]}"
        else:
            worst = min(numbers) if "min" in row else max(numbers)
            worst_text = f"{worst[0]:.4g} | {worst[1]}"
        tail = f" {bench} | {kind} |" if bench_column else ""
        print(f"| {row['name']}{stretch} | {limit_text(row)} {unit} | {shown} | {worst_text} |{tail}")


def blocks():
    print("| Block | Row | Limit | tt | ss_cold | ss_hot | ff_cold |")
    print("|---|---|---|---|---|---|---|")
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        config = load(path.relative_to(ROOT))
        if config.get("kind") != "analog":
            continue
        found = values(path.stem)
        for row in config.get("spec", []):
            records = found.get(row["name"], [])
            by_corner = {r["where"]: float(r["value"]) for r in records}
            cells = [f"{by_corner[c]:.4g}" if c in by_corner else "" for c in
                     ("tt", "ss_cold", "ss_hot", "ff_cold")]
            samples = [float(r["value"]) for r in records if "sample" in r["where"]]
            if samples:
                cells[0] = f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)} samples)"
            print(f"| {config['cell'][0]['name']} | {row['name']} | {limit_text(row)} "
                  f"{row.get('unit', '')} | " + " | ".join(cells) + " |")


def cpu():
    print("| Bench | Runs | CPU seconds |")
    print("|---|---|---|")
    for bench in load("signoff/lna.toml").get("bench", []):
        logs = sorted((RUNS / "lna" / "spec" / bench["name"]).glob("**/command.log"))
        seconds = []
        for log in logs:
            found = re.findall(r"^cpu_s = ([0-9.eE+-]+)", log.read_text(), re.M)
            if found:
                seconds.append(float(found[-1]))
        if not logs:
            continue
        total = f"{sum(seconds):.0f}" if seconds else "not printed"
        print(f"| {bench['name']} | {len(logs)} | {total} |")


def main(mode):
    if mode == "spec":
        table(load("signoff/lna.limits.toml")["spec"], values("lna"))
    elif mode == "own":
        table(load("signoff/lna.toml").get("spec", []), values("lna"))
    elif mode == "blocks":
        blocks()
    elif mode == "cpu":
        cpu()
    else:
        raise SystemExit(f"unknown table {mode!r}: spec, own, blocks or cpu")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "spec")
