"""Production screen of lna915: escapes of the onset test over the tank's Q, and trim drift."""

import argparse
import concurrent.futures
import hashlib
import json
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

from . import setup
from .trim import MIN_MARGIN, QCODE_MAX, TrimError, TrimResult, _Search

OUT = setup.ROOT / "build" / "screen"
SEED = 1

# Escapes
Q_SWEEP = [8.0, 7.0, 6.0, 5.5, 5.0, 4.5, 4.0]
Q_RESOLUTION = 0.1
ESCAPE_CORNERS = ["tt", "ss_hot", "ff_cold"]
WINDOW_LOW = 5
WINDOW_HIGH = 28

# Trim drift
DRIFT_PROCESS = {"ss": "wcs", "tt": "typ", "ff": "bcs"}
DRIFT_VDD = [1.08, 1.32]
TRIM_TEMP = 27
DRIFT_TEMPS = [-40, 0, 27, 60, 85, 105]
TEMP_RESOLUTION = 5
# The main bench costs ten times the rf bench, so it runs at the ends of the range only
DRIFT_MAIN_TEMPS = [-40, 105]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class ScreenError(RuntimeError):
    pass


# Rows
def rows():
    """The rf and main rows of the sign-off, each as (name, bench, figure, min, max, corners, stretch)."""
    project, limits = setup.config()
    found = []
    for spec in limits.get("spec", []) + project.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if bench not in ("rf", "main") or spec.get("samples"):
            continue
        found.append({"name": spec["name"], "bench": bench, "figure": figure, "min": spec.get("min"),
                      "max": spec.get("max"), "corners": spec.get("corners"),
                      "stretch": bool(spec.get("stretch"))})
    return found


def judge(corner_name, results, stretch=False):
    """Rows missed at one point, in the order of the configuration, as (row, text).

    results maps a bench to its Result; a bench that failed misses each of its rows.
    """
    missed = []
    for bench, result in results.items():
        if not result.ok:
            cause = result.error.split(" failed: ", 1)[-1]
            missed.append(("trim" if "trim failed" in result.error else bench, cause.split(", so ")[0]))
    for row in rows():
        if row["stretch"] != stretch:
            continue
        if row["corners"] and corner_name not in row["corners"]:
            continue
        result = results.get(row["bench"])
        if result is None or not result.ok:
            continue
        value = result.figures.get(row["figure"])
        if value is None:
            missed.append((row["name"], f"no figure {row['figure']}"))
        elif row["min"] is not None and value < row["min"]:
            missed.append((row["name"], f"{value:.4g} < {row['min']}"))
        elif row["max"] is not None and value > row["max"]:
            missed.append((row["name"], f"{value:.4g} > {row['max']}"))
    return missed


# Runs
class Result:
    def __init__(self, folder, data):
        self.folder = folder
        self.returncode = data["returncode"]
        self.figures = data["figures"]
        self.error = data.get("error", "")
        # the benches print the cause on a line of its own, ahead of the trim's log
        log = None if folder is None else Path(folder) / "log.txt"
        if self.returncode and log is not None and log.is_file():
            causes = [line for line in log.read_text().splitlines() if " failed: " in line]
            if causes:
                self.error = causes[0]
        self.cpu_s = self.figures.get("cpu_s")

    @property
    def ok(self):
        return self.returncode == 0

    @property
    def missing(self):
        return self.returncode is None


def corner_entry(name, process=None, vdd=None, temp=None):
    """A sign-off corner by name, or one made of the process's own res, cap and hbt corners."""
    if process is None:
        return dict(setup.corner(name))
    side = DRIFT_PROCESS[process]
    return {"name": name, "process": process, "vdd": vdd, "temp": temp, "res": side, "cap": side, "hbt": side}


def cells_for(q_tank):
    text = setup.cells_text()
    default = ".subckt inductors ap an gp gn sp sn tp tn vdd vss q_tank=8"
    if text.count(default) != 1:
        raise ScreenError("the inductors' subcircuit line with its q_tank default is not in the cells")
    return text.replace(default, default[:-1] + f"{q_tank:g}")


