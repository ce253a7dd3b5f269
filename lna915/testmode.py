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
TIME_STEP = "50p"
KICK_WINDOW = 50e-9
SETTLE = 2e-9
WATCH = 1e-6
TAIL = 1.1e-6
QSEL = [f"v(xdut.s{bit})" for bit in range(5)]
SAVED = ["v(outp)", "v(outn)", "v(xdut.det)", "v(xdut.kick)"] + QSEL


class TestModeError(RuntimeError):
    pass


def first_true(time, flags, after):
    index = np.nonzero(flags & (time >= after))[0]
    return None if index.size == 0 else time[index[0]]


def transient(run_dir, fcode, hold, load, stop):
    """Child process: one transient in a fresh ngspice, waveforms to run_dir/wave.npz.

    Verilator's model keeps its state across an ngspice reset, so a second transient in
    one session starts the logic where the first left it. Each transient therefore gets
    its own process, and the session's seed gives it the same mismatch draw.
    """
    ng = open_session(run_dir, "test.sp")
    lna = Lna(ng, qcode_param="qcode_hold")
    ng.alter(fcode=fcode, qcode_hold=hold, qcode_load=load,
             test_rise=TEST_RISE, qcode_switch=QCODE_SWITCH)
    lna.drive(0, 0)
    ng.command("save " + " ".join(SAVED))
    ng.run(f"tran {TIME_STEP} {stop:.4e} 0 {TIME_STEP}")
    save_waves(ng, SAVED, run_dir)
    ng.close()


def step_run(run_dir, fcode, hold, load, stop, vdd):
    """Hold the code four below onset, then load the code under test, in a child process."""
    arguments = ["lna915.testmode", str(Path(run_dir)), str(fcode), str(hold), str(load), f"{stop:.6e}"]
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
    if t_kick is None:
        raise TestModeError("no KICK after the load")
    return time, out, det, t_load, t_kick


def run_test_mode(ng, lna, run_dir):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    result = trim(lna)
    onset = result.onset
    emit("centre_code", result.fcode)
    emit("onset_code", onset)
    print_steps(lna, result, run_dir)
    if onset - 4 < 0 or onset + 2 > 31:
        raise TestModeError(f"onset {onset} leaves no room for onset-4 and onset+2")

    # two codes above onset, timed from the QSEL change; the run ends just past that window
    time, out, det, t_load, t_kick = step_run(Path(run_dir) / "above", result.fcode,
                                              onset - 4, onset + 2,
                                              LOAD_CLOCK + WATCH + 50e-9, vdd)
    end = t_load + WATCH
    asserted = first_true(time, det, t_load)
    emit("above_swing_mvpp", 1e3 * measure.peak_to_peak(time, out, end - 50e-9, end))
    emit("above_detect", int(asserted is not None and asserted <= end))
    emit("above_kick_delay_ns", 1e9 * (t_kick - t_load))

    # two codes below onset, to 1.1 us after the kick
    time, out, det, t_load, t_kick = step_run(Path(run_dir) / "below", result.fcode,
                                              onset - 4, onset - 2, KICK_CLOCK + TAIL, vdd)
    emit("below_swing_mvpp", 1e3 * measure.peak_to_peak(time, out, t_load, time[-1]))
    emit("below_detect", int(first_true(time, det, t_load) is not None))
    emit("kick_mvpp", 1e3 * measure.peak_to_peak(time, out, t_kick, t_kick + KICK_WINDOW))


def run_kick(lna, run_dir):
    """The kick alone: two codes below onset, to the end of the ring's window."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    result = trim(lna)
    emit("onset_code", result.onset)
    if result.onset - 4 < 0:
        raise TestModeError(f"onset {result.onset} leaves no room for onset-4")
    time, out, _, _, t_kick = step_run(Path(run_dir) / "kick", result.fcode,
                                       result.onset - 4, result.onset - 2,
                                       KICK_CLOCK + KICK_WINDOW + 20e-9, vdd)
    emit("kick_delay_ns", 1e9 * (t_kick - KICK_CLOCK))
    emit("kick_mvpp", 1e3 * measure.peak_to_peak(time, out, t_kick, t_kick + KICK_WINDOW))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.testmode")
    parser.add_argument("run_dir")
    parser.add_argument("fcode", type=int)
    parser.add_argument("hold", type=int)
    parser.add_argument("load", type=int)
    parser.add_argument("stop", type=float)
    args = parser.parse_args(argv)
    transient(os.path.abspath(args.run_dir), args.fcode, args.hold, args.load, args.stop)
    return 0


if __name__ == "__main__":
    sys.exit(main())
