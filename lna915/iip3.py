"""Two-tone IIP3 of the whole amplifier on transistors, after trim."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure
from .report import cpu_seconds, emit
from .session import Lna, open_session
from .trim import trim

LEVELS_DBM = (-50.0, -40.0)
TONES = (914e6, 916e6)
SETTLE = 300e-9
WINDOW = 1e-6
SLOPE_RANGE = (2.5, 3.5)


def mixing_products(order=5, f_max=5e9):
    """Every k f1 + m f2 up to the given order, which the fit must hold apart."""
    low, high = TONES
    found = set()
    for k in range(-order, order + 1):
        for m in range(-order, order + 1):
            f = k * low + m * high
            if 0 < abs(k) + abs(m) <= order and 0 < f < f_max:
                found.add(round(f))
    return sorted(found)


def two_tone_products(time, out, t_end):
    """Amplitudes at 912, 914, 916 and 918 MHz over the 1 us window that ends at t_end."""
    low, high = TONES
    spacing = high - low
    wanted = (low - spacing, low, high, high + spacing)
    freqs = mixing_products()
    amplitudes = measure.tone_fit(time, out, freqs, t_end - WINDOW, t_end)
    return {f: float(amplitudes[freqs.index(round(f))]) for f in wanted}


def intercepts(readings):
    """Lower intercept and IM3 slope of each side, from {level_dbm: products}."""
    low, high = TONES
    spacing = high - low
    (p_lo, lo), (p_hi, hi) = sorted(readings.items())
    sides = {}
    for im3, fund in ((low - spacing, low), (high + spacing, high)):
        sides[im3] = measure.iip3_two_levels(
            p_lo, 20 * np.log10(lo[fund]), 20 * np.log10(lo[im3]),
            p_hi, 20 * np.log10(hi[fund]), 20 * np.log10(hi[im3]))
    return sides


def run(run_dir, corner, step):
    readings = {}
    with open_session(Path(run_dir).resolve(), "iip3.sp", corner) as ng:
        lna = Lna(ng)
        result = trim(lna)
        emit("centre_code", result.fcode)
        emit("qcode", result.qcode)
        emit("onset_code", result.onset)
        stop = SETTLE + WINDOW
        for level in LEVELS_DBM:
            ng.alter(fcode=result.fcode, qcode=result.qcode,
                     tone_emf=measure.emf_peak_from_dbm(level, 100.0))
            lna.drive(0, 0)
            ng.command("save v(outp) v(outn)")
            ng.run(f"tran {step} {stop:.4e} 0 {step}")
            time = ng.scale().real
            out = ng.vector("v(outp)").real - ng.vector("v(outn)").real
            readings[level] = two_tone_products(time, out, stop)
            tag = f"{-level:.0f}"
            fund = readings[level][TONES[0]]
            emit(f"gain_{tag}dbm_db", 20 * np.log10(2 * fund / measure.emf_peak_from_dbm(level)))
            for f, amplitude in readings[level].items():
                emit(f"out_{f / 1e6:.0f}mhz_{tag}dbm_dbv", 20 * np.log10(amplitude))

    sides = intercepts(readings)
    valid = []
    for im3, (intercept, slope) in sides.items():
        emit(f"iip3_{im3 / 1e6:.0f}mhz_dbm", intercept)
        emit(f"im3_slope_{im3 / 1e6:.0f}mhz", slope)
        if SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
            valid.append(intercept)
    emit("readings_valid", len(valid))
    if len(valid) < len(sides):
        print(f"IM3 slope outside {SLOPE_RANGE[0]} to {SLOPE_RANGE[1]}: "
              "that side is no intercept reading", flush=True)
    if valid:
        emit("iip3_dbm", min(valid))
    emit("cpu_s", cpu_seconds())
    return 0 if len(valid) == len(sides) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.iip3")
    parser.add_argument("corner")
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--step", default="10p")
    args = parser.parse_args(argv)
    return run(args.run_dir, args.corner, args.step)


if __name__ == "__main__":
    sys.exit(main())
