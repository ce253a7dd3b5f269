"""Command benches of lna915: rf, main, test and the kick's edges."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .report import cpu_seconds, emit
from .session import Lna, _cards, netlist_base_units, open_session, print_steps
from .testmode import DET_HOLD, run_kick_edges, run_test_mode
from .trim import FCODE_MAX, TrimError, trim

# At 40 ps the tone's gain moved 0.41 dB between reltol 1e-3 and 1e-4 (22.25 and 22.66 dB, extracted
# core at tt); at 10 ps both give 22.894 dB. 20 ps reads 0.07 to 0.09 dB below 10 ps (tt and ss_hot,
# every block extracted, same codes) for 45% of the CPU time.
TONE_STEP = "20p"
RING_STEP = "20p"
# The tone settles in 100 ns and is read over the next 100 ns; the ring decays by about 9 dB
# every 10 ns at the trimmed Q, so 100 ns of ring-down and 100 ns of free ring read far past
# the 20 dB rows. The blocker's tank swing is within 3% of its steady value after 120 ns.
TONE_STOP = 200e-9
TONE_WINDOW = 100e-9
RINGDOWN_DELAY = 100e-9
BLOCKER_STOP = 120e-9
RING_TIME = 100e-9
RING_LARGE = 0.4
RING_SMALL = 0.03


def print_trim(result):
    emit("centre_code", result.fcode)
    emit("bank_margin_codes", min(result.fcode, FCODE_MAX - result.fcode))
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
    print_steps(lna, result, run_dir)
    freq4, gain4 = lna.response(result.fcode, result.onset - 4)
    emit("onset4_bw_mhz", measure.bandwidth_3db(freq4, gain4) / 1e6)

    # noise figure at the trimmed codes
    lna.set_codes(result.fcode, result.qcode)
    lna.drive(1, 0)
    ng.run("ac lin 3 910meg 920meg")
    nf_freq = ng.scale().real
    gain_nf = np.abs(ng.vector("v(outp)") - ng.vector("v(outn)"))
    # One summary point a frequency makes ngspice keep every device's contribution
    ng.run("noise v(outp,outn) vsp lin 3 910meg 920meg 1")
    onoise = noise_spectrum(ng)
    nf = measure.noise_figure_db(onoise, gain_nf, 100.0, 290.0)
    emit("nf_915_db", measure.value_at(nf_freq, nf, 915e6))
    print_noise_parts(ng, run_dir, nf_freq, onoise, gain_nf)

    ng.close()
    emit("cpu_s", cpu_seconds())


# Noise groups by top-level instance. The core is parted by its nets: the input devices and
# cascodes are the core's only devices on cp or cn.
NOISE_BLOCKS = {"xpad": "input_network", "xbank": "tank_qcell", "xdac": "tank_qcell"}
NOISE_INDUCTORS = {"rgp": "input_network", "rgn": "input_network", "rsp": "input_network",
                   "rsn": "input_network", "rtp": "tank_qcell", "rtn": "tank_qcell"}
NOISE_SOURCE = {"rsp", "rsn"}
NOISE_GROUPS = ["input_network", "input_pair", "tank_qcell", "buffer_rest"]


def print_noise_parts(ng, run_dir, freq, onoise, gain):
    """Each group's share of the noise factor at 915 MHz, as parts of F - 1 that add up.

    The reference is the output noise of an ideal 100 ohm source at 290 K. The source resistors'
    own contribution over that reference, less one, is printed too, so that the parts add up to
    the F - 1 of nf_915_db.
    """
    plot = noise_plot(ng)
    ng.command(f"setplot {plot}")
    names = [line.split(":")[0].strip() for line in ng.command("display") if ":" in line]
    index = int(np.argmin(np.abs(freq - 915e6)))
    if abs(freq[index] - 915e6) > 1.0:
        raise RuntimeError(f"no noise point at 915 MHz (nearest {freq[index]:g} Hz)")
    densities = {name: abs(ng.vector(name, plot=plot)[index]) for name in measure.noise_sources(names)}

    core = {}
    for card in _cards(Path(run_dir, "cells.spice").read_text(), "lna_core"):
        words = card.lower().split()
        core[words[0]] = [word for word in words[1:] if "=" not in word]

    def group_of(name):
        path = name[len("onoise_"):].split(".")
        if len(path) == 1:
            return "source" if path[0] in NOISE_SOURCE else "buffer_rest"
        if path[1] != "xdut":
            return "buffer_rest"
        block, device = path[2], path[3]
        if block == "xind":
            if device not in NOISE_INDUCTORS:
                raise measure.MeasureError(f"inductor resistor {device} of {name} has no group")
            return NOISE_INDUCTORS[device]
        if block == "xcore":
            if device not in core:
                raise measure.MeasureError(f"{name}: no {device} in the core's netlist")
            return "input_pair" if {"cp", "cn"} & set(core[device][:-1]) else "tank_qcell"
        return NOISE_BLOCKS.get(block, "buffer_rest")

    reference = 4 * measure.BOLTZMANN * 290.0 * 100.0 * gain[index] ** 2
    shares = measure.noise_shares(densities, group_of, reference)
    missing = [group for group in NOISE_GROUPS + ["source"] if not shares.get(group, 0.0) > 0]
    if missing:
        raise measure.MeasureError(f"no noise from {', '.join(missing)}")
    # the kit's poly resistors must make noise in .noise
    poly = [densities[name] for name in densities if name.startswith("onoise_n.xdut.xcore.xr")]
    if not poly or not min(poly) > 0:
        raise measure.MeasureError("the core's rppd resistors make no noise")

    factor = onoise[index] ** 2 / reference
    parts = {group: shares[group] for group in NOISE_GROUPS}
    parts["source_excess"] = shares["source"] - 1.0
    if abs(sum(parts.values()) - (factor - 1)) > 1e-3 * factor:
        raise measure.MeasureError(f"noise parts add up to {sum(parts.values()):.4f}, not F - 1 = {factor - 1:.4f}")
    emit("nf_factor", factor)
    for group, value in parts.items():
        emit(f"nf_part_{group}", value)


def noise_plot(ng):
    """The newest noise plot that holds onoise_spectrum (ngspice lists the newest plot first)."""
    for plot in ng.plots():
        if plot.startswith("noise"):
            try:
                ng.vector("onoise_spectrum", plot=plot)
            except Exception:
                continue
            return plot
    raise RuntimeError("no onoise_spectrum in any noise plot")


def noise_spectrum(ng):
    return np.abs(ng.vector("onoise_spectrum", plot=noise_plot(ng)))


def main_bench(run_dir):
    ng = open_session(run_dir, "main.sp")
    lna = Lna(ng)
    result = trim(lna)
    print_trim(result)

    # tone run
    lna.set_codes(result.fcode, result.qcode)
    lna.drive(0, 0)
    tone_emf = measure.emf_peak_from_dbm(-40.0, 100.0)
    ng.alter(fcode=result.fcode, qcode=result.qcode, tone_emf=tone_emf, tone_stop=TONE_STOP)
    ng.command("save v(outp) v(outn) i(vsupply)")
    ng.run(f"tran {TONE_STEP} {TONE_STOP + RINGDOWN_DELAY + 60e-9:.4e} 0 {TONE_STEP}")
    time = ng.scale().real
    out = ng.vector("v(outp)").real - ng.vector("v(outn)").real
    amplitude = measure.tone_amplitude(time, out, 915e6, TONE_STOP - TONE_WINDOW, TONE_STOP)
    emit("gain_db", 20 * np.log10(2 * amplitude / tone_emf))
    emit("ringdown_db", measure.ringdown_db(time, out, 915e6, TONE_STOP, RINGDOWN_DELAY, 50e-9))
    supply = -ng.vector("i(vsupply)").real
    # the save list would hold for the AC runs that follow unless a reset clears it
    ng.command("delete all")
    window = (time >= TONE_STOP - TONE_WINDOW) & (time <= TONE_STOP)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    current = np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    emit("supply_ma", 1e3 * current)
    emit("power_mw", 1e3 * current * vdd)

    blocker_ring(ng, lna, result, run_dir)

    ng.close()
    emit("cpu_s", cpu_seconds())


def blocker_ring(ng, lna, result, run_dir):
    """A -20 dBm tone for 120 ns, then the free ring: the Q cell's describing function at RF.

    The envelope's time constant tau(A) gives the net conductance per side, G_net(A) = 2C/tau(A),
    and the cell's own negative gm is the tank's loss less that.
    """
    # only G_T is needed here, from the trim's conductances at QCODE 0 and 31 where it made them
    g_tank = lna.tank_loss(result.fcode, netlist_base_units(run_dir))
    freq, y_diff = lna.probe_run(result.fcode, result.qcode)
    capacitance = measure.tank_capacitance(freq, 2.0 * y_diff)
    g_small = lna.conductance(result.fcode, result.qcode)

    tone_stop = BLOCKER_STOP
    ng.alter(fcode=result.fcode, qcode=result.qcode,
             tone_emf=measure.emf_peak_from_dbm(-20.0, 100.0), tone_stop=tone_stop)
    lna.drive(0, 0)
    ng.command("save v(xdut.tp) v(xdut.tn)")
    ng.run(f"tran {RING_STEP} {tone_stop + RING_TIME:.4e} 0 {RING_STEP}")
    time = ng.scale().real
    tank = ng.vector("v(xdut.tp)").real - ng.vector("v(xdut.tn)").real
    times, peaks = measure.ring_peaks(time, tank, tone_stop + 2e-9)
    emit("blocker_tank_vpk", peaks[0])
    emit("blocker_ring_end_mv", 1e3 * peaks[-1])
    emit("blocker_ringdown_db", 20 * np.log10(peaks[0] / peaks[-1]))

    tau_large = measure.decay_time(times, peaks, RING_LARGE)
    tau_small = measure.decay_time(times, peaks, RING_SMALL)
    g_large = 2 * capacitance / tau_large
    g_ring = 2 * capacitance / tau_small
    emit("tank_c_pf", 1e12 * capacitance)
    emit("g_net_ac_ms", 1e3 * g_small)
    emit("g_net_small_ms", 1e3 * g_ring)
    emit("g_net_large_ms", 1e3 * g_large)

    # loaded Q from the ring against the one from the AC bandwidth
    q_ring = np.pi * result.f_peak * tau_small
    q_ac = result.f_peak / result.bw_3db
    emit("q_ring", q_ring)
    emit("q_ac", q_ac)
    emit("q_ring_over_ac", q_ring / q_ac)

    gm_small = g_tank - g_ring
    gm_large = g_tank - g_large
    emit("gm_rf_small_ms", 1e3 * gm_small)
    emit("gm_rf_large_ms", 1e3 * gm_large)
    emit("gm_rf_flat_pct", 100 * (gm_large / gm_small - 1))


def test_bench(run_dir):
    ng = open_session(run_dir, "test.sp")
    lna = Lna(ng, qcode_param="qcode_hold")
    # LNA915_TEST_FULL=1 runs the onset+2 transient to its full length, for the comparison
    # with the stopped run in the test-mode notes; CI never sets it.
    full = os.environ.get("LNA915_TEST_FULL") == "1"
    run_test_mode(ng, lna, run_dir, det_hold=None if full else DET_HOLD)
    ng.close()
    emit("cpu_s", cpu_seconds())


def kick_edges_bench(run_dir):
    ng = open_session(run_dir, "test.sp")
    run_kick_edges(Lna(ng, qcode_param="qcode_hold"), run_dir)
    ng.close()
    emit("cpu_s", cpu_seconds())


BENCHES = {"rf": rf, "main": main_bench, "test": test_bench, "kick-edges": kick_edges_bench}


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
