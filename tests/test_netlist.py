# ======================================================================
# test_netlist.py  netlist reading and device selection
# ======================================================================
import pytest

from wentrim import headroom, measure, netlist

CASES = "tests/cases"


def test_flatten_finds_every_device():
    subcircuits, _ = netlist.read(f"{CASES}/two_level.spice")
    top = {"name": "xdut", "model": "wentrim", "nodes": subcircuits["wentrim"]["ports"]}
    paths = sorted(d["path"] for d in netlist.flatten_mos(subcircuits, top))
    assert paths == ["xdut.xcore.xamp.xm1", "xdut.xcore.xamp.xm2", "xdut.xcore.xamp.xmoff",
                     "xdut.xcore.xmn", "xdut.xcore.xsw", "xdut.xinv"]


def test_selection_drops_logic_devices():
    devices = headroom.analog_devices([f"{CASES}/two_level.spice"])
    paths = sorted(d["path"] for d in devices)
    assert paths == ["xdut.xcore.xamp.xm1", "xdut.xcore.xamp.xm2", "xdut.xcore.xmn"]


def test_vector_name():
    device = {"path": "xdut.xcore.xmn", "model": "sg13_lv_nmos"}
    assert netlist.vector(device, "vdss") == "@n.xdut.xcore.xmn.nsg13_lv_nmos[vdss]"


def test_missing_file_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read(f"{CASES}/no_such_file.spice")


def test_port_count_mismatch_fails():
    subcircuits, _ = netlist.read(f"{CASES}/bad_ports.spice")
    top = {"name": "xdut", "model": "wentrim", "nodes": subcircuits["wentrim"]["ports"]}
    with pytest.raises(netlist.NetlistError):
        netlist.flatten_mos(subcircuits, top)


def test_extracted_names_are_recognised():
    assert headroom.is_logic("xcore_bgc")
    assert headroom.is_logic("RUNB")
    assert headroom.is_logic("TRIM3")
    assert not headroom.is_logic("fold_left")
    assert not headroom.is_logic("xcore_gate")


def test_series_stack_judged_at_its_drain_end():
    devices = headroom.analog_devices([f"{CASES}/stack.spice"])
    paths = sorted(d["path"] for d in devices)
    assert paths == ["xdut.xcore.xm1", "xdut.xcore.xm2", "xdut.xcore.xmn", "xdut.xcore.xms1"]


def test_drawn_fingers_take_the_schematic_names_and_ends():
    devices = headroom.analog_devices([f"{CASES}/drawn.spice"], [f"{CASES}/two_level.spice"])
    found = sorted((d["path"], d["schematic"], d["nets"]["drain"]) for d in devices)
    assert found == [("xdut.xcore.x0", "xdut.xcore.xamp.xm1", "xdut.xcore.gate"),
                     ("xdut.xcore.x1", "xdut.xcore.xamp.xm1", "xdut.xcore.gate"),
                     ("xdut.xcore.x2", "xdut.xcore.xamp.xm2", "xdut.xcore.gate"),
                     ("xdut.xcore.x4", "xdut.xcore.xmn", "vdd")]
    assert headroom.label(devices[0]).endswith("(xdut.xcore.x0)")


def test_drawn_device_missing_from_schematic_fails():
    with pytest.raises(measure.MeasureError):
        headroom.analog_devices([f"{CASES}/drawn_stray.spice"], [f"{CASES}/two_level.spice"])


def test_simulated_cells_come_before_the_schematic():
    subcircuits = netlist.read_all([f"{CASES}/drawn.spice", f"{CASES}/two_level.spice"])
    assert len(subcircuits["core"]["instances"]) == 8
