"""Verilog-A model of lna915: its fits to the transistors at one corner, and the model bench."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import iip3, measure, qcell
from .report import cpu_seconds, emit
from .session import Lna, open_session
from .setup import ROOT
from .trim import QCODE_MAX, TrimError, trim

OSDI = ROOT / "build" / "model" / "lna915.osdi"
CARD = "model_card.spice"
MODEL_DECK = "model.sp"

# the codes whose DC sweeps set the base group and one weight a bit
BIT_CODES = (0, 1, 2, 4, 8, 16)
POLY_SPAN = 0.15
DF_SPAN = 0.85
DF_AMPLITUDES = np.round(np.arange(1, 18) * 0.05, 2)
TANK_BAND = (850e6, 980e6)
# Onset-1 and onset carry the fit of the RF scale, so the binary fit must go through them
CROSSING_WEIGHT = 100.0
OFFSET_MOVE = 0.2
MODEL_STEP = "10p"
# Per-side resistance that opens the model's tank coil, so that a DC sweep sees the Q cell
OPEN_COIL = 1e9


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class Transistors:
    fcode: int
    qcode: int
    onset: int
    fractional_onset: float
    gain_915: float
    conductance: dict
    params: dict
    g3: float


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


# Fits
def odd_polynomial(vd, current, span=POLY_SPAN):
    """(g1, g3) of current = g1 v + g3 v^3 + g5 v^5 over |v| <= span."""
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    near = np.abs(vd) <= span + 1e-12
    if np.count_nonzero(near) < 7:
        raise ModelError(f"{np.count_nonzero(near)} points within {span} V, too few for a fifth-order fit")
    basis = np.stack([vd[near], vd[near] ** 3, vd[near] ** 5], axis=1)
    coefficients = np.linalg.lstsq(basis, current[near], rcond=None)[0]
    return float(coefficients[0]), float(coefficients[1])


def tanh_pair(vd, v_scale, offset_ratio):
    """Two offset tanh terms with unit slope at zero."""
    norm = 1 - np.tanh(offset_ratio) ** 2
    x = np.asarray(vd, dtype=float) / v_scale
    return 0.5 * v_scale / norm * (np.tanh(x - offset_ratio) + np.tanh(x + offset_ratio))


def shape_for_scale(v_scale, ratio):
    """Offset ratio that gives g3/g1 = ratio at this tanh scale, or None."""
    # g3/g1 = -(1 - 3 T^2) / (3 v_scale^2), T = tanh(offset_ratio)
    t_square = (1 + 3 * v_scale ** 2 * ratio) / 3
    if not 0 <= t_square < 1:
        return None
    return float(np.arctanh(np.sqrt(t_square)))


def describing_ratios(vd, current, amplitudes):
    gm = qcell.small_signal_gm(vd, current)
    return np.array([qcell.describing_gm(vd, current, a) / gm for a in amplitudes])


def fit_shape(vd, current, span=POLY_SPAN, df_span=DF_SPAN):
    """Tanh scale and offset ratio that hold g1 and g3 and follow the describing function.

    g1 and g3 come from the polynomial over +-span, which the pair then matches exactly,
    so of the three parameters only the scale is left for the describing function up to df_span.
    """
    g1, g3 = odd_polynomial(vd, current, span)
    if g1 == 0:
        raise ModelError("the Q cell has no slope at zero")
    ratio = g3 / g1
    amplitudes = DF_AMPLITUDES[DF_AMPLITUDES <= df_span + 1e-12]
    target = describing_ratios(vd, current, amplitudes)
    grid = np.linspace(-1.0, 1.0, 801)
    best = None
    for v_scale in np.geomspace(0.02, 5.0, 600):
        offset = shape_for_scale(v_scale, ratio)
        if offset is None:
            continue
        model = describing_ratios(grid, tanh_pair(grid, v_scale, offset), amplitudes)
        error = float(np.sqrt(np.mean((model - target) ** 2)))
        if best is None or error < best[2]:
            best = (float(v_scale), offset, error)
    if best is None:
        raise ModelError(f"no tanh pair gives g3/g1 = {ratio:.4g} /V^2")
    return {"g1": g1, "g3": g3, "v_scale": best[0], "offset_ratio": best[1], "df_rms": best[2]}


def fit_binary(g_by_code, crossing_codes):
    """Base and bit conductances, by least squares over the swept codes."""
    codes = sorted(g_by_code)
    rows = np.array([[1.0] + code_bits(code) for code in codes])
    weights = np.array([CROSSING_WEIGHT if code in crossing_codes else 1.0 for code in codes])
    values = np.array([g_by_code[code] for code in codes])
    solution = np.linalg.lstsq(rows * weights[:, None], values * weights, rcond=None)[0]
    residual = {code: float(rows[i] @ solution - values[i]) for i, code in enumerate(codes)}
    return [float(v) for v in solution], residual


def binary_conductance(weights, code):
    return weights[0] + sum(w * b for w, b in zip(weights[1:], code_bits(code)))


def fit_tank(freq, y_side, band=TANK_BAND):
    """(g_p, C, L, r) of g_p + jwC + 1/(r + jwL) through the per-side admittance over band.

    For a given coil the rest is linear in g_p and C, so the coil is searched on a grid
    that is narrowed twice, with g_p and C solved by least squares at each point.
    """
    freq = np.asarray(freq, dtype=float)
    y_side = np.asarray(y_side, dtype=complex)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 8:
        raise ModelError("too few points in the tank's band")
    omega = 2 * np.pi * freq[inside]
    target = y_side[inside]
    weight = np.abs(target).mean()

    def solve(inductance, resistance):
        rest = target - 1 / (resistance + 1j * omega * inductance)
        g = rest.real.mean()
        c = float(np.sum(rest.imag * omega) / np.sum(omega ** 2))
        error = (g + 1j * omega * c - rest) / weight
        return g, c, float(np.sqrt(np.mean(np.abs(error) ** 2)))

    l_range, r_range = (1e-9, 6e-9), (0.0, 8.0)
    for _ in range(3):
        best = None
        for inductance in np.linspace(*l_range, 81):
            for resistance in np.linspace(*r_range, 81):
                g, c, rms = solve(inductance, resistance)
                if best is None or rms < best[4]:
                    best = (g, c, inductance, resistance, rms)
        l_step = (l_range[1] - l_range[0]) / 80
        r_step = (r_range[1] - r_range[0]) / 80
        l_range = (best[2] - 2 * l_step, best[2] + 2 * l_step)
        r_range = (max(best[3] - 2 * r_step, 0.0), best[3] + 2 * r_step)
    g, c, inductance, resistance, rms = best
    if not (c > 0 and inductance > 0):
        raise ModelError(f"tank fit is not physical: C {c:g}, L {inductance:g}, r {resistance:g}")
    return {"g_p": float(g), "c_t": c, "l_t": float(inductance), "r_t": float(resistance), "rms": rms}


def resonance(l_t, r_t, c_t):
    """Frequency where g + jwC + 1/(r + jwL) is real."""
    omega_square = 1 / (l_t * c_t) - (r_t / l_t) ** 2
    if omega_square <= 0:
        raise ModelError("the fitted tank has no resonance")
    return float(np.sqrt(omega_square) / (2 * np.pi))


def coil_conductance(l_t, r_t, frequency):
    return float((1 / (r_t + 2j * np.pi * frequency * l_t)).real)


# Transistor runs
def qcell_sweeps(run_dir, codes):
    """Differential current of the Q cell against the tank's differential voltage, per code.

    The current is the one the cell drives into tp, so its slope is half the per-side
    negative conductance.
    """
    sweeps = {}
    with open_session(run_dir, "qcell_dc.sp") as ng:
        ng.run("op")
        vdd = float(ng.vector("vdd").real[0])
        for code in codes:
            qcell.set_qsel(ng, code, vdd)
            ng.command("save vdiff i(vmp) i(vmn)")
            ng.run(qcell.SWEEP)
            vd = ng.scale().real
            sweeps[code] = (vd, -0.5 * (ng.vector("i(vmp)").real - ng.vector("i(vmn)").real))
    return sweeps


def fit_transistors(run_dir):
    """Trim, AC and DC runs of the extracted transistors, and the model's parameters from them."""
    run = Path(run_dir)
    with open_session(run / "trim", "rf.sp") as ng:
        lna = Lna(ng)
        result = trim(lna)
        fcode, qcode, onset = result.fcode, result.qcode, result.onset
        if onset < 1:
            raise ModelError(f"onset at code {onset} leaves no code below it")
        freq, out, port_v, port_i, tank_v = lna.port_run(fcode, qcode)
        gain = measure.gain_db(out, 1.0)
        _, y_diff = lna.probe_run(fcode, qcode)
        crossing = (onset - 1, onset)
        codes = sorted(set(BIT_CODES) | {qcode, *crossing})
        conductance = {code: lna.conductance(fcode, code) for code in codes}

    def at_915(values):
        return complex(np.interp(915e6, freq, values.real) + 1j * np.interp(915e6, freq, values.imag))

    params = {
        "r_in": 0.5 * at_915(port_v / port_i).real,
        "gm_in": abs(at_915(tank_v * y_diff / port_v)),
        "a_buf": abs(at_915(out / tank_v)),
    }
    tank = fit_tank(freq, 2.0 * y_diff)

    # Q cell: the DC sweeps give the base group's share and the shape, the tank's real
    # admittance at resonance gives each code's conductance at RF
    sweeps = qcell_sweeps(run / "qcell", codes)
    g_dc = {code: 2 * odd_polynomial(*sweeps[code])[0] for code in codes}
    dc_weights, _ = fit_binary(g_dc, crossing)
    g_rf = {code: conductance[0] - conductance[code] for code in codes}
    rf_weights, residual = fit_binary(g_rf, (*crossing, qcode))
    # The base group is always on, so only its DC share can be seen; it takes the bits' RF scale.
    scale = sum(rf_weights[1:]) / sum(dc_weights[1:])
    g_base = scale * dc_weights[0]
    g_tank = conductance[0] + g_base - rf_weights[0]
    f_res = resonance(tank["l_t"], tank["r_t"], tank["c_t"])
    g_p = g_tank - coil_conductance(tank["l_t"], tank["r_t"], f_res)
    # The base group's RF share is a DC extrapolation. Where it leaves the tank's own loss
    # below zero, the base group gives up the shortfall, which keeps every code's conductance.
    shortfall = max(-g_p, 0.0)
    if shortfall > 0.25 * g_base:
        raise ModelError(f"the tank's own conductance fits negative ({g_p:g} S)")
    rf_weights[0] = g_base - shortfall
    params.update(l_t=tank["l_t"], r_t=tank["r_t"], c_t=tank["c_t"], g_p=g_p + shortfall)
    names = ["g_base"] + [f"g_bit{bit}" for bit in range(5)]
    for name, weight in zip(names, rf_weights):
        params[name] = weight
    if any(params[name] < 0 for name in names):
        raise ModelError("a Q cell weight fits negative: " + ", ".join(f"{n} {params[n]:g}" for n in names))

    shape = fit_shape(*sweeps[qcode])
    params.update(v_scale=shape["v_scale"], offset_ratio=shape["offset_ratio"])

    fractional = measure.fractional_onset(list(crossing), [conductance[c] for c in crossing])
    gain_915 = measure.value_at(freq, gain, 915e6)
    emit("centre_code", fcode)
    emit("qcode", qcode)
    emit("onset_code", onset)
    emit("fractional_onset", fractional)
    emit("gain_transistors_db", gain_915)
    emit("fit_tank_rms", tank["rms"])
    emit("fit_rf_scale", scale)
    emit("fit_base_shortfall_us", 1e6 * shortfall)
    emit("fit_binary_residual_us", 1e6 * max(abs(r) for r in residual.values()))
    emit("fit_df_rms_pct", 100 * shape["df_rms"])
    emit("g3_transistors", shape["g3"])
    for name in ("r_in", "gm_in", "a_buf", "l_t", "r_t", "c_t", "g_p", *names, "v_scale", "offset_ratio"):
        print(f"param {name} = {params[name]:.6g}", flush=True)
    return Transistors(fcode, qcode, onset, fractional, gain_915, conductance, params, shape["g3"])


