"""Q cell DC bench: small-signal and describing-function negative gm per side."""

import os
import sys
from pathlib import Path

import numpy as np

from .report import cpu_seconds, emit
from .runner import Ngspice
from .setup import prepare_run

CODES = (0, 8, 16, 31)
AMPLITUDES = (0.4, 0.85)


def describing_gm(vd, current, amplitude, points=720):
    """Fundamental of the differential current under a sine of the given peak, per side."""
    phase = np.linspace(0.0, 2 * np.pi, points, endpoint=False)
    drive = amplitude * np.sin(phase)
    if drive.min() < vd[0] or drive.max() > vd[-1]:
        raise ValueError(f"amplitude {amplitude} V is outside the sweep")
    fundamental = 2 * np.mean(np.interp(drive, vd, current) * np.sin(phase))
    # per side: half the swing across twice the current
    return 2 * fundamental / amplitude


def main(argv=None):
    run_dir = Path(argv[0] if argv else os.environ["SIGNOFF_DIR"]).resolve()
    prepare_run(run_dir, "qcell_dc.sp")
    os.chdir(run_dir)
    with Ngspice(run_dir) as ng:
        ng.source(str(run_dir / "qcell_dc.sp"))
        for code in CODES:
            ng.alter(qcode=code)
            ng.run("dc vdiff -1 1 0.005")
            vd = ng.scale().real
            # current drawn from tp less that from tn, halved: the differential current
            current = 0.5 * (ng.vector("i(vmp)").real - ng.vector("i(vmn)").real)
            slope = np.gradient(current, vd)
            emit(f"gm_ss_q{code}_ms", -2e3 * np.interp(0.0, vd, slope))
            for amplitude in AMPLITUDES:
                label = f"{amplitude:.2f}".replace(".", "p")
                emit(f"gm_df_{label}_q{code}_ms", -1e3 * describing_gm(vd, current, amplitude))
    emit("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
