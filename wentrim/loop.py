# ======================================================================
# loop.py  V-to-I loop gain at trim codes 0 and 127, command bench
# ======================================================================
import re
import sys
from pathlib import Path

from . import headroom, measure, netlist
from .spice import ROOT, Setup

CORE = "xcore"
INVERTING = "xcore.xota.xminm"
CODES = (0, 127)
FIGURES = ("phase_margin_deg", "loop_gain_db", "unity_gain_mhz")


def commands(code):
    """AC run at the present trim word, figures printed with the code appended."""
    return [
        "ac dec 20 1k 1g",
        "let loop = -v(vr)/v(fb)",
        "let phase = cph(loop)*180/pi",
        "meas ac ugf when vdb(loop)=0 fall=1",
        "meas ac phase_at find phase at=ugf",
        f"let phase_margin_deg_{code} = 180 + phase_at",
        f"let loop_gain_db_{code} = vdb(loop)[0]",
        f"let unity_gain_mhz_{code} = ugf/1e6",
        *(f'echo "{name}_{code} = $&{name}_{code}"' for name in FIGURES),
    ]


# The top code is set by alter after the first AC run, as the operating
# point at slow may otherwise settle in the self-biased state with no
# current when it starts at code 127.
CONTROL = [
    "op",
    "let supply = v(vdd)",
    'set supply = "$&supply"',
    *commands(CODES[0]),
    "alter vt05s dc = $supply",
    "alter vt6s dc = $supply",
    *commands(CODES[1]),
]


def opened(text, devices, subcircuits):
    """The vtoi subcircuit of a netlist as vtoi_open, with FB and VR added as ports.

    The OTA's inverting input moves to FB. In the schematic that is the
    OTA instance's pin, in the flat extracted core the gate of every
    finger of the input device, whose gate wire stays on VR.
    """
    found = re.search(r"^\.subckt\s+vtoi\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise measure.MeasureError("the netlist holds no .subckt vtoi")
    fingers = [d for d in devices if d.get("schematic") == INVERTING]
    if not fingers:
        raise measure.MeasureError(f"no finger of {INVERTING} in the netlist")
    pins = {}
    for device in fingers:
        inside = device["path"].split(".")[1:]
        if len(inside) == 1:
            pins[inside[0]] = 2
        elif len(inside) == 2:
            model = next(line.split()[-1].lower() for line in found.group(0).split("\n")
                         if line.split() and line.split()[0].lower() == inside[0])
            ports = [port.lower() for port in subcircuits[model]["ports"]]
            pins[inside[0]] = 1 + ports.index(device["gate"])
        else:
            raise measure.MeasureError(f"{device['path']} lies too deep to open the loop")

    lines = found.group(0).split("\n")
    moved = 0
    for number, line in enumerate(lines):
        words = line.split()
        if number == 0:
            lines[0] = re.sub(r"(?i)^\.subckt\s+vtoi\b", ".subckt vtoi_open", line) + " FB VR"
        elif words and words[0].lower() in pins:
            pin = pins[words[0].lower()]
            if words[pin].lower() != "vr":
                raise measure.MeasureError(f"{words[0]}: pin {pin} is on {words[pin]}, not on VR")
            words[pin] = "FB"
            lines[number] = " ".join(words)
            moved += 1
        elif words and words[0].lower() == ".ends":
            lines[number] = ".ends vtoi_open"
    if moved != len(pins):
        raise measure.MeasureError(f"{moved} of {len(pins)} inputs moved to FB")
    return "\n".join(lines) + "\n"


def main():
    setup = Setup.from_environment()
    files = headroom.netlist_files(setup)
    devices = headroom.as_drawn(headroom.core_devices(files, CORE, "vtoi"),
                                headroom.core_devices(headroom.SCHEMATIC, CORE, "vtoi"), CORE)
    subcircuits = netlist.read_all(files)
    text = next((Path(path).read_text() for path in files
                 if re.search(r"(?im)^\.subckt\s+vtoi\s", Path(path).read_text())), "")
    core = setup.folder / "vtoi_open.spice"
    core.write_text(opened(text, devices, subcircuits))

    circuit = f".include {core}\n.include {ROOT}/benches/loop.inc"
    names = [f"{name}_{code}" for code in CODES for name in FIGURES]
    values = setup.figures("loop", "* V-to-I loop at codes 0 and 127", circuit, CONTROL, names)
    for code in CODES:
        print(f"code {code}")
        for name in FIGURES:
            print(f"{name} = {values[f'{name}_{code}']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
