# ======================================================================
# test_loop.py  opening the V-to-I loop in flat and nested netlists
# ======================================================================
import pytest

from wentrim import loop, measure

FLAT = """* flat core
.subckt vtoi VDD VSS VREF
X1 fold_right vr tail tail sg13_lv_pmos w=10u l=2u
X2 fold_left VREF tail tail sg13_lv_pmos w=10u l=2u
X3 fold_right vr tail tail sg13_lv_pmos w=10u l=2u
Cw1 vr VSS 1e-15
.ends vtoi
"""
NESTED = """.subckt vtoi VDD VSS VREF
XOTA VDD VSS VREF VR VR ota
.ends vtoi
"""
OTA = {"ota": {"ports": ["VDD", "VSS", "INP", "INM", "VR"], "instances": []}}


def finger(path, gate="vr"):
    return {"path": path, "gate": gate, "schematic": loop.INVERTING}


def test_flat_fingers_move_to_fb():
    text = loop.opened(FLAT, [finger("xcore.x1"), finger("xcore.x3")], {})
    lines = text.split("\n")
    assert lines[0] == ".subckt vtoi_open VDD VSS VREF FB VR"
    assert lines[1].split()[2] == "FB" and lines[3].split()[2] == "FB"
    assert lines[2].split()[2] == "VREF"
    assert "Cw1 vr VSS" in text and ".ends vtoi_open" in text


def test_nested_pin_moves_to_fb():
    text = loop.opened(NESTED, [finger("xcore.xota.xminm", gate="inm")], OTA)
    assert "XOTA VDD VSS VREF FB VR ota" in text


def test_finger_off_vr_fails():
    with pytest.raises(measure.MeasureError):
        loop.opened(FLAT.replace("X3 fold_right vr", "X3 fold_right n1"),
                    [finger("xcore.x1"), finger("xcore.x3")], {})


def test_missing_core_or_input_fails():
    with pytest.raises(measure.MeasureError):
        loop.opened("* nothing\n", [finger("xcore.x1")], {})
    with pytest.raises(measure.MeasureError):
        loop.opened(FLAT, [], {})
