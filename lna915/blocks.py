"""Block benches at a corner, at the crossings of the ranges, and the detector under mismatch."""

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .runner import NgspiceError, command_errors, kit_osdi_commands
from .setup import CROSSINGS, KIT, ROOT, SetupError, any_corner, cells_text, config, corner, header_text

BENCHES = ROOT / "benches" / "blocks"
BUILD = ROOT / "build" / "blocks"
EXTRACTED = ROOT / "build" / "extracted"
MISMATCH_SEEDS = tuple(range(1, 26))
JOBS = 2

# Which netlist of a drawn block a bench simulates: its schematic, Magic's extraction, or the
# extraction with parallel fingers merged (the one the whole circuit simulates).
NETLISTS = ("schematic", "magic", "merged")
SIGNOFF_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
DETECTOR_NETLISTS = ("magic", "merged")


class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Block:
    deck: str
    cells: tuple
    cosim: bool = False
    internal: tuple = ()


# internal names are .meas results that ngspice prints on its own
BLOCKS = {
    "env_det": Block("env_det_tb.sp", ("env_det",), internal=("tcross",)),
    "kick": Block("kick_tb.sp", ("kick",)),
    "out_buffer": Block("out_buffer_tb.sp", ("out_buffer",)),
    "test_ctrl": Block("test_ctrl_cosim.sp", ("test_ctrl",), cosim=True),
}
QCELL = "qcell"


@dataclass(frozen=True)
class Limit:
    figure: str
    low: float = None
    high: float = None
    source: str = ""

    def holds(self, value):
        if value is None or not math.isfinite(value):
            return False
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        return True

    def text(self):
        if self.low is not None and self.high is not None:
            if self.low == self.high:
                return f"= {self.low:g}"
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        return f"<= {self.high:g}"


# Limits of each block, from its architecture budget or its own bench. The Q cell has rows of its own.
LIMITS = {
    "env_det": (
        Limit("threshold_tank_mvpp", 60, 140, "Test mode: threshold 60 to 140 mVpp at the tank on every netlist"),
        Limit("threshold_out_mvpp", 35, 140, "Test mode: threshold 35 to 140 mVpp at the output"),
        Limit("idle_high", high=0, source="DET low with no signal"),
        Limit("asserted_20mvpp", high=0, source="Test mode: DET low two codes below onset (under 20 mVpp)"),
        Limit("det_off_low", low=1, high=1, source="Test mode: detector off in normal mode"),
    ),
    "kick": (
        Limit("ring_rise_out_mvpp", 2, 8, "Test mode: kick of 2 to 8 mVpp at the output"),
        Limit("return_ratio_db", high=-20, source="Test mode: the return edge rings 20 dB below the kick"),
        Limit("cload_diff_ff", -0.5, 0.5, "The macro: tp and tn loaded alike with KICK low"),
    ),
    "out_buffer": (
        Limit("gain_diff", low=0.85, source="Blocks: gain of at least 0.85 into 0.5 pF"),
    ),
    "test_ctrl": (
        Limit("cosim_failures", high=0, source="the bench's own checks of pins, timing and codes"),
        Limit("found_1", 1, 1, "the bench's first search finds DET"),
        Limit("code_1", 10, 10, "the bench's first search shifts out code 10"),
        Limit("found_2", 1, 1, "the bench's second search finds DET"),
        Limit("code_2", 5, 5, "the bench's second search shifts out code 5"),
    ),
}


def bench_rows(bench, specs):
    """Limits from the project's rows on one bench's figures, leaving out the mismatch rows."""
    prefix = f"{bench}."
    return tuple(
        Limit(row["figure"][len(prefix):], row.get("min"), row.get("max"), f"row {row['name']}")
        for row in specs
        if row["figure"].startswith(prefix) and "samples" not in row
    )


def limits_for(block):
    if block in LIMITS:
        return LIMITS[block]
    project, locked = config()
    rows = bench_rows(block, list(locked.get("spec", [])) + list(project.get("spec", [])))
    if not rows:
        raise BlockError(f"no rows on {block} figures in signoff/lna.toml")
    return rows


@dataclass
class Result:
    block: str
    corner: str
    seed: int = None
    run_dir: Path = None
    figures: dict = field(default_factory=dict)
    error: str = ""
    cpu_s: float = 0.0
    netlist: str = "schematic"

    @property
    def label(self):
        label = self.corner if self.seed is None else f"{self.corner} seed {self.seed}"
        return label if self.netlist == "schematic" else f"{label} {self.netlist}"


