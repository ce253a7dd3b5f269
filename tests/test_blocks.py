import math
import os

import pytest

from lna915 import blocks, setup
from lna915.blocks import BlockError, Limit, Result, derive, failures, judge, parse_figures, seed_list

NGSPICE_OUTPUT = """
Circuit: * env_det testbench
No. of Data Rows : 1
cin_ff = 2.714972e+01
detmax              =  1.020000e+00 from=  3.000000e-08 to=  3.300000e-07
Index   time            v(det)
0       0.000000e+00    1.0e-06
threshold_tank_mvpp = 1.010000e+02
threshold_tank_mvpp = 9.850000e+01
code_1 = 10
"""


# Figure lines
def test_figures_known_answer():
    figures = parse_figures(NGSPICE_OUTPUT)
    assert figures == {"cin_ff": pytest.approx(27.14972), "threshold_tank_mvpp": 98.5, "code_1": 10.0}


@pytest.mark.parametrize("line", ["threshold_tank_mvpp = 1.2.3", "gain_diff = nan", "code_1 = inf", "cin_ff = ten"])
def test_garbled_figure_fails(line):
    with pytest.raises(BlockError):
        parse_figures(NGSPICE_OUTPUT + line + "\n")


# Limits
def test_limit_bounds():
    window = Limit("threshold_out_mvpp", 35, 140)
    assert window.holds(35) and window.holds(140) and window.holds(90)
    assert not window.holds(34.9) and not window.holds(140.1)
    assert not window.holds(math.nan) and not window.holds(None)
    assert Limit("gain_diff", low=0.85).text() == ">= 0.85"
    assert Limit("code_1", 10, 10).text() == "= 10"


def test_derived_figures():
    entry = {"vdd": 1.08}
    env_det = derive("env_det", {"threshold_tank_mvpp": 100.0, "det_off_max_mv": 600.0}, entry, 0.9)
    assert env_det == {"threshold_out_mvpp": pytest.approx(90.0), "det_off_low": 0.0}
    kick = derive("kick", {"ring_rise_mvpp": 6.0, "ring_fall_mvpp": 5.0}, entry, 0.9)
    assert kick == {"ring_rise_out_mvpp": pytest.approx(5.4)}


def test_rows_of_one_bench():
    specs = [
        {"name": "qcell_flatness", "figure": "qcell.flat_04_pct", "max": 5},
        {"name": "qcell_tail_margin", "figure": "qcell.tail_margin_mv", "min": 0},
        {"name": "gain_915", "figure": "rf.gain_915_db", "min": 18},
        {"name": "onset_window_mismatch", "figure": "qcell.onset_code", "min": 5, "max": 28, "samples": 8},
    ]
    rows = blocks.bench_rows("qcell", specs)
    assert [(row.figure, row.low, row.high) for row in rows] == [("flat_04_pct", None, 5), ("tail_margin_mv", 0, None)]
    assert blocks.bench_rows("kick", specs) == ()


def test_judge_and_count():
    good = Result("out_buffer", "tt", figures={"gain_diff": 0.9})
    low = Result("out_buffer", "ff_hot_low", figures={"gain_diff": 0.84})
    missing = Result("out_buffer", "ss_hot_bcs", figures={})
    broken = Result("out_buffer", "tt", figures={"gain_diff": 0.9}, error="ngspice exited with 1")
    assert judge(good) == [("gain_diff", 0.9, ">= 0.85", "pass")]
    assert judge(low)[0][3] == "FAIL"
    assert judge(missing)[0][3] == "MISSING"
    assert failures([good]) == 0
    assert failures([good, low, missing, broken]) == 3


def test_seed_list():
    assert seed_list("1-3,7") == [1, 2, 3, 7]
    with pytest.raises(ValueError):
        seed_list("one-three")


