#!/usr/bin/env python3
# ======================================================================
# gen_rdac.py  writes the trim resistor netlist spice/rdac.spice
# ======================================================================
import math
import sys
from pathlib import Path

# ----------------------------------------------------------------------
# Design values
# ----------------------------------------------------------------------
RHIGH_SHARE   = 0.0778                # rhigh in the main fixed part, sets the temperature coefficient
STEP          = 0.0038                # LSB over the main fixed part, the largest step
UNIT          = (2.0, 12.0)           # rppd unit w, l in um, R near 23 kOhm at the tt trim code
COPY_RATIO    = (8.225, 7.334, 6.542) # copies A, B, C over the main string
COPY_TRACK    = (2.09, 2.33, 2.61)    # copy rhigh and switch shares over the main string's
RHIGH_AREA    = (100.0, 90.0)         # um2, main string and each copy
SWITCH_SHARE  = 0.05                  # segment switch over its segment at ss, -40 C
TOP_FINGER_UM = 0.5                   # top switch finger, one in each copy
TOP_FINGERS   = 17                    # main top switch, near COPY_RATIO x COPY_TRACK
PULLDOWN_UM   = 0.5
FINGER_UM     = 9.0                   # widest switch finger

# ----------------------------------------------------------------------
# Nominal kit values, tt, 27 C, 1.2 V
# ----------------------------------------------------------------------
RPPD_SHEET,  RPPD_HEAD,  RPPD_DW  = 260.0,  35.0,  0.006
RHIGH_SHEET, RHIGH_HEAD, RHIGH_DW = 1360.0, 80.0, -0.04
RON_SLOW_UM = 850.0                   # Ohm um, minimum-length NMOS at ss, -40 C
RON_UM      = 600.0                   # Ohm um, the same at tt
RON_TOP_UM  = 1300.0                  # Ohm um, 0.5 um finger with its source at VR
INVERTER    = (0.74, 1.12)            # kit inverter NMOS and PMOS widths

# segments from VSS up, as (units in parallel, units in series)
MAIN_SEGMENTS = [(16, 1), (8, 1), (4, 1), (4, 2), (2, 2)]
COPY_SEGMENTS = [(2, 1), (1, 1), (1, 2), (1, 4), (1, 8)]


def rppd(w, l):
    return RPPD_SHEET * l / (w + RPPD_DW) + 2 * RPPD_HEAD / w


def rppd_length(w, resistance):
    return (resistance - 2 * RPPD_HEAD / w) * (w + RPPD_DW) / RPPD_SHEET


def rhigh_size(resistance, area):
    """Width and length of an rhigh of the given value and area, in um."""
    w = math.sqrt(area * RHIGH_SHEET / resistance)
    for _ in range(30):
        w = area / ((resistance - 2 * RHIGH_HEAD / w) * (w + RHIGH_DW) / RHIGH_SHEET)
    w = round(w, 2)
    return w, round((resistance - 2 * RHIGH_HEAD / w) * (w + RHIGH_DW) / RHIGH_SHEET, 2)


class Netlist:
    def __init__(self):
        self.lines = []
        self.count = {}

    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def comment(self, text):
        self.lines.append(f"* {text}")

    def add(self, line, note):
        self.lines.append(f"{line:<100s} ; {note}" if note else line)

    def resistor(self, top, bottom, model, parallel, series, tag, note=""):
        for p in range(parallel):
            nodes = [top] + [f"{tag}_{p}_{s}" for s in range(1, series)] + [bottom]
            for s in range(series):
                self.add(f"X{self.name('R')} {nodes[s]} {nodes[s + 1]} VSS {model}", note)
                note = ""

    def mos(self, kind, drain, gate, source, width_um, note="", fingers=None):
        fingers = fingers or max(1, math.ceil(width_um / FINGER_UM - 1e-9))
        bulk = "VSS" if kind == "nmos" else "VDD"
        area = width_um * 0.3
        perimeter = 2 * (width_um + 0.3 * fingers)
        self.add(f"X{self.name('M')} {drain} {gate} {source} {bulk} sg13_lv_{kind} "
                 f"w={width_um:.3g}u l=0.13u ng={fingers} as={area:.3g}p ad={area:.3g}p "
                 f"ps={perimeter:.3g}u pd={perimeter:.3g}u", note)

    def inverter(self, output, data, note=""):
        self.mos("nmos", output, data, "VSS", INVERTER[0], note)
        self.mos("pmos", output, data, "VDD", INVERTER[1])


def fixed_rppd(net, top, bottom, resistance, unit, tag):
    whole = max(0, math.floor(resistance / rppd(*unit) - 0.5))
    rest = resistance - whole * rppd(*unit)
    piece = f"rppd w={unit[0]:g}u l={rppd_length(unit[0], rest):.2f}u b=0"
    net.resistor(top, f"{tag}p", piece, 1, 1, f"{tag}p", "fits the fixed part")
    net.resistor(f"{tag}p", bottom, f"rppd w={unit[0]:g}u l={unit[1]:g}u b=0", 1, whole, tag)


