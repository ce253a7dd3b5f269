import math

import numpy as np
import pytest

from lna915 import measure, report
from lna915.measure import MeasureError

MHZ = 1e6
K_BOLTZMANN = 1.380649e-23


def split_parabola(freq, f_peak, g_peak, half_lo, half_hi):
    """A peak that falls 3 dB at f_peak - half_lo and at f_peak + half_hi."""
    half = np.where(freq < f_peak, half_lo, half_hi)
    return g_peak - 3.0 * ((freq - f_peak) / half) ** 2


# Gain
def test_gain_counts_matched_input():
    assert measure.gain_db(5.0, 1.0) == pytest.approx(20.0)
    assert measure.gain_db(5j, 1.0) == pytest.approx(20.0)
    assert measure.gain_db(np.array([5.0, 0.5j]), 1.0) == pytest.approx([20.0, 0.0])
    assert measure.gain_db(np.array([1.0, 1.0]), np.array([2.0, 0.2])) == pytest.approx([0.0, 20.0])


@pytest.mark.parametrize("vout, emf", [
    (5.0, 0.0),
    (0.0, 1.0),
    (np.array([1.0, np.nan]), 1.0),
    (np.array([1.0, 2.0]), np.array([1.0, 1.0, 1.0])),
    (np.array([]), 1.0),
    (None, 1.0),
    (5.0, None),
])
def test_gain_rejects(vout, emf):
    with pytest.raises(MeasureError):
        measure.gain_db(vout, emf)


# Interpolation and band limits
def test_value_at():
    x = np.array([0.0, 1.0, 2.0])
    assert measure.value_at(x, [0.0, 10.0, 40.0], 1.5) == pytest.approx(25.0)
    assert measure.value_at(x, [0.0, 10.0, 40.0], 2.0) == pytest.approx(40.0)
    assert measure.value_at(x, [0j, 10 + 2j, 40j], 0.5) == pytest.approx(5 + 1j)
    with pytest.raises(MeasureError):
        measure.value_at(x, [0.0, 10.0, 40.0], 2.01)
    with pytest.raises(MeasureError):
        measure.value_at([0.0, 2.0, 1.0], [0.0, 10.0, 40.0], 0.5)


def test_band_min_interpolates_edges():
    freq = np.linspace(890 * MHZ, 940 * MHZ, 51)
    rising = (freq - 890 * MHZ) / MHZ
    assert measure.band_min(freq, rising, 904.5 * MHZ, 926 * MHZ) == pytest.approx(14.5)
    assert measure.band_min(freq, -rising, 904.5 * MHZ, 926.5 * MHZ) == pytest.approx(-36.5)

    dip = np.abs(freq - 915 * MHZ) / MHZ
    assert measure.band_min(freq, dip, 904 * MHZ, 926 * MHZ) == pytest.approx(0.0)


@pytest.mark.parametrize("f_lo, f_hi", [(880 * MHZ, 926 * MHZ), (904 * MHZ, 941 * MHZ), (926 * MHZ, 904 * MHZ)])
def test_band_min_rejects_bad_band(f_lo, f_hi):
    freq = np.linspace(890 * MHZ, 940 * MHZ, 51)
    with pytest.raises(MeasureError):
        measure.band_min(freq, freq / MHZ, f_lo, f_hi)


# Peak and bandwidth
def test_peak_refines_between_points():
    rng = np.random.default_rng(3)
    freq = np.sort(rng.uniform(850 * MHZ, 980 * MHZ, 200))
    gain = 20.0 - ((freq - 915.3 * MHZ) / (10 * MHZ)) ** 2
    f_peak, g_peak = measure.peak(freq, gain)
    assert f_peak == pytest.approx(915.3 * MHZ, abs=1e3)
    assert g_peak == pytest.approx(20.0, abs=1e-9)


def test_peak_at_sweep_end_raises():
    freq = np.linspace(700 * MHZ, 1100 * MHZ, 401)
    with pytest.raises(MeasureError, match="end of the sweep"):
        measure.peak(freq, -freq / MHZ)
    with pytest.raises(MeasureError, match="end of the sweep"):
        measure.peak(freq, freq / MHZ)


