import re
from pathlib import Path

import pytest

from lna915.merge import MergeError
from lna915.pairs import MACRO_PAIRS, TANK_CODES, balance, macro_pairs

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "macro_pairs.txt"
# written by make extract (make macro)
PRINTED = ROOT / "build" / "macro" / "pairs.txt"
NAMES = [f"tp/tn code {code}" for code in TANK_CODES] + [f"{one}/{two}" for one, two in MACRO_PAIRS]


# the parser

def test_case_reads_every_pair():
    pairs = macro_pairs(CASE.read_text())
    assert sorted(pairs) == sorted(NAMES)
    assert pairs["tab/tbb"] == pytest.approx((104.69e-15, 108.10e-15))
    assert balance(*pairs["tab/tbb"]) > 1
    assert balance(*pairs["gp/gn"]) == pytest.approx(0.8)


def test_missing_pair_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if "sp/sn" not in line)
    with pytest.raises(MergeError, match="sp/sn"):
        macro_pairs(text)


def test_garbled_pair_fails():
    text = CASE.read_text().replace("gp 10.40 fF", "gp ten fF")
    with pytest.raises(MergeError, match="unparsed"):
        macro_pairs(text)


def test_no_figures_fail():
    with pytest.raises(MergeError):
        macro_pairs("")


# the macro as extracted

@pytest.fixture(scope="module")
def printed():
    # a missing file is a failure, never a skip: make extract writes it
    return macro_pairs(PRINTED.read_text())


# pairs that miss their tolerance on the present macro, with the factor over it (make extract)
MISSES = {
    "gp/gn": "gate tracks of unequal length to the pad, 4.04 times the tolerance",
    "sp/sn": "source tracks of unequal length to the pad, 15.0 times the tolerance",
    "outp/outn": "output tracks beside unlike neighbours, 2.01 times the tolerance",
    "tab/tbb": "tail bands at unlike heights on the grown core, 1.32 times the tolerance",
    "ta0/tb0": "tail bands at unlike heights on the grown core, 1.05 times the tolerance",
    "ta2/tb2": "tail bands at unlike heights on the grown core, 3.18 times the tolerance",
    "ta3/tb3": "tail bands at unlike heights on the grown core, 2.72 times the tolerance",
    "ta4/tb4": "tail bands at unlike heights on the grown core, 1.05 times the tolerance",
}


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name]))
                                  if name in MISSES else name for name in NAMES])
def test_macro_pair_balanced(printed, name):
    one, two = printed[name]
    assert balance(one, two) <= 1, f"{name}: {1e15 * one:.2f} against {1e15 * two:.2f} fF"


# the macro's netlist holds the top level's blocks, less the inductors and the wells' junctions

def instances(path, subckt):
    cards, inside = {}, False
    for line in re.sub(r"\n\+", " ", Path(path).read_text()).splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0].lower() == "x":
            cards[words[0].lower()] = words[1:]
    return cards


def test_macro_netlist_matches_top_level():
    top = instances(ROOT / "spice" / "lna915.spice", "lna915")
    macro = instances(ROOT / "spice" / "lna915_macro.spice", "lna915_macro")
    assert macro
    expected = {name: words for name, words in top.items() if name not in ("xind", "xisop", "xison")}
    assert macro == expected
