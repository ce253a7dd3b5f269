"""Generator of the datasheet's committed response_tt.png, noise_tt.png, test_mode_tt.png and
two_tone_tt.png in doc/, from runs at tt (make plots)."""

import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna915 import measure  # noqa: E402
from lna915.bench import noise_spectrum  # noqa: E402
from lna915.report import cpu_seconds, emit  # noqa: E402
from lna915.session import Lna, open_session  # noqa: E402
from lna915.trim import trim  # noqa: E402

DOC = ROOT / "doc"
RUNS = ROOT / "build" / "run"
CORE = "schematics" if os.environ.get("LNA915_SCHEMATIC") == "1" else "every block extracted"
NOTE = f"{CORE}, tt (1.2 V, 27 C), make plots"
DPI = 90
BAND = (902, 928)
NOISE_SWEEP = "lin 71 880meg 950meg"
VDD = 1.2
RF_PERIOD = 1 / 915e6


def finish(figure, name):
    figure.suptitle(NOTE, fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}", flush=True)


def shade_band(axis):
    axis.axvspan(*BAND, color="0.9", zorder=0)
    axis.grid(True, color="0.85")


# Gain, S11 and noise figure
def response_plots():
    ng = open_session(str(RUNS / "plots-rf"), "rf.sp")
    lna = Lna(ng)
    result = trim(lna)
    emit("fcode", result.fcode)
    emit("qcode", result.qcode)
    emit("onset_code", result.onset)

    figure, (gain_axis, s11_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    cases = ((0, ":", "0.45"), (result.onset - 4, "--", "tab:orange"), (result.qcode, "-", "tab:blue"))
    for qcode, style, colour in cases:
        freq, out, port_v, port_i, _ = lna.port_run(result.fcode, qcode)
        gain = measure.gain_db(out, 1.0)
        label = f"QCODE {qcode}"
        if qcode == result.qcode:
            label += " (trimmed)"
            s11 = measure.s11_db(port_v / port_i)
            s11_axis.plot(freq / 1e6, s11, "-", color=colour)
            emit("gain_915_db", measure.value_at(freq, gain, 915e6))
            emit("s11_max_db", measure.s11_max_db(freq, port_v / port_i))
        elif qcode == result.onset - 4:
            label += " (onset - 4)"
        gain_axis.plot(freq / 1e6, gain, style, color=colour, label=label)
    for axis in (gain_axis, s11_axis):
        shade_band(axis)
        axis.set_xlim(700, 1140)
        axis.set_xlabel("frequency (MHz)")
    gain_axis.set_ylabel("voltage gain (dB)")
    gain_axis.set_title(f"Gain at FCODE {result.fcode}, onset at QCODE {result.onset}", fontsize=10)
    gain_axis.legend(fontsize=8, loc="lower center")
    s11_axis.set_ylabel("S11 (dB)")
    s11_axis.set_title(f"S11, 100 ohm port, QCODE {result.qcode}", fontsize=10)
    finish(figure, "response_tt.png")

    # noise at the trimmed codes
    lna.set_codes(result.fcode, result.qcode)
    lna.drive(1, 0)
    ng.run(f"ac {NOISE_SWEEP}")
    freq = ng.scale().real
    gain = np.abs(ng.vector("v(outp)") - ng.vector("v(outn)"))
    ng.run(f"noise v(outp,outn) vsp {NOISE_SWEEP}")
    nf = measure.noise_figure_db(noise_spectrum(ng), gain, 100.0, 290.0)
    emit("nf_915_db", measure.value_at(freq, nf, 915e6))
    ng.close()

    figure, axis = plt.subplots(figsize=(8, 3.2))
    axis.plot(freq / 1e6, nf, "-", color="tab:blue")
    shade_band(axis)
    axis.set_xlim(880, 950)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_title(f"Noise figure at FCODE {result.fcode}, QCODE {result.qcode}, "
                   "100 ohm source at 290 K", fontsize=10)
    finish(figure, "noise_tt.png")


# Test mode
def envelope(time, wave):
    """Highest and lowest value in each RF cycle, at the cycle's middle."""
    cycle = np.floor(time / RF_PERIOD).astype(int)
    starts = np.concatenate(([0], np.nonzero(np.diff(cycle))[0] + 1))
    middle = (cycle[starts] + 0.5) * RF_PERIOD
    return middle, np.maximum.reduceat(wave, starts), np.minimum.reduceat(wave, starts)


def edges(time, flags):
    """Start and end times of each high interval of flags."""
    change = np.diff(flags.astype(int))
    rises = list(time[1:][change > 0])
    falls = list(time[1:][change < 0])
    if flags[0]:
        rises.insert(0, time[0])
    if len(falls) < len(rises):
        falls.append(time[-1])
    return list(zip(rises, falls))


def test_mode_plot():
    run = RUNS / "plots-test"
    bench = subprocess.run([sys.executable, "-m", "lna915.bench", "test", "--run-dir", str(run)],
                           cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(bench.stdout)
    if bench.returncode != 0:
        sys.stderr.write(bench.stderr)
        raise SystemExit(f"test bench failed with exit code {bench.returncode}")
    figures = dict(line.split(" = ") for line in bench.stdout.splitlines() if " = " in line)
    onset = int(float(figures["onset_code"]))

    figure, axes = plt.subplots(2, 1, figsize=(9, 5.2), sharex=True)
    for axis, case, load in zip(axes, ("above", "below"), (onset + 2, onset - 2)):
        data = np.load(run / case / "wave.npz")
        time = data["time"]
        out = 1e3 * (data["w0"] - data["w1"])
        det = data["w2"] > VDD / 2
        kick = data["w3"] > VDD / 2
        qsel = sum((data[f"w{4 + bit}"] > VDD / 2).astype(int) << bit for bit in range(5))

        middle, high, low = envelope(time, out)
        axis.fill_between(1e6 * middle, low, high, color="tab:blue", lw=0, label="OUTP - OUTN")
        loaded = time[np.nonzero(qsel == load)[0][0]]
        axis.axvline(1e6 * loaded, color="0.4", ls=":", label=f"QSEL to {load}")
        for number, (start, end) in enumerate(edges(time, kick)):
            axis.axvspan(1e6 * start, 1e6 * end, color="tab:orange", alpha=0.6, lw=0, zorder=0,
                         label="KICK" if number == 0 else None)
        # DET glitches as the detector starts up after TEST rises, while the logic is still
        # in reset, so only its rises after the load count
        det_high = [edge for edge in edges(time, det) if edge[0] >= loaded]
        if det_high:
            axis.axvline(1e6 * det_high[0][0], color="tab:red", ls="--", label="DET rises")
            verdict = f"DET rises {1e9 * (det_high[0][0] - loaded):.0f} ns after QSEL changes"
        else:
            verdict = "DET stays low"
        swing = figures[f"{case}_swing_mvpp"]
        sign = "+" if load > onset else "-"
        axis.set_title(f"QCODE {load} (onset {sign} 2): {float(swing):.4g} mVpp, {verdict}",
                       fontsize=9)
        axis.set_ylabel("output (mV)")
        axis.grid(True, color="0.85")
        axis.legend(fontsize=7, loc="upper left")
    axes[1].set_xlabel("time (us)")
    axes[1].set_xlim(0, 1e6 * time[-1])
    finish(figure, "test_mode_tt.png")


def two_tone_plot():
    from lna915 import iip3
    from lna915.model import Model, fit_transistors

    run = RUNS / "plots-model"
    fit = fit_transistors(run)
    model = Model(run / "model", fit.params)
    try:
        time, out = model.tone_run(fit.qcode, -40.0)
    finally:
        model.close()
    freqs = iip3.mixing_products()
    amplitudes = measure.tone_fit(time, out, freqs, time[-1] - iip3.WINDOW, time[-1])
    shown = [(f, a) for f, a in zip(freqs, amplitudes) if 904e6 <= f <= 926e6]

    figure, axis = plt.subplots(figsize=(8, 3.4))
    for f, amplitude in shown:
        level = 20 * np.log10(amplitude)
        axis.vlines(f / 1e6, -160, level, lw=2)
        axis.text(f / 1e6, level + 3, f"{level:.0f}", ha="center", fontsize=7)
    axis.set_xlim(903, 927)
    axis.set_ylim(-160, 0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("OUTP-OUTN (dBV peak)")
    axis.set_title(f"Two tones of -40 dBm at 914 and 916 MHz, FCODE {fit.fcode}, QCODE {fit.qcode}", fontsize=10)
    axis.grid(True, color="0.8")
    figure.suptitle(f"Verilog-A model fitted to the transistors, {NOTE}", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "two_tone_tt.png", dpi=DPI)
    plt.close(figure)
    print("wrote doc/two_tone_tt.png", flush=True)


PLOTS = {"response": response_plots, "test": test_mode_plot, "two-tone": two_tone_plot}


if __name__ == "__main__":
    chosen = sys.argv[1:] or list(PLOTS)
    for name in chosen:
        if name not in PLOTS:
            raise SystemExit(f"no plot {name}: choose from {', '.join(PLOTS)}")
    for name in chosen:
        PLOTS[name]()
    emit("cpu_s", cpu_seconds())