def string(net, prefix, bottom, segments, unit, switch_um, rhigh_part, rhigh_units, rppd_part,
           switch_note):
    nodes = [bottom] + [f"{prefix}{i}" for i in range(1, len(segments) + 1)]
    model = f"rppd w={unit[0]:g}u l={unit[1]:g}u b=0"
    for bit, ((parallel, series), width) in enumerate(zip(segments, switch_um)):
        net.comment(f"{prefix} segment {bit}")
        through = f"{prefix}x{bit}"
        net.resistor(nodes[bit + 1], through, model, parallel, series, f"{prefix}s{bit}",
                     f"{2 ** bit} LSB from {parallel * series} units")
        net.mos("nmos", through, f"thru_t{bit}", nodes[bit], width, switch_note)
        net.mos("nmos", nodes[bit + 1], f"skip_t{bit}", nodes[bit], width,
                "as the through switch, so the series sum holds at every code")

    net.comment(f"{prefix} fixed part")
    parallel, series = rhigh_units
    area = RHIGH_AREA[prefix != "m"] / (parallel * series)
    w, l = rhigh_size(rhigh_part * parallel / series, area)
    net.resistor(f"{prefix}h", nodes[-1], f"rhigh w={w:g}u l={l:g}u b=0", parallel, series,
                 f"{prefix}h", "rhigh share of the temperature balance")
    fixed_rppd(net, f"{prefix}t", f"{prefix}h", rppd_part, unit, f"{prefix}f")


def main(path):
    net = Netlist()
    lsb = rppd(*UNIT) / MAIN_SEGMENTS[0][0]
    fixed = lsb / STEP
    main_um = [round(RON_SLOW_UM / (SWITCH_SHARE * lsb * 2 ** bit), 1)
               for bit in range(len(MAIN_SEGMENTS))]
    bottom_on = sum(RON_UM / w for w in main_um)
    top_on = RON_TOP_UM / TOP_FINGER_UM / TOP_FINGERS
    stack_um = main_um[-1] / math.ceil(main_um[-1] / FINGER_UM)

    # Internal gate nets end in _tN, the suffix by which the headroom bench
    # leaves trim logic out of its saturation check.
    net.comment("trim buffers")
    for bit in range(5):
        net.inverter(f"thru_t{bit}", f"T{bit}", "kit inverter")
        net.inverter(f"skip_t{bit}", f"thru_t{bit}", "kit inverter")

    net.comment("quarter decode, A in quarters 1 to 3, B in 2 and 3, C in 3")
    net.mos("nmos", "disa_t6", "T5", "VSS", INVERTER[0], "kit NOR2")
    net.mos("nmos", "disa_t6", "T6", "VSS", INVERTER[0])
    net.mos("pmos", "nora_t6", "T5", "VDD", INVERTER[1])
    net.mos("pmos", "disa_t6", "T6", "nora_t6", INVERTER[1])
    net.inverter("disb_t6", "T6", "kit inverter")
    net.mos("nmos", "disc_t6", "T5", "nandc_t6", INVERTER[0], "kit NAND2")
    net.mos("nmos", "nandc_t6", "T6", "VSS", INVERTER[0])
    net.mos("pmos", "disc_t6", "T5", "VDD", INVERTER[1])
    net.mos("pmos", "disc_t6", "T6", "VDD", INVERTER[1])
    for copy in "abc":
        net.inverter(f"en{copy}_t6", f"dis{copy}_t6", "kit inverter")
    net.inverter("high_t6", "VSS", "kit inverter as tie-high")

    net.comment("main string")
    rhigh_main = RHIGH_SHARE * fixed
    string(net, "m", "VSS", MAIN_SEGMENTS, UNIT, main_um, rhigh_main, (2, 2),
           fixed - rhigh_main - bottom_on - top_on,
           f"{SWITCH_SHARE:.0%} of the segment at ss, -40 C")
    net.mos("nmos", "VR", "high_t6", "mt", TOP_FINGER_UM * TOP_FINGERS,
            "always on, the twin of the copies' top switches", fingers=TOP_FINGERS)

    # An off copy is cut from VR at the top and held at VSS, because the
    # gate leakage of its on switches would otherwise flow into VR.
    for copy, ratio, track in zip("abc", COPY_RATIO, COPY_TRACK):
        net.comment(f"copy {copy.upper()}, {ratio:g} times the main string")
        unit = (UNIT[0], round(rppd_length(UNIT[0], 2 * lsb * ratio), 2))
        enable = (track - 1) * ratio * bottom_on
        stack = math.ceil(enable * stack_um / RON_UM)
        nodes = [f"{copy}0"] + [f"{copy}e{k}" for k in range(1, stack)] + ["VSS"]
        for k in range(stack):
            net.mos("nmos", nodes[k], f"en{copy}_t6", nodes[k + 1], stack * RON_UM / enable,
                    "" if k else f"enable, {track:g} times the main switch share, "
                                 f"{stack} of the main finger in series")
        net.mos("nmos", f"{copy}0", f"dis{copy}_t6", "VSS", PULLDOWN_UM,
                "holds an off copy, carries no current")
        copy_fixed = ratio * fixed
        rhigh_copy = track * RHIGH_SHARE * copy_fixed
        string(net, copy, f"{copy}0", COPY_SEGMENTS, unit, [w / ratio for w in main_um],
               rhigh_copy, (1, 4), copy_fixed - rhigh_copy - track * ratio * (bottom_on + top_on),
               "main switch over the copy ratio")
        net.mos("nmos", "VR", f"en{copy}_t6", f"{copy}t", TOP_FINGER_UM,
                "one finger of the main top switch")

    text = [
        "* " + "=" * 70,
        "* rdac.spice  composite trim resistor, generated by scripts/gen_rdac.py",
        "* " + "=" * 70,
        "",
        ".subckt rdac VR VSS VDD T0 T1 T2 T3 T4 T5 T6",
        *net.lines,
        ".ends rdac",
    ]
    Path(path).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "spice/rdac.spice")
