"""Power-down bench: supply current with PD high, its largest contributors, and the wake-up."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .merge import MergeError, number
from .report import cpu_seconds, emit
from .runner import NgspiceError
from .session import Lna, netlist_base_units, open_session
from .setup import SetupError, any_corner, cells_text, header_text
from .trim import TrimError, trim

DECK = "power_down.sp"

# PD falls 200 ns into the run, and the run goes on 5 us past it, so a wake-up that misses
# the 3 us row still shows its own figure. 2 ns steps with a 5 ns ceiling read the 1% band of
# microsecond settling and keep the run to seconds.
PD_FALL = 200e-9
WAKE_SPAN = 5e-6
TIME_STEP = "2n"
MAX_STEP = "5n"
SETTLED = 0.01

# Nodes that must settle, by their names in the netlist: the reference, the input pair's bias
# and its gates behind the 30 kohm resistors, the Q DAC's sink, cascode and mirror gates, and
# the outputs' DC level.
BIAS_NODES = {
    "vbn": "xdut.vbn",
    "vbin": "xdut.vbin",
    "gate_p": "xdut.gp",
    "gate_n": "xdut.gn",
    "vbq": "xdut.xdac.vbq",
    "vcas": "xdut.xdac.vcas",
    "pr": "xdut.xdac.pr",
    "outp": "outp",
    "outn": "outn",
}
# The Q cell's tails are the tank coils' current less the source coils', at DC and while the
# biases settle, so the tails are read without an ammeter inside the IP.
TANK_COILS = ("l.xdut.xind.ltp", "l.xdut.xind.ltn")
SOURCE_COILS = ("l.xdut.xind.lsp", "l.xdut.xind.lsn")
SUPPLY = "i(vip)"

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
RESISTORS = ("rppd", "rhigh", "rsil")
CONTRIBUTORS = 5
INSTANCE = "xdut"
OP_FALLBACK = ("transient op",)


class PowerDownError(RuntimeError):
    pass


# Netlist
@dataclass(frozen=True)
class Device:
    path: tuple
    model: str
    nets: tuple
    width: str
    length: str

    @property
    def vector(self):
        """ngspice's name of the kit's inner PSP device, under the bench's xdut."""
        return "n." + ".".join((INSTANCE,) + self.path) + ".n" + self.model

    def describe(self, blocks):
        name = ".".join(self.path[1:]) or self.path[0]
        block = blocks.get(self.path[0], "lna915") if len(self.path) > 1 else "lna915"
        nets = [net.split(".")[-1] for net in self.nets]
        return f"{block} {name} ({self.model[-4:]}, d {nets[0]} g {nets[1]} s {nets[2]}, w {self.width} l {self.length})"


