# =============================================================================
# vtoi.py  drawn V-to-I core from the kit's PCells
# =============================================================================
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/gds/vtoi.gds"

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
NWELL    = (31, 0)
PIN      = {METAL1: (8, 2), METAL2: (10, 2)}

GRID     = 0.005

PORTS = "VDD VSS VREF IA IB BG RUN RUNB PB PC T0 T1 T2 T3 T4 T5 T6".split()


def grid(value):
    return round(value / GRID) * GRID


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------
def subckt(name):
    """Devices of one subcircuit as (name, nets, model, params)."""
    text = (ROOT / f"spice/{name}.spice").read_text()
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S).group(0)
    devices = []
    for line in body.splitlines():
        line = re.split(r"[;$]", line)[0].split()
        if not line or not line[0].startswith("X"):
            continue
        words = [w for w in line[1:] if "=" not in w]
        params = dict(w.split("=") for w in line[1:] if "=" in w)
        devices.append((line[0], words[:-1], words[-1], params))
    return devices


# -----------------------------------------------------------------------------
# Kit devices
# -----------------------------------------------------------------------------
class Kit:
    """Kit PCells, made one at a time and frozen into plain cells."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}
        self.boxes = {}

    def cell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            variant = self.layout.create_cell(kind, "SG13_dev", params)
            index = self.layout.convert_cell_to_static(variant.cell_index())
            name = f"{kind}_{len(self.cells)}"
            self.layout.rename_cell(index, name)
            if kind == "ntap1":
                # The tie's buried layer would need 3.2 um to the next one (NBL.c), far more than the wells need.
                self.layout.cell(index).shapes(self.layout.layer(32, 0)).clear()
            if kind in ("nmos", "pmos"):
                # Narrow fingers leave source and drain strips under the Metal1 area (M1.d), so they are lengthened.
                shapes = self.layout.cell(index).shapes(self.layout.layer(*METAL1))
                for shape in list(shapes.each()):
                    box = shape.box
                    if box.area() < 90000:
                        grow = ((90000 // box.width() - box.height()) // 10 + 1) * 5
                        shape.box = box.enlarged(0, grow)
            self.cells[key] = name
            self.boxes[name] = self.layout.cell(index).bbox().to_dtype(0.001)
        return self.cells[key]

    def device(self, model, params):
        if model.startswith("sg13_lv_"):
            return self.cell(model[8:], model=model, w=params["w"], l=params["l"], ng=params["ng"])
        if model in ("rppd", "rhigh"):
            return self.cell(model, w=params["w"], l=params["l"], b="0")
        if model == "cap_cmim":
            return self.cell("cmim", w=params["w"], l=params["l"])
        raise ValueError(model)

    def library(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "kit.gds")
            self.layout.write(path)
            return {cell.name: cell for cell in gdstk.read_gds(path).cells}


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
class Drawing:
    def __init__(self, kit):
        self.kit = kit
        self.placed = []
        self.shapes = []
        self.labels = []

    def place(self, name, x, y, rotation=0):
        self.placed.append((name, grid(x), grid(y), rotation))

    def box(self, name):
        return self.kit.boxes[name]

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def tap(self, kind, x, y, length):
        """Horizontal tap strip, 1 um wide (NBL.a for the N-well tie)."""
        name = self.kit.cell(kind, w=f"{length:.2f}u", l="1u")
        self.place(name, x, y)
        return name

    def port(self, net, layer, x, y, size=0.6):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.rect(PIN[layer], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.labels.append(gdstk.Label(net, (x, y), layer=PIN[layer][0], texttype=PIN[layer][1]))

    def write(self, path):
        cells = self.kit.library()
        top = gdstk.Cell("vtoi")
        for name, x, y, rotation in self.placed:
            top.add(gdstk.Reference(cells[name], (x, y), rotation=rotation * 3.141592653589793 / 180))
        top.add(*self.shapes, *self.labels)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)


# -----------------------------------------------------------------------------
# Plain device rows
# -----------------------------------------------------------------------------
def device_rows(d, names, x0, y0, width, well):
    """Devices in rows over tap strips: a P+ tie under NMOS, an N-well tie and one well under PMOS."""
    rows, row, used = [], [], 0.0
    for name in names:
        size = d.box(name).width() + 0.8
        if row and used + size > width:
            rows.append(row)
            row, used = [], 0.0
        row.append(name)
        used += size
    rows.append(row)

    y = y0
    for row in rows:
        d.tap("ntap1" if well else "ptap1", x0, y, width)
        base = y + 1.6
        x, top = x0, base
        for name in row:
            box = d.box(name)
            d.place(name, x - box.left, base - box.bottom)
            x += box.width() + 0.8
            top = max(top, base + box.height())
        if well:
            d.rect(NWELL, x0 - 0.5, y - 0.5, x0 + width + 0.5, top + 0.3)
        y = top + (3.0 if well else 1.5)
    return y


# -----------------------------------------------------------------------------
# Resistor array
# -----------------------------------------------------------------------------
PITCH_R  = 3.0
SLOTS    = 30

def resistor_array(d, x0, y0):
    """Unit rows of the main string and the three copies, interleaved, with dummy units at both ends."""
    units = [dev for dev in subckt("rdac") if dev[2] == "rppd"]
    lengths = {}
    for dev in units:
        lengths.setdefault(dev[1][0][0], []).append(dev[3]["l"])
    common = {s: max(set(ls), key=ls.count) for s, ls in lengths.items()}
    spare = [dev for dev in units if dev[3]["l"] != common[dev[1][0][0]]]

    # interleaved row order
    rows = []
    for s in "mabc":
        string = [dev for dev in units if dev[1][0][0] == s and dev not in spare]
        chunks = [string[i:i + SLOTS] for i in range(0, len(string), SLOTS)]
        rows += [((k + 0.5) / len(chunks), s, chunk) for k, chunk in enumerate(chunks)]
    rows.sort(key=lambda row: row[:2])
    rows = [(None, "m", [])] + rows + [(None, "m", [])]

    y = y0
    for _, s, chunk in rows:
        length = float(common[s][:-1])
        name = d.kit.cell("rppd", w="2u", l=common[s], b="0")
        slots = [None] + chunk + [None] * (SLOTS - len(chunk)) + [None]
        resistor_row(d, name, slots, x0, y + 0.61, length)
        y += length + 1.22 + 2.4

    # odd lengths and the rhigh units
    x = x0
    height = 0.0
    for dev in spare + [dev for dev in subckt("rdac") if dev[2] == "rhigh"]:
        name = d.kit.device(dev[2], dev[3])
        box = d.box(name)
        d.place(name, x - box.left, y - box.bottom)
        x += box.width() + 0.8
        height = max(height, box.height())
    return y + height


def resistor_row(d, name, slots, x0, y0, length):
    """One row of units; neighbours that share a net are joined head to head on Metal1."""
    below = above = None
    for k, unit in enumerate(slots):
        x = x0 + k * PITCH_R
        if unit is None:
            d.place(name, x, y0)
            d.rect(METAL1, x + 0.8, y0 - 0.43, x + 1.2, y0 + length + 0.43)
            below = above = None
            continue
        first, second = unit[1][:2]
        flip = second in (below, above) and second != below or first == above
        low, high = (second, first) if flip else (first, second)
        if flip:
            d.place(name, x + 2.0, y0 + length, 180)
        else:
            d.place(name, x, y0)
        if low == below:
            d.rect(METAL1, x - PITCH_R + 1.9, y0 - 0.43, x + 0.1, y0 - 0.13)
        if high == above:
            d.rect(METAL1, x - PITCH_R + 1.9, y0 + length + 0.13, x + 0.1, y0 + length + 0.43)
        below, above = low, high


# -----------------------------------------------------------------------------
# Matched arrays
# -----------------------------------------------------------------------------
PITCH_M = 3.7
MIRROR_HALF = ["1", "A", "B", "1", "A", "B", "1", "A", "B", "1", "A", "B", "1", "A"]

def mirror_rows():
    """Two rows of 29 fingers each, mirror symmetric, with A and B swapped in the second."""
    swap = {"1": "1", "A": "B", "B": "A"}
    first = MIRROR_HALF + ["B"] + MIRROR_HALF[::-1]
    second = [swap[u] for u in first]
    return [["D"] + first + ["D"], ["D"] + second + ["D"]]


def mirror_array(d, x0, y0):
    """Cascodes over and under the two main rows, each cascode finger in a well of its own."""
    main = d.kit.cell("pmos", model="sg13_lv_pmos", w="10u", l="2u", ng="1")
    cascode = d.kit.cell("pmos", model="sg13_lv_pmos", w="10u", l="0.5u", ng="1")
    rows = mirror_rows()
    columns = len(rows[0])
    width = columns * PITCH_M

    # lower cascode row, N-well ties under each finger
    y = y0
    for k, unit in enumerate(rows[0]):
        x = x0 + k * PITCH_M
        d.place(d.kit.cell("ntap1", w="1u", l="1u"), x + 0.09, y)
        d.rect(NWELL, x - 0.31, y - 0.24, x + 1.49, y + 2.0)
        d.place(cascode, x, y + 2.0)
    y += 2.0 + 10.0 + 2.7

    # main rows in one well
    well = y
    d.tap("ntap1", x0, y, width - 2 * 0.5)
    y += 2.0
    for row in rows:
        for k, unit in enumerate(row):
            d.place(main, x0 + k * PITCH_M, y)
        y += 10.0 + 2.0
    d.tap("ntap1", x0, y, width - 2 * 0.5)
    d.rect(NWELL, x0 - 0.5, well - 0.5, x0 + width, y + 1.5)
    y += 1.0 + 2.7

    # upper cascode row
    for k, unit in enumerate(rows[1]):
        x = x0 + k * PITCH_M
        d.place(cascode, x, y)
        d.rect(NWELL, x - 0.31, y + 9.0, x + 1.49, y + 12.24)
        d.place(d.kit.cell("ntap1", w="1u", l="1u"), x + 0.09, y + 11.0)
    return y + 12.5, width


PAIR = [["D", "P", "M", "M", "P", "P", "M", "M", "P", "D"],
        ["D", "M", "P", "P", "M", "M", "P", "P", "M", "D"]]

def input_pair(d, x0, y0):
    """OTA input pair in common centroid, both halves in the tail well."""
    unit = d.kit.cell("pmos", model="sg13_lv_pmos", w="10u", l="2u", ng="1")
    width = len(PAIR[0]) * 3.4
    d.tap("ntap1", x0, y0, width - 0.6)
    y = y0 + 2.0
    for row in PAIR:
        for k, _ in enumerate(row):
            d.place(unit, x0 + k * 3.4, y)
        y += 12.0
    d.tap("ntap1", x0, y, width - 0.6)
    d.rect(NWELL, x0 - 0.5, y0 - 0.5, x0 + width, y + 1.5)
    return y + 1.5, width


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
MATCHED = {"XM1", "XM1A", "XM1B", "XM2", "XM2A", "XM2B", "XMINP", "XMINM"}

def main():
    kit = Kit()
    d = Drawing(kit)

    top = resistor_array(d, 0.0, 0.0)

    # rdac switches and trim logic to the right of the array
    rdac = [dev for dev in subckt("rdac") if dev[2].startswith("sg13")]
    nmos = [kit.device(dev[2], dev[3]) for dev in rdac if dev[2] == "sg13_lv_nmos"]
    pmos = [kit.device(dev[2], dev[3]) for dev in rdac if dev[2] == "sg13_lv_pmos"]
    y = device_rows(d, nmos, 104.0, 0.0, 70.0, well=False)
    device_rows(d, pmos, 104.0, y + 3.0, 70.0, well=True)

    # mirror array, room for the gate filter to its right
    y, width = mirror_array(d, 0.0, top + 6.0)
    input_y, pair_width = input_pair(d, 0.0, y + 6.0)

    # OTA and mirror devices
    others = [dev for name in ("ota", "mirror") for dev in subckt(name)
              if dev[0] not in MATCHED and dev[2] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    nmos = [kit.device(dev[2], dev[3]) for dev in others if dev[2] == "sg13_lv_nmos"]
    pmos = [kit.device(dev[2], dev[3]) for dev in others if dev[2] == "sg13_lv_pmos"]
    y = device_rows(d, pmos, pair_width + 6.0, y + 6.0, 110.0, well=True)
    y = device_rows(d, nmos, pair_width + 6.0, y + 3.0, 110.0, well=False)

    # resistor and capacitors of the OTA and mirror
    x = 0.0
    y = max(y, input_y) + 6.0
    for dev in [dev for name in ("ota", "mirror") for dev in subckt(name)]:
        if dev[2] in ("rppd", "cap_cmim"):
            name = kit.device(dev[2], dev[3])
            box = d.box(name)
            rotation = 90 if dev[2] == "rppd" else 0
            if rotation:
                d.place(name, x + box.top, y - box.left, rotation)
                x += box.height() + 2.0
            else:
                d.place(name, x - box.left, y - box.bottom)
                x += box.width() + 2.0

    d.write(OUT)


if __name__ == "__main__":
    main()
