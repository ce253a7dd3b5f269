from pathlib import Path

import pytest

from lna915.merge import MergeError
from lna915.pairs import balance, net_capacitance, report

CASE = Path(__file__).parent / "cases" / "pair_caps.spice"
PAIRS = [("gp", "gn"), ("sp", "sn"), ("tp", "tn")]


def test_totals_count_each_capacitor_on_both_nets():
    totals = net_capacitance(CASE.read_text(), ["gp", "gn", "tp", "tn"])
    assert totals["gp"] == pytest.approx(10e-15)
    assert totals["gn"] == pytest.approx(10.4e-15)
    assert totals["tp"] == pytest.approx(250e-15)
    assert totals["tn"] == pytest.approx(247e-15)


def test_balance_takes_the_larger_tolerance():
    # 0.4 fF against the 0.5 fF floor, and 3 fF against 1% of 250 fF
    assert balance(10e-15, 10.4e-15) == pytest.approx(0.8)
    assert balance(250e-15, 247e-15) == pytest.approx(1.2)
    assert balance(247e-15, 250e-15) == pytest.approx(1.2)
    assert balance(10e-15, 10.8e-15) == pytest.approx(2 * 0.8)


def test_report_gives_the_worst_pair_in_either_order():
    text = CASE.read_text()
    assert report(text, PAIRS) == pytest.approx(1.2)
    assert report(text, list(reversed(PAIRS))) == pytest.approx(1.2)
    assert report(text, PAIRS[:2]) == pytest.approx(0.8)


def test_missing_net_and_garbled_netlist_fail():
    with pytest.raises(MergeError):
        report(CASE.read_text(), [("gp", "ta0")])
    with pytest.raises(MergeError):
        report("* no capacitors\n.subckt x a b\nr1 a b 1k\n.ends x\n", [("a", "b")])
    with pytest.raises(MergeError):
        net_capacitance(CASE.read_text().replace("10.4f", "ten"), ["gn"])