def subcircuits(text):
    """Every subcircuit of a netlist as name: (ports, cards), continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found = {}
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = (words[1], [w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current and words[0][0] in "xlr":
            current[2].append(words)
    return found


def _size(params, key):
    """A size as written, in um where it is a number (a schematic may give an expression)."""
    text = params.get(key, "?").strip("'")
    try:
        return f"{number(text) * 1e6:.4g}u"
    except MergeError:
        return text


def devices(text, top="lna915"):
    """Every kit MOS under top, with its nets named from the top, and the resistive links.

    A net inside a block that reaches no port is named by its path, as xdet.an1. The links are
    the pairs of nets that a resistor or an inductor joins.
    """
    circuits = subcircuits(text)
    if top not in circuits:
        raise PowerDownError(f"no subcircuit {top} in the netlist")
    found = []
    links = []

    def walk(name, path, nets):
        ports, cards = circuits[name]
        prefix = "".join(f"{name}." for name in path)
        for words in cards:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if words[0][0] in "lr":
                links.append(tuple(nets.get(node, prefix + node) for node in nodes[:2]))
                continue
            model = nodes[-1]
            mapped = tuple(nets.get(node, prefix + node) for node in nodes[:-1])
            if model in RESISTORS:
                links.append(mapped[:2])
            elif model in MOS_MODELS:
                found.append(Device(path + (words[0],), model, mapped,
                                    _size(params, "w"), _size(params, "l")))
            elif model in circuits:
                inner_ports = circuits[model][0]
                if len(inner_ports) != len(mapped):
                    raise PowerDownError(f"{words[0]} gives {len(mapped)} nets to {model} of {len(inner_ports)} ports")
                walk(model, path + (words[0],), dict(zip(inner_ports, mapped)))

    ports = circuits[top][0]
    walk(top, (), {port: port for port in ports})
    if not found:
        raise PowerDownError(f"no kit MOS under {top}")
    return found, links


def supply_side(links, supply="vdd", stops=("vss",)):
    """Nets that reach the supply through resistors and inductors alone, the tank nodes among them."""
    side = {supply}
    grown = True
    while grown:
        grown = False
        for first, second in links:
            for a, b in ((first, second), (second, first)):
                if a in side and b not in side and b not in stops:
                    side.add(b)
                    grown = True
    return side


def block_names(text, top="lna915"):
    """Instance name to block name at the top level, as xdac: q_dac."""
    circuits = subcircuits(text)
    return {words[0]: [w for w in words[1:] if "=" not in w][-1] for words in circuits[top][1] if words[0][0] == "x"}


# Measurements
def supply_contributors(ng, mos, side, nets):
    """Current that each device draws from the supply side (the nets in side) at the operating
    point, largest first, with the sum over every device.

    The kit's PSP devices give their terminal currents by the role each terminal takes, not by
    its place in the card, so the channel's share is |ids| where it crosses from the supply
    side, and the junctions' share |ibe| where the body lies on the other side.
    """
    drawn = []
    for device in mos:
        drain, gate, source, body = (net in side for net in device.nets)
        current = 0.0
        if drain != source:
            high = voltage(ng, nets, device.nets[0]) >= voltage(ng, nets, device.nets[2])
            sign = 1.0 if high == drain else -1.0
            current += sign * abs(device_value(ng, device, "ids"))
        if body != (drain or source):
            current += abs(device_value(ng, device, "ibe"))
        if gate:
            current += abs(device_value(ng, device, "ige"))
        if drain or source or gate or body:
            drawn.append((current, device))
    drawn.sort(key=lambda pair: -pair[0])
    return drawn, sum(current for current, _ in drawn)


def leaking_devices(ng, mos, nets):
    """Off devices whose source sits on a rail, by their channel current, largest first.

    These set the current of each leakage path: the devices above them in the path are on,
    or are followers held just off by the current that these let through.
    """
    found = []
    for device in mos:
        first, second = (voltage(ng, nets, device.nets[index]) for index in (0, 2))
        low, high = (0, 2) if first <= second else (2, 0)
        source = device.nets[low if device.model.endswith("nmos") else high]
        rail = "vss" if device.model.endswith("nmos") else "vdd"
        if source != rail:
            continue
        if device_value(ng, device, "vgs") >= device_value(ng, device, "vth"):
            continue
        found.append((abs(device_value(ng, device, "ids")), device))
    found.sort(key=lambda pair: -pair[0])
    return found


def bench_nets(deck_text, instance="xdut", top="lna915"):
    """The bench's net for each port of the IP, from the instance card of the fixture."""
    for words in subcircuits(f".subckt bench\n{deck_text}\n.ends bench")["bench"][1]:
        if words[0] == instance and words[-1] == top:
            return words[1:-1]
    raise PowerDownError(f"no {instance} card of {top} in the bench")


def voltage(ng, nets, net):
    """Voltage of a net named from the top of the IP, at the last operating point."""
    name = nets.get(net, f"{INSTANCE}.{net}")
    if name == "0":
        return 0.0
    return float(ng.vector(f"v({name})").real[0])


def device_value(ng, device, name):
    lines = ng.command(f"print @{device.vector}[{name}]")
    for line in lines:
        found = re.search(r"=\s*(\S+)\s*$", line)
        if found:
            return float(found.group(1))
    raise PowerDownError(f"no {name} for {device.vector}: " + " | ".join(lines))


