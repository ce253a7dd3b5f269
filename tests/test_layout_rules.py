"""The kit's rules Mn.e, TM2.bR and LU.b on every drawn layout (lna915.layout_rules).

signoff's DRC run misses breaches of these three rules in the project's layouts, so this check
stands in for them: on the layouts that make layout drew, on small layouts drawn here, and on copies
of the layout scripts with a deliberate test bug (tests/faults/layout_*).
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from lna915.layout_rules import ACTIV, METALS, NWELL, PSD, TOPMETAL2, check, main

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "layout"
DRAWN = ROOT / "build" / "layout"
FLOW = ROOT / "build" / "flow"
FAULTS = Path(__file__).parent / "faults"
PYTHON = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable
BLOCKS = sorted(path.stem for path in SCRIPTS.glob("*.py")
                if path.stem not in ("drawing", "lna915") and not path.stem.startswith("plot_"))


def broken(path):
    """The cell's name, and the places of each rule it breaks."""
    name, results = check(str(path))
    return name, {rule: places for rule, places in results if places}


# the layouts as drawn by make layout

@pytest.mark.parametrize("cell", BLOCKS + ["lna915_macro"])
def test_drawn_layout_keeps_the_rules(cell):
    path = DRAWN / f"{cell}.gds"
    if not path.exists():
        pytest.fail(f"{path} is missing: make layout draws it")
    name, found = broken(path)
    assert name == cell
    assert found == {}


# the check on small layouts

def draw(tmp_path, shapes):
    """A one-cell GDS of (layer, datatype): [(x1, y1, x2, y2) in um]."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for (number, datatype), boxes in shapes.items():
        index = layout.layer(number, datatype)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    return path


M3 = METALS["M3"]


@pytest.mark.parametrize("space, wide, run, found", [
    (0.22, 0.40, 2.0, True),    # beside a wide line, too close over a long run
    (0.24, 0.40, 2.0, False),   # at the space asked
    (0.22, 0.39, 2.0, False),   # no line wider than 0.39 um (Mn.b's 0.21 um holds)
    (0.22, 0.40, 1.0, False),   # a run of 1.0 um, not more
])
def test_wide_space_on_metal3(tmp_path, space, wide, run, found):
    path = draw(tmp_path, {M3: [(0.0, 0.0, wide, run), (wide + space, 0.0, wide + space + 0.2, run)]})
    assert ("M3.e" in broken(path)[1]) == found


@pytest.mark.parametrize("space, run, found", [(3.0, 60.0, True), (5.0, 60.0, False), (3.0, 50.0, False)])
def test_wide_space_on_topmetal2(tmp_path, space, run, found):
    path = draw(tmp_path, {TOPMETAL2: [(0.0, 0.0, 6.0, run), (6.0 + space, 0.0, 12.0 + space, run)]})
    assert ("TM2.bR" in broken(path)[1]) == found


@pytest.mark.parametrize("distance, in_well, found", [(25.0, False, True), (15.0, False, False), (25.0, True, False)])
def test_tie_distance(tmp_path, distance, in_well, found):
    shapes = {ACTIV: [(0.0, 0.0, 1.0, 1.0), (1.0 + distance, 0.0, 3.0 + distance, 1.0)],
              PSD: [(-0.1, -0.1, 1.1, 1.1)]}
    if in_well:
        shapes[NWELL] = [(distance, -1.0, 4.0 + distance, 2.0)]
    assert ("LU.b" in broken(draw(tmp_path, shapes))[1]) == found


def test_command_counts_and_fails(tmp_path, capsys):
    path = draw(tmp_path, {M3: [(0.0, 0.0, 0.4, 2.0), (0.62, 0.0, 0.82, 2.0)]})
    assert main([str(path)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert "probe M3.e: 1 at (0.510, 1.000)" in out
    assert out[-1] == "violations 1"


def test_unreadable_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout")
    assert main([str(path)]) == 1
    assert capsys.readouterr().out.startswith(f"cannot check {path}")


# deliberate test bugs in copies of the layout scripts

def drawn_with(tmp_path, patch, script, blocks_needed=False):
    work = tmp_path / "work"
    shutil.copytree(SCRIPTS, work / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    if blocks_needed:
        (work / "build" / "layout").mkdir(parents=True)
        for block in BLOCKS:
            source = DRAWN / f"{block}.gds"
            if not source.exists():
                pytest.fail(f"{source} is missing: make layout draws it")
            (work / "build" / "layout" / source.name).symlink_to(source)
        (work / "build" / "flow").symlink_to(FLOW)
    applied = subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=work, capture_output=True, text=True)
    if applied.returncode:
        pytest.fail(f"{patch} does not apply: {applied.stderr}")
    result = subprocess.run([PYTHON, f"layout/{script}.py"], cwd=work, capture_output=True, text=True, timeout=300)
    if result.returncode:
        pytest.fail(f"layout/{script}.py exited with {result.returncode}:\n{result.stderr[-2000:]}")
    return work / "build" / "layout"


def test_buffer_spine_too_close_is_found(tmp_path):
    _, found = broken(drawn_with(tmp_path, "layout_buffer_spine_close.patch", "out_buffer") / "out_buffer.gds")
    assert list(found) == ["M3.e"]


def test_dac_without_switch_tie_is_found(tmp_path):
    _, found = broken(drawn_with(tmp_path, "layout_dac_switch_tie.patch", "q_dac") / "q_dac.gds")
    assert list(found) == ["LU.b"]


def test_macro_rings_too_close_are_found(tmp_path):
    _, found = broken(drawn_with(tmp_path, "layout_ring_gap.patch", "lna915", blocks_needed=True)
                      / "lna915_macro.gds")
    assert list(found) == ["TM2.bR"]
    assert len(found["TM2.bR"]) == 4
