"""The macro's row: one trim and one AC run a corner, inductors around the extracted macro."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .bench import noise_spectrum, print_trim
from .report import cpu_seconds, emit
from .session import Lna, open_session
from .setup import ROOT, SetupError, corner, header_text
from .trim import TrimError, trim

DECK = "macro_rf.sp"
# Coarser sweeps than the top-level benches, to keep a corner near a minute: the response at 2 MHz
# steps (the peak comes from a parabola, the 3 dB edges are interpolated), and the tank admittance
# only around the resonance, where its susceptance is smooth enough to interpolate its zero.
RESPONSE_SWEEP = "ac lin 221 700meg 1.14g"
PROBE_SWEEP = "ac lin 41 815meg 1.015g"


class MacroLna(Lna):
    """The LNA session with the code pins set by alter, without parsing the deck again.

    A reset parses the whole extracted macro again, which costs more than the AC run itself.
    """

    def __init__(self, ng, vdd):
        super().__init__(ng)
        self.vdd = vdd

    def set_codes(self, fcode, qcode):
        if self.codes == (fcode, qcode):
            return
        for name, code, bits in (("vf", fcode, 4), ("vq", qcode, 5)):
            for bit in range(bits):
                level = self.vdd if (code >> bit) & 1 else 0.0
                self.ng.command(f"alter {name}{bit} dc={level:.6g}")
        self.codes = (fcode, qcode)

    def port_run(self, fcode, qcode):
        self.set_codes(fcode, qcode)
        self.drive(1, 0)
        self.ng.run(RESPONSE_SWEEP)
        freq = self.ng.scale().real
        out = self.ng.vector("v(outp)") - self.ng.vector("v(outn)")
        return freq, out

    def probe_run(self, fcode, qcode):
        self.set_codes(fcode, qcode)
        self.drive(0, 1)
        self.ng.run(PROBE_SWEEP)
        freq = self.ng.scale().real
        tank_v = self.ng.vector("v(xdut.tp)") - self.ng.vector("v(xdut.tn)")
        return freq, 1.0 / tank_v
NETLIST = ROOT / "build" / "extracted" / "lna915_macro_merged.spice"


def standalone(run_dir, corner_name):
    """Header and cells for a run outside signoff: the merged macro and the inductors."""
    run = Path(run_dir)
    run.mkdir(parents=True, exist_ok=True)
    if not NETLIST.is_file():
        raise SetupError(f"{NETLIST} is missing: run make macro first")
    (run / "header.spice").write_text(header_text(corner(corner_name)))
    (run / "cells.spice").write_text(NETLIST.read_text() + "\n" + (ROOT / "spice" / "inductors.spice").read_text())
    os.environ["SIGNOFF_HEADER"] = str(run / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(run / "cells.spice")


def supply(header):
    """The corner's supply voltage, from the header's .param vdd."""
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if words[:2] == [".param", "vdd"]:
            return float(words[2])
    raise SetupError(f"{header} gives no .param vdd")


def run(run_dir, corner_name):
    ng = open_session(run_dir, DECK, corner_name)
    lna = MacroLna(ng, supply(Path(run_dir) / "header.spice"))
    result = trim(lna)
    print_trim(result)

    # the trimmed response
    freq, out, *_ = lna.port_run(result.fcode, result.qcode)
    gain = measure.gain_db(out, 1.0)
    emit("gain_915_db", measure.value_at(freq, gain, 915e6))
    emit("bw_3db_mhz", measure.bandwidth_3db(freq, gain) / 1e6)

    # noise figure at the trimmed codes
    lna.set_codes(result.fcode, result.qcode)
    lna.drive(1, 0)
    ng.run("ac lin 3 910meg 920meg")
    nf_freq = ng.scale().real
    gain_nf = np.abs(ng.vector("v(outp)") - ng.vector("v(outn)"))
    ng.run("noise v(outp,outn) vsp lin 3 910meg 920meg")
    nf = measure.noise_figure_db(noise_spectrum(ng), gain_nf, 100.0, 290.0)
    emit("nf_915_db", measure.value_at(nf_freq, nf, 915e6))
    ng.close()
    emit("cpu_s", cpu_seconds())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.macro")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run-dir", default=None)
    args = parser.parse_args(argv)
    run_dir = os.path.abspath(args.run_dir or os.environ.get("SIGNOFF_DIR") or f"build/run/macro-{args.corner}")
    try:
        if not (os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST")):
            standalone(run_dir, args.corner)
        run(run_dir, args.corner)
    except (SetupError, TrimError, measure.MeasureError, RuntimeError) as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