# Figures
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """Every "name = value" line, the last one winning. A value that is no finite number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BlockError(f"figure {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BlockError(f"figure {name} is {value}")
        figures[name] = number
    return figures


def derive(block, figures, entry, buffer_gain):
    """Tank figures carried to the output through the buffer."""
    derived = {}
    if block == "env_det":
        if "threshold_tank_mvpp" in figures:
            derived["threshold_out_mvpp"] = figures["threshold_tank_mvpp"] * buffer_gain
        if "det_off_max_mv" in figures:
            derived["det_off_low"] = float(figures["det_off_max_mv"] < 500 * entry["vdd"])
    if block == "kick":
        if "ring_rise_mvpp" in figures:
            derived["ring_rise_out_mvpp"] = figures["ring_rise_mvpp"] * buffer_gain
    return derived


def judge(result):
    """Rows of (figure, value, limit text, verdict) for the judged figures of one run."""
    rows = []
    try:
        limits = limits_for(result.block)
    except BlockError as error:
        return [("limits", None, str(error), "MISSING")]
    for limit in limits:
        value = result.figures.get(limit.figure)
        if value is None:
            verdict = "MISSING"
        else:
            verdict = "pass" if limit.holds(value) else "FAIL"
        rows.append((limit.figure, value, limit.text(), verdict))
    return rows


# Run folders
def spiceinit_text():
    lines = ["set num_threads=1"] + kit_osdi_commands()
    return "\n".join(lines) + "\n"


def netlist_path(cell, netlist):
    if netlist == "schematic":
        return ROOT / "spice" / f"{cell}.spice"
    if netlist == "magic":
        return EXTRACTED / f"{cell}.spice"
    if netlist == "merged":
        return EXTRACTED / f"{cell}_merged.spice"
    raise BlockError(f"no netlist kind {netlist!r}")


def prepare(block, entry, run_dir, seed=None, mismatch=False, netlist="schematic"):
    bench = BLOCKS[block]
    run = Path(run_dir)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)

    header = header_text(entry, mismatch=mismatch)
    # the kit's agauss draws follow this seed, and a run without it takes the process id
    if seed is not None:
        header += f".options seed={int(seed)}\n"
    (run / "header.spice").write_text(header)
    (run / ".spiceinit").write_text(spiceinit_text())
    shutil.copyfile(BENCHES / bench.deck, run / bench.deck)
    for cell in bench.cells:
        source = netlist_path(cell, netlist)
        if not source.is_file():
            raise BlockError(f"{source} is missing: run make extract first")
        shutil.copyfile(source, run / f"{cell}.spice")

    if bench.cosim:
        library = ROOT / "build" / "test_ctrl.so"
        if not library.is_file():
            raise BlockError(f"{library} is missing: run make cosim first")
        (run / "test_ctrl.so").symlink_to(library)
    return run


def execute(command, cwd, log, environment=None):
    """Run one child with its output in log, and return its status, text and CPU seconds."""
    environment = dict(os.environ, PDK=KIT, **(environment or {}))
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, Path(log).read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def run_block(block, entry, run_dir, seed=None, mismatch=False, netlist="schematic"):
    result = Result(block, entry["name"], seed, Path(run_dir), netlist=netlist)
    try:
        run = prepare(block, entry, run_dir, seed, mismatch, netlist)
        command = ["ngspice", "-b", BLOCKS[block].deck]
        status, text, result.cpu_s = execute(command, run, run / "ngspice.log")
        result.figures = parse_figures(text)
        for name in BLOCKS[block].internal:
            result.figures.pop(name, None)
        errors = [line.strip() for line in command_errors(text.splitlines())]
        if errors:
            result.error = " | ".join(errors[:4])
        elif status != 0:
            result.error = f"ngspice exited with {status}"
    except (BlockError, NgspiceError, SetupError, OSError) as error:
        result.error = str(error)
    return result


def run_qcell(entry, run_dir):
    """The Q cell's DC bench through its own module, on a header and netlist written here."""
    result = Result(QCELL, entry["name"], None, Path(run_dir))
    try:
        run = Path(run_dir)
        if run.exists():
            shutil.rmtree(run)
        run.mkdir(parents=True)
        (run / "header.spice").write_text(header_text(entry))
        (run / "cells.spice").write_text(cells_text())
        environment = {"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice")}
        command = [sys.executable, "-m", "lna915.qcell", str(run)]
        status, text, result.cpu_s = execute(command, ROOT, run / "qcell.log", environment)
        result.figures = parse_figures(text)
        if status != 0:
            lines = [line for line in text.splitlines() if line.strip()]
            result.error = f"qcell exited with {status}: {lines[-1] if lines else 'no output'}"
    except (BlockError, NgspiceError, SetupError, OSError) as error:
        result.error = str(error)
    return result


