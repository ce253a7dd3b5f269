import math
import re

import numpy as np
import pytest

from lna915 import measure
from lna915.trim import (BANDWIDTH_MAX, MIN_MARGIN, REJECTION_MIN_DB, TrimError, _Search, centre, field_qcode,
                         find_onset, trim)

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

    assert result.bw_3db <= BANDWIDTH_MAX
    assert result.margin >= MIN_MARGIN
    assert result.onset == tank.onset(result.fcode)
    assert result.margin == result.onset - result.qcode
    assert abs(result.f_peak - 915 * MHZ) < 4.1 * MHZ
    assert result.gain_915 > 18 and result.gain_band_min > 15
    assert result.runs == len(result.log) == len(tank.calls) <= 30
    assert_cached(tank)

    # The uneven carry step lies between the chosen code and the onset
    assert result.qcode < 16 <= result.onset


def pick_runs(result):
    legal = [run for run in result.log if run.step == "pick Q" and run.response is not None]
    assert all(run.qcode <= result.first_onset - MIN_MARGIN for run in legal)
    return legal


@pytest.mark.parametrize("g_base, dg", [(0.3e-3, 0.15e-3), (0.5e-3, 0.1e-3), (0.2e-3, 0.12e-3)])
def test_whole_trim_takes_lowest_rejecting_code(g_base, dg):
    tank = SyntheticTank(g_base=g_base, dg=dg)
    result = trim(tank)
    runs = pick_runs(result)
    rejecting = [run.qcode for run in runs
                 if run.response.bw_3db <= BANDWIDTH_MAX and run.response.rejection >= REJECTION_MIN_DB]
    assert rejecting
    assert result.picked_qcode == min(rejecting)
    assert result.runs <= 30
    assert_cached(tank)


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


# Q code pick on response tables
class ResponseTable:
    """Single-resonator responses with a given 3-dB bandwidth and rejection at 775 MHz per QCODE.

    A term that grows as the sixth power of the offset below the peak, up to 775 MHz, sets the
    rejection without moving the bandwidth.
    """

    def __init__(self, table, f_peak=915 * MHZ):
        self.table = table
        self.f_peak = f_peak
        self.freq = np.linspace(700 * MHZ, 1140 * MHZ, 441)
        self.calls = []

    def response(self, fcode, qcode):
        self.calls.append((fcode, qcode))
        bandwidth, rejection = self.table[qcode]
        offset = 2 * (self.freq - self.f_peak) / bandwidth
        gain = 30 - 10 * np.log10(1 + offset ** 2)
        resonator = 10 * math.log10(1 + (2 * (775 * MHZ - self.f_peak) / bandwidth) ** 2)
        below = np.clip((self.f_peak - self.freq) / (self.f_peak - 775 * MHZ), 0, 1)
        return self.freq.copy(), gain - (rejection - resonator) * below ** 6


def pick(table, onset, f_peak=915 * MHZ):
    tank = ResponseTable(table, f_peak)
    search = _Search(tank, 915 * MHZ, 30)
    search.step = "pick Q"
    return search.pick_qcode(7, onset), search, tank


def test_response_table_measures_as_given():
    tank = ResponseTable({9: (37.4 * MHZ, 17.4)})
    freq, gain = tank.response(7, 9)
    assert measure.bandwidth_3db(freq, gain) == pytest.approx(37.4 * MHZ, abs=0.1 * MHZ)
    assert measure.rejection_db(freq, gain) == pytest.approx(17.4, abs=0.02)


# ss_cold of the CI run of 0c13983 had onset 15: code 9 at 37.4 MHz and 17.4 dB, and code 11
# (onset - 4) at 24.4 MHz. Code 10 and the rejection of codes 11 and 8 are set between and
# beyond them, at 30.5 MHz and 19.3 dB, 21.0 dB, and 44.0 MHz and 15.6 dB.
SS_COLD = {
    11: (24.4 * MHZ, 21.0),
    10: (30.5 * MHZ, 19.3),
    9: (37.4 * MHZ, 17.4),
    8: (44.0 * MHZ, 15.6),
}


def test_ss_cold_takes_lowest_code_that_rejects():
    qcode, search, tank = pick(SS_COLD, onset=15)
    assert qcode == 10
    assert search.responses[(7, 10)].rejection >= REJECTION_MIN_DB
    # the scan stops after the first code wider than 38 MHz
    assert [call[1] for call in tank.calls] == [11, 10, 9, 8]


# ss_hot of the same run picked at FCODE 1, where the Q code had pulled the peak up to 921 MHz:
# code 11 read 19.1 dB there and 18.2 dB once centred at 912 MHz.
SS_HOT = {
    14: (14.9 * MHZ, 26.0),
    13: (21.3 * MHZ, 22.9),
    12: (27.0 * MHZ, 20.8),
    11: (32.8 * MHZ, 19.1),
    10: (38.4 * MHZ, 17.7),
}