@pytest.mark.parametrize("half_lo, half_hi", [(10 * MHZ, 20 * MHZ), (20 * MHZ, 10 * MHZ)])
def test_bandwidth_edges_keep_their_sides(half_lo, half_hi):
    freq = np.linspace(700 * MHZ, 1100 * MHZ, 401)
    gain = split_parabola(freq, 915 * MHZ, 20.0, half_lo, half_hi)
    f_lo, f_hi = measure.band_edges_3db(freq, gain)
    assert f_lo == pytest.approx(915 * MHZ - half_lo, abs=0.1 * MHZ)
    assert f_hi == pytest.approx(915 * MHZ + half_hi, abs=0.1 * MHZ)
    assert measure.bandwidth_3db(freq, gain) == pytest.approx(30 * MHZ, abs=0.2 * MHZ)


def test_bandwidth_of_parallel_rlc():
    freq = np.linspace(700 * MHZ, 1100 * MHZ, 4001)
    omega = 2 * np.pi * freq
    conductance, capacitance, inductance = 0.6e-3, 3e-12, 10e-9
    admittance = conductance + 1j * (omega * capacitance - 1 / (omega * inductance))
    gain = -20 * np.log10(np.abs(admittance))
    expected = conductance / (2 * np.pi * capacitance)
    assert measure.bandwidth_3db(freq, gain) == pytest.approx(expected, rel=0.01)


def test_bandwidth_missing_crossing_raises():
    freq = np.linspace(700 * MHZ, 1100 * MHZ, 401)
    gain = split_parabola(freq, 915 * MHZ, 20.0, 10 * MHZ, 400 * MHZ)
    with pytest.raises(MeasureError, match="above the peak"):
        measure.bandwidth_3db(freq, gain)
    gain = split_parabola(freq, 915 * MHZ, 20.0, 400 * MHZ, 10 * MHZ)
    with pytest.raises(MeasureError, match="below the peak"):
        measure.bandwidth_3db(freq, gain)


def test_rejection_sign():
    freq = np.linspace(700 * MHZ, 1100 * MHZ, 401)
    gain = 20.0 - 30.0 * ((freq - 915 * MHZ) / (140 * MHZ)) ** 2
    assert measure.rejection_db(freq, gain) == pytest.approx(30.0, abs=1e-6)
    assert measure.rejection_db(freq, gain, f_reject=915 * MHZ) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.rejection_db(freq, gain, f_reject=600 * MHZ)


# Input match
def test_s11():
    assert measure.s11_db(300.0) == pytest.approx(20 * math.log10(0.5))
    assert measure.s11_db(100.0 / 3) == pytest.approx(20 * math.log10(0.5))
    assert measure.s11_db(50.0) == pytest.approx(20 * math.log10(1 / 3))
    assert measure.s11_db(50.0, z0=25.0) == pytest.approx(20 * math.log10(1 / 3))
    assert measure.s11_db(np.array([100 + 100j])) == pytest.approx([20 * math.log10(abs(100j / (200 + 100j)))])
    with pytest.raises(MeasureError):
        measure.s11_db(-100.0)


@pytest.mark.parametrize("sign, worst_edge", [(1, 902 * MHZ), (-1, 928 * MHZ)])
def test_s11_max_picks_worst_band_edge(sign, worst_edge):
    freq = np.linspace(880.5 * MHZ, 950.5 * MHZ, 71)
    zin = 100.0 * (1 + sign * (freq - 915 * MHZ) / (50 * MHZ)) + 5j
    expected = measure.s11_db(100.0 * (1 + sign * (worst_edge - 915 * MHZ) / (50 * MHZ)) + 5j)
    assert measure.s11_max_db(freq, zin) == pytest.approx(expected, abs=1e-9)
    assert measure.s11_max_db(freq, zin) < measure.s11_db(zin[0]) - 3


# Noise
def test_noise_figure():
    gain = 6.0 + 2.0j
    source = math.sqrt(4 * K_BOLTZMANN * 290.0 * 100.0) * abs(gain)
    assert measure.noise_figure_db(source * math.sqrt(2), gain) == pytest.approx(10 * math.log10(2))
    assert measure.noise_figure_db(source, gain) == pytest.approx(0.0, abs=1e-12)
    assert measure.noise_figure_db(source * math.sqrt(2), gain, r_source=50.0) == pytest.approx(
        10 * math.log10(4))
    figures = measure.noise_figure_db(np.array([1.0, 2.0]) * source, np.array([gain, gain]))
    assert figures == pytest.approx([0.0, 20 * math.log10(2)])


@pytest.mark.parametrize("onoise, gain", [(0.0, 10.0), (-1e-9, 10.0), (1e-9, 0.0), (np.nan, 10.0),
                                          (np.ones(3), np.ones(2))])
