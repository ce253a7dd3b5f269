"""The LNA in an open ngspice session, and the netlist facts the benches read."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .merge import MergeError, number
from .report import emit
from .runner import Ngspice
from .setup import prepare_run
from .trim import QCODE_MAX

FREQ_SWEEP = "ac lin 441 700meg 1.14g"


class Lna:
    """The LNA in an open ngspice session, driven at the port or probed at the tank."""

    def __init__(self, ng, qcode_param="qcode"):
        self.ng = ng
        self.qcode_param = qcode_param
        self.codes = None
        self.conductances = {}

    def set_codes(self, fcode, qcode):
        if self.codes != (fcode, qcode):
            self.ng.alter(**{"fcode": fcode, self.qcode_param: qcode})
            self.codes = (fcode, qcode)

    def drive(self, port, probe):
        self.ng.command(f"alter vsp acmag={0.5 * port}")
        self.ng.command(f"alter vsn acmag={-0.5 * port}")
        self.ng.command(f"alter itank acmag={probe}")

    def port_run(self, fcode, qcode):
        self.set_codes(fcode, qcode)
        self.drive(1, 0)
        self.ng.run(FREQ_SWEEP)
        freq = self.ng.scale().real
        out = self.ng.vector("v(outp)") - self.ng.vector("v(outn)")
        port_v = self.ng.vector("v(inp)") - self.ng.vector("v(inn)")
        port_i = (self.ng.vector("v(ep)") - self.ng.vector("v(inp)")) / 50.0
        tank_v = self.ng.vector("v(xdut.tp)") - self.ng.vector("v(xdut.tn)")
        return freq, out, port_v, port_i, tank_v

    def probe_run(self, fcode, qcode):
        self.set_codes(fcode, qcode)
        self.drive(0, 1)
        self.ng.run(FREQ_SWEEP)
        freq = self.ng.scale().real
        tank_v = self.ng.vector("v(xdut.tp)") - self.ng.vector("v(xdut.tn)")
        return freq, 1.0 / tank_v

    # the two methods that the trim search calls
    def response(self, fcode, qcode):
        freq, out, *_ = self.port_run(fcode, qcode)
        return freq, measure.gain_db(out, 1.0)

    def conductance(self, fcode, qcode):
        key = (fcode, qcode)
        if key not in self.conductances:
            freq, y_diff = self.probe_run(fcode, qcode)
            # per side, the tank sees twice the differential admittance
            self.conductances[key] = 2.0 * measure.tank_conductance(freq, y_diff)[1]
        return self.conductances[key]

    def tank_loss(self, fcode, base_units):
        """G_T per side: the conductance at QCODE 0 with the base group's share added back."""
        unit = (self.conductance(fcode, 0) - self.conductance(fcode, QCODE_MAX)) / QCODE_MAX
        return self.conductance(fcode, 0) + base_units * unit

    def steps(self, fcode, onset, base_units):
        """Q cell steps at the final FCODE: the four below onset, the 15-to-16 carry and G_T."""
        near = list(range(max(onset - 4, 0), min(onset, QCODE_MAX) + 1))
        codes = sorted(set(near + [0, 15, 16, QCODE_MAX]))
        conductance = {code: self.conductance(fcode, code) for code in codes}
        g_tank = self.tank_loss(fcode, base_units)
        steps = [conductance[code - 1] - conductance[code] for code in near[1:]]
        carry = conductance[15] - conductance[16]
        return {
            "g_onset4": conductance[near[0]],
            "dg": max(steps + [carry]),
            "dg_near": max(steps),
            "dg_carry": carry,
            "g_tank": g_tank,
            "fractional_onset": measure.fractional_onset(near, [conductance[c] for c in near]),
        }


def open_session(run_dir, deck, corner_name="tt", osdi=()):
    """An ngspice session on deck in run_dir, which it fills first (prepare_run)."""
    prepare_run(run_dir, deck, corner_name)
    # d_cosim opens ./test_ctrl.so from the working folder
    os.chdir(run_dir)
    # a mismatch sample keeps its draw across every alterparam and reset of the session
    ng = Ngspice(run_dir, seed=int(os.environ.get("SIGNOFF_SEED") or 1), osdi=osdi)
    ng.source(str(Path(run_dir) / deck))
    return ng