def run_one(block, entry, seed=None, mismatch=False, netlist="schematic"):
    name = entry["name"] if seed is None else f"{entry['name']}-seed{seed}"
    if netlist != "schematic":
        name = f"{name}-{netlist}"
    run_dir = BUILD / block / name
    try:
        if block == QCELL:
            return run_qcell(entry, run_dir)
        return run_block(block, entry, run_dir, seed, mismatch, netlist)
    except Exception as error:
        # a crash of the runner itself still counts as a failed run
        return Result(block, entry["name"], seed, run_dir, error=f"{type(error).__name__}: {error}", netlist=netlist)


def run_all(jobs, workers=JOBS):
    """Run (block, entry, seed, mismatch[, netlist]) jobs, at most workers at a time, in order of the list."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, *job) for job in jobs]
        return [future.result() for future in futures]


def finish(results):
    """Carry tank figures to the output through each corner's own buffer gain."""
    gains = {}
    for result in results:
        if result.block == "out_buffer" and result.seed is None and not result.error:
            gains[result.corner] = result.figures.get("gain_diff")
    for result in results:
        gain = gains.get(result.corner)
        if gain is None and result.block in ("env_det", "kick"):
            result.error = result.error or "no buffer gain at this corner"
            continue
        result.figures.update(derive(result.block, result.figures, any_corner(result.corner), gain))
    return results


# Reports
def result_lines(result):
    lines = []
    if result.error:
        lines.append(f"{result.block:10} {result.label:18} run failed: {result.error}")
    judged = set()
    for figure, value, limit, verdict in judge(result):
        judged.add(figure)
        shown = "-" if value is None else f"{value:.4g}"
        lines.append(f"{result.block:10} {result.label:18} {figure:26} {shown:>10}  {limit:14} {verdict}")
    for figure, value in result.figures.items():
        if figure not in judged:
            lines.append(f"{result.block:10} {result.label:18} {figure:26} {value:>10.4g}  {'no limit':14} -")
    lines.append(f"{result.block:10} {result.label:18} {'cpu_s':26} {result.cpu_s:>10.1f}  {'no limit':14} -")
    return lines


def failures(results):
    count = 0
    for result in results:
        if result.error:
            count += 1
        count += sum(1 for row in judge(result) if row[3] != "pass")
    return count


def netlist_digests():
    """Short digests of the block netlists, since other work may change them between runs."""
    parts = []
    for path in sorted((ROOT / "spice").glob("*.spice")):
        parts.append(f"{path.stem} {hashlib.sha1(path.read_bytes()).hexdigest()[:10]}")
    return "netlists: " + ", ".join(parts)