class Runner:
    """Bench processes, a few at a time, each in a folder of its own with its header and cells.

    A folder whose last run had the same command, header and cells is read back, not run again.
    """

    def __init__(self, jobs, cached_only=False):
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
        self.lock = threading.Lock()
        self.cached_only = cached_only

    def submit(self, folder, arguments, entry, q_tank=8.0):
        return self.pool.submit(self.run, Path(folder), arguments, entry, q_tank)

    def run(self, folder, arguments, entry, q_tank):
        folder.mkdir(parents=True, exist_ok=True)
        header = setup.header_text(entry)
        cells = cells_for(q_tank)
        key = hashlib.sha256("\n".join([" ".join(arguments), header, cells]).encode()).hexdigest()
        record = folder / "result.json"
        if record.is_file():
            data = json.loads(record.read_text())
            if data.get("key") == key:
                return Result(folder, data)
        if self.cached_only:
            return Result(folder, {"returncode": None, "figures": {}, "error": "not run"})

        (folder / "screen_header.spice").write_text(header)
        (folder / "screen_cells.spice").write_text(cells)
        env = dict(os.environ, SIGNOFF_HEADER=str(folder / "screen_header.spice"),
                   SIGNOFF_NETLIST=str(folder / "screen_cells.spice"), SIGNOFF_VDD=str(entry["vdd"]),
                   SIGNOFF_SEED=str(SEED), SIGNOFF_DIR=str(folder / "run"), PDK=setup.KIT)
        with self.lock:
            print(f"run {folder.relative_to(OUT)}: {' '.join(arguments)}", flush=True)
        child = subprocess.run([sys.executable, "-m", *arguments, "--run-dir", str(folder / "run")],
                               cwd=setup.ROOT, env=env, capture_output=True, text=True)
        (folder / "log.txt").write_text(child.stdout + child.stderr)
        figures = {}
        for line in child.stdout.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
        error = ""
        if child.returncode != 0:
            lines = [line for line in child.stderr.strip().splitlines() if line.strip()]
            causes = [line for line in lines if " failed: " in line]
            error = (causes or lines[-1:] or [f"exit {child.returncode}"])[0]
        data = {"key": key, "command": arguments, "corner": entry, "q_tank": q_tank,
                "returncode": child.returncode, "figures": figures, "error": error}
        record.write_text(json.dumps(data, indent=1))
        with self.lock:
            print(f"done {folder.relative_to(OUT)}: exit {child.returncode} {error}", flush=True)
        return Result(folder, data)


# Held codes
def held_trim(fcode, qcode):
    """A stand-in for the trim that keeps the factory's codes and finds this point's onset."""

    def trim_held(tank, f_target=915e6, max_runs=30):
        search = _Search(tank, f_target, max_runs)
        search.step = "held"
        final = search.response(fcode, qcode)
        search.step = "onset"
        onset = search.onset(fcode, min(qcode + MIN_MARGIN, QCODE_MAX))
        return TrimResult(fcode=fcode, qcode=qcode, onset=onset, margin=onset - qcode, f_peak=final.f_peak,
                          bw_3db=final.bw_3db, gain_915=final.gain_915, gain_band_min=final.gain_band_min,
                          runs=len(search.log), log=search.log, first_onset=onset, picked_qcode=qcode)

    return trim_held


