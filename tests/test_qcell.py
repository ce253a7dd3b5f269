from pathlib import Path

import numpy as np
import pytest

from lna915.qcell import current_change, describing_gm, flat_bounds, small_signal_gm

ROOT = Path(__file__).resolve().parent.parent

VD = np.linspace(-1.0, 1.0, 401)


def test_linear_cell_gives_its_own_conductance():
    # per side g, so the differential current is -g vd / 2
    current = -0.5 * 3e-3 * VD
    for amplitude in (0.1, 0.4, 0.85):
        assert describing_gm(VD, current, amplitude) == pytest.approx(-3e-3, rel=1e-6)


def test_cubic_cell_follows_the_describing_function():
    a1, a3 = -1.5e-3, 0.4e-3
    current = a1 * VD + a3 * VD**3
    for amplitude in (0.4, 0.85):
        expected = 2 * (a1 + 0.75 * a3 * amplitude**2)
        assert describing_gm(VD, current, amplitude) == pytest.approx(expected, rel=1e-4)


def test_compression_lowers_the_large_signal_gm():
    current = -1e-4 * np.tanh(VD / 0.2)
    small = describing_gm(VD, current, 0.05)
    large = describing_gm(VD, current, 0.85)
    assert small < large < 0
    assert abs(large) < 0.5 * abs(small)


def test_amplitude_beyond_the_sweep_fails():
    with pytest.raises(ValueError):
        describing_gm(VD, -1e-3 * VD, 1.2)


# flatness bounds
def test_small_signal_gm_of_a_cubic_is_its_linear_term():
    current = -0.5e-3 * VD + 0.2e-3 * VD**3
    assert small_signal_gm(VD, current) == pytest.approx(-1e-3, rel=1e-4)


def test_compressing_cubic_gives_its_flatness_and_no_rise():
    # a3/a1 = -0.1 per V^2, so gm_df/gm_ss - 1 = -0.075 A^2
    current = -1e-3 * VD + 0.1e-3 * VD**3
    flat, rise = flat_bounds(VD, current)
    assert flat == pytest.approx(0.075 * 0.4**2, rel=0.02)
    assert rise == pytest.approx(-0.075 * 0.01**2, abs=1e-5)


def test_expanding_cubic_shows_its_rise_at_1v():
    current = -1e-3 * VD - 0.1e-3 * VD**3
    flat, rise = flat_bounds(VD, current)
    assert rise == pytest.approx(0.075, rel=0.02)
    assert flat == pytest.approx(0.075 * 0.4**2, rel=0.02)


def test_linear_cell_is_flat():
    flat, rise = flat_bounds(VD, -2e-3 * VD)
    assert flat < 1e-9
    assert abs(rise) < 1e-9


@pytest.mark.parametrize(
    "vd, current",
    [
        (np.array([-1.0, 0.0, 1.0]), np.array([1.0, 0.0, -1.0])),
        (VD[::-1], -VD),
        (VD, np.where(VD > 0.5, np.nan, -VD)),
        (VD, -VD[:-1]),
        (np.linspace(0.1, 1.0, 50), -np.linspace(0.1, 1.0, 50)),
    ],
)
def test_garbled_sweep_fails(vd, current):
    with pytest.raises(ValueError):
        flat_bounds(vd, current)


def test_cell_with_no_gm_fails():
    with pytest.raises(ValueError):
        flat_bounds(VD, np.full_like(VD, 1e-3))


# tails
def test_tail_change_is_spread_over_mean():
    current = 100e-6 * (1 + 0.01 * np.sin(np.linspace(0, 2 * np.pi, 201)))
    assert current_change(current) == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("current", [np.array([1e-4]), np.zeros(10), np.array([1e-4, np.nan, 1e-4])])
def test_tail_with_no_useful_current_fails(current):
    with pytest.raises(ValueError):
        current_change(current)
