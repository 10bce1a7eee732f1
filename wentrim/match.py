# ======================================================================
# match.py  OTA offset, mirror error and bias-good share, command bench
# ======================================================================
import sys

from . import headroom, measure, netlist
from .spice import ROOT, Setup

CORE = "xcore"
INPUT = "xcore.xota.xmn"
COPY = "xcore.xota.xmns1"


def currents(devices, schematic):
    """ngspice expression for the drain current of one schematic device, summed over its fingers."""
    fingers = [d for d in devices if d.get("schematic", d["path"]) == schematic]
    if not fingers:
        raise measure.MeasureError(f"no finger of {schematic} in the netlist")
    return " + ".join(f"abs({netlist.vector(d, 'ids')})" for d in fingers)


def figures(values):
    """Offset, mirror error and bias-good share from the operating point."""
    charge = (values["charge_a"] + values["charge_b"]) / 2
    return {
        "ota_offset_mv": (values["vr"] - values["vref"]) * 1e3,
        "mirror_error_pct": (charge / values["input"] - 1) * 100,
        "bg_share_pct": values["copy"] / (values["input"] + values["copy"]) * 100,
        "charge_ua": charge * 1e6,
    }


def main():
    setup = Setup.from_environment()
    devices = headroom.core_devices(headroom.netlist_files(setup), CORE, "vtoi")
    devices = headroom.as_drawn(devices, headroom.core_devices(headroom.SCHEMATIC, CORE, "vtoi"),
                                CORE)
    expressions = {
        "input": currents(devices, INPUT),
        "copy": currents(devices, COPY),
        "vr": f"v({CORE}.vr)",
        "vref": "v(vref)",
        "charge_a": "i(via)",
        "charge_b": "i(vib)",
    }
    values = setup.operating_point("vtoi_match", "* V-to-I core at code 64",
                                   f".include {ROOT}/benches/vtoi_match.inc", expressions)
    print(f"input_fingers = {expressions['input'].count('abs(')}")
    for name, value in figures(values).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