def test_noise_figure_rejects(onoise, gain):
    with pytest.raises(MeasureError):
        measure.noise_figure_db(onoise, gain)


# Tank and onset
def test_tank_conductance_at_resonance():
    freq = np.linspace(700 * MHZ, 1100 * MHZ, 401)
    omega = 2 * np.pi * freq
    inductance, capacitance = 10e-9, 3e-12
    f_res = 1 / (2 * np.pi * math.sqrt(inductance * capacitance))
    admittance = -0.4e-3 * (freq / f_res) + 1j * (omega * capacitance - 1 / (omega * inductance))
    found_f, found_g = measure.tank_conductance(freq, admittance)
    assert found_f == pytest.approx(f_res, abs=0.1 * MHZ)
    assert found_g == pytest.approx(-0.4e-3, rel=1e-3)


def test_tank_conductance_takes_rising_crossing_nearest():
    freq = np.linspace(850 * MHZ, 990 * MHZ, 1401)
    admittance = freq / 1e12 + 1j * np.sin(2 * np.pi * (freq - 900 * MHZ) / (40 * MHZ))
    found_f, found_g = measure.tank_conductance(freq, admittance, f_near=921 * MHZ)
    assert found_f == pytest.approx(940 * MHZ, abs=0.01 * MHZ)
    assert found_g == pytest.approx(940e-6, rel=1e-6)
    found_f, _ = measure.tank_conductance(freq, admittance, f_near=919 * MHZ)
    assert found_f == pytest.approx(900 * MHZ, abs=0.01 * MHZ)


def test_tank_without_resonance_raises():
    freq = np.linspace(700 * MHZ, 1100 * MHZ, 401)
    with pytest.raises(MeasureError, match="no resonance"):
        measure.tank_conductance(freq, 1e-3 + 1j * 2 * np.pi * freq * 3e-12)


def test_onset_code():
    codes = np.arange(32)
    conductances = (17.5 - codes) * 1e-4
    assert measure.onset_code(codes, conductances) == 18
    conductances[18] = 0.0
    assert measure.onset_code(codes, conductances) == 19
    assert measure.onset_code([3, 5, 9, 12], [1.0, -1.0, 1.0, -1.0]) == 5
    assert measure.onset_code(codes, np.ones(32)) is None


@pytest.mark.parametrize("codes, conductances", [
    ([0, 2, 1], [1.0, -1.0, -1.0]),
    ([0, 1, 1], [1.0, -1.0, -1.0]),
    ([0, 1, 2], [1.0, -1.0]),
    ([0, 1.5, 2], [1.0, -1.0, -1.0]),
    ([], []),
    ([0, 1, 2], [1.0, np.nan, -1.0]),
])
def test_onset_code_rejects(codes, conductances):
    with pytest.raises(MeasureError):
        measure.onset_code(codes, conductances)


# Two-tone arithmetic
def test_emf_from_available_power():
    assert measure.emf_peak_from_dbm(0.0) == pytest.approx(math.sqrt(0.8))
    assert measure.emf_peak_from_dbm(-20.0, r_source=50.0) == pytest.approx(math.sqrt(0.004))
    emf = measure.emf_peak_from_dbm(-7.0)
    assert (emf / 2) ** 2 / 2 / 100.0 == pytest.approx(1e-3 * 10 ** -0.7)


def test_iip3_arithmetic():
    assert measure.iip3_dbm(-30.0, -10.0, -50.0) == pytest.approx(-10.0)
    intercept, slope = measure.iip3_two_levels(-30.0, -10.0, -50.0, -26.0, -6.0, -38.0)
    assert intercept == pytest.approx(-10.0) and slope == pytest.approx(3.0)
    intercept, slope = measure.iip3_two_levels(-30.0, -10.0, -50.0, -26.0, -6.0, -34.0)
    assert intercept == pytest.approx(-12.0) and slope == pytest.approx(4.0)
    intercept, slope = measure.iip3_two_levels(-30.0, -10.0, -46.0, -26.0, -6.0, -38.0)
    assert intercept == pytest.approx(-12.0) and slope == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.iip3_two_levels(-26.0, -6.0, -38.0, -30.0, -10.0, -50.0)


