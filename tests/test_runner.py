import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from lna915.runner import Ngspice, NgspiceError, command_errors, is_error_line, kit_osdi_commands

CASES = pathlib.Path(__file__).parent / "cases"
REPOSITORY = pathlib.Path(__file__).parent.parent


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    with Ngspice(tmp_path_factory.mktemp("ngspice")) as ngspice:
        yield ngspice


def corner_frequency(session):
    freq = session.scale()
    gain = 20 * np.log10(np.abs(session.vector("out")))
    return float(np.exp(np.interp(3.0, -gain, np.log(freq))))


# Low-pass corner
def test_rc_corner(session):
    session.source(CASES / "rc_lowpass.spice")
    plot = session.run("ac dec 200 10 1meg")
    assert plot.startswith("ac")
    expected = 1 / (2 * math.pi * 1e3 * 10e-9)
    assert corner_frequency(session) == pytest.approx(expected, rel=0.01)


def test_alter_moves_corner(session):
    session.source(CASES / "rc_lowpass.spice")
    session.alter(rval=2000)
    session.run("ac dec 200 10 1meg")
    expected = 1 / (2 * math.pi * 2e3 * 10e-9)
    assert corner_frequency(session) == pytest.approx(expected, rel=0.01)

    session.alter(rval="1k")
    session.run("ac dec 200 10 1meg")
    assert corner_frequency(session) == pytest.approx(2 * expected, rel=0.01)


def test_scale_and_vectors(session):
    session.source(CASES / "rc_lowpass.spice")
    plot = session.run("ac lin 11 1k 2k")
    freq = session.scale()
    assert not np.iscomplexobj(freq)
    assert freq == pytest.approx(np.linspace(1e3, 2e3, 11))

    out = session.vector("out")
    assert np.iscomplexobj(out) and out.size == 11
    assert session.vector("v(out)") == pytest.approx(out)
    assert session.vector("v(in,out)") == pytest.approx(session.vector("in") - out)
    assert session.vector("out", plot=plot) == pytest.approx(out)

    session.run("op")
    assert session.vector("out", plot=plot) == pytest.approx(out)
    assert not np.iscomplexobj(session.vector("out"))


def test_noise_plots(session):
    session.source(CASES / "rc_noise.spice")
    before = set(session.plots())
    session.run("noise v(out) vsrc dec 10 10 100")
    spectrum, integrated = sorted(set(session.plots()) - before, key=lambda name: int(name[5:]))
    assert session.current_plot() == integrated
    onoise = session.vector("onoise_spectrum", plot=spectrum)
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    assert onoise[0] == pytest.approx(expected, rel=0.01)


def test_mismatch_draw_survives_alter(session):
    session.source(CASES / "mismatch_divider.spice", seed=11)
    session.run("op")
    first = session.vector("out")[0]
    assert first != pytest.approx(0.5, abs=1e-6)

    session.alter(rtop=2000)
    session.run("op")
    assert session.vector("out")[0] != pytest.approx(first, abs=1e-3)
    session.alter(rtop=1000)
    session.run("op")
    assert session.vector("out")[0] == pytest.approx(first, rel=1e-12)

    session.source(CASES / "mismatch_divider.spice", seed=12)
    session.run("op")
    assert session.vector("out")[0] != pytest.approx(first, rel=1e-6)


def test_kit_models_load(session, tmp_path):
    kit = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    deck = tmp_path / "kit_nmos.spice"
    deck.write_text(
        "* kit nmos drain current\n"
        f".lib {kit}/cornerMOSlv.lib mos_tt\n"
        ".param vgate=0.6\n"
        "vd d 0 1.2\n"
        "vg g 0 {vgate}\n"
        "xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
        ".end\n"
    )
    session.source(deck)
    session.run("op")
    low = -session.vector("vd#branch")[0]
    session.alter(vgate=0.9)
    session.run("op")
    high = -session.vector("vd#branch")[0]
    assert 0 < low < high


# Failures that must raise
@pytest.mark.parametrize("deck", ["syntax_error.spice", "unknown_subckt.spice"])
def test_bad_deck_raises(session, deck):
    with pytest.raises(NgspiceError):
        session.source(CASES / deck)


def test_missing_deck_raises(session):
    with pytest.raises(NgspiceError, match="not found"):
        session.source(CASES / "not_there.spice")


