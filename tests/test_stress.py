"""Thin-oxide terminal stress"""

import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from pllbench.stress import StressError, lv_devices, nodes_to_save, worst_stress  # noqa: E402

NETLIST = """* cells of a synthetic bench
.subckt leaf a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMn y a vss vss sg13_lv_nmos
+ w=0.5u l=0.13u
.ends
.subckt top vdd vss in out bias
XMtail tail bias vss vss sg13_lv_nmos w=2u l=0.5u $ tail
XQ1 vdd in tail vss npn13G2 Nx=1
Xinv tail out vdd vss leaf
XMhv out in vss vss sg13_hv_nmos w=1u l=0.45u
.ends top
"""

TIME = numpy.linspace(0.0, 1e-9, 11)


def flat(value):
    return numpy.full_like(TIME, value)


def table_for(values):
    table = {"time": TIME}
    table.update({node: flat(volts) if numpy.isscalar(volts) else volts for node, volts in values.items()})
    return table


def quiet_table():
    """Every device below 1.2 V, on a 1.2 V supply."""
    return table_for({"vdd": 1.2, "xdut.tail": 0.3, "bias": 0.6, "out": 0.6})


def devices():
    return lv_devices(NETLIST, {"xdut": ("top", ["vdd", "0", "in", "out", "bias"])})


def test_devices_are_found_through_the_hierarchy():
    print("reading a two-level netlist")
    found = dict(devices())
    assert set(found) == {"xdut.xmtail", "xdut.xinv.xmp", "xdut.xinv.xmn"}
    assert found["xdut.xmtail"] == {"d": "xdut.tail", "g": "bias", "s": "0", "b": "0"}
    assert found["xdut.xinv.xmp"] == {"d": "out", "g": "xdut.tail", "s": "vdd", "b": "vdd"}
    assert nodes_to_save(devices()) == ["bias", "out", "vdd", "xdut.tail"]


def test_known_answer():
    print("supply 1.2 V, tail 0.3 V: the pMOS sees 1.2 V from source to its grounded output")
    table = quiet_table()
    table["out"] = flat(0.0)
    volts, device, pair, _ = worst_stress(devices(), table)
    assert volts == pytest.approx(1.2, abs=1e-9)
    assert device == "xdut.xinv.xmp" and pair in ("ds", "db")


def test_gate_to_body_counts():
    print("bias at 1.4 V puts 1.4 V from gate to body on the tail")
    table = quiet_table()
    table["bias"] = flat(1.4)
    volts, device, pair, _ = worst_stress(devices(), table)
    assert volts == pytest.approx(1.4, abs=1e-9)
    assert device == "xdut.xmtail" and pair in ("gs", "gb")


def test_negative_difference_and_time():
    print("a drain pulled 0.5 V below ground for one sample")
    table = quiet_table()
    wave = flat(0.3)
    wave[7] = -0.5
    table["xdut.tail"] = wave
    volts, device, pair, when = worst_stress(devices(), table)
    assert volts == pytest.approx(1.7, abs=1e-9)
    assert device == "xdut.xinv.xmp" and pair == "gs"
    assert when == pytest.approx(TIME[7])


@pytest.mark.parametrize("order", [(1.25, 1.35), (1.35, 1.25)])
def test_the_larger_of_two_wins_in_either_order(order):
    print(f"two overstressed devices at {order[0]} and {order[1]} V")
    table = quiet_table()
    table["bias"] = flat(order[0])
    table["out"] = flat(-(order[1] - 1.2))
    volts, device, _, _ = worst_stress(devices(), table)
    assert volts == pytest.approx(max(order), abs=1e-9)
    assert device == ("xdut.xmtail" if order[0] > order[1] else "xdut.xinv.xmp")


def test_swapped_terminals_change_the_answer():
    print("gate and drain exchanged in the netlist give another worst pair")
    swapped = NETLIST.replace("XMtail tail bias vss", "XMtail bias tail vss")
    found = lv_devices(swapped, {"xdut": ("top", ["vdd", "0", "in", "out", "bias"])})
    table = quiet_table()
    table["bias"] = flat(1.4)
    _, device, pair, _ = worst_stress(found, table)
    assert device == "xdut.xmtail" and pair in ("ds", "db")


def test_missing_node_fails():
    print("a table without the tail node")
    table = quiet_table()
    del table["xdut.tail"]
    with pytest.raises(StressError):
        worst_stress(devices(), table)


def test_garbled_waveform_fails():
    print("a waveform with a NaN and one of the wrong length")
    table = quiet_table()
    table["bias"][3] = numpy.nan
    with pytest.raises(StressError):
        worst_stress(devices(), table)
    table = quiet_table()
    table["bias"] = flat(0.6)[:5]
    with pytest.raises(StressError):
        worst_stress(devices(), table)


def test_garbled_netlist_fails():
    print("netlists without the cell, without .ends, without devices, and with a wrong port count")
    with pytest.raises(StressError):
        lv_devices(NETLIST, {"xdut": ("nothere", ["a"])})
    with pytest.raises(StressError):
        lv_devices(NETLIST.replace(".ends top", ""), {"xdut": ("top", ["vdd", "0", "in", "out", "bias"])})
    with pytest.raises(StressError):
        lv_devices(".subckt top a b\nR1 a b 1k\n.ends\n", {"xdut": ("top", ["a", "b"])})
    with pytest.raises(StressError):
        lv_devices(NETLIST, {"xdut": ("top", ["vdd", "0", "in"])})
    with pytest.raises(StressError):
        worst_stress(devices(), {"vdd": flat(1.2)})