# Transients in a child process
# Verilator's model keeps its state for the life of the process, so a transient with the logic
# in d_cosim runs in a fresh process that leaves its waveforms in FOLDER/wave.npz.
def save_waves(ng, saved, folder):
    """The scale and each saved vector of the last run, as time, w0, w1, ... in folder/wave.npz."""
    waves = {"time": ng.scale().real}
    for index, name in enumerate(saved):
        waves[f"w{index}"] = ng.vector(name).real
    np.savez(Path(folder) / "wave.npz", **waves)


def child_waves(folder, arguments, error, failure):
    """Run python3 -m with the arguments, and load the waveforms that it saved in folder.

    A child that fails or saves nothing raises error, with failure and the log's last lines.
    """
    folder = Path(folder)
    wave = folder / "wave.npz"
    if wave.exists():
        wave.unlink()
    child = subprocess.run([sys.executable, "-m", *arguments], cwd=Path(__file__).resolve().parent.parent,
                           capture_output=True, text=True)
    (folder / "child.log").write_text(child.stdout + child.stderr)
    if child.returncode != 0 or not wave.exists():
        tail = (child.stdout + child.stderr).strip().splitlines()[-5:]
        raise error(f"{failure}: " + " | ".join(tail))
    return np.load(wave)


class NetlistError(ValueError):
    pass


def _number(text):
    try:
        return number(text)
    except MergeError as error:
        raise NetlistError(str(error)) from None


def _cards(text, subckt):
    """Lines of one subcircuit's body, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    body, inside = [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
        elif words[0] == ".ends" and inside:
            return body
        elif inside:
            body.append(line)
    raise NetlistError(f"no subcircuit {subckt} in the netlist")


def base_units(text, core="lna_core", base_tail="tab", unit_tail="ta0"):
    """Units in the Q cell's always-on group, counted against the one-unit group.

    The schematic gives each group as a qcell_group instance with n units; an extracted
    core gives its rppd degeneration flat, so there the groups' resistor widths are compared.
    """
    groups = {}
    resistors = {}
    for card in _cards(text, core):
        words = card.split()
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        model = nodes[-1].lower() if nodes else ""
        if model == "qcell_group" and len(nodes) >= 4:
            count = _number(params.get("n", "1").strip("{}"))
            groups[nodes[2].lower()] = groups.get(nodes[2].lower(), 0.0) + count
        elif model == "rppd" and len(nodes) >= 3:
            width = _number(params["w"])
            for node in nodes[:2]:
                resistors[node.lower()] = resistors.get(node.lower(), 0.0) + width
    found = groups if groups else resistors
    if base_tail not in found or unit_tail not in found:
        raise NetlistError(f"{core} has no Q cell group on {base_tail} and {unit_tail}")
    ratio = found[base_tail] / found[unit_tail]
    if abs(ratio - round(ratio)) > 0.02 or round(ratio) < 1:
        raise NetlistError(f"base group is {ratio:.3f} units, not a whole count")
    return int(round(ratio))


def dac_devices(text, dac="q_dac"):
    """Instance names of each tail's sink and switch in the Q DAC, found by their nets.

    The sink of tail tSG (side S, group G) runs from dSG to vss with its gate on vbq, and its
    switch joins tSG to dSG, so the names need not survive extraction.
    """
    found = {}
    for card in _cards(text, dac):
        words = card.split()
        nodes = [w.lower() for w in words[1:] if "=" not in w]
        if len(nodes) != 5 or not nodes[-1].endswith("nmos"):
            continue
        channel = {nodes[0], nodes[2]}
        for net in channel:
            if net.startswith("d") and len(net) == 3:
                if channel == {net, "vss"} and nodes[1] == "vbq":
                    found[("sk", net[1:])] = words[0]
                elif channel == {net, "t" + net[1:]}:
                    found[("sw", net[1:])] = words[0]
    return found


def netlist_base_units(run_dir):
    return base_units(Path(run_dir, "cells.spice").read_text())


def print_steps(lna, result, run_dir):
    base = netlist_base_units(run_dir)
    steps = lna.steps(result.fcode, result.onset, base)
    emit("base_units", base)
    emit("fractional_onset", steps["fractional_onset"])
    emit("g_tank_ms", 1e3 * steps["g_tank"])
    emit("g_onset4_ms", 1e3 * steps["g_onset4"])
    emit("dg_ms", 1e3 * steps["dg"])
    emit("dg_near_onset_ms", 1e3 * steps["dg_near"])
    emit("dg_carry_ms", 1e3 * steps["dg_carry"])
    emit("dg_over_gt", steps["dg"] / steps["g_tank"])
