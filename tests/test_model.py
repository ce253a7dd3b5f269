import re
from pathlib import Path

import numpy as np
import pytest

from lna915 import model, search


def test_odd_polynomial_finds_a_known_cubic():
    vd = np.linspace(-1, 1, 401)
    current = 2e-3 * vd - 5e-4 * vd ** 3
    g1, g3 = model.odd_polynomial(vd, current)
    assert g1 == pytest.approx(2e-3, rel=1e-9)
    assert g3 == pytest.approx(-5e-4, rel=1e-6)


def test_odd_polynomial_ignores_points_outside_its_span():
    vd = np.linspace(-1, 1, 401)
    current = 2e-3 * vd + np.where(np.abs(vd) > 0.2, 1.0, 0.0) * vd
    assert model.odd_polynomial(vd, current)[0] == pytest.approx(2e-3, rel=1e-9)


def test_odd_polynomial_needs_points():
    with pytest.raises(model.ModelError):
        model.odd_polynomial([-1.0, 0.0, 1.0], [1.0, 0.0, -1.0])


def test_tanh_pair_has_unit_slope():
    vd = np.linspace(-1e-4, 1e-4, 3)
    for offset in (0.0, 0.5, 1.0):
        slope = np.diff(model.tanh_pair(vd, 0.3, offset))[0] / 1e-4
        assert slope == pytest.approx(1.0, rel=1e-6)


def test_fit_shape_recovers_a_tanh_pair():
    vd = np.round(np.arange(-200, 201) * 0.005, 3)
    current = 1.5e-3 * model.tanh_pair(vd, 0.45, 0.55)
    shape = model.fit_shape(vd, current)
    g1, g3 = model.odd_polynomial(vd, current)
    assert shape["g1"] == pytest.approx(g1)
    assert shape["g3"] == pytest.approx(g3)
    assert shape["v_scale"] == pytest.approx(0.45, rel=0.02)
    assert shape["offset_ratio"] == pytest.approx(0.55, rel=0.05)
    assert shape["df_rms"] < 2e-3


def test_fit_shape_holds_g3_whatever_its_sign():
    vd = np.round(np.arange(-200, 201) * 0.005, 3)
    for offset in (0.3, 0.8):
        current = 1e-3 * model.tanh_pair(vd, 0.5, offset)
        shape = model.fit_shape(vd, current)
        fitted = 1e-3 * model.tanh_pair(vd, shape["v_scale"], shape["offset_ratio"])
        assert model.odd_polynomial(vd, fitted)[1] == pytest.approx(shape["g3"], rel=0.02)


def test_shape_for_scale_refuses_an_impossible_ratio():
    assert model.shape_for_scale(1.0, -1.0) is None
    assert model.shape_for_scale(0.1, 0.0) == pytest.approx(np.arctanh(np.sqrt(1 / 3)))


def test_fit_binary_recovers_base_and_bits():
    weights = [1.5e-3, 0.3e-3, 0.61e-3, 1.2e-3, 2.45e-3, 4.9e-3]
    g = {code: model.binary_conductance(weights, code) for code in (0, 1, 2, 4, 8, 16, 10, 16, 17)}
    fitted, residual = model.fit_binary(g, (16, 17))
    assert fitted == pytest.approx(weights, rel=1e-9)
    assert max(abs(r) for r in residual.values()) < 1e-15


def test_fit_binary_goes_through_the_crossing_codes():
    weights = [1.5e-3, 0.3e-3, 0.6e-3, 1.2e-3, 2.4e-3, 4.8e-3]
    g = {code: model.binary_conductance(weights, code) for code in (0, 1, 2, 4, 8, 16, 17)}
    g[17] += 50e-6
    _, residual = model.fit_binary(g, (17,))
    assert abs(residual[17]) < abs(residual[16])


def test_fit_tank_recovers_a_known_tank():
    freq = np.linspace(700e6, 1.14e9, 441)
    omega = 2 * np.pi * freq
    y_side = 0.5e-3 + 1j * omega * 10.1e-12 + 1 / (2.16 + 1j * omega * 3.0e-9)
    tank = model.fit_tank(freq, y_side)
    assert tank["l_t"] == pytest.approx(3.0e-9, rel=2e-3)
    assert tank["c_t"] == pytest.approx(10.1e-12, rel=2e-3)
    assert tank["r_t"] == pytest.approx(2.16, rel=0.03)
    assert tank["g_p"] == pytest.approx(0.5e-3, rel=0.05)


def test_fit_tank_needs_its_band():
    freq = np.linspace(1.5e9, 2e9, 50)
    with pytest.raises(model.ModelError):
        model.fit_tank(freq, 1e-3 + 1j * 2 * np.pi * freq * 1e-11)


def test_resonance_includes_the_coil_loss():
    f = model.resonance(3e-9, 2.16, 10e-12)
    omega = 2 * np.pi * f
    y = 1j * omega * 10e-12 + 1 / (2.16 + 1j * omega * 3e-9)
    assert abs(y.imag) < 1e-9
    assert f < 1 / (2 * np.pi * np.sqrt(3e-9 * 10e-12))


def test_model_card_keeps_the_offset_ratio_a_parameter():
    card = model.model_card({"g_p": 1e-3, "offset_ratio": 0.5}, "name", r_t=1e9)
    assert card.startswith(".model name lna915_model ")
    assert "r_t=1e+09" in card
    assert card.rstrip().endswith("offset_ratio={offset_ratio}")
    assert "offset_ratio=0.5" not in card


def test_verilog_a_takes_the_search_card_extras():
    source = (Path(model.__file__).resolve().parent.parent / "model" / "lna915.va").read_text()
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", source))
    assert {"v_det", "g_det_on", "c_det_on"} <= declared


def sdo_wave(found, code, vdd=1.2, t_done=30e-6):
    time = np.linspace(29e-6, 32e-6, 30001)
    bits = [found] + [(code >> (4 - k)) & 1 for k in range(5)]
    done = np.where(time >= t_done, vdd, 0.0)
    sdo = np.zeros_like(time)
    for index, bit in enumerate(bits):
        inside = (time >= t_done + index * search.CLOCK_PERIOD) & (time < t_done + (index + 1) * search.CLOCK_PERIOD)
        sdo[inside] = vdd * bit
    return time, done, sdo


def test_decode_reads_the_code_msb_first():
    for code in (17, 6, 31, 1):
        time, done, sdo = sdo_wave(1, code)
        t_done, found, read = search.decode(time, done, sdo, 1.2)
        assert (found, read) == (1, code)
        assert t_done == pytest.approx(30e-6, abs=1e-9)


def test_decode_reads_not_found():
    time, done, sdo = sdo_wave(0, 31)
    assert search.decode(time, done, sdo, 1.2)[1:] == (0, 31)


def test_decode_without_done():
    time, _, sdo = sdo_wave(1, 17)
    assert search.decode(time, np.zeros_like(time), sdo, 1.2) == (None, None, None)


def test_decode_fails_on_a_run_cut_short():
    time, done, sdo = sdo_wave(1, 17, t_done=31.7e-6)
    with pytest.raises(search.SearchError):
        search.decode(time, done, sdo, 1.2)


def test_search_stop_covers_two_codes_past_onset():
    stop = search.search_stop(17, 8)
    assert stop > search.LOAD_TIME + (17 + 2 - 8 + 1) * 28 * search.CLOCK_PERIOD
    assert stop < search.LOAD_TIME + (17 + 4 - 8) * 28 * search.CLOCK_PERIOD
