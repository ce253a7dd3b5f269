import math
import re

import numpy as np
import pytest

from lna915 import measure
from lna915.trim import BANDWIDTH_WINDOW, MIN_MARGIN, TrimError, _Search, centre, find_onset, trim

MHZ = 1e6
INDUCTANCE = 10e-9
CODE_CAPACITANCE = 0.05e-12


def bank_start(f_centre):
    """C0 that puts the middle of the 16-code bank at f_centre."""
    return 1 / ((2 * math.pi * f_centre) ** 2 * INDUCTANCE) - 7.5 * CODE_CAPACITANCE


class SyntheticTank:
    """Per side a parallel RLC whose loss falls as 1/f^2, with a negative gm set by QCODE."""

    def __init__(self, c0=None, g_loss=2.9e-3, g_base=0.3e-3, dg=0.15e-3, carry=0.06e-3,
                 gm=20e-3, buffer=0.2):
        self.c0 = bank_start(915 * MHZ) if c0 is None else c0
        self.g_loss = g_loss
        self.g_base = g_base
        self.dg = dg
        self.carry = carry
        self.gm = gm
        self.buffer = buffer
        self.freq = np.linspace(700 * MHZ, 1100 * MHZ, 401)
        self.calls = []

    def admittance(self, freq, fcode, qcode):
        omega = 2 * np.pi * freq
        capacitance = self.c0 + fcode * CODE_CAPACITANCE

        # The step from QCODE 15 to 16 carries into a new bit and is larger than the rest
        negative = self.g_base + qcode * self.dg + (self.carry if qcode >= 16 else 0.0)
        conductance = self.g_loss * (915 * MHZ / freq) ** 2 - negative
        return (conductance + 1j * (omega * capacitance - 1 / (omega * INDUCTANCE))) / 2

    def response(self, fcode, qcode):
        self.calls.append(("response", fcode, qcode))
        buffer = self.buffer(qcode) if callable(self.buffer) else self.buffer
        gain = self.gm * buffer / np.abs(self.admittance(self.freq, fcode, qcode))
        return self.freq.copy(), 20 * np.log10(gain)

    def conductance(self, fcode, qcode):
        self.calls.append(("conductance", fcode, qcode))
        return measure.tank_conductance(self.freq, self.admittance(self.freq, fcode, qcode))[1]

    # Direct answers, kept out of the call count
    def onset(self, fcode):
        for qcode in range(32):
            if measure.tank_conductance(self.freq, self.admittance(self.freq, fcode, qcode))[1] < 0:
                return qcode
        return None

    def bandwidth(self, fcode, qcode):
        gain = -20 * np.log10(np.abs(self.admittance(self.freq, fcode, qcode)))
        return measure.bandwidth_3db(self.freq, gain)


def assert_cached(tank):
    assert len(tank.calls) == len(set(tank.calls))


def test_nominal_tank():
    tank = SyntheticTank()
    result = trim(tank)

    assert BANDWIDTH_WINDOW[0] <= result.bw_3db <= BANDWIDTH_WINDOW[1]
    assert result.margin >= MIN_MARGIN
    assert result.onset == tank.onset(result.fcode)
    assert result.margin == result.onset - result.qcode
    assert abs(result.f_peak - 915 * MHZ) < 4.1 * MHZ
    assert result.gain_915 > 18 and result.gain_band_min > 15
    assert result.runs == len(result.log) == len(tank.calls) <= 30
    assert_cached(tank)

    # The uneven carry step lies between the chosen code and the onset
    assert result.qcode < 16 <= result.onset


def picked_among(result):
    legal = [run for run in result.log if run.step == "pick Q" and run.response is not None]
    assert all(run.qcode <= result.first_onset - MIN_MARGIN for run in legal)
    return [run for run in legal if BANDWIDTH_WINDOW[0] <= run.response.bw_3db <= BANDWIDTH_WINDOW[1]]


def test_qcode_choice_has_best_gain_margin():
    # A finer QCODE step puts several codes inside the bandwidth window
    tank = SyntheticTank(g_base=0.5e-3, dg=0.1e-3)
    result = trim(tank)
    inside = picked_among(result)
    assert len(inside) >= 2
    best = max(inside, key=lambda run: run.response.gain_margin)
    assert result.picked_qcode == best.qcode

    # Lowering the buffer gain at that code alone must move the choice to another one
    tank = SyntheticTank(g_base=0.5e-3, dg=0.1e-3, buffer=lambda qcode: 0.1 if qcode == best.qcode else 0.2)
    result = trim(tank)
    inside = picked_among(result)
    assert len(inside) >= 2
    assert result.picked_qcode != best.qcode
    assert result.picked_qcode == max(inside, key=lambda run: run.response.gain_margin).qcode


