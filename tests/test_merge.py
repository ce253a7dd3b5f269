from pathlib import Path

import pytest

from lna915 import merge
from lna915.merge import MergeError

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def parsed(text):
    devices = {}
    for card in text.splitlines():
        if card.startswith(("xm", "xr", "cw")):
            name, nodes, params = merge.split_card(card)
            devices[name] = (nodes, params)
    return devices


def test_fingers_merge_and_dummies_drop():
    text, counts = merge.merge(CASE.read_text())
    devices = parsed(text)
    assert counts["mos_in"] == 4 and counts["mos_out"] == 2
    assert counts["res_in"] == 3 and counts["res_out"] == 2
    assert counts["dropped"] == 2

    short = [d for d in devices.values() if d[1].get("l") == "1.3e-07"]
    assert len(short) == 1
    nodes, params = short[0]
    assert nodes == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert merge.number(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    assert params["pre_layout"] == "0"
    # the source-first finger's areas are swapped back before they are summed
    assert merge.number(params["ad"]) == pytest.approx(1.0e-12)
    assert merge.number(params["as"]) == pytest.approx(0.6e-12)

    # resistor units stay apart, since n narrow bodies are not one wide one
    for name in ("xr0", "xr1"):
        nodes, params = devices[name]
        assert sorted(nodes[:2]) == ["s", "t"]
        assert merge.number(params["w"]) == pytest.approx(0.5e-6)
        assert merge.number(params["l"]) == pytest.approx(4e-6)


def test_capacitance_is_kept_and_summed():
    text, counts = merge.merge(CASE.read_text())
    caps = {tuple(sorted(n[:2])): merge.number(n[2]) for n, _ in
            (v for k, v in parsed(text).items() if k.startswith("cw"))}
    assert caps[("d", "g")] == pytest.approx(2e-15)
    assert caps[("s", "vss")] == pytest.approx(3e-15)
    assert counts["capacitance"] == pytest.approx(5e-15)
    # a tied-off resistor corner is dropped with its net
    assert "net_1" not in text and counts["floating_nets"] == 1


@pytest.mark.parametrize("text", [
    "",
    "X0 d g s vss sg13_lv_nmos w=2u l=0.13u\n",
    ".subckt a d\nX0 d g s sg13_lv_nmos w=2u l=0.13u\n.ends\n",
    ".subckt a d\nX0 d g s vss sg13_lv_nmos w=2u\n.ends\n",
    ".subckt a d\nX0 d g s vss sg13_lv_nmos w=two l=0.13u\n.ends\n",
    ".subckt a d\nQ0 c b e npn\n.ends\n",
    ".subckt a d\n.subckt b e\n.ends\n.ends\n",
    ".subckt a d\nX0 d g s vss sg13_lv_nmos w=2u l=0.13u\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(MergeError):
        merge.merge(text)