def held_main(argv=None):
    """rf, main or the model's IIP3 at held codes: the benches' own code with the trim held."""
    parser = argparse.ArgumentParser(prog="python3 -m lna915.screen held")
    parser.add_argument("bench", choices=["rf", "main", "iip3"])
    parser.add_argument("--fcode", type=int, required=True)
    parser.add_argument("--qcode", type=int, required=True)
    parser.add_argument("--run-dir", required=True)
    args = parser.parse_args(argv)
    run_dir = os.path.abspath(args.run_dir)
    stand_in = held_trim(args.fcode, args.qcode)

    from . import bench, model
    from .measure import MeasureError
    from .report import cpu_seconds, emit
    try:
        if args.bench == "iip3":
            model.trim = stand_in
            fit = model.fit_transistors(Path(run_dir))
            fitted = model.Model(Path(run_dir) / "model", fit.params)
            try:
                emit("gain_model_db", fitted.gain_915(fit.qcode))
                value, slope_low, slope_high = model.intercept(fitted.two_tone(fit.qcode), "iip3")
            finally:
                fitted.close()
            if value is None:
                raise model.ModelError("the model's two-tone gives no intercept reading")
            emit("iip3_dbm", value)
            emit("im3_slope_min", slope_low)
            emit("im3_slope_max", slope_high)
            emit("cpu_s", cpu_seconds())
        else:
            bench.trim = stand_in
            (bench.rf if args.bench == "rf" else bench.main_bench)(run_dir)
    except (TrimError, model.ModelError, MeasureError) as error:
        print(f"held {args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


# Escapes
def escape_point(runner, q_tank):
    """Futures of one tank Q: rf and main at each corner, and the search at tt."""
    base = OUT / "escapes" / f"q{q_tank:g}"
    futures = {}
    for corner in ESCAPE_CORNERS:
        entry = corner_entry(corner)
        for name in ("rf", "main"):
            futures[(corner, name)] = runner.submit(base / corner / name, ["lna915.bench", name], entry, q_tank)
    futures[("tt", "search")] = runner.submit(base / "tt" / "search", ["lna915.search"], corner_entry("tt"), q_tank)
    return futures


def escape_summary(q_tank, futures):
    results = {key: future.result() for key, future in futures.items()}
    summary = {"q": q_tank, "corners": {}, "cpu_s": {}}
    for corner in ESCAPE_CORNERS:
        benches = {name: results[(corner, name)] for name in ("rf", "main")}
        rf = benches["rf"]
        summary["corners"][corner] = {
            "missed": judge(corner, benches),
            "stretch_missed": judge(corner, benches, stretch=True),
            "qcode": rf.figures.get("qcode"),
            "onset": rf.figures.get("onset_code"),
            "nf": rf.figures.get("nf_915_db"),
            "gain": rf.figures.get("gain_915_db"),
            "bw": rf.figures.get("bw_3db_mhz"),
        }
    for (corner, name), result in results.items():
        summary["cpu_s"].setdefault(name, []).append(result.cpu_s)
    search = results[("tt", "search")]
    summary["search"] = {"ok": search.ok, "error": search.error, "found": search.figures.get("search_found"),
                         "code": search.figures.get("search_code"), "onset": search.figures.get("onset_code")}
    summary["complete"] = not any(result.missing for result in results.values())
    summary["meets"] = all(not summary["corners"][c]["missed"] for c in ESCAPE_CORNERS) if summary["complete"] else None
    return summary


def reported(summary):
    """(found, code) that the test shifts out at tt.

    When the trim at tt finds no onset up to code 31, the model cannot be fitted, and the
    AC conductance at code 31 is still positive, so the tank never starts and the test reads found = 0.
    """
    search = summary["search"]
    if search["ok"] and search["found"] is not None:
        return int(search["found"]), None if search["code"] is None else int(search["code"])
    if not search["ok"] and "no onset up to QCODE" in search["error"]:
        return 0, None
    return None, None


def window_high(summaries):
    """Highest code of the pass window such that no die that misses a row reads inside it.

    The search reports onset or onset+1, never a code below the onset by AC, so the edge lies one
    code below the lowest tt onset, by AC or reported, of every die that misses a row.
    """
    lowest = WINDOW_HIGH + 1
    for summary in summaries:
        if summary["meets"] is not False:
            continue
        found, code = reported(summary)
        candidates = [summary["corners"]["tt"]["onset"], summary["search"]["onset"], code if found else None]
        for value in candidates:
            if value is not None:
                lowest = min(lowest, int(value))
    return min(WINDOW_HIGH, lowest - 1)


def escape_table(summaries, high):
    lines = ["| Tank Q | tt | ss_hot | ff_cold | Onset by AC at tt | Reported at tt | Screen | Outcome |",
             "|---|---|---|---|---|---|---|---|"]
    for summary in sorted(summaries, key=lambda s: -s["q"]):
        if not summary["complete"]:
            lines.append(f"| {summary['q']:g} | " + " | ".join(["not run"] * 7) + " |")
            continue
        cells = []
        for corner in ESCAPE_CORNERS:
            point = summary["corners"][corner]
            if point["missed"]:
                name, text = point["missed"][0]
                cells.append(f"{name} ({text})")
            else:
                cells.append(f"met (Q{point['qcode']:.0f}, onset {point['onset']:.0f})")
        found, code = reported(summary)
        shown = {None: "no reading", 0: "found = 0"}.get(found, f"{code}")
        inside = bool(found) and WINDOW_LOW <= code <= high
        if summary["meets"]:
            outcome = "pass" if inside else "overkill"
        else:
            outcome = "escape" if inside else "caught"
        onset = summary["corners"]["tt"]["onset"]
        cells += ["none" if onset is None else f"{onset:.0f}", shown, "inside" if inside else "outside", outcome]
        lines.append(f"| {summary['q']:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def escapes(runner, sweep):
    summaries = {}
    pending = {q: escape_point(runner, q) for q in sweep}
    for q, futures in pending.items():
        summaries[q] = escape_summary(q, futures)
        print(f"Q {q:g}: meets every row: {summaries[q]['meets']}", flush=True)

    # refine between the last Q that meets every row and the first that does not
    for _ in range(8):
        ordered = sorted(summaries, reverse=True)
        if not all(summaries[q]["complete"] for q in ordered):
            break
        good = [q for q in ordered if summaries[q]["meets"]]
        bad = [q for q in ordered if not summaries[q]["meets"]]
        if not good or not bad:
            break
        lowest_good = min(good)
        highest_bad = max(q for q in bad if q < lowest_good) if any(q < lowest_good for q in bad) else None
        if highest_bad is None or lowest_good - highest_bad <= Q_RESOLUTION + 1e-9:
            break
        middle = round(0.5 * (lowest_good + highest_bad), 3)
        summaries[middle] = escape_summary(middle, escape_point(runner, middle))
        print(f"Q {middle:g}: meets every row: {summaries[middle]['meets']}", flush=True)

    values = list(summaries.values())
    high = window_high(values)
    (OUT / "escapes").mkdir(parents=True, exist_ok=True)
    (OUT / "escapes" / "summary.json").write_text(json.dumps({"window_high": high, "points": values}, indent=1))
    print(escape_table(values, high))
    print(f"\npass window: found = 1 and code {WINDOW_LOW} to {high}")
    return values, high


# Trim drift
def drift_name(process, vdd):
    return f"{process}_{vdd:.2f}v"


def drift_point(runner, process, vdd, trimmed, temp, with_main=False):
    entry = corner_entry(f"{drift_name(process, vdd)}_{temp:g}c", process, vdd, temp)
    base = OUT / "drift" / drift_name(process, vdd) / f"{temp:g}c"
    codes = ["--fcode", str(trimmed["fcode"]), "--qcode", str(trimmed["qcode"])]
    names = ["rf", "iip3"] + (["main"] if with_main or temp in DRIFT_MAIN_TEMPS else [])
    return {name: runner.submit(base / name, ["lna915.screen", "held", name, *codes], entry) for name in names}


def drift_summary(process, vdd, temp, futures):
    results = {name: future.result() for name, future in futures.items()}
    name = f"{drift_name(process, vdd)}_{temp:g}c"
    benches = {key: results[key] for key in ("rf", "main") if key in results}
    rf = results["rf"]
    figures = rf.figures if rf.ok else {}
    iip3 = results["iip3"]
    missed = judge(name, benches)
    if not iip3.ok:
        missed.append(("iip3", f"model failed: {iip3.error}"))
    elif iip3.figures.get("iip3_dbm", -99) < -22:
        missed.append(("iip3", f"{iip3.figures['iip3_dbm']:.4g} < -22"))
    return {"process": process, "vdd": vdd, "temp": temp, "missed": missed, "main": "main" in results,
            "complete": not any(result.missing for result in results.values()),
            "margin": figures.get("onset_margin_codes"), "onset": figures.get("onset_code"),
            "gain": figures.get("gain_915_db"), "bw": figures.get("bw_3db_mhz"),
            "rejection": figures.get("rejection_775_db"), "nf": figures.get("nf_915_db"),
            "iip3": iip3.figures.get("iip3_dbm") if iip3.ok else None,
            "error": "" if rf.ok else rf.error,
            "cpu_s": {key: result.cpu_s for key, result in results.items()}}


def holds(summary):
    return not summary["missed"]


def drift_range(points):
    """Widest span of temperatures around 27 C over which every point holds."""
    ordered = sorted((p for p in points if p["complete"]), key=lambda p: p["temp"])
    temps = [p["temp"] for p in ordered]
    if TRIM_TEMP not in temps:
        return None
    start = temps.index(TRIM_TEMP)
    if not holds(ordered[start]):
        return None
    low = high = start
    while low > 0 and holds(ordered[low - 1]):
        low -= 1
    while high < len(ordered) - 1 and holds(ordered[high + 1]):
        high += 1
    return temps[low], temps[high]


def drift(runner, temps):
    trims = {}
    for process in DRIFT_PROCESS:
        for vdd in DRIFT_VDD:
            entry = corner_entry(f"{drift_name(process, vdd)}_trim", process, vdd, TRIM_TEMP)
            trims[(process, vdd)] = runner.submit(OUT / "drift" / drift_name(process, vdd) / "trim",
                                                  ["lna915.bench", "rf"], entry)
    pending = {}
    trimmed = {}
    for key, future in trims.items():
        result = future.result()
        if result.missing:
            continue
        if not result.ok:
            raise ScreenError(f"trim at {drift_name(*key)} failed: {result.error}")
        trimmed[key] = {"fcode": int(result.figures["centre_code"]), "qcode": int(result.figures["qcode"]),
                        "onset": int(result.figures["onset_code"]), "cpu_s": result.cpu_s}
        for temp in temps:
            pending[(*key, temp)] = drift_point(runner, *key, trimmed[key], temp)

    points = {key: drift_summary(*key, futures) for key, futures in pending.items()}

    # refine each edge of the range to TEMP_RESOLUTION
    main_rows = {row["name"] for row in rows() if row["bench"] == "main"}
    for _ in range(6):
        added = {}
        for key in trimmed:
            own = [p for k, p in points.items() if k[:2] == key]
            span = drift_range(own)
            if span is None:
                continue
            ordered = sorted(p["temp"] for p in own if p["complete"])
            for edge, step in ((span[0], -1), (span[1], 1)):
                index = ordered.index(edge)
                if not 0 <= index + step < len(ordered):
                    continue
                outside = ordered[index + step]
                if abs(outside - edge) > TEMP_RESOLUTION:
                    temp = round(0.5 * (edge + outside))
                    # a point between runs the main bench too when the one outside missed a main row
                    missed = {name for name, _ in points[(*key, outside)]["missed"]}
                    with_main = bool(missed & main_rows)
                    if (*key, temp) not in points and (*key, temp) not in added:
                        added[(*key, temp)] = drift_point(runner, *key, trimmed[key], temp, with_main)
        if not added:
            break
        points.update({key: drift_summary(*key, futures) for key, futures in added.items()})

    ranges = {}
    for key in trimmed:
        span = drift_range([p for k, p in points.items() if k[:2] == key])
        ranges[drift_name(*key)] = span
    values = list(points.values())
    (OUT / "drift").mkdir(parents=True, exist_ok=True)
    (OUT / "drift" / "summary.json").write_text(json.dumps(
        {"trims": {drift_name(*k): v for k, v in trimmed.items()}, "ranges": ranges, "points": values}, indent=1))
    print(drift_table(trimmed, values, ranges))
    return trimmed, values, ranges


def drift_table(trimmed, points, ranges):
    lines = ["| Trim | Temperature (C) | Onset | Margin (codes) | Gain at 915 MHz (dB) | Bandwidth (MHz) "
             "| Rejection at 775 MHz (dB) | Noise figure (dB) | IIP3, model (dBm) | Rows |",
             "|---|---|---|---|---|---|---|---|---|---|"]

    def shown(value, digits=2):
        return "n/a" if value is None else f"{value:.{digits}f}"

    for point in sorted(points, key=lambda p: (list(DRIFT_PROCESS).index(p["process"]), p["vdd"], p["temp"])):
        key = (point["process"], point["vdd"])
        codes = trimmed[key]
        if not point["complete"]:
            lines.append(f"| {drift_name(*key)} F{codes['fcode']} Q{codes['qcode']} | {point['temp']:g} | "
                         + " | ".join(["not run"] * 8) + " |")
            continue
        rows_text = "met" if not point["missed"] else ", ".join(name for name, _ in point["missed"])
        lines.append(f"| {drift_name(*key)} F{codes['fcode']} Q{codes['qcode']} | {point['temp']:g} | "
                     f"{shown(point['onset'], 0)} | {shown(point['margin'], 0)} | {shown(point['gain'])} | "
                     f"{shown(point['bw'])} | {shown(point['rejection'])} | {shown(point['nf'])} | "
                     f"{shown(point['iip3'])} | {rows_text} |")
    lines.append("")
    for name, span in ranges.items():
        lines.append(f"{name}: " + ("no range: 27 C misses a row or has not run" if span is None
                                    else f"{span[0]:g} to {span[1]:g} C"))
    return "\n".join(lines)


def cpu_table():
    """CPU seconds of every run under OUT, by kind of run."""
    kinds = {}
    for record in sorted(OUT.glob("**/result.json")):
        data = json.loads(record.read_text())
        command = data["command"]
        kind = " ".join(command[1:3]) if command[0] == "lna915.screen" else " ".join(command)
        cpu = data["figures"].get("cpu_s")
        entry = kinds.setdefault(kind, {"runs": 0, "timed": 0, "total": 0.0, "tt": []})
        entry["runs"] += 1
        if cpu is not None:
            entry["timed"] += 1
            entry["total"] += cpu
            if data["corner"]["name"] == "tt" and data.get("q_tank") == 8.0:
                entry["tt"].append(cpu)
    lines = ["| Run | Runs | Runs that printed cpu_s | CPU seconds, total | CPU seconds, mean | At tt, Q 8 |",
             "|---|---|---|---|---|---|"]
    for kind, entry in sorted(kinds.items()):
        mean = entry["total"] / entry["timed"] if entry["timed"] else None
        lines.append(f"| {kind} | {entry['runs']} | {entry['timed']} | {entry['total']:.0f} | "
                     f"{'n/a' if mean is None else f'{mean:.0f}'} | "
                     f"{', '.join(f'{value:.0f}' for value in entry['tt']) or 'n/a'} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "held":
        return held_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m lna915.screen")
    parser.add_argument("part", choices=["escapes", "drift", "all"])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--q", type=float, nargs="+", default=Q_SWEEP)
    parser.add_argument("--temps", type=float, nargs="+", default=DRIFT_TEMPS)
    parser.add_argument("--cached", action="store_true", help="tables from finished runs only, running none")
    args = parser.parse_args(argv)
    runner = Runner(args.jobs, cached_only=args.cached)
    parts = {"escapes": lambda: escapes(runner, args.q), "drift": lambda: drift(runner, args.temps)}
    chosen = list(parts) if args.part == "all" else [args.part]
    failures = []

    # Both parts share the pool. The escapes go in first, since their refinement runs one Q at a time.
    def part(name):
        try:
            parts[name]()
        except Exception as error:
            failures.append(f"{name}: {type(error).__name__}: {error}")

    threads = [threading.Thread(target=part, args=(name,)) for name in chosen]
    for thread in threads:
        thread.start()
        thread.join(timeout=1)
    for thread in threads:
        thread.join()
    runner.pool.shutdown()
    print(cpu_table())
    for failure in failures:
        print(f"screen failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
