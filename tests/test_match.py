# ======================================================================
# test_match.py  matching figures of the V-to-I core
# ======================================================================
import pytest

from wentrim import match, measure

POINT = {"vr": 0.2503, "vref": 0.25, "input": 10e-6, "copy": 0.08e-6,
         "charge_a": 9.9e-6, "charge_b": 10.3e-6}


def test_figures_of_a_known_point():
    result = match.figures(POINT)
    assert result["ota_offset_mv"] == pytest.approx(0.3)
    assert result["mirror_error_pct"] == pytest.approx(1.0)
    assert result["bg_share_pct"] == pytest.approx(0.08 / 10.08 * 100)
    assert result["charge_ua"] == pytest.approx(10.1)


def test_offset_keeps_its_sign():
    assert match.figures(POINT | {"vr": 0.2497})["ota_offset_mv"] == pytest.approx(-0.3)


def test_fingers_are_summed_by_schematic_name():
    devices = [{"path": "xcore.x3", "model": "sg13_lv_nmos", "schematic": "xcore.xota.xmn"},
               {"path": "xcore.x9", "model": "sg13_lv_nmos", "schematic": "xcore.xota.xmn"},
               {"path": "xcore.x4", "model": "sg13_lv_nmos", "schematic": "xcore.xota.xmns1"}]
    expression = match.currents(devices, "xcore.xota.xmn")
    assert expression == ("abs(@n.xcore.x3.nsg13_lv_nmos[ids]) + "
                          "abs(@n.xcore.x9.nsg13_lv_nmos[ids])")


def test_absent_device_fails():
    with pytest.raises(measure.MeasureError):
        match.currents([], "xcore.xota.xmn")
