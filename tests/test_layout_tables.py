"""Current tables and vss nets printed by the layout scripts."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout"
# the macro's script places the drawn blocks' GDS, so it is run by make layout, not here
BLOCKS = sorted(path.stem for path in LAYOUT.glob("*.py")
                if path.stem not in ("drawing", "lna915") and not path.stem.startswith("plot_"))
PYTHON = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable
TAIL_DROP_MV = 3.0

SEGMENT = re.compile(
    r"current path=(?P<path>.+?) kind=(?P<kind>\S+) "
    r"(?:layer=\S+ width_um=\S+ length_um=\S+|cut=\S+ count=\d+) "
    r"current_mA=\S+ limit_mA=\S+ density=(?P<density>\S+) drop_mV=\S+$")
TOTAL = re.compile(r"current path=(?P<path>.+?) kind=(?P<kind>\S+) total_drop_mV=(?P<drop>\S+)$")
HEADER = re.compile(r"current table (?P<block>\S+): (?P<count>\d+) paths$")
WORST = re.compile(r"current table (?P<block>\S+): worst density \S+$")
VSS = re.compile(r"vss on metal: (?P<pieces>\d+) pieces?, labelled (?P<labelled>\d+)$")


def run_script(block, tmp_path):
    """Run one layout script in a scratch copy of the tree, so that build/ is left alone."""
    work = tmp_path / block
    (work / "layout").mkdir(parents=True)
    for path in LAYOUT.glob("*.py"):
        (work / "layout" / path.name).write_text(path.read_text())
    result = subprocess.run([PYTHON, str(work / "layout" / f"{block}.py")], cwd=work,
                            capture_output=True, text=True, timeout=300)
    if result.returncode:
        pytest.fail(f"layout/{block}.py exited with {result.returncode}:\n{result.stderr[-2000:]}")
    return result.stdout


def parse(block, text):
    """Densities, tail drops and vss pieces of one script's output; any stray table line fails."""
    densities, tails, vss, headers, worst = [], {}, None, [], 0
    for line in text.splitlines():
        if line.startswith("current path="):
            segment, total = SEGMENT.match(line), TOTAL.match(line)
            if segment:
                densities.append((segment["path"], float(segment["density"])))
            elif total:
                if total["kind"] == "tail":
                    tails[total["path"]] = float(total["drop"])
            else:
                pytest.fail(f"{block}: cannot parse {line!r}")
        elif line.startswith("current table"):
            header, footer = HEADER.match(line), WORST.match(line)
            if header:
                headers.append(header["block"])
            elif footer:
                worst += 1
            else:
                pytest.fail(f"{block}: cannot parse {line!r}")
        elif line.startswith("vss on metal"):
            match = VSS.match(line)
            if not match:
                pytest.fail(f"{block}: cannot parse {line!r}")
            vss = (int(match["pieces"]), int(match["labelled"]))
    if headers != [block] or worst != 1:
        pytest.fail(f"{block}: expected one current table, found {headers} with {worst} closing lines")
    if not densities:
        pytest.fail(f"{block}: the current table lists no path")
    if vss is None:
        pytest.fail(f"{block}: no vss check printed")
    return densities, tails, vss


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's PCells cannot be drawn")
    base = tmp_path_factory.mktemp("layout")
    return {block: run_script(block, base) for block in BLOCKS}


def test_every_block_has_a_script():
    assert len(BLOCKS) == 8, BLOCKS


@pytest.mark.parametrize("block", BLOCKS)
def test_density_within_limit(outputs, block):
    densities, _, _ = parse(block, outputs[block])
    over = [(path, density) for path, density in densities if density > 1.0]
    assert not over, f"{block}: over the kit's current density limit: {over}"


@pytest.mark.parametrize("block", BLOCKS)
def test_vss_one_metal_net(outputs, block):
    _, _, (pieces, labelled) = parse(block, outputs[block])
    assert (pieces, labelled) == (1, 1)


# Listed misses: these blocks' tail paths alone drop more than the whole budget (their tables give
# each segment), so the cases stay in and are expected to fail until that wiring is redrawn. The
# core's straps inside the array keep their width, because wider ones raised the Q step at ff_cold
# past its limit.
TAIL_MISSES = {"lna_core": "0.26 um straps inside the array, up to 9.2 mV",
               "q_dac": "switch source tracks, row tracks and via arrays, up to 5.4 mV"}


@pytest.mark.parametrize("block", [
    pytest.param(block, marks=pytest.mark.xfail(strict=True, reason=TAIL_MISSES[block])) if block in TAIL_MISSES
    else block for block in BLOCKS])
def test_tail_drop(outputs, block):
    _, tails, _ = parse(block, outputs[block])
    over = {path: drop for path, drop in tails.items() if drop >= TAIL_DROP_MV}
    assert not over, f"{block}: tail paths at or over {TAIL_DROP_MV} mV: {over}"


def test_parse_refuses_a_stray_line():
    text = "current table kick: 1 paths\ncurrent path=x kind=supply width=1\ncurrent table kick: worst density 0.1\n"
    with pytest.raises(pytest.fail.Exception):
        parse("kick", text)


def test_parse_refuses_a_missing_table():
    with pytest.raises(pytest.fail.Exception):
        parse("kick", "vss on metal: 1 piece, labelled 1\n")
