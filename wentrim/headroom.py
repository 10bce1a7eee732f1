# ======================================================================
# headroom.py  saturation margin of the V-to-I core, command bench
# ======================================================================
import re
import sys
from pathlib import Path

from . import measure, netlist, oscillator
from .spice import ROOT, Setup

# Enables, start-up, bias-good logic and trim switches are digital: they
# are either off or fully on, so they are left out by the nets they drive.
LOGIC_NETS = {"run", "runb", "bg", "bgc", "bgi", "stup", "ns1", "ns2"}
CODES = (0, 127)
SETTLE_EDGES = 2
STOP_S = 2.2e-6


def is_logic(net):
    name = net.lower()
    for logic in LOGIC_NETS | {f"t{bit}" for bit in range(7)} | {f"trim{bit}" for bit in range(7)}:
        if name == logic or name.endswith("_" + logic) or name.endswith("." + logic):
            return True
    return False


def analog_devices(netlist_files, core="xdut.xcore"):
    """Kit MOS devices of the V-to-I core that carry analog signals."""
    subcircuits = {}
    for path in netlist_files:
        more, _ = netlist.read(path)
        subcircuits.update(more)
    top = {"name": "xdut", "model": "wentrim",
           "nodes": subcircuits.get("wentrim", {"ports": []})["ports"]}
    devices = [d for d in netlist.flatten_mos(subcircuits, top)
               if d["path"].startswith(core + ".")]
    if not devices:
        raise measure.MeasureError(f"no devices found under {core}")
    analog = [d for d in devices if not (is_logic(d["gate"]) or is_logic(d["drain"]))]
    return [d for d in analog if not inside_stack(d, analog)]


def inside_stack(device, devices):
    """True for a finger of a series stack with one gate below its drain end.

    Fingers in series on one gate act as one long device, which leaves
    saturation at its drain end first; the fingers below run in triode
    by design, so only the drain-end finger is judged.
    """
    parent = device["path"].rsplit(".", 1)[0]
    return any(other is not device and other["path"].rsplit(".", 1)[0] == parent
               and other["gate"] == device["gate"] and other["source"] == device["drain"]
               for other in devices)


def netlist_files(setup):
    files = [Path(p) for p in re.findall(r"^\.include\s+(\S+)", setup.netlist, re.M)]
    return files + [ROOT / "spice/vtoi.spice", ROOT / "spice/wentrim.spice"]


def margins(setup, code, devices):
    """Least Vds - Vdsat of each device over the running ramps, in mV."""
    vectors = ["v(clk)"]
    for device in devices:
        vectors += [netlist.vector(device, "vds"), netlist.vector(device, "vdss")]
    circuit = oscillator.rig(code) + "\n.save " + " ".join(vectors)
    data = setup.run(f"headroom_code{code}", f"* headroom at code {code}", circuit, vectors,
                     STOP_S)
    times = data["scale"]
    rises = measure.crossings(times, data["v(clk)"], setup.vdd() / 2, "rise")
    if len(rises) <= SETTLE_EDGES:
        raise measure.MeasureError(f"code {code}: the oscillator gave {len(rises)} edges")
    start = rises[SETTLE_EDGES]
    window = [i for i, t in enumerate(times) if t >= start]
    result = {}
    for device in devices:
        vds = data[netlist.vector(device, "vds")]
        vdss = data[netlist.vector(device, "vdss")]
        result[device["path"]] = [(abs(vds[i]) - abs(vdss[i])) * 1e3 for i in window]
    return result


def main():
    setup = Setup.from_environment()
    devices = analog_devices(netlist_files(setup))
    worst = []
    for code in CODES:
        name, value = measure.least_margin(margins(setup, code, devices))
        print(f"code {code}: least margin {value:.1f} mV at {name}")
        worst.append(value)
    print(f"devices = {len(devices)}")
    print(f"margin_mv = {min(worst):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
