# =============================================================================
# test_reduce.py  extracted core reduced for whole-circuit runs
# =============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import reduce  # noqa: E402


def reduced():
    lines = (ROOT / "tests/cases/reduce.spice").read_text().splitlines()
    out = reduce.reduce(lines, {"IA"}, 1e-15, ["VSS", "VDD"])
    caps = {}
    for line in out:
        fields = line.split()
        if fields and fields[0][0] == "C":
            caps[(fields[1], fields[2])] = caps.get((fields[1], fields[2]), 0) + float(fields[3])
    return out, caps


def test_large_and_charge_output_couplings_kept():
    _, caps = reduced()
    assert caps[("PB", "PC")] == 2e-15
    assert caps[("IA", "PB")] == 1e-17


def test_small_coupling_grounded_at_both_ends():
    _, caps = reduced()
    assert abs(caps[("PB", "VSS")] - (3e-15 + 5e-17)) < 1e-21
    assert abs(caps[("PC", "VSS")] - (1e-16 + 5e-17)) < 1e-21
    assert caps[("PB", "VDD")] == 1e-15


def test_rail_to_rail_dropped_and_devices_kept():
    out, caps = reduced()
    assert ("VDD", "VSS") not in caps
    assert any(line.startswith("X1 ") for line in out)
    assert out[-1] == ".ends core"


def devices():
    lines = (ROOT / "tests/cases/reduce.spice").read_text().splitlines()
    return [line for line in reduce.merge_devices(lines) if line.startswith("X")]


def test_equal_fingers_merged_with_their_mean_diffusions():
    mos = [line for line in devices() if "sg13_lv_pmos" in line]
    assert len(mos) == 1
    fields = mos[0].split()
    assert fields[1:5] == ["PB", "PC", "VDD", "VDD"]
    values = reduce.parameters(fields)
    assert values["m"] == "2" and values["ng"] == "1" and values["w"] == "5u"
    assert abs(float(values["ad"]) - 1e-12) < 1e-18
    assert abs(float(values["as"]) - 3e-12) < 1e-18
    assert values["pre_layout"] == "0"


def test_shorted_dummies_left_out():
    names = [line.split()[0] for line in devices()]
    assert "X3" not in names and "X4" not in names
    assert "X5" in names
