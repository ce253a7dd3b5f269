"""Search bench: test_ctrl's full onset search, in d_cosim, on the model fitted at this corner."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .model import CARD, OSDI, ModelError, fit_transistors, model_card
from .report import cpu_seconds, emit
from .session import child_waves, open_session, save_waves
from .trim import TrimError

# The tester's start code. The lowest onset of the sign-off corners and samples is 13, so 8
# stays at least three codes below it.
START_CODE = 8
MIN_START_MARGIN = 3
CLOCK_PERIOD = 100e-9
TEST_RISE = 20e-9
# TEST's release takes two synchroniser clocks and QCODE loads on the third, at 250 ns
LOAD_TIME = 250e-9
STEP_CLOCKS = 28
RESULT_BITS = 6
# 100 ps gave the same codes and DONE times as 50 ps at tt and ff_cold, for 25% less CPU time
TIME_STEP = "100p"
SAVED = ["v(done)", "v(sdo)", "v(det)", "v(kick)"] + [f"v(s{bit})" for bit in range(5)]

DETECTOR_STEP = "40p"
DETECTOR_STOP = 2.6e-6
# differential peak-to-peak of the tone at the source, per second after 100 ns
DETECTOR_RAMP = 0.2e6
DETECTOR_WINDOW = 5e-9
DETECTOR_SWEEP = "ac lin 61 885meg 945meg"
# each tank side of the detector bench is fed through this
DETECTOR_SOURCE = 480.0


class SearchError(RuntimeError):
    pass


def detector_threshold(run_dir):
    """Differential peak of the tank voltage at which env_det's DET first rises."""
    with open_session(run_dir, "det_fit.sp") as ng:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        ng.command("save v(det) v(tp) v(tn)")
        # the run ends a little after DET first rises
        ng.command(f"stop when v(det) > {0.9 * vdd:.4g}")
        ng.run(f"tran {DETECTOR_STEP} {DETECTOR_STOP:.4e} 0 {DETECTOR_STEP}")
        time = ng.scale().real
        det = ng.vector("v(det)").real
        tank = ng.vector("v(tp)").real - ng.vector("v(tn)").real
    high = np.nonzero((det > vdd / 2) & (time > 150e-9))[0]
    if high.size == 0:
        raise SearchError(f"DET never rose under a tone of up to "
                          f"{1e3 * DETECTOR_RAMP * (DETECTOR_STOP - 100e-9):.0f} mVpp")
    t_detect = time[high[0]]
    swing = measure.peak_to_peak(time, tank, t_detect - DETECTOR_WINDOW, t_detect)
    return 0.5 * swing, t_detect


def detector_load(run_dir, frequency=915e6):
    """Conductance and capacitance per side that env_det adds to the tank when TEST enables it.

    The model is fitted in normal mode, where the detector's input pair is off, but the
    search runs in TEST with the pair on.
    """
    sides = {}
    with open_session(run_dir, "det_fit.sp") as ng:
        for enable in (0, 1):
            ng.alter(ten=enable)
            ng.command("alter itank acmag=1")
            ng.run(DETECTOR_SWEEP)
            freq = ng.scale().real
            y_side = 2.0 / (ng.vector("v(tp)") - ng.vector("v(tn)")) - 1 / DETECTOR_SOURCE
            sides[enable] = complex(np.interp(frequency, freq, y_side.real),
                                    np.interp(frequency, freq, y_side.imag))
    added = sides[1] - sides[0]
    return added.real, added.imag / (2 * np.pi * frequency)


def decode(time, done, sdo, vdd):
    """(DONE's rise time, found, code) from SDO, sampled mid-clock after DONE rises."""
    rising = np.nonzero(done > vdd / 2)[0]
    if rising.size == 0:
        return None, None, None
    t_done = float(time[rising[0]])
    bits = []
    for index in range(RESULT_BITS):
        t_sample = t_done + (index + 0.5) * CLOCK_PERIOD
        if t_sample > time[-1]:
            raise SearchError("the run ends before SDO has shifted out")
        bits.append(int(np.interp(t_sample, time, sdo) > vdd / 2))
    code = int("".join(str(bit) for bit in bits[1:]), 2)
    return t_done, bits[0], code


def search_stop(onset, start):
    """Long enough for a find two codes past onset and its shift-out."""
    steps = onset + 3 - start
    return LOAD_TIME + steps * STEP_CLOCKS * CLOCK_PERIOD + (RESULT_BITS + 4) * CLOCK_PERIOD


def transient(run_dir, start, stop):
    """Child process: the search in a fresh ngspice, waveforms to run_dir/wave.npz.

    Verilator's model keeps its state for the life of the process, so the search runs
    in a process of its own.
    """
    ng = open_session(run_dir, "search.sp", osdi=[str(OSDI)])
    ng.alter(start_code=start, test_rise=TEST_RISE)
    ng.command("save " + " ".join(SAVED))
    ng.run(f"tran {TIME_STEP} {stop:.4e} 0 {TIME_STEP}")
    save_waves(ng, SAVED, run_dir)
    ng.close()


def run_search(run_dir, start, stop):
    arguments = ["lna915.search", "--transient", str(Path(run_dir)), "--start", str(start), "--stop", f"{stop:.6e}"]
    data = child_waves(run_dir, arguments, SearchError, "search transient failed")
    return {name: data[f"w{index}"] for index, name in enumerate(SAVED)} | {"time": data["time"]}


def search_bench(run_dir):
    run = Path(run_dir)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    fit = fit_transistors(run)
    if fit.onset - START_CODE < MIN_START_MARGIN:
        raise SearchError(f"onset {fit.onset} is less than {MIN_START_MARGIN} codes above "
                          f"the start code {START_CODE}")

    threshold, _ = detector_threshold(run / "detector")
    emit("det_threshold_tank_mvpp", 2e3 * threshold)
    g_det, c_det = detector_load(run / "detector_load")
    emit("det_load_us", 1e6 * g_det)
    emit("det_load_ff", 1e15 * c_det)
    params = dict(fit.params, v_det=threshold, g_det_on=g_det, c_det_on=c_det)

    folder = run / "search"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / CARD).write_text(f".param offset_ratio={params['offset_ratio']:.9g}\n" + model_card(params))
    waves = run_search(folder, START_CODE, search_stop(fit.onset, START_CODE))
    t_done, found, code = decode(waves["time"], waves["v(done)"], waves["v(sdo)"], vdd)

    emit("start_code", START_CODE)
    if t_done is None:
        print("DONE never rose in the run", flush=True)
        emit("search_found", 0)
        emit("onset_error_lsb", 32 - fit.onset)
    else:
        emit("done_us", 1e6 * t_done)
        emit("search_found", found)
        emit("search_code", code)
        qsel = sum(int(np.interp(t_done, waves["time"], waves[f"v(s{bit})"]) > vdd / 2) << bit
                   for bit in range(5))
        emit("qsel_at_done", qsel)
        emit("onset_error_lsb", abs(code - fit.onset) if found else 32 - fit.onset)
    emit("cpu_s", cpu_seconds())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.search")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--transient", metavar="FOLDER")
    parser.add_argument("--start", type=int, default=START_CODE)
    parser.add_argument("--stop", type=float)
    args = parser.parse_args(argv)
    if args.transient:
        transient(os.path.abspath(args.transient), args.start, args.stop)
        return 0
    if not args.run_dir:
        parser.error("no run folder: give --run-dir or run under signoff")
    try:
        search_bench(os.path.abspath(args.run_dir))
    except (TrimError, ModelError, SearchError, measure.MeasureError) as error:
        print(f"search bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
