# =============================================================================
# test_couplings.py  small couplings to ground, large ones kept
# =============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import couplings  # noqa: E402


def reduced():
    lines = (ROOT / "tests/cases/couplings.spice").read_text().splitlines()
    out = couplings.reduce(lines, {"IA"}, 1e-15, ["VSS", "VDD"])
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
    assert any(line.startswith("M1 ") for line in out)
    assert out[-1] == ".ends core"
