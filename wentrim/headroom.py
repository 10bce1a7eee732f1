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
SCHEMATIC = [ROOT / f"spice/{name}.spice" for name in ("wentrim", "vtoi", "ota", "mirror", "rdac")]


def is_logic(net):
    name = net.lower()
    for logic in LOGIC_NETS | {f"t{bit}" for bit in range(7)} | {f"trim{bit}" for bit in range(7)}:
        if name == logic or name.endswith("_" + logic) or name.endswith("." + logic):
            return True
    return False


def analog_devices(netlist_files, schematic_files=None, core="xdut.xcore"):
    """Kit MOS devices of the V-to-I core that carry analog signals."""
    devices = core_devices(netlist_files, core)
    if schematic_files is not None:
        devices = as_drawn(devices, core_devices(schematic_files, core), core)
    analog = [d for d in devices if not (is_logic(d["gate"]) or is_logic(d["drain"]))]
    return [d for d in analog if not inside_stack(d, analog)]


def core_devices(files, core, top_model="wentrim"):
    subcircuits = netlist.read_all(files)
    top = {"name": core.split(".")[0], "model": top_model,
           "nodes": subcircuits.get(top_model, {"ports": []})["ports"]}
    devices = [d for d in netlist.flatten_mos(subcircuits, top)
               if d["path"].startswith(core + ".")]
    if not devices:
        raise measure.MeasureError(f"no devices found under {core}")
    return devices


def flat_name(net, core):
    """A net of the core as its extracted netlist names it (x1.n becomes x1_n)."""
    if net.startswith(core + "."):
        return core + "." + net[len(core) + 1:].replace(".", "_")
    return net


def as_drawn(devices, schematic, core):
    """The simulated devices, each oriented and named as in the schematic.

    Magic gives every finger as a device of its own, may swap its drain
    and source, and adds dummies with both ends on one net, which are
    dropped. A device with no schematic counterpart fails the bench.
    """
    def key(device, drain, source):
        nets = device["nets"]
        return (device["model"], flat_name(nets["gate"], core),
                flat_name(nets[drain], core), flat_name(nets[source], core))

    drawn = {key(d, "drain", "source"): d for d in reversed(schematic)}
    found = []
    for device in devices:
        if device["nets"]["drain"] == device["nets"]["source"]:
            continue
        if (match := drawn.get(key(device, "drain", "source"))) is not None:
            nets = device["nets"]
        elif (match := drawn.get(key(device, "source", "drain"))) is not None:
            nets = {**device["nets"], "drain": device["nets"]["source"],
                    "source": device["nets"]["drain"]}
        else:
            raise measure.MeasureError(f"{device['path']}: no schematic device on its nets")
        found.append({**device, "drain": match["drain"], "gate": match["gate"],
                      "source": match["source"], "nets": nets, "schematic": match["path"]})
    return found


def inside_stack(device, devices):
    """True for a finger of a series stack with one gate below its drain end.

    Fingers in series on one gate act as one long device, which leaves
    saturation at its drain end first; the fingers below run in triode
    by design, so only the drain-end finger is judged.
    """
    nets = device["nets"]
    return any(other is not device and other["nets"]["gate"] == nets["gate"]
               and other["nets"]["source"] == nets["drain"]
               and other["model"] == device["model"] for other in devices)


def label(device):
    """Schematic name of a device, with its extracted name where that differs."""
    schematic = device.get("schematic", device["path"])
    return schematic if schematic == device["path"] else f"{schematic} ({device['path']})"


def netlist_files(setup):
    """The simulated cells first, so that their vtoi stands in for the schematic's."""
    files = [Path(p) for p in re.findall(r"^\.include\s+(\S+)", setup.netlist, re.M)]
    return files + [ROOT / "spice/wentrim.spice"]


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
        result[label(device)] = [(abs(vds[i]) - abs(vdss[i])) * 1e3 for i in window]
    return result


def main():
    setup = Setup.from_environment()
    devices = analog_devices(netlist_files(setup), SCHEMATIC)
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
