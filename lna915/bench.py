"""Command benches of lna915: rf, main and test."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .report import cpu_seconds, emit
from .runner import Ngspice
from .setup import prepare_run
from .trim import TrimError, trim

FREQ_SWEEP = "ac lin 441 700meg 1.14g"
BASE_UNITS = 11


class Lna:
    """The LNA in an open ngspice session, driven at the port or probed at the tank."""

    def __init__(self, ng, qcode_param="qcode"):
        self.ng = ng
        self.qcode_param = qcode_param
        self.codes = None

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
        freq, y_diff = self.probe_run(fcode, qcode)
        # per side, the tank sees twice the differential admittance
        return 2.0 * measure.tank_conductance(freq, y_diff)[1]


def open_session(run_dir, deck):
    prepare_run(run_dir, deck)
    # d_cosim opens ./test_ctrl.so from the working folder
    os.chdir(run_dir)
    # a mismatch sample keeps its draw across every alterparam and reset of the session
    ng = Ngspice(run_dir, seed=int(os.environ.get("SIGNOFF_SEED") or 1))
    ng.source(str(Path(run_dir) / deck))
    return ng


def print_trim(result):
    emit("centre_code", result.fcode)
    emit("qcode", result.qcode)
    emit("onset_code", result.onset)
    emit("onset_margin_codes", result.margin)
    emit("peak_mhz", result.f_peak / 1e6)
    emit("trim_runs", result.runs)


def rf(run_dir):
    ng = open_session(run_dir, "rf.sp")
    lna = Lna(ng)
    result = trim(lna)
    print_trim(result)

    # trimmed response
    freq, out, port_v, port_i, tank_v = lna.port_run(result.fcode, result.qcode)
    gain = measure.gain_db(out, 1.0)
    emit("gain_915_db", measure.value_at(freq, gain, 915e6))
    emit("gain_band_min_db", measure.band_min(freq, gain, 904e6, 926e6))
    emit("bw_3db_mhz", measure.bandwidth_3db(freq, gain) / 1e6)
    emit("rejection_775_db", measure.rejection_db(freq, gain, 775e6))
    emit("s11_max_db", measure.s11_max_db(freq, port_v / port_i, 902e6, 928e6))

    # input stage transconductance, from the tank voltage and the tank's own admittance
    _, y_diff = lna.probe_run(result.fcode, result.qcode)
    gm = np.abs(tank_v * y_diff / port_v)
    emit("gm_input_ms", 1e3 * measure.value_at(freq, gm, 915e6))

    # Q cell steps near onset
    g_onset = lna.conductance(result.fcode, result.onset)
    g_below = lna.conductance(result.fcode, result.onset - 4)
    g_zero = lna.conductance(result.fcode, 0)
    step = (g_below - g_onset) / 4.0
    g_tank = g_zero + BASE_UNITS * (g_zero - lna.conductance(result.fcode, 31)) / 31.0
    emit("g_onset4_ms", 1e3 * g_below)
    emit("dg_ms", 1e3 * step)
    emit("dg_over_gt", step / g_tank)
    freq4, gain4 = lna.response(result.fcode, result.onset - 4)
    emit("onset4_bw_mhz", measure.bandwidth_3db(freq4, gain4) / 1e6)

    # noise figure at the trimmed codes
    lna.set_codes(result.fcode, result.qcode)
    lna.drive(1, 0)
    ng.run("ac lin 3 910meg 920meg")
    nf_freq = ng.scale().real
    gain_nf = np.abs(ng.vector("v(outp)") - ng.vector("v(outn)"))
    ng.run("noise v(outp,outn) vsp lin 3 910meg 920meg")
    onoise = noise_spectrum(ng)
    nf = measure.noise_figure_db(onoise, gain_nf, 100.0, 290.0)
    emit("nf_915_db", measure.value_at(nf_freq, nf, 915e6))

    ng.close()
    emit("cpu_s", cpu_seconds())


def noise_spectrum(ng):
    for plot in reversed(ng.plots()):
        if plot.startswith("noise"):
            try:
                return np.abs(ng.vector("onoise_spectrum", plot=plot))
            except Exception:
                continue
    raise RuntimeError("no onoise_spectrum in any noise plot")


def main_bench(run_dir):
    ng = open_session(run_dir, "main.sp")
    lna = Lna(ng)
    result = trim(lna)
    print_trim(result)

    # tone run
    lna.set_codes(result.fcode, result.qcode)
    lna.drive(0, 0)
    tone_emf = measure.emf_peak_from_dbm(-40.0, 100.0)
    tone_stop = 400e-9
    ng.alter(fcode=result.fcode, qcode=result.qcode, tone_emf=tone_emf, tone_stop=tone_stop)
    ng.command("save v(outp) v(outn) i(vsupply)")
    ng.run(f"tran 40p {tone_stop + 360e-9:.4e} 0 40p")
    time = ng.scale().real
    out = ng.vector("v(outp)").real - ng.vector("v(outn)").real
    amplitude = measure.tone_amplitude(time, out, 915e6, tone_stop - 150e-9, tone_stop)
    emit("gain_db", 20 * np.log10(2 * amplitude / tone_emf))
    emit("ringdown_db", measure.ringdown_db(time, out, 915e6, tone_stop, 300e-9, 50e-9))
    supply = -ng.vector("i(vsupply)").real
    window = (time >= tone_stop - 150e-9) & (time <= tone_stop)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    current = np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    emit("supply_ma", 1e3 * current)
    emit("power_mw", 1e3 * current * vdd)

    ng.close()
    emit("cpu_s", cpu_seconds())


def test_bench(run_dir):
    from .testmode import run_test_mode

    ng = open_session(run_dir, "test.sp")
    lna = Lna(ng, qcode_param="qcode_hold")
    run_test_mode(ng, lna, run_dir)
    ng.close()
    emit("cpu_s", cpu_seconds())


BENCHES = {"rf": rf, "main": main_bench, "test": test_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.run_dir:
        parser.error("no run folder: give --run-dir or run under signoff")
    try:
        BENCHES[args.bench](os.path.abspath(args.run_dir))
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