def test_iip3_of_cubic():
    a1, a3 = 10.0, -2.0
    rng = np.random.default_rng(5)
    t = np.sort(np.concatenate(([0.0, 1e-6], rng.uniform(0.0, 1e-6, 40000))))

    def levels(p_dbm):
        amplitude = measure.emf_peak_from_dbm(p_dbm)
        x = amplitude * (np.sin(2 * np.pi * 100 * MHZ * t) + np.sin(2 * np.pi * 110 * MHZ * t))
        y = a1 * x + a3 * x ** 3
        fund = 20 * math.log10(measure.tone_amplitude(t, y, 100 * MHZ, 0.0, 1e-6))
        im3 = 20 * math.log10(measure.tone_amplitude(t, y, 90 * MHZ, 0.0, 1e-6))
        return fund, im3

    intercept, slope = measure.iip3_two_levels(-20.0, *levels(-20.0), -15.0, *levels(-15.0))
    amplitude_iip3 = math.sqrt(4 / 3 * abs(a1 / a3))
    expected = 10 * math.log10(amplitude_iip3 ** 2 / (8 * 100.0) / 1e-3)
    assert intercept == pytest.approx(expected, abs=0.1)
    assert slope == pytest.approx(3.0, abs=0.02)


# Transient
@pytest.fixture
def uneven_time():
    rng = np.random.default_rng(7)
    return np.sort(np.concatenate(([0.0, 1e-6], rng.uniform(0.0, 1e-6, 30000))))


def test_tone_amplitude(uneven_time):
    t = uneven_time
    v = (1.0 * np.sin(2 * np.pi * 100 * MHZ * t) + 0.25 * np.cos(2 * np.pi * 300 * MHZ * t + 0.3)
         + 0.1 * np.sin(2 * np.pi * 50 * MHZ * t) + 0.7)
    assert measure.tone_amplitude(t, v, 100 * MHZ, 0.2e-6, 0.8e-6) == pytest.approx(1.0, abs=2e-3)
    assert measure.tone_amplitude(t, v, 300 * MHZ, 0.2e-6, 0.8e-6) == pytest.approx(0.25, abs=2e-3)
    assert measure.tone_amplitude(t, v, 50 * MHZ, 0.2e-6, 0.8e-6) == pytest.approx(0.1, abs=2e-3)
    assert measure.tone_amplitude(t, v, 200 * MHZ, 0.2e-6, 0.8e-6) < 2e-3


def test_tone_amplitude_rejects(uneven_time):
    t = uneven_time
    v = np.sin(2 * np.pi * 100 * MHZ * t)
    with pytest.raises(MeasureError, match="no whole period"):
        measure.tone_amplitude(t, v, 100 * MHZ, 0.5e-6, 0.505e-6)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, 100 * MHZ, 0.5e-6, 1.1e-6)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t[::-1], v, 100 * MHZ, 0.2e-6, 0.8e-6)


def test_peak_to_peak(uneven_time):
    t = uneven_time
    assert measure.peak_to_peak(t, 0.3 * np.sin(2 * np.pi * 10 * MHZ * t), 0.0, 1e-6) == pytest.approx(
        0.6, abs=1e-4)
    assert measure.peak_to_peak(t, t * 1e6, 0.25e-6, 0.75e-6) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("after, expected", [(0.01, 40.0), (2.0, -20 * math.log10(2))])
def test_ringdown(after, expected):
    f = 915 * MHZ
    rng = np.random.default_rng(9)
    t = np.sort(np.concatenate(([0.0, 2e-6], rng.uniform(0.0, 2e-6, 60000))))
    amplitude = np.where(t < 1.1e-6, 1.0, after)
    v = amplitude * np.sin(2 * np.pi * f * t)
    assert measure.ringdown_db(t, v, f, 1e-6) == pytest.approx(expected, abs=0.1)


def test_first_crossing_rises():
    t = np.linspace(0.0, 3.0, 30001)
    v = np.sin(2 * np.pi * t)
    assert measure.first_crossing(t, v, 0.5, 0.3) == pytest.approx(1 + 1 / 12, abs=1e-4)
    assert measure.first_crossing(t, v, 0.5, 0.0) == pytest.approx(1 / 12, abs=1e-4)
    assert measure.first_crossing(t, v, 1.5, 0.0) is None
    with pytest.raises(MeasureError):
        measure.first_crossing(t, v, 0.5, 3.5)