def operating_point(ng):
    """Supply current, bias nodes and tails at an operating point that ngspice found by itself.

    A point that ngspice only reaches through its transient fallback is refused, because that
    leaves the logic's latches wherever the ramp put them.
    """
    analysis(ng, "op")
    values = {"supply": float(ng.vector(SUPPLY).real[0])}
    for name, node in BIAS_NODES.items():
        values[name] = float(ng.vector(f"v({node})").real[0])
    for name in ("iref", "xdut.tp", "xdut.tn"):
        values[name] = float(ng.vector(f"v({name})").real[0])
    values["tails"] = tail_sum(ng)[0]
    return values


def analysis(ng, command):
    """Run an analysis, refusing one whose operating point came from ngspice's transient fallback."""
    before = set(ng.plots())
    lines = ng.command(command)
    if ng.current_plot() in before:
        raise PowerDownError(f"{command} made no new plot")
    fallback = [line for line in lines if any(marker in line.lower() for marker in OP_FALLBACK)]
    if fallback:
        raise PowerDownError(f"{command}: the operating point took ngspice's fallback: " + " | ".join(fallback[:3]))


def tail_sum(ng):
    tank = sum(ng.vector(f"i({coil})").real for coil in TANK_COILS)
    source = sum(ng.vector(f"i({coil})").real for coil in SOURCE_COILS)
    return np.atleast_1d(tank - source)


def settling_time(time, values, settled, start, tolerance=SETTLED):
    """Time from start until values stay within tolerance of settled; the run's end if never."""
    after = time >= start
    outside = np.abs(values[after] - settled) > tolerance * abs(settled)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = time[after]
    if last + 1 >= len(times):
        return times[-1] - start
    return times[last + 1] - start


def wake_figures(time, waves, settled, start=PD_FALL):
    """Settling time of each wave against its settled value, in seconds."""
    return {name: settling_time(time, waves[name], settled[name], start) for name in waves}


def tail_overshoot(tails, settled_tails, code_step):
    """Highest tail sum over its settled value, in code steps, never below zero."""
    return max(float(np.max(tails)) - settled_tails, 0.0) / code_step


# Bench
def current_figures(ng, mos, side, blocks, nets):
    values = operating_point(ng)
    current = values["supply"]
    if current <= 0:
        raise PowerDownError(f"the IP draws {current:.4g} A in power-down, not a positive current")
    emit("pd_current_ua", current, 1e6)
    emit("pd_outp_v", values["outp"])
    emit("pd_outn_v", values["outn"])
    emit("pd_tank_v", (values["xdut.tp"] + values["xdut.tn"]) / 2)
    emit("pd_iref_mv", values["iref"], 1e3)
    for name in BIAS_NODES:
        if not name.startswith("out"):
            emit(f"pd_{name}_mv", values[name], 1e3)

    # The devices' share leaves out the junctions of the followers' isolated wells.
    drawn, total = supply_contributors(ng, mos, side, nets)
    emit("pd_devices_ua", total, 1e6)
    for rank, (share, device) in enumerate(leaking_devices(ng, mos, nets)[:CONTRIBUTORS], start=1):
        print(f"leakage {rank}: {share * 1e6:.4g} uA, {device.describe(blocks)}", flush=True)
        emit(f"pd_leak{rank}_ua", share, 1e6)
    by_block = {}
    for share, device in drawn:
        block = blocks.get(device.path[0], "lna915") if len(device.path) > 1 else "lna915"
        by_block[block] = by_block.get(block, 0.0) + share
    print("supply current entering each block: " + ", ".join(f"{block} {share * 1e6:.4g} uA" for block, share in
                                         sorted(by_block.items(), key=lambda item: -item[1])), flush=True)
    return values