def write_report(path, title, results, extra=(), digests=""):
    lines = [title, "block      run                figure                          value  limit          verdict"]
    for result in results:
        lines += result_lines(result)
    lines += list(extra)
    if digests:
        lines.append(digests)
    lines.append(f"failures = {failures(results)}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)


# Commands
def blocks_for(names):
    """The buffer runs with any bench whose figures it carries to the output."""
    chosen = list(names)
    if any(name in ("env_det", "kick") for name in chosen) and "out_buffer" not in chosen:
        chosen.insert(0, "out_buffer")
    return chosen


def command_run(names, corners):
    digests = netlist_digests()
    jobs = [(block, any_corner(corner), None, False) for corner in corners for block in blocks_for(names)]
    results = finish(run_all(jobs))
    label = "_".join(corners)
    write_report(BUILD / f"blocks-{label}.txt", f"Block benches at {', '.join(corners)}, schematic", results, digests=digests)
    return results


def detector_jobs(entries):
    """env_det on both extractions at each entry, with the buffer whose gain carries it to the output."""
    jobs = []
    for entry in entries:
        jobs.append(("out_buffer", entry, None, False))
        jobs += [("env_det", entry, None, False, netlist) for netlist in DETECTOR_NETLISTS]
    return jobs


def detector_summary(results):
    """One line per netlist with the threshold's range at the tank over every run that gave one."""
    lines = []
    for netlist in DETECTOR_NETLISTS:
        runs = [result for result in results if result.block == "env_det" and result.netlist == netlist]
        values = [(result.figures["threshold_tank_mvpp"], result.label) for result in runs
                  if "threshold_tank_mvpp" in result.figures]
        if not values:
            lines.append(f"env_det on {netlist}: no threshold from any run")
            continue
        low, high = min(values), max(values)
        lines.append(f"env_det on {netlist}: threshold {low[0]:.4g} mVpp ({low[1]}) to {high[0]:.4g} mVpp "
                     f"({high[1]}) at the tank, {len(values)} of {len(runs)} runs")
    return lines


def corner_lines(entries):
    return ["corners:"] + [f"{e['name']}: {e['process']}, {e['temp']} C, {e['vdd']} V, res and cap {e['res']}"
                           for e in entries]


def command_crossings():
    digests = netlist_digests()
    signoff_corners = [corner(name) for name in SIGNOFF_CORNERS]
    jobs = detector_jobs(signoff_corners + CROSSINGS)
    jobs += [(block, entry, None, False) for entry in CROSSINGS for block in ("kick", "test_ctrl", QCELL)]
    results = finish(run_all(jobs))
    extra = detector_summary(results) + corner_lines(CROSSINGS)
    title = ("Block benches at the crossings, and env_det also at the sign-off corners; "
             "env_det on Magic's and the merged extraction, the others schematic")
    write_report(BUILD / "crossings.txt", title, results, extra, digests)
    return results


def command_detector():
    digests = netlist_digests()
    signoff_corners = [corner(name) for name in SIGNOFF_CORNERS]
    results = finish(run_all(detector_jobs(signoff_corners + CROSSINGS)))
    extra = detector_summary(results) + corner_lines(CROSSINGS)
    title = "env_det on Magic's and the merged extraction at the sign-off corners and the crossings"
    write_report(BUILD / "detector.txt", title, results, extra, digests)
    return results


def spread_line(name, runs):
    """The threshold's range, mean and 3-sigma bounds at the tank over the seeds of one corner."""
    tank = [result.figures["threshold_tank_mvpp"] for result in runs if "threshold_tank_mvpp" in result.figures]
    if len(tank) < 2:
        return f"{name}: threshold from {len(tank)} of {len(runs)} seeds, too few for a spread"
    mean = sum(tank) / len(tank)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in tank) / (len(tank) - 1))
    return (f"{name}: threshold {min(tank):.4g} to {max(tank):.4g} mVpp at the tank over {len(tank)} of "
            f"{len(runs)} seeds, mean {mean:.4g}, sigma {sigma:.3g}, mean - 3 sigma {mean - 3 * sigma:.4g}, "
            f"mean + 3 sigma {mean + 3 * sigma:.4g}")


def command_mismatch(corners, seeds, netlist):
    digests = netlist_digests()
    jobs = [("out_buffer", any_corner(name), None, False) for name in corners]
    jobs += [("env_det", any_corner(name), seed, True, netlist) for name in corners for seed in seeds]
    results = finish(run_all(jobs))

    summary = [spread_line(name, [result for result in results
                                  if result.block == "env_det" and result.corner == name]) for name in corners]
    title = f"env_det under mismatch, {netlist} netlist"
    write_report(BUILD / f"detector-mismatch-{netlist}.txt", title, results, summary, digests)
    return results


def seed_list(text):
    seeds = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        seeds += range(int(low), int(high or low) + 1)
    if not seeds:
        raise argparse.ArgumentTypeError(f"no seeds in {text!r}")
    return seeds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.blocks")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="block benches at one or more corners")
    run.add_argument("blocks", nargs="+", choices=sorted(BLOCKS) + [QCELL])
    run.add_argument("--corner", action="append", dest="corners")
    commands.add_parser("crossings", help="every block bench at the crossings, env_det also at the sign-off corners")
    commands.add_parser("detector", help="env_det on both extractions at the sign-off corners and the crossings")
    mismatch = commands.add_parser("mismatch", help="env_det with the kit's mismatch models")
    mismatch.add_argument("--corner", action="append", dest="corners")
    mismatch.add_argument("--seeds", type=seed_list, default=list(MISMATCH_SEEDS))
    mismatch.add_argument("--netlist", choices=NETLISTS, default="merged")
    arguments = parser.parse_args(argv)

    # the kit's OSDI paths are built from PDK, which a shell may set to another kit
    os.environ["PDK"] = KIT
    start = time.monotonic()
    if arguments.command == "run":
        results = command_run(arguments.blocks, arguments.corners or ["tt"])
    elif arguments.command == "crossings":
        results = command_crossings()
    elif arguments.command == "detector":
        results = command_detector()
    else:
        results = command_mismatch(arguments.corners or ["tt"], arguments.seeds, arguments.netlist)
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 1 if failures(results) else 0


if __name__ == "__main__":
    sys.exit(main())
