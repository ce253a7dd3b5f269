"""Oscillation test mode on the transistors: onset by AC, then runs at onset +2 and -2."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .report import emit
from .session import Lna, child_waves, open_session, print_steps, save_waves
from .trim import trim

CLOCK_PERIOD = 100e-9
TEST_RISE = 20e-9
# QCODE changes 30 ns before the load clock at 250 ns, two synchroniser clocks after TEST
QCODE_SWITCH = 220e-9
LOAD_CLOCK = 250e-9
KICK_CLOCK = LOAD_CLOCK + 4 * CLOCK_PERIOD
# At 100 ps against 50 ps (tt and two mismatch samples, same netlist) the swings agreed within 1%
# and DET rose 5 to 12 ns later, for 30% less CPU time.
TIME_STEP = "100p"
KICK_WINDOW = 50e-9
SETTLE = 2e-9
WATCH = 1e-6
TAIL = 1e-6
# The run below onset may end early once its ring has died away: 300 ns after the kick, when the
# output's swing over the last 50 ns is under 1 mVpp and a tenth of the kick's, with DET low. The
# ring decays with a time constant of 20 to 60 ns there, and a tank that has decayed cannot grow
# again without drive, so the rest of the 1 us window can add nothing. A ring that has not died
# away runs to the full window.
DECAY_CHECK = 300e-9
DECAY_WINDOW = 50e-9
DECAY_LEVEL = 1e-3
DECAY_FRACTION = 0.1
# The run above onset stops this long after DET rises and reads the swing over its last cycles.
# A tank that grows slowly (one mismatch sample at tt, with a carry step of 0.012 mS) has not
# passed 200 mVpp by then, so such a run goes on to the end of its window.
DET_HOLD = 50e-9
HOLD_SWING = 0.2
LAST_CYCLES = 10e-9
LOAD_SETTLE = 10e-9
QSEL = [f"v(xdut.s{bit})" for bit in range(5)]
# peak positions of the kick's edge runs: the ends of the trim's tolerance
EDGE_PEAKS = (911e6, 919e6)
PEAK_TOLERANCE = 0.3e6
SAVED = ["v(outp)", "v(outn)", "v(xdut.det)", "v(xdut.kick)"] + QSEL


class TestModeError(RuntimeError):
    pass


def first_true(time, flags, after):
    index = np.nonzero(flags & (time >= after))[0]
    return None if index.size == 0 else time[index[0]]


def decayed(ng, vdd):
    """True when the ring after the kick has died away and DET stayed low (DECAY_CHECK)."""
    time = ng.scale().real
    out = ng.vector("v(outp)").real - ng.vector("v(outn)").real
    det = ng.vector("v(xdut.det)").real > vdd / 2
    t_kick = first_true(time, ng.vector("v(xdut.kick)").real > vdd / 2, LOAD_CLOCK)
    if t_kick is None or np.any(det & (time >= LOAD_CLOCK)):
        return False
    end = time[-1]
    kick = measure.peak_to_peak(time, out, t_kick, t_kick + KICK_WINDOW)
    last = measure.peak_to_peak(time, out, end - DECAY_WINDOW, end)
    return last < min(DECAY_LEVEL, DECAY_FRACTION * kick)


def transient(run_dir, fcode, hold, load, stop, det_hold=None, cshift=0.0, decay_stop=False):
    """Child process: one transient in a fresh ngspice, waveforms to run_dir/wave.npz.

    Verilator's model keeps its state across an ngspice reset, so a second transient in
    one session starts the logic where the first left it. Each transient therefore gets
    its own process, and the session's seed gives it the same mismatch draw. With det_hold,
    the run pauses when DET is first high after the load and ends det_hold later.
    """
    ng = open_session(run_dir, "test.sp")
    lna = Lna(ng, qcode_param="qcode_hold")
    ng.alter(fcode=fcode, qcode_hold=hold, qcode_load=load,
             test_rise=TEST_RISE, qcode_switch=QCODE_SWITCH, cshift=cshift)
    lna.drive(0, 0)
    ng.command("save " + " ".join(SAVED))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if decay_stop and stop > KICK_CLOCK + DECAY_CHECK:
        ng.command(f"stop when time > {KICK_CLOCK + DECAY_CHECK:.4e}")
        ng.run(f"tran {TIME_STEP} {stop:.4e} 0 {TIME_STEP}")
        if not decayed(ng, vdd):
            ng.command("delete all")
            ng.command("resume")
    elif det_hold is None:
        ng.run(f"tran {TIME_STEP} {stop:.4e} 0 {TIME_STEP}")
    else:
        # onset+2 grows from the code switch alone, so DET can rise before the kick; the watch
        # opens once the load has passed, after DET's own start-up glitch
        ng.command(f"stop when time > {LOAD_CLOCK + LOAD_SETTLE:.4e}")
        ng.run(f"tran {TIME_STEP} {stop:.4e} 0 {TIME_STEP}")
        for condition in (f"v(xdut.det) > {vdd / 2:.4f}", None):
            now = ng.scale()[-1]
            if now >= stop * (1 - 1e-9):
                break
            # delete also drops the save list, which only takes effect at the next analysis
            ng.command("delete all")
            ng.command(f"stop when {condition or f'time > {now + det_hold:.4e}'}")
            ng.command("resume")
        time = ng.scale().real
        if time[-1] < stop * (1 - 1e-9):
            out = ng.vector("v(outp)").real - ng.vector("v(outn)").real
            if measure.peak_to_peak(time, out, time[-1] - LAST_CYCLES, time[-1]) < HOLD_SWING:
                ng.command("delete all")
                ng.command("resume")
    save_waves(ng, SAVED, run_dir)
    ng.close()


def step_run(run_dir, fcode, hold, load, stop, vdd, det_hold=None, cshift=0.0, need_kick=True,
             decay_stop=False):
    """Hold the code four below onset, then load the code under test, in a child process."""
    arguments = ["lna915.testmode", str(Path(run_dir)), str(fcode), str(hold), str(load), f"{stop:.6e}",
                 "--cshift", f"{cshift:.6e}"]
    if det_hold is not None:
        arguments += ["--det-hold", f"{det_hold:.6e}"]
    if decay_stop:
        arguments.append("--decay-stop")
    data = child_waves(run_dir, arguments, TestModeError, f"transient at Q{load} failed")
    time = data["time"]
    out = data["w0"] - data["w1"]
    det = data["w2"] > vdd / 2
    kick = data["w3"] > vdd / 2
    qsel = sum((data[f"w{4 + bit}"] > vdd / 2).astype(int) << bit for bit in range(5))

    # The logic's outputs are first evaluated at TEST's own edge, so the check starts
    # once that edge has passed the bridges and the QSEL drivers.
    before = (time > TEST_RISE + SETTLE) & (time < QCODE_SWITCH)
    wrong = before & (qsel != hold)
    if np.any(wrong):
        times = ", ".join(f"{1e9 * t:.2f} ns: {q}" for t, q in zip(time[wrong][:6], qsel[wrong][:6]))
        raise TestModeError(f"QSEL left {hold} before the load ({times})")
    t_load = first_true(time, qsel == load, QCODE_SWITCH)
    if t_load is None:
        raise TestModeError(f"QSEL never took the load code {load}")
    t_kick = first_true(time, kick, t_load)
    if t_kick is None and need_kick:
        raise TestModeError("no KICK after the load")
    return time, out, det, t_load, t_kick


def run_test_mode(ng, lna, run_dir, det_hold=DET_HOLD):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    result = trim(lna)
    onset = result.onset
    emit("centre_code", result.fcode)
    emit("onset_code", onset)
    print_steps(lna, result, run_dir)
    if onset - 4 < 0 or onset + 2 > 31:
        raise TestModeError(f"onset {onset} leaves no room for onset-4 and onset+2")

    # two codes above onset, timed from the QSEL change, stopped soon after DET rises
    time, out, det, t_load, t_kick = step_run(Path(run_dir) / "above", result.fcode,
                                              onset - 4, onset + 2,
                                              LOAD_CLOCK + WATCH + 50e-9, vdd, det_hold,
                                              need_kick=det_hold is None)
    end = min(t_load + WATCH, time[-1])
    asserted = first_true(time, det, t_load)
    emit("above_swing_mvpp", 1e3 * measure.peak_to_peak(time, out, end - LAST_CYCLES, end))
    emit("above_detect", int(asserted is not None and asserted <= t_load + WATCH))
    # a run stopped on DET before the kick has none; the onset-2 run checks the kick
    if t_kick is not None:
        emit("above_kick_delay_ns", 1e9 * (t_kick - t_load))
    if asserted is not None:
        emit("above_detect_ns", 1e9 * (asserted - t_load))

    # two codes below onset, to 1 us after the kick or until the ring has died away
    time, out, det, t_load, t_kick = step_run(Path(run_dir) / "below", result.fcode,
                                              onset - 4, onset - 2, KICK_CLOCK + TAIL, vdd,
                                              decay_stop=True)
    emit("below_swing_mvpp", 1e3 * measure.peak_to_peak(time, out, t_load, time[-1]))
    emit("below_detect", int(first_true(time, det, t_load) is not None))
    emit("kick_mvpp", 1e3 * measure.peak_to_peak(time, out, t_kick, t_kick + KICK_WINDOW))


def shift_peak(lna, result, target):
    """(fcode, capacitance per side, peak) that put the tank's peak at target at the trimmed QCODE.

    The bench's shunt capacitors only lower the peak, so a target above it starts from a
    lower FCODE, one step at a time.
    """
    fcode = result.fcode
    while True:
        lna.ng.alter(cshift=0.0)
        lna.codes = None
        freq, y_diff = lna.probe_run(fcode, result.qcode)
        f_res, _ = measure.tank_conductance(freq, y_diff, target)
        if f_res >= target or fcode == 0:
            break
        fcode -= 1
    if f_res < target:
        raise TestModeError(f"the peak cannot reach {target / 1e6:.0f} MHz (FCODE 0 gives {f_res / 1e6:.1f})")
    capacitance = measure.tank_capacitance(freq, 2.0 * y_diff, f_res)
    shift = 0.0
    # two Newton steps on C f^2 = constant
    for _ in range(2):
        shift += (capacitance + shift) * ((f_res / target) ** 2 - 1)
        lna.ng.alter(cshift=shift)
        lna.codes = None
        freq, y_diff = lna.probe_run(fcode, result.qcode)
        f_res, _ = measure.tank_conductance(freq, y_diff, target)
    if abs(f_res - target) > PEAK_TOLERANCE:
        raise TestModeError(f"the shifted peak is at {f_res / 1e6:.2f} MHz, not {target / 1e6:.0f}")
    return fcode, shift, f_res


def run_kick_edges(lna, run_dir):
    """Ring after the kicking edge and after the return edge at the trimmed codes, with the
    tank's peak moved to each end of the trim's tolerance."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    result = trim(lna)
    emit("qcode", result.qcode)
    worst, weakest = None, None
    for target in EDGE_PEAKS:
        fcode, shift, f_res = shift_peak(lna, result, target)
        name = f"{target / 1e6:.0f}"
        emit(f"peak_{name}_fcode", fcode)
        emit(f"peak_{name}_shift_ff", 1e15 * shift)
        time, out, _, _, t_kick = step_run(Path(run_dir) / f"edges_{name}", fcode, result.qcode,
                                           result.qcode, KICK_CLOCK + CLOCK_PERIOD + KICK_WINDOW + 20e-9,
                                           vdd, cshift=shift)
        first = measure.peak_to_peak(time, out, t_kick, t_kick + KICK_WINDOW)
        second = measure.peak_to_peak(time, out, t_kick + CLOCK_PERIOD, t_kick + CLOCK_PERIOD + KICK_WINDOW)
        ratio = 20 * np.log10(second / first)
        emit(f"first_{name}_mvpp", 1e3 * first)
        emit(f"return_{name}_mvpp", 1e3 * second)
        emit(f"return_{name}_db", ratio)
        worst = ratio if worst is None else max(worst, ratio)
        weakest = first if weakest is None else min(weakest, first)
    emit("return_db", worst)
    emit("first_mvpp", 1e3 * weakest)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.testmode")
    parser.add_argument("run_dir")
    parser.add_argument("fcode", type=int)
    parser.add_argument("hold", type=int)
    parser.add_argument("load", type=int)
    parser.add_argument("stop", type=float)
    parser.add_argument("--det-hold", type=float)
    parser.add_argument("--cshift", type=float, default=0.0)
    parser.add_argument("--decay-stop", action="store_true")
    args = parser.parse_args(argv)
    transient(os.path.abspath(args.run_dir), args.fcode, args.hold, args.load, args.stop,
              args.det_hold, args.cshift, args.decay_stop)
    return 0


if __name__ == "__main__":
    sys.exit(main())