def run(run_dir, current_only=False):
    ng = open_session(run_dir, DECK)
    text = (Path(run_dir) / "cells.spice").read_text() + "\n" + (Path(run_dir) / "lna915.spice").read_text()
    mos, links = devices(text)
    side = supply_side(links)
    blocks = block_names(text)
    fixture = (Path(run_dir) / "fixture.spice").read_text()
    ports = subcircuits(text)["lna915"][0]
    nets = dict(zip(ports, bench_nets(fixture)))

    if current_only:
        fcode, qcode = 7, 0
    else:
        result = trim(Lna(ng))
        fcode, qcode = result.fcode, result.qcode
        emit("centre_code", fcode)
        emit("qcode", qcode)

    # power-down, then normal mode at the same codes
    ng.alter(fcode=fcode, qcode=qcode, pd=1, pd_fall=1)
    current_figures(ng, mos, side, blocks, nets)
    if current_only:
        ng.close()
        emit("cpu_s", cpu_seconds())
        return

    ng.alter(pd=0)
    settled = operating_point(ng)
    emit("supply_ma", settled["supply"], 1e3)

    # wake-up from PD falling
    ng.alter(pd=1, pd_fall=PD_FALL)
    saved = [SUPPLY] + [f"v({node})" for node in BIAS_NODES.values()]
    saved += [f"i({coil})" for coil in TANK_COILS + SOURCE_COILS] + ["v(xdut.tp)", "v(xdut.tn)"]
    ng.command("save " + " ".join(saved))
    # The logic's first event at the start of the run leaves the trapezoidal rule ringing in the
    # supply current by about 70 uA peak to peak, step by step, as wide as the 1% band; Gear does not ring.
    ng.command("option method=gear")
    analysis(ng, f"tran {TIME_STEP} {PD_FALL + WAKE_SPAN:.4e} 0 {MAX_STEP}")
    time = ng.scale().real
    waves = {"supply": ng.vector(SUPPLY).real}
    for name, node in BIAS_NODES.items():
        waves[name] = ng.vector(f"v({node})").real
    tails = tail_sum(ng)
    tank = ng.vector("v(xdut.tp)").real - ng.vector("v(xdut.tn)").real
    ng.command("delete all")
    ng.close()

    # the off current again, from the transient's 100 ns before PD falls, against the operating point's
    asleep = (time >= PD_FALL / 2) & (time <= PD_FALL)
    span = time[asleep][-1] - time[asleep][0]
    emit("pd_current_tran_ua", float(np.trapezoid(waves["supply"][asleep], time[asleep]) / span), 1e6)

    times = wake_figures(time, waves, settled)
    for name, value in times.items():
        emit(f"wake_{name}_us", value, 1e6)
    slowest = max(times, key=times.get)
    print(f"slowest to settle: {slowest}", flush=True)
    emit("wake_time_us", times[slowest], 1e6)

    code_step = settled["tails"] / (netlist_base_units(run_dir) + qcode)
    emit("tail_settled_ma", settled["tails"], 1e3)
    emit("tail_step_ua", code_step, 1e6)
    emit("wake_tail_peak_ma", float(np.max(tails[time >= PD_FALL])), 1e3)
    emit("wake_tail_overshoot_codes", tail_overshoot(tails[time >= PD_FALL], settled["tails"], code_step))
    last = time >= time[-1] - 1e-6
    emit("wake_tank_end_mvpp", float(np.ptp(tank[last])), 1e3)
    emit("cpu_s", cpu_seconds())


def standalone(run_dir, corner_name):
    """Header and cells for a corner of our own, crossings included, as signoff would give them."""
    folder = Path(run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(any_corner(corner_name)))
    (folder / "cells.spice").write_text(cells_text())
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    os.environ["SIGNOFF_VDD"] = str(any_corner(corner_name)["vdd"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.power_down")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", help="a sign-off corner or a crossing, for a run outside signoff")
    parser.add_argument("--current-only", action="store_true",
                        help="only the supply current in power-down, at FCODE 7 and QCODE 0, without the trim")
    args = parser.parse_args(argv)
    if args.corner:
        if os.environ.get("SIGNOFF_HEADER"):
            parser.error("--corner is for runs outside signoff")
        args.run_dir = args.run_dir or os.path.join("build", "power_down", args.corner)
    if not args.run_dir:
        parser.error("no run folder: give --run-dir or run under signoff")
    try:
        if args.corner:
            standalone(os.path.abspath(args.run_dir), args.corner)
        run(os.path.abspath(args.run_dir), args.current_only)
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    except (PowerDownError, NgspiceError, SetupError) as error:
        print(f"power-down bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