def test_missing_vector_raises(session):
    session.source(CASES / "rc_lowpass.spice")
    session.run("op")
    with pytest.raises(NgspiceError, match="no such vector"):
        session.vector("nothere")
    with pytest.raises(NgspiceError):
        session.vector("out", plot="tran99")


def test_unknown_parameter_raises(session):
    session.source(CASES / "rc_lowpass.spice")
    with pytest.raises(NgspiceError):
        session.alter(nosuch=3)


def test_singular_matrix_raises(session):
    session.source(CASES / "voltage_loop.spice")
    with pytest.raises(NgspiceError, match="singular matrix"):
        session.run("op")


def test_singular_matrix_recovered_by_stepping_is_no_error():
    lines = ["Warning: singular matrix:  check node n.x1.nr1#i1",
             "Note: Starting dynamic gmin stepping",
             "Note: Dynamic gmin stepping completed"]
    assert command_errors(lines) == []
    assert command_errors(lines[:2]) == lines[:1]
    assert command_errors(lines + ["Error: no such vector out"]) == ["Error: no such vector out"]
    assert command_errors(["Warning: singular matrix:  check node c",
                           "Note: Source stepping completed",
                           "tran simulation(s) aborted"]) == ["tran simulation(s) aborted"]


def test_run_without_new_plot_raises(session):
    session.source(CASES / "rc_lowpass.spice")
    session.run("op")
    with pytest.raises(NgspiceError, match="no new plot"):
        session.run("display")


def test_quit_refused(session):
    with pytest.raises(NgspiceError):
        session.command("quit")
    session.source(CASES / "rc_lowpass.spice")
    session.run("op")


def test_second_session_raises(session, tmp_path):
    with pytest.raises(NgspiceError, match="already open"):
        Ngspice(tmp_path)


def test_log_is_written(session):
    session.source(CASES / "rc_lowpass.spice")
    log = (session.run_dir / "ngspice.log").read_text()
    assert "Circuit: * rc low-pass" in log
    assert session.log[-1] in log


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 in out 0 missing_filter",
    "error: no such vector out",
    "Warning: singular matrix:  check node c",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-21: trouble with node \"out\"",
    "tran simulation(s) aborted",
    "Fatal error in model evaluation",
    "Error on line 3 or its substitute:",
    "Could not find include file not_there.lib",
    "Warning: 'r1 in out' is not a valid resistor instance line, ignored!",
    "Unable to find definition of model nomodel",
    'Too few parameters for subcircuit type "rppd" (instance: xxr1)',
    "Simulation interrupted due to error!",
])
def test_error_lines(line):
    assert is_error_line(line)


@pytest.mark.parametrize("line", [
    "Circuit: * rc low-pass",
    "Note: No compatibility mode selected!",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "No. of Data Rows : 401",
    "Reset re-loads circuit * rc low-pass",
    "Note: Transient op finished successfully",
    "Title: * two voltage sources in parallel, a singular matrix",
])
def test_ordinary_lines(line):
    assert not is_error_line(line)


# Kit setup
def test_osdi_commands_follow_kit_init():
    commands = kit_osdi_commands()
    assert commands and all(command.startswith("osdi /") for command in commands)
    assert all("$" not in command for command in commands)
    assert any(command.endswith("psp103.osdi") for command in commands)


def test_missing_pdk_root_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NgspiceError, match="PDK_ROOT"):
        Ngspice(tmp_path)


def test_wrong_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(NgspiceError, match="nokit"):
        Ngspice(tmp_path)


# ngspice calling exit ends the library for the whole process, so this runs apart
def test_exit_callback_raises(tmp_path):
    script = (
        "import sys\n"
        "from lna915.runner import Ngspice, NgspiceError\n"
        f"ngspice = Ngspice({str(tmp_path)!r})\n"
        "try:\n"
        f"    ngspice.source({str(CASES / 'missing_include.spice')!r})\n"
        "except NgspiceError as error:\n"
        "    print('first:', error)\n"
        "try:\n"
        "    ngspice.command('op')\n"
        "except NgspiceError as error:\n"
        "    print('second:', error)\n"
    )
    environment = dict(os.environ, PYTHONPATH=str(REPOSITORY))
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                            env=environment, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "first: ngspice called exit" in result.stdout
    assert "second: ngspice has exited" in result.stdout
    assert "Could not find include file" in (tmp_path / "ngspice.log").read_text()