# Corners and headers
def test_crossing_header(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    header = setup.header_text(setup.any_corner("ss_cold_high"))
    assert "cornerMOSlv.lib mos_ss\n" in header
    assert "cornerRES.lib res_wcs\n" in header
    assert ".temp -40\n" in header and ".param vdd=1.32\n" in header


def test_mismatch_header(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    nominal = setup.header_text(setup.corner("ff_cold"))
    mismatch = setup.header_text(setup.corner("ff_cold"), mismatch=True)
    assert "mos_ff\n" in nominal and "_mismatch" not in nominal
    assert "mos_ff_mismatch\n" in mismatch and "res_bcs_mismatch\n" in mismatch and "cap_bcs_mismatch\n" in mismatch
    assert "dio_ff\n" in mismatch


def test_unknown_corner():
    with pytest.raises(setup.SetupError):
        setup.any_corner("nocorner")


def test_seeded_folder(tmp_path):
    run = blocks.prepare("out_buffer", setup.corner("tt"), tmp_path / "run", seed=4, mismatch=True)
    assert ".options seed=4\n" in (run / "header.spice").read_text()
    assert "mos_tt_mismatch" in (run / "header.spice").read_text()
    assert (run / "out_buffer.spice").is_file() and (run / "out_buffer_tb.sp").is_file()
    assert "psp103.osdi" in (run / ".spiceinit").read_text()


# One real bench
def test_buffer_bench_at_tt(tmp_path):
    result = blocks.run_block("out_buffer", setup.corner("tt"), tmp_path / "out_buffer")
    assert result.error == ""
    assert 0.85 < result.figures["gain_diff"] < 0.95


def test_bench_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    result = blocks.run_block("out_buffer", setup.corner("tt"), tmp_path / "out_buffer")
    assert result.error
    assert failures([result]) >= 1


# Netlists of a drawn block
def test_netlist_paths():
    assert blocks.netlist_path("env_det", "schematic") == setup.ROOT / "spice" / "env_det.spice"
    assert blocks.netlist_path("env_det", "magic") == setup.ROOT / "build" / "extracted" / "env_det.spice"
    assert blocks.netlist_path("env_det", "merged") == setup.ROOT / "build" / "extracted" / "env_det_merged.spice"
    with pytest.raises(BlockError):
        blocks.netlist_path("env_det", "layout")


def test_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "EXTRACTED", tmp_path / "extracted")
    monkeypatch.setattr(blocks, "BUILD", tmp_path / "blocks")
    result = blocks.run_one("env_det", setup.any_corner("tt"), netlist="merged")
    assert "make extract" in result.error
    assert failures([result]) >= 1


def test_labels_name_the_netlist():
    assert Result("env_det", "tt").label == "tt"
    assert Result("env_det", "tt", seed=3, netlist="merged").label == "tt seed 3 merged"


# Detector summaries
def test_detector_summary_per_netlist():
    runs = [
        Result("env_det", "tt", figures={"threshold_tank_mvpp": 95.0}, netlist="magic"),
        Result("env_det", "ss_hot_bcs", figures={"threshold_tank_mvpp": 81.0}, netlist="magic"),
        Result("env_det", "tt", figures={"threshold_tank_mvpp": 99.0}, netlist="merged"),
        Result("env_det", "ff_cold_wcs", figures={}, netlist="merged", error="ngspice exited with 1"),
        Result("out_buffer", "tt", figures={"gain_diff": 0.9}),
    ]
    lines = blocks.detector_summary(runs)
    assert lines[0] == "env_det on magic: threshold 81 mVpp (ss_hot_bcs magic) to 95 mVpp (tt magic) at the tank, 2 of 2 runs"
    assert lines[1] == "env_det on merged: threshold 99 mVpp (tt merged) to 99 mVpp (tt merged) at the tank, 1 of 2 runs"


def test_spread_known_answer():
    runs = [Result("env_det", "tt", seed=seed, figures={"threshold_tank_mvpp": value})
            for seed, value in enumerate((90.0, 100.0, 110.0), 1)]
    line = blocks.spread_line("tt", runs)
    assert "mean 100, sigma 10, mean - 3 sigma 70, mean + 3 sigma 130" in line
    assert "too few" in blocks.spread_line("tt", runs[:1])