# The model in ngspice
def model_card(params, name="lna915_fit", **overrides):
    """A .model line of the fitted values; the offset ratio stays a deck parameter."""
    values = dict(params, **overrides)
    words = [f"{key}={value:.9g}" for key, value in sorted(values.items()) if key != "offset_ratio"]
    return f".model {name} lna915_model " + " ".join(words) + " offset_ratio={offset_ratio}\n"


class Model:
    """The fitted model in its own ngspice session, at one set of parameters."""

    def __init__(self, run_dir, params, deck=MODEL_DECK):
        if not OSDI.is_file():
            raise ModelError(f"{OSDI} is missing: run make model first")
        self.params = dict(params)
        self.offset_ratio = params["offset_ratio"]
        run = Path(run_dir)
        run.mkdir(parents=True, exist_ok=True)
        (run / CARD).write_text(f".param offset_ratio={self.offset_ratio:.9g}\n" + model_card(params)
                                + model_card(params, "lna915_open", r_t=OPEN_COIL))
        self.ng = open_session(run, deck, osdi=[str(OSDI)])

    def close(self):
        self.ng.close()

    def set(self, qcode=0, tone_emf=0.0, port=0.0, probe=0.0):
        self.ng.alter(qcode=qcode, tone_emf=tone_emf, offset_ratio=self.offset_ratio)
        self.ng.command(f"alter vsp acmag={0.5 * port}")
        self.ng.command(f"alter vsn acmag={-0.5 * port}")
        self.ng.command(f"alter itank acmag={probe}")

    def gain_915(self, qcode):
        self.set(qcode=qcode, port=1.0)
        self.ng.run("ac lin 1 915meg 915meg")
        out = self.ng.vector("v(outp)") - self.ng.vector("v(outn)")
        return float(measure.gain_db(out, 1.0)[0])

    def power_down(self, qcode):
        """Voltage gain at 915 MHz (as a ratio, which may be exactly zero), supply current and
        output level with PD high."""
        self.ng.alter(pd=1)
        try:
            self.set(qcode=qcode, port=1.0)
            self.ng.run("ac lin 1 915meg 915meg")
            gain = 2 * float(np.abs(self.ng.vector("v(outp)") - self.ng.vector("v(outn)"))[0])
            self.ng.run("op")
            current = -float(self.ng.vector("i(vsupply)").real[0])
            level = float(self.ng.vector("v(outp)").real[0])
        finally:
            self.ng.alter(pd=0)
        return gain, current, level

    def conductance(self, qcode):
        self.set(qcode=qcode, probe=1.0)
        self.ng.run("ac lin 261 850meg 980meg")
        freq = self.ng.scale().real
        y_diff = 1 / (self.ng.vector("v(tp)") - self.ng.vector("v(tn)"))
        return 2.0 * measure.tank_conductance(freq, y_diff)[1]

    def cell_g3(self):
        """g3 of the model's own Q cell, from a DC sweep of the open-coil instance."""
        self.ng.run(qcell.SWEEP.replace("vdiff", "vdopen"))
        vd = self.ng.scale().real
        current = -0.5 * (self.ng.vector("i(vopenp)").real - self.ng.vector("i(vopenn)").real)
        return odd_polynomial(vd, current)[1]

    def tone_run(self, qcode, level, step=MODEL_STEP):
        """Output differential voltage under two tones of level dBm each, to the window's end."""
        stop = iip3.SETTLE + iip3.WINDOW
        self.set(qcode=qcode, tone_emf=measure.emf_peak_from_dbm(level, 100.0))
        self.ng.command("save v(outp) v(outn)")
        self.ng.run(f"tran {step} {stop:.4e} 0 {step}")
        time = self.ng.scale().real
        return time, self.ng.vector("v(outp)").real - self.ng.vector("v(outn)").real

    def two_tone(self, qcode, step=MODEL_STEP):
        readings = {}
        for level in iip3.LEVELS_DBM:
            time, out = self.tone_run(qcode, level, step)
            readings[level] = iip3.two_tone_products(time, out, time[-1])
        return readings