def test_rejection_is_judged_as_if_centred():
    qcode, search, _ = pick(SS_HOT, onset=18, f_peak=921 * MHZ)
    assert qcode == 12
    assert search.responses[(7, 11)].rejection < REJECTION_MIN_DB
    # the same responses at 915 MHz are taken as they read
    assert pick(SS_HOT, onset=18)[0] == 11


def test_lowest_rejecting_code_is_taken_against_a_higher_one():
    # codes 9 and 11 both reject enough but 10 does not: the lower one is taken
    table = {11: (24.0 * MHZ, 21.0), 10: (30.0 * MHZ, 18.8), 9: (36.0 * MHZ, 19.2), 8: (40.0 * MHZ, 16.0)}
    assert pick(table, onset=15)[0] == 9

    # and in the other order the higher one, since the lower one misses by 0.2 dB
    table = {11: (24.0 * MHZ, 19.2), 10: (30.0 * MHZ, 18.8), 9: (36.0 * MHZ, 21.0), 8: (40.0 * MHZ, 16.0)}
    assert pick(table, onset=15)[0] == 9
    table = {11: (24.0 * MHZ, 21.0), 10: (30.0 * MHZ, 19.2), 9: (36.0 * MHZ, 18.8), 8: (40.0 * MHZ, 16.0)}
    assert pick(table, onset=15)[0] == 10


def test_a_code_wider_than_38_mhz_is_not_taken_for_its_rejection():
    table = {11: (26.0 * MHZ, 21.0), 10: (33.0 * MHZ, 19.4), 9: (39.0 * MHZ, 19.6)}
    assert pick(table, onset=15)[0] == 10


@pytest.mark.parametrize("table, expected", [
    # rejection falls as the code falls: the highest legal code rejects most
    ({11: (31.0 * MHZ, 18.6), 10: (35.0 * MHZ, 18.0), 9: (39.0 * MHZ, 17.2)}, 11),
    # a table that is not monotonic, in both orders
    ({11: (31.0 * MHZ, 18.0), 10: (35.0 * MHZ, 18.7), 9: (39.0 * MHZ, 17.2)}, 10),
    ({11: (31.0 * MHZ, 18.7), 10: (35.0 * MHZ, 18.0), 9: (39.0 * MHZ, 17.2)}, 11),
])
def test_without_19_db_the_most_rejecting_legal_code_is_taken(table, expected):
    assert pick(table, onset=15)[0] == expected


def test_without_19_db_a_code_under_45_mhz_is_taken():
    # nothing within 38 MHz: the legal code with the most rejection, as long as it meets 45 MHz
    table = {11: (40.0 * MHZ, 16.5), 10: (44.0 * MHZ, 16.0)}
    assert pick(table, onset=15)[0] == 11
    table = {11: (46.0 * MHZ, 15.0)}
    with pytest.raises(TrimError, match="no legal Q code meets 45 MHz"):
        pick(table, onset=15)


def test_onset_too_low_for_a_legal_code_raises():
    with pytest.raises(TrimError, match="leaves no code 4 below it"):
        pick(SS_COLD, onset=3)


# Field re-trim
def test_field_qcode_keeps_the_factory_distance():
    # factory: onset read as 17, trimmed at 10; the field reads 20
    assert field_qcode(20, 17, 10) == 12
    assert field_qcode(17, 17, 10) == 9
    assert field_qcode(14, 17, 10) == 6


def test_field_qcode_one_below_a_plain_shift():
    # a search that reports onset+1 in the field still leaves the factory's distance
    factory_onset, factory_qcode = 15, 10
    true_onset = 18
    assert true_onset - field_qcode(true_onset + 1, factory_onset, factory_qcode) == factory_onset - factory_qcode
    assert true_onset - field_qcode(true_onset, factory_onset, factory_qcode) == factory_onset - factory_qcode + 1


def test_field_qcode_clips_at_zero():
    assert field_qcode(5, 20, 8) == 0
    assert field_qcode(0, 31, 0) == 0


def test_field_qcode_reaches_the_top_code():
    assert field_qcode(31, 5, 0) == 25
    assert field_qcode(31, 1, 0) == 29


@pytest.mark.parametrize("arguments", [(32, 17, 10), (-1, 17, 10), (20, 17, 17), (20, 17, 18),
                                       (20.0, 17, 10), (None, 17, 10), (True, 17, 10)])
def test_field_qcode_rejects_bad_codes(arguments):
    with pytest.raises(ValueError):
        field_qcode(*arguments)