def test_off_centre_lossy_tank_needs_final_onset():
    tank = SyntheticTank(c0=bank_start(1.04 * 915 * MHZ), g_loss=4e-3, g_base=0.5e-3)
    result = trim(tank)

    first_fcode = next(run.fcode for run in result.log if run.step == "onset")
    assert result.fcode != first_fcode
    assert result.onset != result.first_onset
    assert result.onset == tank.onset(result.fcode)
    assert result.margin >= MIN_MARGIN

    # Without the final onset search the step-3 code would sit too close to oscillation
    assert result.onset - result.picked_qcode < MIN_MARGIN
    assert result.qcode < result.picked_qcode
    assert result.runs <= 30
    assert_cached(tank)


def test_wide_bandwidth_raises():
    tank = SyntheticTank(g_base=0.025e-3, dg=0.25e-3)
    with pytest.raises(TrimError, match="no legal Q code meets 45 MHz") as failure:
        trim(tank)
    message = str(failure.value)
    assert "runs so far" in message
    assert len(tank.calls) <= 30

    # The message names the code pair, which is checked against the tank itself
    found = re.search(r"at FCODE (\d+): onset (\d+), QCODE (\d+) gives ([\d.]+) MHz", message)
    fcode, onset, qcode = (int(found.group(index)) for index in (1, 2, 3))
    assert onset == tank.onset(fcode) and qcode == onset - MIN_MARGIN
    assert tank.bandwidth(fcode, qcode) == pytest.approx(47 * MHZ, abs=0.5 * MHZ)
    assert float(found.group(4)) * MHZ == pytest.approx(tank.bandwidth(fcode, qcode), abs=0.05 * MHZ)


@pytest.mark.parametrize("shift, end", [(0.93, 0), (1.09, 15)])
def test_bank_out_of_reach_raises(shift, end):
    tank = SyntheticTank(c0=bank_start(shift * 915 * MHZ))
    with pytest.raises(TrimError, match=f"saturates at {end} ") as failure:
        trim(tank)
    assert f"F{end} " in str(failure.value)
    assert len(tank.calls) <= 30


def test_bank_end_within_tolerance_is_accepted():
    tank = SyntheticTank(c0=bank_start(1.04 * 915 * MHZ), g_loss=4e-3, g_base=0.5e-3)
    result = trim(tank)
    assert any(run.fcode == 15 and run.step == "onset" for run in result.log)
    assert abs(result.f_peak - 915 * MHZ) < 4.1 * MHZ


def test_no_onset_raises():
    tank = SyntheticTank(g_loss=6e-3)
    assert tank.onset(8) is None
    with pytest.raises(TrimError, match="no onset up to QCODE 31"):
        trim(tank)
    assert len(tank.calls) <= 30


def test_run_limit_raises():
    tank = SyntheticTank()
    with pytest.raises(TrimError, match="more than 10 runs"):
        trim(tank, max_runs=10)
    assert len(tank.calls) == 10


def test_unmeasurable_response_raises():
    tank = SyntheticTank()
    tank.response = lambda fcode, qcode: (tank.freq, -tank.freq / MHZ)
    with pytest.raises(TrimError, match="cannot be measured"):
        trim(tank)


class TableTank:
    def __init__(self, onset):
        self.onset = onset
        self.calls = 0

    def conductance(self, fcode, qcode):
        self.calls += 1
        return 1e-4 * (self.onset - qcode - 0.5)


@pytest.mark.parametrize("onset", [0, 1, 5, 15, 16, 30, 31])
@pytest.mark.parametrize("guess", [None, 0, 7, 16, 31])
def test_onset_search(onset, guess):
    tank = TableTank(onset)
    search = _Search(tank, 915 * MHZ, 30)
    assert search.onset(3, guess) == onset
    assert tank.calls <= 12


def test_single_steps():
    tank = SyntheticTank()
    result = trim(tank)
    assert find_onset(SyntheticTank(), result.fcode) == result.onset
    assert find_onset(SyntheticTank(), result.fcode, guess=3) == result.onset
    assert centre(SyntheticTank(), result.picked_qcode, start=result.fcode) == result.fcode
    with pytest.raises(TrimError, match="no onset"):
        find_onset(SyntheticTank(g_loss=6e-3), 8)
