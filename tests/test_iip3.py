import numpy as np
import pytest

from lna915 import iip3, measure
from lna915.measure import MeasureError


def cubic_output(level_dbm, gain, cubic, step=20e-12):
    """Two tones of level_dbm through y = gain x + cubic x^3, matched source."""
    time = np.arange(0.0, iip3.SETTLE + iip3.WINDOW, step)
    amplitude = measure.emf_peak_from_dbm(level_dbm) / 2
    x = amplitude * sum(np.sin(2 * np.pi * f * time) for f in iip3.TONES)
    return time, gain * x + cubic * x ** 3


def expected_iip3_dbm(gain, cubic):
    # the input amplitude where (3/4) |cubic| A^3 equals gain A, as an EMF's available power
    amplitude = np.sqrt(4 * gain / (3 * abs(cubic)))
    return 10 * np.log10((2 * amplitude) ** 2 / (8 * 100.0) / 1e-3)


@pytest.mark.parametrize("cubic", [-40.0, 25.0])
def test_cubic_gives_known_intercept_and_slope(cubic):
    readings = {}
    for level in iip3.LEVELS_DBM:
        time, out = cubic_output(level, 10.0, cubic)
        readings[level] = iip3.two_tone_products(time, out, time[-1])
    sides = iip3.intercepts(readings)
    assert set(sides) == {912e6, 918e6}
    for intercept, slope in sides.values():
        assert slope == pytest.approx(3.0, abs=0.01)
        assert intercept == pytest.approx(expected_iip3_dbm(10.0, cubic), abs=0.05)


def test_stronger_cubic_lowers_intercept_by_its_square_root():
    results = []
    for cubic in (-10.0, -40.0):
        readings = {}
        for level in iip3.LEVELS_DBM:
            time, out = cubic_output(level, 10.0, cubic)
            readings[level] = iip3.two_tone_products(time, out, time[-1])
        results.append(iip3.intercepts(readings)[912e6][0])
    # four times the cubic term is 6 dB lower
    assert results[0] - results[1] == pytest.approx(6.02, abs=0.05)


def test_linear_output_gives_no_valid_reading():
    readings = {}
    for level in iip3.LEVELS_DBM:
        time, out = cubic_output(level, 10.0, 0.0)
        readings[level] = iip3.two_tone_products(time, out, time[-1])
    low, high = iip3.SLOPE_RANGE
    for _, slope in iip3.intercepts(readings).values():
        assert not low <= slope <= high


def test_short_record_fails():
    time = np.arange(0.0, 0.5e-6, 20e-12)
    with pytest.raises(MeasureError):
        iip3.two_tone_products(time, np.sin(2 * np.pi * 914e6 * time), time[-1])
