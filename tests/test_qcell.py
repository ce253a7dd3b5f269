import numpy as np
import pytest

from lna915.qcell import describing_gm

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
