from pathlib import Path

import pytest

from lna915.session import NetlistError, base_units

ROOT = Path(__file__).resolve().parent.parent

SCHEMATIC = """.subckt qcell_group tp tn ta tb vss n=1
xra1 sa1 ta vss rppd w={0.5u*n} l=5u
.ends qcell_group
.subckt lna_core tp tn tab tbb ta0 tb0 vss
xqb tp tn tab tbb vss qcell_group n=4
xq0 tp tn ta0 tb0 vss qcell_group n=1
xq1 tp tn ta1 tb1 vss qcell_group n=2
.ends lna_core
"""

# an extracted core gives its groups' degeneration as flat resistors
EXTRACTED = """.subckt lna_core tp tn tab tbb ta0 tb0 vss
xr0 tab xqb_sa1 vss rppd w=2e-06 l=5e-06 b=0
xr1 xqb_sa2 tab vss rppd w=2e-06 l=5e-06 b=0
xr2 ta0 xq0_sa1 vss rppd w=5e-07 l=5e-06 b=0
xr3 ta0 xq0_sa2 vss rppd w=0.5u l=5u b=0
xm0 tp tn xq0_sa1 vss sg13_lv_nmos w=4.5u l=0.13u ng=2
.ends lna_core
"""


def test_schematic_base_group():
    assert base_units(SCHEMATIC) == 4
    assert base_units(SCHEMATIC.replace("qcell_group n=4", "qcell_group n=11")) == 11


def test_project_schematic_has_a_base_of_four():
    assert base_units((ROOT / "spice" / "lna_core.spice").read_text()) == 4


def test_extracted_base_group_from_resistor_widths():
    assert base_units(EXTRACTED) == 4
    assert base_units(EXTRACTED.replace("w=2e-06", "w=3e-06")) == 6


@pytest.mark.parametrize("netlist", [
    SCHEMATIC.replace("xqb tp tn tab tbb vss qcell_group n=4\n", ""),
    SCHEMATIC.replace(".subckt lna_core", ".subckt other_core"),
    SCHEMATIC.replace("qcell_group n=4", "qcell_group n=4.5"),
    EXTRACTED.replace("ta0 xq0", "tx xq0"),
    EXTRACTED.replace("xr3 ta0 xq0_sa2 vss rppd w=0.5u", "xr3 ta0 xq0_sa2 vss rppd w=half"),
    "",
])
def test_missing_or_broken_base_group_fails(netlist):
    with pytest.raises(NetlistError):
        base_units(netlist)


def test_dac_devices_found_by_their_nets():
    from lna915.session import dac_devices

    text = (Path(__file__).parent / "cases" / "dac_merged.spice").read_text()
    devices = dac_devices(text)
    assert devices == {("sk", "ab"): "xm0", ("sw", "ab"): "xm1", ("sw", "a0"): "xm2", ("sk", "a0"): "xm3"}
    # the reference sink dq has no tail and is not a tail's sink
    assert "xm5" not in devices.values()
