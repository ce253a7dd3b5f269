import math

import numpy as np
import pytest

from lna915 import testmode
from lna915.testmode import PEAK_TOLERANCE, shift_peak

MHZ = 1e6
INDUCTANCE = 3e-9
STEP = 0.18e-12


class Result:
    fcode = 7
    qcode = 10


class Session:
    def __init__(self):
        self.params = {"cshift": 0.0}

    def alter(self, **params):
        self.params.update(params)


class Tank:
    """Per side an LC tank with a 16-code bank; the bench's shunt capacitance adds to it."""

    def __init__(self, f_code7):
        self.ng = Session()
        self.codes = None
        self.c7 = 1 / ((2 * math.pi * f_code7) ** 2 * INDUCTANCE)
        self.freq = np.linspace(850 * MHZ, 980 * MHZ, 1301)

    def capacitance(self, fcode):
        return self.c7 + (fcode - 7) * STEP + self.ng.params["cshift"]

    def probe_run(self, fcode, qcode):
        omega = 2 * np.pi * self.freq
        y_side = 2e-3 + 1j * (omega * self.capacitance(fcode) - 1 / (omega * INDUCTANCE))
        return self.freq, y_side / 2


def peak(tank, fcode):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * tank.capacitance(fcode)))


@pytest.mark.parametrize("target", [911 * MHZ, 919 * MHZ])
def test_peak_lands_on_the_target(target):
    tank = Tank(915.5 * MHZ)
    fcode, shift, f_res = shift_peak(tank, Result(), target)
    assert shift >= 0
    assert abs(f_res - target) < PEAK_TOLERANCE
    assert abs(peak(tank, fcode) - target) < PEAK_TOLERANCE
    # a target above the trimmed peak needs a lower code first
    assert (fcode < Result.fcode) == (target > 915.5 * MHZ)


def test_unreachable_peak_fails():
    tank = Tank(700 * MHZ)
    tank.freq = np.linspace(600 * MHZ, 1000 * MHZ, 2001)
    with pytest.raises(testmode.TestModeError):
        shift_peak(tank, Result(), 919 * MHZ)
