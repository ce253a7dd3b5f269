"""The routed test logic as a SPICE netlist of the kit's standard cells, for the macro's LVS."""

import argparse
import os
import re
import sys
from pathlib import Path

ROUTED = "build/flow/results/ihp-sg13g2/test_ctrl/base/6_final.v"
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The detector's enable is TEST and not PD: one kit cell beside the logic, as ten in the
# behavioural test_ctrl. A nor2b gives Y = not (A or not B_N).
ENABLE_CELL = "sg13g2_nor2b_1"
ENABLE_PINS = {"A": "pd", "B_N": "test", "Y": "ten"}

# port order of the behavioural test_ctrl, which the macro's netlist instances
WRAPPER_PORTS = ("clk test pd q4 q3 q2 q1 q0 det s4 s3 s2 s1 s0 kick sdo done ten vdd vss").split()


class GatesError(RuntimeError):
    pass


def cell_ports(path):
    ports = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] or words[:1] == [".SUBCKT"]:
            ports[words[1]] = words[2:]
    return ports


def net_name(text):
    """Verilog net to SPICE: qcode[3] becomes q3, other brackets become underscores."""
    text = text.strip().lstrip("\\").strip()
    match = re.fullmatch(r"(qcode|qsel)\[(\d)\]", text)
    if match:
        return ("q" if match.group(1) == "qcode" else "s") + match.group(2)
    return re.sub(r"[\[\]]", "_", text)


def instances(verilog):
    body = re.sub(r"//[^\n]*", "", verilog)
    found = []
    for match in re.finditer(r"\b(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, re.S):
        cell, name, pins = match.groups()
        connections = {}
        for pin in re.finditer(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", pins.strip(), re.S):
            connections[pin.group(1)] = net_name(pin.group(2))
        found.append((cell, re.sub(r"\W", "_", net_name(name)), connections))
    if not found:
        raise GatesError("no kit cell in the routed netlist")
    return found


def write(verilog_path, cells_path, output):
    ports = cell_ports(cells_path)
    lines = [f"* test_ctrl at gate level, from {verilog_path}", ""]
    lines.append(".subckt test_ctrl " + " ".join(WRAPPER_PORTS))
    for cell, name, connections in instances(Path(verilog_path).read_text()) + [
            (ENABLE_CELL, "enable", ENABLE_PINS)]:
        if cell not in ports:
            raise GatesError(f"{cell} is not a kit cell")
        nets = []
        for pin in ports[cell]:
            if pin in ("VDD", "VSS"):
                nets.append(pin.lower())
            elif pin in connections:
                nets.append(connections[pin])
            else:
                # a clock-tree load cell's output is left open by the flow
                nets.append(f"{name}_{pin.lower()}")
        lines.append(f"x{name} {' '.join(nets)} {cell}")
    lines.append(".ends test_ctrl")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.gates")
    parser.add_argument("output")
    parser.add_argument("--verilog", default=ROUTED)
    args = parser.parse_args(argv)
    cells = Path(os.environ.get("PDK_ROOT", "/nonexistent"), CELLS)
    try:
        write(args.verilog, cells, args.output)
    except (OSError, GatesError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
