import numpy as np
import pytest

from lna915 import power_down

NETLIST = """
.subckt leaf a b vdd vss
xn a b vss vss sg13_lv_nmos w=2u l=1u ng=1
xp a b vdd vdd sg13_lv_pmos w=4u
+ l=0.13u ng=1 $ joined continuation
rr a inner vss rppd w=1u l=2u
.ends leaf
.subckt lna915 x y vdd vss
xl1 x y vdd vss leaf
ltank vdd t 3n
xl2 t y vdd vss leaf
.ends lna915
"""


def test_devices_name_nets_from_the_top():
    mos, links = power_down.devices(NETLIST)
    assert [device.path for device in mos] == [("xl1", "xn"), ("xl1", "xp"), ("xl2", "xn"), ("xl2", "xp")]
    assert mos[0].nets == ("x", "y", "vss", "vss")
    assert mos[3].nets == ("t", "y", "vdd", "vdd")
    assert mos[1].length == "0.13u"
    assert ("x", "xl1.inner") in links
    assert ("vdd", "t") in links
    assert mos[2].vector == "n.xdut.xl2.xn.nsg13_lv_nmos"


def test_supply_side_follows_coils_and_resistors():
    _, links = power_down.devices(NETLIST)
    assert power_down.supply_side(links) == {"vdd", "t", "xl2.inner"}


def test_devices_refuse_a_short_instance():
    with pytest.raises(power_down.PowerDownError):
        power_down.devices(NETLIST.replace("xl2 t y vdd vss leaf", "xl2 t y vdd leaf"))


def test_bench_nets_read_the_instance_card():
    deck = "vip vdd vdd_ip 0\nxdut inp inn\n+ vdd_ip 0 lna915\ncload inp 0 1p\n"
    assert power_down.bench_nets(deck) == ["inp", "inn", "vdd_ip", "0"]


def test_settling_time_is_the_last_exit_from_the_band():
    time = np.arange(0, 10.0, 1.0)
    values = np.array([0, 0, 5, 9, 10.5, 9.95, 10.02, 10, 10, 10])
    assert power_down.settling_time(time, values, 10.0, 1.0) == pytest.approx(4.0)
    assert power_down.settling_time(time, np.full(10, 10.0), 10.0, 1.0) == 0.0


def test_settling_time_that_never_settles_is_the_run():
    time = np.arange(0, 10.0, 1.0)
    assert power_down.settling_time(time, np.arange(10.0), 20.0, 2.0) == pytest.approx(7.0)


def test_tail_overshoot_in_code_steps():
    assert power_down.tail_overshoot(np.array([0.0, 2.7e-3, 2.62e-3]), 2.62e-3, 0.2e-3) == pytest.approx(0.4)
    assert power_down.tail_overshoot(np.array([0.0, 1e-3, 2.6e-3]), 2.62e-3, 0.2e-3) == 0.0