# Garbled input
GOOD_FREQ = np.linspace(700 * MHZ, 1100 * MHZ, 401)
GOOD_GAIN = split_parabola(GOOD_FREQ, 915 * MHZ, 20.0, 17 * MHZ, 17 * MHZ)
MIDDLE = np.arange(401) == 200
BAD_PAIRS = [
    (None, GOOD_GAIN),
    (GOOD_FREQ, None),
    (GOOD_FREQ[:-1], GOOD_GAIN),
    (GOOD_FREQ[::-1], GOOD_GAIN),
    (np.where(MIDDLE, GOOD_FREQ[199], GOOD_FREQ), GOOD_GAIN),
    (np.where(MIDDLE, np.nan, GOOD_FREQ), GOOD_GAIN),
    (GOOD_FREQ, np.where(MIDDLE, np.inf, GOOD_GAIN)),
    (np.array([]), np.array([])),
    (["700e6", "800e6", "900e6"], [1, 2, 1]),
    (GOOD_FREQ.reshape(1, -1), GOOD_GAIN.reshape(1, -1)),
]
REAL_ONLY = [
    measure.peak,
    measure.bandwidth_3db,
    measure.rejection_db,
    lambda freq, gain: measure.band_min(freq, gain, 904 * MHZ, 926 * MHZ),
    lambda t, v: measure.peak_to_peak(t, v, 800 * MHZ, 900 * MHZ),
    lambda t, v: measure.first_crossing(t, v, 0.0, 800 * MHZ),
    lambda t, v: measure.tone_amplitude(t, v, 100e6, 800 * MHZ, 900 * MHZ),
]


@pytest.mark.parametrize("freq, gain", BAD_PAIRS)
@pytest.mark.parametrize("function", REAL_ONLY + [lambda freq, gain: measure.value_at(freq, gain, 915 * MHZ)])
def test_garbled_input_raises(function, freq, gain):
    with pytest.raises(MeasureError):
        function(freq, gain)


@pytest.mark.parametrize("function", REAL_ONLY)
def test_complex_response_raises(function):
    with pytest.raises(MeasureError, match="complex"):
        function(GOOD_FREQ, GOOD_GAIN + 1j)


# Printed figures
def test_emit_prints_six_digits(capsys):
    assert report.emit("rf.bw_3db_mhz", 34.123456789e6, 1e-6) == pytest.approx(34.123456789)
    report.emit("rf.gain_915_db", np.float64(21.6))
    report.emit("trim.qcode", 13)
    assert capsys.readouterr().out.splitlines() == [
        "rf.bw_3db_mhz = 34.1235",
        "rf.gain_915_db = 21.6",
        "trim.qcode = 13",
    ]


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), -np.inf, "21.6", 1 + 2j, np.ones(2)])
def test_emit_rejects(value, capsys):
    with pytest.raises(ValueError):
        report.emit("rf.gain_915_db", value)
    assert capsys.readouterr().out == ""


def test_cpu_seconds_grows():
    start = report.cpu_seconds()
    total = 0.0
    for index in range(2_000_000):
        total += index * 0.5
    assert report.cpu_seconds() > start


# Noise groups
def test_noise_sources_leave_out_parts_and_spectra():
    names = ["onoise_spectrum", "inoise_spectrum", "onoise_r.xdut.xind.rgp", "onoise_n.xdut.xcore.xm1p",
             "onoise_n.xdut.xcore.xm1p_id", "onoise_n.xdut.xcore.xm1p_rg", "onoise_rsp", "frequency"]
    assert measure.noise_sources(names) == ["onoise_n.xdut.xcore.xm1p", "onoise_r.xdut.xind.rgp", "onoise_rsp"]


def test_noise_sources_need_a_device():
    with pytest.raises(MeasureError, match="no device contributions"):
        measure.noise_sources(["onoise_spectrum", "inoise_spectrum"])


def test_noise_shares_add_by_group():
    densities = {"onoise_a": 3.0, "onoise_b": 4.0, "onoise_c": 1.0}
    groups = {"onoise_a": "pair", "onoise_b": "pair", "onoise_c": "tank"}
    shares = measure.noise_shares(densities, groups.__getitem__, 25.0)
    assert shares == pytest.approx({"pair": 1.0, "tank": 0.04})


def test_noise_shares_reject_bad_input():
    with pytest.raises(MeasureError, match="positive"):
        measure.noise_shares({"onoise_a": 1.0}, lambda name: "pair", 0.0)
    with pytest.raises(MeasureError, match="negative"):
        measure.noise_shares({"onoise_a": -1.0}, lambda name: "pair", 1.0)
    with pytest.raises(MeasureError, match="no noise densities"):
        measure.noise_shares({}, lambda name: "pair", 1.0)
