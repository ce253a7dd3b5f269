"""Generator of the datasheet's plots (doc/*.png), from schematic runs at tt.

Run from the project's root with `make plots`. It trims the LNA at tt, sweeps its response, and
runs the test bench for the test-mode waveforms.
"""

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
from lna915.bench import Lna, open_session  # noqa: E402
from lna915.trim import trim  # noqa: E402

RUNS = ROOT / "build" / "run"
NOTE = "schematic, tt (1.2 V, 27 C)"


def response_plots():
    ng = open_session(str(RUNS / "plots-rf"), "rf.sp")
    lna = Lna(ng)
    result = trim(lna)

    figure, (gain_axis, s11_axis) = plt.subplots(1, 2, figsize=(9, 3.4))
    for qcode, style in ((0, ":"), (result.onset - 4, "--"), (result.qcode, "-")):
        freq, out, port_v, port_i, _ = lna.port_run(result.fcode, qcode)
        label = f"QCODE {qcode}" + (" (trimmed)" if qcode == result.qcode else "")
        gain_axis.plot(freq / 1e6, measure.gain_db(out, 1.0), style, label=label)
        if qcode == result.qcode:
            s11_axis.plot(freq / 1e6, measure.s11_db(port_v / port_i), "-")
    for axis in (gain_axis, s11_axis):
        axis.axvspan(902, 928, color="0.9")
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, color="0.8")
    gain_axis.set_ylabel("voltage gain (dB)")
    gain_axis.set_title(f"Gain, FCODE {result.fcode}", fontsize=10)
    gain_axis.legend(fontsize=8)
    s11_axis.set_ylabel("S11 (dB)")
    s11_axis.set_title("S11, 100 ohm port", fontsize=10)
    figure.suptitle(NOTE, fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "response_tt.png", dpi=90)
    ng.close()


def test_mode_plot():
    run = RUNS / "plots-test"
    subprocess.run([sys.executable, "-m", "lna915.bench", "test", "--run-dir", str(run)],
                   cwd=ROOT, check=True)
    figure, axes = plt.subplots(2, 1, figsize=(8, 4.2), sharex=True)
    for axis, case in zip(axes, ("above", "below")):
        data = np.load(run / case / "wave.npz")
        time = data["time"] * 1e6
        axis.plot(time, 1e3 * (data["w0"] - data["w1"]), lw=0.5)
        axis.set_ylabel("OUTP-OUTN (mV)")
        axis.set_title(f"onset {'+' if case == 'above' else '-'}2", fontsize=9)
        axis.grid(True, color="0.8")
    axes[1].set_xlabel("time (us)")
    figure.suptitle(f"Test mode, QCODE loaded near 0.25 us, kick 0.4 us later; {NOTE}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "test_mode_tt.png", dpi=90)


if __name__ == "__main__":
    which = sys.argv[1] if len(sys.argv) > 1 else "all"
    if which in ("all", "response"):
        response_plots()
    if which in ("all", "test"):
        test_mode_plot()
