#!/usr/bin/env python3
"""test_ctrl through the stock OpenROAD flow on ihp-sg13g2, then its routed netlist in Icarus."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
GATE = WORK / "gate"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

PLATFORM = "ihp-sg13g2"
DESIGN = "test_ctrl"
NUM_CORES = 2
LOGS = WORK / "logs" / PLATFORM / DESIGN / "base"
RESULTS = WORK / "results" / PLATFORM / DESIGN / "base"
PLATFORM_LIB = FLOW_HOME / "platforms" / PLATFORM / "lib"
CORNER_LIBS = {
    "slow": PLATFORM_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CELL_MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
TESTBENCH = ROOT / "tests" / "logic" / "tb_gate_release.sv"
RELEASE_OFFSETS = 20


class FlowError(Exception):
    pass


def run(command, log, cwd=ROOT, env=None):
    with open(log, "w") as stream:
        status = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        print("\n".join(lines[-30:]))
        raise FlowError(f"{Path(command[0]).name} exited with {status}, see {log}")


def metric(name, key):
    path = LOGS / name
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    metrics = json.loads(path.read_text())
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path.name} has no number under {key}")
    return value


def check_tools():
    missing = [tool for tool in ("make", "yosys", "openroad", "klayout", "iverilog", "vvp")
               if shutil.which(tool) is None]
    if missing:
        raise FlowError("missing tools: " + " ".join(missing))
    for path in [FLOW_HOME / "Makefile", CELL_MODELS / "sg13g2_stdcell.v", *CORNER_LIBS.values()]:
        if not path.is_file():
            raise FlowError(f"missing {path}")


def run_flow():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # Yosys's abc can hang under a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME))
    run(["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={WORK}", f"NUM_CORES={NUM_CORES}", "finish"],
        WORK / "flow.log", cwd=WORK, env=env)


def corner_timing():
    slacks = {}
    for corner, lib in CORNER_LIBS.items():
        log = WORK / f"timing_{corner}.log"
        env = dict(os.environ, CORNER_NAME=corner, CORNER_LIB=str(lib), RESULTS_DIR=str(RESULTS))
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", ROOT / "flow" / "corner_timing.tcl"],
            log, cwd=WORK, env=env)
        found = re.search(rf"^corner {corner} setup (\S+) hold (\S+)$", log.read_text(), re.M)
        if not found:
            raise FlowError(f"no slack line in {log}")
        slacks[corner] = (float(found.group(1)), float(found.group(2)))
    return slacks


def gate_release():
    GATE.mkdir(parents=True, exist_ok=True)
    netlist = RESULTS / "6_final.v"
    if not netlist.is_file():
        raise FlowError(f"no routed netlist {netlist}")

    image = GATE / "tb_gate_release.vvp"
    run(["iverilog", "-g2012", "-o", image, TESTBENCH, netlist,
         CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"],
        GATE / "iverilog.log")

    # vvp returns 0 after most runtime errors, so only the closing figure
    # lines count.
    log = GATE / "tb_gate_release.log"
    run(["vvp", "-n", image], log)
    lines = log.read_text(errors="replace").splitlines()
    print("\n".join(lines[:-2]))
    tail = lines[-2:]
    failures = re.fullmatch(r"release_failures = (\d+)", tail[0]) if len(tail) == 2 else None
    offsets = re.fullmatch(r"release_offsets = (\d+)", tail[1]) if len(tail) == 2 else None
    if not failures or not offsets:
        raise FlowError("the release testbench did not report its figures")
    if int(offsets.group(1)) != RELEASE_OFFSETS:
        raise FlowError(f"the release testbench ran {offsets.group(1)} offsets, not {RELEASE_OFFSETS}")
    return int(failures.group(1)), int(offsets.group(1))


def main():
    try:
        check_tools()

        start = time.monotonic()
        run_flow()
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = usage.ru_utime + usage.ru_stime
        wall = time.monotonic() - start

        setup = float(metric("6_report.json", "finish__timing__setup__ws"))
        hold = float(metric("6_report.json", "finish__timing__hold__ws"))
        violations = int(metric("5_2_route.json", "detailedroute__route__drc_errors"))

        for corner, (corner_setup, corner_hold) in corner_timing().items():
            print(f"{corner} corner: worst setup slack {corner_setup:.4f} ns, "
                  f"worst hold slack {corner_hold:.4f} ns")
        release_failures, release_offsets = gate_release()
    except FlowError as error:
        print(f"flow failed: {error}")
        return 1

    print(f"flow wall time {wall:.1f} s on {NUM_CORES} cores")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"release_failures = {release_failures}")
    print(f"release_offsets = {release_offsets}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
