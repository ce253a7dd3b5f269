"""Q cell DC bench: negative gm per side against swing at every Q code, and the DAC's tails."""

import os
import sys
from pathlib import Path

import numpy as np

from .report import cpu_seconds, emit
from .session import dac_devices, netlist_base_units, open_session

CODES = range(32)
QUOTED_CODES = (0, 8, 16, 31)
QUOTED_AMPLITUDES = (0.4, 0.85)
AMPLITUDES = np.round(np.arange(1, 101) * 0.01, 2)
FLAT_AMPLITUDE = 0.4
SWEEP = "dc vdiff -1 1 0.005"
SINK_MARGIN = 0.05

# DAC groups and the code bit that switches each, none for the always-on base group
GROUPS = {"b": None, "0": 0, "1": 1, "2": 2, "3": 3, "4": 4}


def _checked_sweep(vd, current):
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.ndim != 1 or vd.shape != current.shape:
        raise ValueError("the sweep and the current must be one-dimensional and of one length")
    if vd.size < 5:
        raise ValueError(f"a sweep of {vd.size} points is too short")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(current))):
        raise ValueError("the sweep holds nan or inf")
    if np.any(np.diff(vd) <= 0):
        raise ValueError("the sweep does not rise monotonically")
    if not vd[0] < 0.0 < vd[-1]:
        raise ValueError("the sweep does not span zero")
    return vd, current


def describing_gm(vd, current, amplitude, points=720):
    """Fundamental of the differential current under a sine of the given peak, per side."""
    vd, current = _checked_sweep(vd, current)
    phase = np.linspace(0.0, 2 * np.pi, points, endpoint=False)
    drive = amplitude * np.sin(phase)
    if drive.min() < vd[0] or drive.max() > vd[-1]:
        raise ValueError(f"amplitude {amplitude} V is outside the sweep")
    fundamental = 2 * np.mean(np.interp(drive, vd, current) * np.sin(phase))
    # per side: half the swing across twice the current
    return 2 * fundamental / amplitude


def small_signal_gm(vd, current):
    """Slope of the differential current at zero swing, per side, from the two nearest points."""
    vd, current = _checked_sweep(vd, current)
    upper = int(np.searchsorted(vd, 0.0, side="right"))
    lower = upper - 1
    if vd[lower] == 0.0:
        lower, upper = max(lower - 1, 0), lower + 1
    return 2 * (current[upper] - current[lower]) / (vd[upper] - vd[lower])


def flatness(vd, current, amplitudes=AMPLITUDES):
    """Describing-function gm over small-signal gm, less one, at each amplitude."""
    gm = small_signal_gm(vd, current)
    if gm == 0.0:
        raise ValueError("the small-signal gm is zero")
    return np.array([describing_gm(vd, current, a) / gm - 1 for a in amplitudes])


def flat_bounds(vd, current, amplitudes=AMPLITUDES, flat_amplitude=FLAT_AMPLITUDE):
    """Worst |gm_df/gm_ss - 1| up to flat_amplitude and worst rise over all amplitudes."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    ratio = flatness(vd, current, amplitudes)
    near = amplitudes <= flat_amplitude + 1e-12
    if not near.any():
        raise ValueError(f"no amplitude at or below {flat_amplitude} V")
    return float(np.max(np.abs(ratio[near]))), float(np.max(ratio))


def current_change(current):
    """Spread of a tail current over the sweep, relative to its mean."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size < 2 or not np.all(np.isfinite(current)):
        raise ValueError("a tail current needs at least two finite points")
    mean = np.mean(current)
    if mean <= 0.0:
        raise ValueError("the tail carries no current")
    return float((current.max() - current.min()) / mean)


def saturation(ng, device, points):
    values = ng.vector(f"@n.xdac.{device.lower()}.nsg13_lv_nmos[vdss]").real
    if values.size != points or not np.all(values > 0):
        raise ValueError(f"{device}: no saturation voltage in the sweep")
    return values


def set_qsel(ng, code, vdd):
    """QSEL through its sources, which needs no reset of the circuit."""
    for bit in range(5):
        ng.command(f"alter vs{bit} dc={vdd * ((code >> bit) & 1):.6g}")


def active_groups(code):
    return [name for name, bit in GROUPS.items() if bit is None or (code >> bit) & 1]


def main(argv=None):
    run_dir = Path(argv[0] if argv else os.environ["SIGNOFF_DIR"]).resolve()
    worst_flat, worst_rise, flat_code = 0.0, -np.inf, 0
    tail_low, margin_low, cascode_low, change_high = np.inf, np.inf, np.inf, 0.0
    gm_by_code = {}
    with open_session(run_dir, "qcell_dc.sp") as ng:
        emit("base_units", netlist_base_units(run_dir))
        devices = dac_devices((run_dir / "cells.spice").read_text())
        ng.run("op")
        vdd = float(ng.vector("vdd").real[0])
        for code in CODES:
            set_qsel(ng, code, vdd)
            groups = active_groups(code)
            ng.command("save vdiff i(vmp) i(vmn)")
            for group in groups:
                for side in "ab":
                    ng.command(f"save t{side}{group} xdac.d{side}{group} i(vt{side}{group})")
                    for device in ("sk", "sw"):
                        name = devices[(device, side + group)].lower()
                        ng.command(f"save @n.xdac.{name}.nsg13_lv_nmos[vdss]")
            ng.run(SWEEP)
            vd = ng.scale().real
            # current drawn from tp less that from tn, halved: the differential current
            current = 0.5 * (ng.vector("i(vmp)").real - ng.vector("i(vmn)").real)

            gm = small_signal_gm(vd, current)
            gm_by_code[code] = -gm
            flat, rise = flat_bounds(vd, current)
            if flat > worst_flat:
                worst_flat, flat_code = flat, code
            worst_rise = max(worst_rise, rise)
            if code in QUOTED_CODES:
                emit(f"gm_ss_q{code}_ms", -1e3 * gm)
                for amplitude in QUOTED_AMPLITUDES:
                    label = f"{amplitude:.2f}".replace(".", "p")
                    emit(f"gm_df_{label}_q{code}_ms", -1e3 * describing_gm(vd, current, amplitude))

            # tails
            for group in groups:
                for side in "ab":
                    tail = ng.vector(f"t{side}{group}").real
                    drain = ng.vector(f"xdac.d{side}{group}").real
                    sink_sat = saturation(ng, devices[("sk", side + group)], vd.size)
                    switch_sat = saturation(ng, devices[("sw", side + group)], vd.size)
                    tail_low = min(tail_low, tail.min())
                    # tail less switch drop, sink saturation and 50 mV is the sink drain's own margin
                    margin_low = min(margin_low, np.min(drain - sink_sat) - SINK_MARGIN)
                    # the switch is also the cascode, so it must stay saturated itself
                    cascode_low = min(cascode_low, np.min(tail - drain - switch_sat))
                    change_high = max(change_high, current_change(ng.vector(f"i(vt{side}{group})").real))

    emit("flat_04_pct", 100 * worst_flat)
    emit("flat_code", flat_code)
    emit("rise_1v_pct", 100 * worst_rise)
    emit("df_peak_1v_pct", 100 * (1 + worst_rise))
    emit("g_unit_ms", 1e3 * (gm_by_code[31] - gm_by_code[0]) / 31)
    emit("tail_min_v", tail_low)
    emit("tail_margin_mv", 1e3 * margin_low)
    emit("cascode_margin_mv", 1e3 * cascode_low)
    emit("tail_change_pct", 100 * change_high)
    emit("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