def intercept(readings, tag):
    """(lower intercept, lowest slope, highest slope), printed under tag; None for the
    intercept when a slope lies outside the range in which a reading is an intercept."""
    sides = iip3.intercepts(readings)
    for im3, (value, slope) in sides.items():
        emit(f"{tag}_{im3 / 1e6:.0f}mhz_dbm", value)
        emit(f"{tag}_slope_{im3 / 1e6:.0f}mhz", slope)
    slopes = [slope for _, slope in sides.values()]
    valid = all(iip3.SLOPE_RANGE[0] <= s <= iip3.SLOPE_RANGE[1] for s in slopes)
    if not valid:
        print(f"{tag}: IM3 slope outside {iip3.SLOPE_RANGE[0]} to {iip3.SLOPE_RANGE[1]}, "
              "so this reading is no intercept", flush=True)
    value = min(value for value, _ in sides.values()) if valid else None
    return value, min(slopes), max(slopes)


def model_bench(run_dir):
    run = Path(run_dir)
    fit = fit_transistors(run)

    model = Model(run / "model", fit.params)
    try:
        gain = model.gain_915(fit.qcode)
        emit("gain_model_db", gain)
        emit("gain_error_db", abs(gain - fit.gain_915))
        pd_gain, pd_current, pd_level = model.power_down(fit.qcode)
        emit("pd_gain_model", pd_gain)
        emit("pd_current_model_ua", pd_current, 1e6)
        emit("pd_out_model_v", pd_level)

        # onset of the model against the extracted one
        conductances = [model.conductance(code) for code in range(QCODE_MAX + 1)]
        onset = measure.onset_code(list(range(QCODE_MAX + 1)), conductances)
        if onset is None:
            raise ModelError("the model's tank conductance stays positive at every code")
        emit("model_onset_code", onset)
        emit("model_fractional_onset", measure.fractional_onset(list(range(QCODE_MAX + 1)), conductances))
        emit("onset_error_codes", onset - fit.onset)

        model.set(qcode=fit.qcode)
        g3 = model.cell_g3()
        emit("g3_model", g3)
        emit("g3_ratio", g3 / fit.g3)

        value, slope_low, slope_high = intercept(model.two_tone(fit.qcode), "iip3")
        if value is None:
            raise ModelError("the model's two-tone gives no intercept reading")
        emit("iip3_dbm", value)
        emit("im3_slope_min", slope_low)
        emit("im3_slope_max", slope_high)

        # the fitted offset ratio moved both ways
        moved = []
        for sign, label in ((1, "up"), (-1, "down")):
            model.offset_ratio = fit.params["offset_ratio"] * (1 + sign * OFFSET_MOVE)
            moved.append(intercept(model.two_tone(fit.qcode), f"iip3_offset_{label}")[0])
        if None in moved:
            print("offset ratio moved by 20%: one direction gives no intercept reading", flush=True)
        else:
            emit("iip3_offset_moved_dbm", min(moved))
    finally:
        model.close()
    emit("cpu_s", cpu_seconds())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna915.model")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.run_dir:
        parser.error("no run folder: give --run-dir or run under signoff")
    try:
        model_bench(os.path.abspath(args.run_dir))
    except (TrimError, ModelError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
