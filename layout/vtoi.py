# =============================================================================
# vtoi.py  drawn V-to-I core from the kit's PCells
# =============================================================================
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

KLAYOUT     = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT        = Path(__file__).resolve().parent.parent
OUT         = ROOT / "build/gds/vtoi.gds"

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
VIA1        = (19, 0)
METAL2      = (10, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
VIA3        = (49, 0)
METAL4      = (50, 0)
VIA4        = (66, 0)
METAL5      = (67, 0)
TOPVIA1     = (125, 0)
TOPMETAL1   = (126, 0)
NWELL       = (31, 0)
PIN         = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

GRID        = 0.005

RAILS       = {"VSS": 310.0, "VDD": 312.0}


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


def core(name):
    """Devices of one block named and wired as in vtoi: ports take the core's nets."""
    text = (ROOT / "spice/vtoi.spice").read_text()
    instance = re.search(rf"^(X\w+)\s+(.*)\s+{name}\s*$", text, re.M)
    block = (ROOT / f"spice/{name}.spice").read_text()
    ports = re.search(rf"^\.subckt {name} (.*)$", block, re.M).group(1).split()
    nets = dict(zip(ports, instance.group(2).split()))
    prefix = instance.group(1)
    return [(f"{prefix}/{dev}", [nets.get(net, f"{prefix}/{net}") for net in pins], model, params)
            for dev, pins, model, params in subckt(name)]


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
        self.polys = {}
        self.strips = {}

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
            poly = db.Region(self.layout.cell(index).begin_shapes_rec(self.layout.layer(*GATPOLY)))
            self.polys[name] = poly.bbox().to_dtype(0.001)
            strips = db.Region(self.layout.cell(index).shapes(self.layout.layer(*METAL1))).merged()
            metal = sorted((polygon.bbox().to_dtype(0.001) for polygon in strips.each()), key=lambda box: box.left)
            self.strips[name] = metal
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
        self.pads = {}
        self.rails = {}
        self.access = {}
        self.drops = []
        self.tracks = []
        self.columns = 0
        self.channel = None

    def place(self, name, x, y, rotation=0):
        self.placed.append((name, grid(x), grid(y), rotation))

    def box(self, name):
        return self.kit.boxes[name]

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via1(self, x, y):
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.rect(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.rect(METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via3(self, x, y):
        self.rect(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.rect(METAL4, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via4(self, x, y, flat=False):
        """Via4 with pads long enough for the area rules, lying flat along a track if asked."""
        dx, dy = (0.3, 0.145) if flat else (0.145, 0.3)
        self.rect(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(METAL4, x - dx, y - dy, x + dx, y + dy)
        self.rect(METAL5, x - dx, y - dy, x + dx, y + dy)

    def supply(self, net, x, y):
        """Metal5 from a via stack on Metal2 at (x, y) to the net's rail on Metal4."""
        self.via2(x, y)
        self.via3(x, y)
        self.rect(METAL3, x - 0.3, y - 0.145, x + 0.3, y + 0.145)
        self.via4(x, y, True)
        self.rect(METAL5, x, y - 0.15, RAILS[net], y + 0.15)
        self.via4(RAILS[net], y, True)
        self.rails.setdefault(net, []).append(y)

    def reach(self, net, x, y, layer, jog=0.0, far=False):
        """A point where a net can be picked up: on Metal1, 2 or 3 (layer 1 to 3), or an array
        pick-up that is taken aside on Metal4 (layer 5). Jog moves the drop aside on Metal2.

        A far point drops on Metal5, so that it passes the Metal3 drops of the rows between.
        """
        self.access.setdefault((self.channel, net), []).append((x, y, layer, jog, far))

    def join(self, channel, net, level):
        """Every pick-up point of a net in one channel dropped onto its Metal4 track.

        An array pick-up goes aside on Metal4 to a column of its own right of the lanes.
        """
        xs = []
        for x, y, layer, jog, far in self.access.pop((channel, net), []):
            metal = METAL5 if far else METAL3
            if layer == 5:
                column = grid(COLUMNS + 0.6 * self.columns)
                self.columns += 1
                self.via2(x, y)
                self.rect(METAL3, x - 0.3, y - 0.145, x + 0.3, y + 0.145)
                self.via3(x, y)
                self.rect(METAL4, x - 0.145, y - 0.145, column + 0.145, y + 0.145)
                self.rect(VIA4, column - 0.095, y - 0.095, column + 0.095, y + 0.095)
                self.rect(METAL5, column - 0.145, y - 0.145, column + 0.145, y + 0.145)
                x = column
            if layer == 1:
                self.via1(x, y)
            if jog:
                self.rect(METAL2, min(x, x + jog) - 0.145, y - 0.145, max(x, x + jog) + 0.145, y + 0.145)
                x = grid(x + jog)
            if layer <= 2:
                self.via2(x, y)
                self.rect(METAL2, x - 0.3, y - 0.145, x + 0.3, y + 0.145)
            low, high = sorted((y, level))
            if far and layer != 5:
                self.via3(x, y)
                self.rect(METAL3, x - 0.145, y - 0.3, x + 0.145, y + 0.3)
                self.via4(x, y)
            self.rect(metal, x - 0.14, low - 0.145, x + 0.14, max(high, low + 0.4) + 0.145)
            self.drops.append((x, low, high, net, metal))
            near = [x2 for x2, metal2 in xs if abs(x2 - x) < 0.5 and metal2 == metal]
            if near:
                self.rect(metal, min(x, near[0]) - 0.14, level - 0.145, max(x, near[0]) + 0.14, level + 0.145)
                continue
            if far:
                self.rect(VIA4, x - 0.095, level - 0.095, x + 0.095, level + 0.095)
                self.rect(METAL5, x - 0.145, level - 0.145, x + 0.145, level + 0.145)
            else:
                self.via3(x, level)
            xs.append((x, metal))
        xs = [x for x, metal in xs]
        if not xs:
            return
        right = max(max(xs), min(xs) + 0.6)
        if net in RAILS:
            right = RAILS[net] if net == "VSS" else RAILS["VSS"] - 1.5
        self.rect(METAL4, min(xs) - 0.3, level - 0.15, right + 0.3, level + 0.15)
        self.tracks.append((min(xs), right, level, net))
        if net == "VDD":
            self.via4(right, level, True)
            self.rect(METAL5, right, level - 0.15, RAILS["VDD"], level + 0.15)
            self.via4(RAILS["VDD"], level, True)
        if net in RAILS:
            self.rails[net].append(level)

    def crossings(self):
        """Drops or tracks of two nets that would touch."""
        found = []
        for k, (x, low, high, net, metal) in enumerate(self.drops):
            for x2, low2, high2, net2, metal2 in self.drops[k + 1:]:
                if net != net2 and metal == metal2 and abs(x - x2) < 0.49 and low < high2 + 0.5 and low2 < high + 0.5:
                    found.append((net, net2, x, low))
        for k, (left, right, level, net) in enumerate(self.tracks):
            for left2, right2, level2, net2 in self.tracks[k + 1:]:
                if net != net2 and abs(level - level2) < 0.51 and left < right2 + 0.6 and left2 < right + 0.6:
                    found.append((net, net2, left, level))
        return found

    def poly_contact(self, x0, x1, y0, y1, y=None):
        """Gate pad past the end of a finger, one contact on it, Metal1 over the contact."""
        x, y = (x0 + x1) / 2, (y0 + y1) / 2 if y is None else y
        self.rect(GATPOLY, x0, y0, x1, y1)
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect(METAL1, x - 0.13, y - 0.15, x + 0.13, y + 0.15)

    def tap(self, kind, x, y, length):
        """Horizontal tap strip, 1 um wide (NBL.a for the N-well tie)."""
        self.place(self.kit.cell(kind, w=f"{length:.2f}u", l="1u"), x, y)

    def port(self, net, layer, x, y, size=0.6, height=None):
        height = height or size
        self.rect(layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)
        self.rect(PIN[layer], x - size / 2, y - height / 2, x + size / 2, y + height / 2)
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
def device_row(d, devices, x0, y0, well, far, supply=None, gap=0.8, first=(), last=()):
    """One row of devices over a tap strip: a P+ tie under NMOS, an N-well tie and one well under PMOS.

    Every gate gets a poly bar over its fingers with one contact, the pad kept in d.pads. A row
    under its channel drops on Metal5 (far), a row over it on Metal3, and every drop keeps the
    column of its terminal, so drops of one row never meet and the two rows never share a layer.
    """
    # devices on one gate net side by side, left and right halves of a pair together
    devices = sorted(devices, key=lambda device: ((device[0] not in first) + (device[0] in last), re.sub(r"_(left|right)$", "", device[1][1])))
    rows = [devices]
    width = sum(d.box(d.kit.device(device[2], device[3])).width() + gap for device in devices)

    rail = "VDD" if well else "VSS"
    y = y0
    taps = []
    for number, row in enumerate(rows):
        d.tap("ntap1" if well else "ptap1", x0, y, width + 3.0)
        taps.append(y + 0.5)
        base = y + 1.9
        x, top = x0 + 1.4 + 0.7 * (number % 3) + (0.35 if well else 0.0), base
        last = None
        for device in row:
            name = d.kit.device(device[2], device[3])
            box, poly = d.box(name), d.kit.polys[name]
            ox, oy = grid(x - box.left), grid(base - box.bottom)
            d.place(name, ox, oy)
            # one finger takes its gate pad in the middle, more fingers past the last one
            pad = (grid(ox + (poly.center().x if device[3]["ng"] == "1" else poly.right + 0.3)), oy + poly.top + 0.47)
            d.rect(GATPOLY, min(ox + poly.left, pad[0] - 0.15), oy + poly.top - 0.01,
                   max(ox + poly.right, pad[0] + 0.15), oy + poly.top + 0.69)
            d.rect(CONT, pad[0] - 0.08, pad[1] - 0.08, pad[0] + 0.08, pad[1] + 0.08)
            d.rect(METAL1, pad[0] - 0.13, pad[1] - 0.18, pad[0] + 0.13, pad[1] + 0.18)
            d.pads[device[0]] = pad

            # fingers: alternate strips joined on Metal1 under the device and on Metal2 across it
            if device[3]["ng"] != "1":
                strips = [strip.moved(ox, oy) for strip in d.kit.strips[name]]
                bottom = min(strip.bottom for strip in strips)
                middle = grid((bottom + min(strip.top for strip in strips)) / 2)
                even, odd = (device[1][0], device[1][2]) if device[1][0] == rail else (device[1][2], device[1][0])
                for strip in strips[::2]:
                    d.rect(METAL1, strip.left, bottom - 0.5, strip.right, bottom + 0.1)
                    if even == rail:
                        d.rect(METAL1, strip.left, y + 0.9, strip.right, bottom - 0.4)
                d.rect(METAL1, strips[0].left, bottom - 0.5, strips[-1].right, bottom - 0.2)
                for strip in strips[1::2]:
                    d.via1(grid(strip.center().x), middle)
                bar = (strips[1].center().x - 0.3, strips[-2 if len(strips) % 2 else -1].center().x + 0.3)
                d.rect(METAL2, bar[0], middle - 0.145, bar[1], middle + 0.145)
                if even != rail:
                    d.reach(even, grid(strips[0].center().x), bottom - 0.35, 1, -0.3, far)
                d.reach(odd, grid(sum(bar) / 2), middle, 2, 0.0, far)

            # neighbours in series or on one gate net joined on Metal1, rail strips to the tie
            drain, gate, source = device[1][:3]
            left = right = None
            if device[3]["ng"] == "1":
                strips = [d.kit.strips[name][0].moved(ox, oy), d.kit.strips[name][-1].moved(ox, oy)]
                left, right = (source, drain) if last and source == last[2] else (drain, source)
                strapped = last and last[2] == left and last[3]
                for net, strip, jog in zip((left, right), strips, (-0.3, 0.3)):
                    if net == rail:
                        d.rect(METAL1, strip.left, y + 0.9, strip.right, strip.bottom + 0.1)
                    elif jog < 0 and strapped:
                        continue
                    elif jog < 0:
                        d.reach(net, grid(strip.center().x), strip.top - 0.3, 1, jog, far)
                    else:
                        # the right strip is picked up under the device, clear of the left one
                        d.rect(METAL1, strip.left, strip.bottom - 0.5, strip.right, strip.bottom + 0.1)
                        d.reach(net, grid(strip.center().x), strip.bottom - 0.35, 1, jog, far)
                if last and last[2] == left and last[3]:
                    other = last[3]
                    low = max(other.bottom, strips[0].bottom)
                    d.rect(METAL1, other.right - 0.05, low, strips[0].left + 0.05, low + 0.3)
            if not last or last[1] != gate:
                d.reach(gate, *pad, 1, 0.0, far)
            if last and last[1] == gate:
                level = max(last[0][1], pad[1])
                d.rect(METAL1, last[0][0] - 0.13, level - 0.15, pad[0] + 0.13, level + 0.15)
                for x_pad, y_pad in (last[0], pad):
                    d.rect(METAL1, x_pad - 0.13, y_pad - 0.15, x_pad + 0.13, level + 0.15)
            last = (pad, gate, right, strips[1] if right else None)

            x += box.width() + gap
            top = max(top, base + box.height())
        if well:
            d.rect(NWELL, x0 - 0.5, y - 0.5, x0 + width + 3.5, top + 0.3)
        y = top + (3.0 if well else 1.5)

    # tie strip out to the supply rail
    spine = x0 + 0.4
    for level in taps:
        d.via1(spine, level)
    end = {None: taps[0] if well else y + 0.5, "top": y + 0.5}.get(supply, supply)
    low, high = min(end, taps[0]) - 0.4, max(end, taps[-1]) + 0.4
    d.rect(METAL2, spine - 0.1, low, spine + 0.1, high)
    d.supply(rail, spine, end)
    return y


# -----------------------------------------------------------------------------
# Resistor array
# -----------------------------------------------------------------------------
PITCH_R     = 3.0
SLOTS       = 30
ROW_GAP     = 6.0
LEVELS      = 12
SPARE_GAP   = 4.0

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
    drawn = []
    for _, s, chunk in rows:
        length = float(common[s][:-1])
        name = d.kit.cell("rppd", w="2u", l=common[s], b="0")
        slots = [None] + chunk + [None] * (SLOTS - len(chunk)) + [None]
        heads = resistor_row(d, name, slots, x0, y + 0.61, length)
        drawn.append((s if chunk else None, y + 0.61 - 0.28, y + 0.61 + length + 0.28, heads))
        y += length + 1.22 + ROW_GAP

    # Each string goes on from the end of one of its rows to the start of its next: out on
    # Metal2, along a Metal5 lane right of the array, back on Metal3.
    lane = x0 + (SLOTS + 2) * PITCH_R + 1.0
    joined = set()
    for s in "mabc":
        own = [row for row in drawn if row[0] == s]
        for (_, low, high, heads), (_, next_low, next_high, next_heads) in zip(own, own[1:]):
            last = max(k for k, head in enumerate(heads) if head[0])
            net = set(heads[last]) & set(next_heads[1])
            if not net:
                continue
            net = net.pop()
            joined.add(net)
            start = (x0 + last * PITCH_R + 1.0, low if heads[last][0] == net else high)
            end = (x0 + PITCH_R + 1.0, next_low if next_heads[1][0] == net else next_high)
            d.via1(*start)
            d.rect(METAL2, start[0], start[1] - 0.1, lane, start[1] + 0.1)
            d.via2(lane, start[1])
            d.via3(lane, start[1])
            d.via4(lane, start[1], True)
            d.rect(METAL5, lane - 0.1, min(start[1], end[1]) - 0.1, lane + 0.1, max(start[1], end[1]) + 0.1)
            d.via4(lane, end[1], True)
            d.via3(lane, end[1])
            d.rect(METAL3, end[0], end[1] - 0.1, lane, end[1] + 0.1)
            d.via2(*end)
            d.via1(*end)
            d.rect(METAL2, end[0] - 0.3, end[1] - 0.145, end[0] + 0.3, end[1] + 0.145)
            d.rect(METAL3, lane - 0.145, start[1] - 0.3, lane + 0.145, start[1] + 0.3)
            lane += 0.9

    # odd lengths and the rhigh units, series neighbours strapped as in the rows
    x = x0
    height = 0.0
    y += SPARE_GAP
    base = y + 0.61
    below = above = None
    spare_heads = []
    for dev in spare + [dev for dev in subckt("rdac") if dev[2] == "rhigh"]:
        name = d.kit.device(dev[2], dev[3])
        box = d.box(name)
        width, length = float(dev[3]["w"][:-1]), float(dev[3]["l"][:-1])
        first, second = dev[1][:2]
        flip = first == above or second == below
        low, high = (second, first) if flip else (first, second)
        if flip:
            d.place(name, x + width, base + length, 180)
        else:
            d.place(name, x, base)
        if low == below:
            d.rect(METAL1, x - 1.1, base - 0.41, x + 0.1, base - 0.15)
        if high == above:
            d.rect(METAL1, x - 1.1, base + length + 0.15, x + 0.1, base + length + 0.41)
        below, above = low, high
        spare_heads.append((x + width / 2, base - 0.28, base + length + 0.28, low, high))
        x += width + 1.0
        height = max(height, box.height())

    # Nodes that leave the array are picked up off one head of each strapped group, on a Metal2
    # stub out to a level of its own in the gap beside the row: heads under the gap take the
    # lower levels, heads over it the upper ones, so that two stubs never overlap.
    groups = {}
    rows = [[(x0 + k * PITCH_R + 1.0, low, high, *head) for k, head in enumerate(heads)]
            for s, low, high, heads in drawn if s] + [spare_heads]
    spare_top = max(head[2] for head in spare_heads)
    for number, row in enumerate(rows):
        for side in (0, 1):
            previous = None
            for x, low, high, *nets in row:
                if nets[side] and nets[side] != previous:
                    head = (low, high)[side]
                    spare = number == len(rows) - 1
                    reach = ROW_GAP / 2 + 0.33 + (SPARE_GAP / 2 if spare and not side else 0.0)
                    gap = spare_top + reach if spare and side else head + (reach if side else -reach)
                    room = LEVELS + (int(SPARE_GAP / 0.5) if spare and not side else 0)
                    groups.setdefault(nets[side], []).append((x, head, side, round(gap, 1), room))
                previous = nets[side]
    switched = {net for dev in subckt("rdac") if dev[2].startswith("sg13") for net in dev[1][::2]}
    taken = {}
    for net, points in groups.items():
        if net in switched or (len(points) > 1 and not (net in joined and len(points) == 2)):
            name = f"XDAC/{net}" if net not in ("VR", "VSS", "VDD") else net
            for x, head, side, gap, room in points:
                lower, upper = taken.setdefault(gap, [0, 0])
                if lower + upper >= room:
                    raise SystemExit(f"no level left for {name} at ({x:.2f}, {head:.2f})")
                half = 0.25 * (room - 1)
                level = grid(gap + half - 0.5 * upper) if side == 0 else grid(gap - half + 0.5 * lower)
                taken[gap][1 - side] += 1
                d.via1(x, head)
                d.rect(METAL2, x - 0.145, min(head, level), x + 0.145, max(head, level))
                d.reach(name, x, level, 5, 0.0, True)
    return y + height


def resistor_row(d, name, slots, x0, y0, length):
    """One row of units; neighbours that share a net are joined head to head on Metal1.

    Returns the nets at the lower and upper head of every slot.
    """
    heads = []
    below = above = None
    for k, unit in enumerate(slots):
        x = x0 + k * PITCH_R
        if unit is None:
            d.place(name, x, y0)
            d.rect(METAL1, x + 0.8, y0 - 0.43, x + 1.2, y0 + length + 0.43)
            below = above = None
            heads.append((None, None))
            continue
        first, second = unit[1][:2]
        flip = first == above or second == below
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
        heads.append((low, high))
    return heads


# -----------------------------------------------------------------------------
# Matched arrays
# -----------------------------------------------------------------------------
PITCH_M     = 3.7
MIRROR_HALF = ["1", "A", "B", "1", "A", "B", "1", "A", "B", "1", "A", "B", "1", "A"]

def mirror_rows():
    """Two rows of 29 fingers each, mirror symmetric, with A and B swapped in the second."""
    swap = {"1": "1", "A": "B", "B": "A"}
    first = MIRROR_HALF + ["B"] + MIRROR_HALF[::-1]
    second = [swap[u] for u in first]
    return [["D"] + first + ["D"], ["D"] + second + ["D"]]


def mirror_array(d, x0, y0):
    """Cascodes under and over the two main rows, each cascode finger in a well of its own.

    Buses on Metal3 run along the array: the cascode drains (PB, IA, IB) outside it, and the
    nodes between main device and cascode (x, xa, xb) in the gaps beside the main rows.
    """
    main = d.kit.cell("pmos", model="sg13_lv_pmos", w="10u", l="2u", ng="1")
    cascode = d.kit.cell("pmos", model="sg13_lv_pmos", w="10u", l="0.5u", ng="1")
    tie = d.kit.cell("ntap1", w="1u", l="1u")
    rows = mirror_rows()
    width = len(rows[0]) * PITCH_M
    right = x0 + width
    drain = {"1": "PB", "A": "IA", "B": "IB"}
    node = {"1": "x", "A": "xa", "B": "xb"}

    # levels
    low = y0 + 3.0                      # lower cascode tie
    tap1 = low + 14.7                   # main well tie under the main rows
    row1, row2 = tap1 + 2.0, tap1 + 14.0
    tap2 = tap1 + 26.0
    high = tap2 + 3.7                   # upper cascode
    outer = {"PB": (y0 + 0.4, high + 15.0), "IA": (y0 + 1.2, high + 14.2), "IB": (y0 + 2.0, high + 13.4)}
    inner = {"x": (low + 13.5, tap2 - 0.9), "xa": (low + 14.2, tap2 - 0.2), "xb": (low + 15.0, tap2 + 1.4)}
    for left, buses in ((x0 - 0.5, outer), (x0 - 3.0, inner)):
        for levels in buses.values():
            for level in levels:
                d.rect(METAL3, left, level - 0.2, right + 4.0, level + 0.2)

    for k in range(len(rows[0])):
        x = x0 + k * PITCH_M
        lower, upper = rows[0][k], rows[1][k]

        # cascodes, wells tied to their sources
        d.place(tie, x + 0.09, low)
        d.rect(NWELL, x - 0.31, low - 0.24, x + 1.49, low + 2.0)
        d.place(cascode, x, low + 2.0)
        d.place(cascode, x, high)
        d.rect(NWELL, x - 0.31, high + 9.0, x + 1.49, high + 12.24)
        d.place(tie, x + 0.09, high + 11.0)
        d.rect(METAL1, x + 0.85, low + 0.5, x + 1.11, low + 2.05)
        d.rect(METAL1, x + 0.85, high + 9.95, x + 1.11, high + 11.5)
        for bottom, top in ((low + 2.0, low + 12.0), (high, high + 10.0)):
            d.poly_contact(x + 0.34, x + 0.84, top + 0.18 if bottom < tap1 else bottom - 0.8,
                           top + 0.8 if bottom < tap1 else bottom - 0.18)
        if lower == "D":
            d.rect(METAL1, x + 0.07, low + 0.5, x + 0.33, low + 2.05)
            d.rect(METAL1, x + 0.07, high + 9.95, x + 0.33, high + 11.5)
            d.rect(METAL1, x + 0.07, low + 12.0, x + 1.11, low + 12.4)
            d.rect(METAL1, x + 0.07, high - 0.4, x + 1.11, high)

        # main rows, gates joined in poly across the gap
        d.place(main, x, row1)
        d.place(main, x, row2)
        d.rect(GATPOLY, x + 0.34, row1 + 10.0, x + 2.34, row2)
        for cx in (x + 0.72, x + 1.80):
            d.rect(CONT, cx, row1 + 10.92, cx + 0.16, row1 + 11.08)
        if lower == "D":
            d.rect(METAL1, x + 0.07, row1 + 10.85, x + 2.0, row1 + 11.15)
            d.rect(METAL1, x + 0.07, row1 + 10.0, x + 0.23, row2)

        # sources to the main well ties
        for y, level in ((row1 + 0.5, tap1 + 0.5), (row2 + 9.5, tap2 + 0.5)):
            d.via1(x + 0.15, y)
            d.via1(x + 0.15, level)
            d.rect(METAL2, x + 0.05, min(y, level), x + 0.25, max(y, level))
        if lower == "D":
            for y, level in ((row1 + 0.5, tap1 + 0.5), (row2 + 9.5, tap2 + 0.5)):
                d.via1(x + 2.53, y)
                d.via1(x + 2.53, level)
                d.rect(METAL2, x + 2.43, min(y, level), x + 2.63, max(y, level))
            continue

        # main drains down and up to their cascodes, tapped onto the node buses
        for y, turn, end, level in ((row1 + 0.5, low + 13.0, low + 11.5, inner[node[lower]][0]),
                                    (row2 + 9.5, high - 1.3, high + 0.5, inner[node[upper]][1])):
            d.via1(x + 2.53, y)
            d.rect(METAL2, x + 2.43, min(y, turn) - 0.1, x + 2.63, max(y, turn) + 0.1)
            d.rect(METAL2, x + 0.93, turn - 0.1, x + 2.63, turn + 0.1)
            d.rect(METAL2, x + 0.93, min(turn, end) - 0.1, x + 1.13, max(turn, end) + 0.1)
            d.via1(x + 1.03, end)
            d.via2(x + 2.53, level)

        # cascode drains out to the drain buses
        for y, level in ((low + 2.5, outer[drain[lower]][0]), (high + 9.5, outer[drain[upper]][1])):
            d.via1(x + 0.15, y)
            d.rect(METAL2, x + 0.05, min(y, level) - 0.1, x + 0.25, max(y, level) + 0.1)
            d.via2(x + 0.15, level)

    # gate buses past the dummies: PB along the middle of the main rows, PC over each cascode row
    first, last = x0 + PITCH_M, x0 + (len(rows[0]) - 2) * PITCH_M
    d.rect(METAL1, first + 0.3, row1 + 10.6, last + 2.4, row1 + 11.4)
    d.via1(last + 2.1, row1 + 11.0)
    d.rect(METAL2, last + 2.1, row1 + 10.9, right + 1.0, row1 + 11.1)
    for level in (low + 12.5, high - 0.5):
        d.rect(METAL1, first + 0.3, level - 0.15, last + 0.9, level + 0.15)
        d.via1(first + 0.45, level)
        d.rect(METAL2, x0 - 4.0, level - 0.1, first + 0.45, level + 0.1)
        d.via1(x0 - 4.0, level)

    # well ties in the main well, and their VDD strap
    d.tap("ntap1", x0, tap1, width - 2 * 0.5)
    d.tap("ntap1", x0, tap2, width - 2 * 0.5)
    d.rect(NWELL, x0 - 0.5, tap1 - 0.5, right, tap2 + 1.5)

    # bus ends: each net joined from its lower level to its upper one
    for offset, levels in enumerate(outer.values()):
        xs = right + 1.0 + offset * 0.8
        d.rect(METAL2, xs - 0.1, levels[0] - 0.1, xs + 0.1, levels[1] + 0.1)
        for level in levels:
            d.via2(xs, level)
    for offset, levels in enumerate(inner.values()):
        xs = x0 - 1.0 - offset * 0.8
        d.rect(METAL2, xs - 0.1, levels[0] - 0.1, xs + 0.1, levels[1] + 0.1)
        for level in levels:
            d.via2(xs, level)
    xs = x0 - 4.0
    d.rect(METAL1, xs - 0.15, low + 12.35, xs + 0.15, high - 0.35)
    d.port("PC", METAL1, xs, (low + high) / 2, 0.3)
    d.port("PB", METAL3, right, outer["PB"][0], 0.4)
    d.port("IA", METAL3, right, outer["IA"][0], 0.4)
    d.port("IB", METAL3, right, outer["IB"][0], 0.4)
    d.port("VDD", METAL1, x0 + 1.0, tap1 + 0.5, 0.6)
    d.supply("VDD", x0 + width - 1.17, tap2 + 0.5)
    d.reach("PC", xs, high - 1.0, 1)
    d.reach("PB", x0 + 0.6, outer["PB"][1], 3)
    return high + 15.5, width


PAIR        = [["D", "P", "M", "M", "P", "P", "M", "M", "P", "D"],
               ["D", "M", "P", "P", "M", "M", "P", "P", "M", "D"]]

def input_pair(d, x0, y0):
    """OTA input pair in common centroid around a shared tie of the tail well."""
    unit = d.kit.cell("pmos", model="sg13_lv_pmos", w="10u", l="2u", ng="1")
    pitch = 3.4
    width = len(PAIR[0]) * pitch
    right = x0 + width
    row1, tap, row2 = y0 + 5.6, y0 + 16.6, y0 + 18.6
    gates = {"P": (y0 + 4.7, y0 + 29.5), "M": (y0 + 3.9, y0 + 30.3), "D": (y0 + 4.7, y0 + 29.5)}
    drains = {"P": (y0 + 0.4, y0 + 32.0), "M": (y0 + 1.2, y0 + 31.2)}
    for net, left, end in (("P", x0 + pitch + 0.3, right - pitch - 0.6), ("M", x0 + 0.2, right + 2.15)):
        for level in gates[net]:
            d.rect(METAL1, left, level - 0.15, end, level + 0.15)
    for net, end in (("P", right + 0.8), ("M", right + 1.5)):
        for level in drains[net]:
            d.rect(METAL3, x0 + 3.0, level - 0.2, end, level + 0.2)

    for k in range(len(PAIR[0])):
        x = x0 + k * pitch
        for side, (row, unit_name) in enumerate(((row1, PAIR[0][k]), (row2, PAIR[1][k]))):
            d.place(unit, x, row)
            gate = gates[unit_name][side]
            if side == 0:
                d.poly_contact(x + 0.34, x + 2.34, gate - 0.3, row - 0.18, gate)
            else:
                d.poly_contact(x + 0.34, x + 2.34, row + 10.18, gate + 0.3, gate)
            if unit_name == "D":
                d.rect(METAL1, x + 0.07, gate - 0.15, x + 1.47, gate + 0.15)
                d.rect(METAL1, x + 0.07, min(gate, row + 5.0), x + 0.23, max(gate, row + 5.0))

            # sources to the tail tie, drains out to the drain buses
            source, end = (row + 9.5, row + 12.0) if side == 0 else (row + 0.5, row + 10.0)
            d.via1(x + 0.15, source)
            d.via1(x + 0.15, tap + 0.5)
            d.rect(METAL2, x + 0.05, min(source, tap + 0.5), x + 0.25, max(source, tap + 0.5))
            drain = row + 0.5 if side == 0 else row + 9.5
            d.via1(x + 2.53, drain)
            level = tap + 0.5 if unit_name == "D" else drains[unit_name][side]
            d.rect(METAL2, x + 2.43, min(drain, level) - 0.1, x + 2.63, max(drain, level) + 0.1)
            (d.via1 if unit_name == "D" else d.via2)(x + 2.53, level)

    d.tap("ntap1", x0, tap, width - 0.6)
    d.rect(METAL1, x0 - 0.8, tap + 0.35, x0 + 0.3, tap + 0.65)
    d.rect(NWELL, x0 - 0.5, row1 - 0.6, right, row2 + 10.6)

    # gate buses joined at the sides
    for xs, net in ((x0 - 1.2, "P"), (right + 2.0, "M")):
        d.rect(METAL1, xs - 0.15, gates[net][0] - 0.15, xs + 0.15, gates[net][1] + 0.15)
    for xs, net in ((right + 0.6, "P"), (right + 1.2, "M")):
        d.rect(METAL2, xs - 0.1, drains[net][0] - 0.1, xs + 0.1, drains[net][1] + 0.1)
        for level in drains[net]:
            d.via2(xs, level)
    for level in gates["P"]:
        d.via1(x0 + pitch + 0.6, level)
        d.rect(METAL2, x0 - 1.2, level - 0.1, x0 + pitch + 0.6, level + 0.1)
        d.via1(x0 - 1.2, level)
    d.port("VREF", METAL1, x0 - 1.2, gates["P"][0], 0.3)
    d.reach("VR", right + 2.0, gates["M"][1], 1)
    d.reach("XOTA/tail", x0 - 0.55, tap + 0.5, 1)
    d.reach("XOTA/fold_left", right + 0.6, drains["P"][1], 3)
    d.reach("XOTA/fold_right", right + 1.2, drains["M"][1], 3)
    return y0 + 33.0, width + 2.0


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
MATCHED     = {"XMIR/XM1", "XMIR/XM1A", "XMIR/XM1B", "XMIR/XM2", "XMIR/XM2A", "XMIR/XM2B", "XOTA/XMINP", "XOTA/XMINM"}
VR_SWITCHES = {"XDAC/XM49", "XDAC/XM70", "XDAC/XM92", "XDAC/XM115"}

TRACK_PITCH = 0.6
OTA_PITCH   = 1.2
OTA_TRACKS  = 24
RDAC_TRACKS = 90
COLUMNS     = (SLOTS + 2) * PITCH_R + 12.2
COLUMN_ROOM = 80
RDAC_X      = COLUMNS + COLUMN_ROOM * 0.6 + 1.0
VR_LINK     = RDAC_X - 2.0
CAP_X       = RDAC_X + 6.0
OTA_X       = CAP_X + 62.0
VSS_STRAP   = -3.0
OUT_FIRST   = {"XOTA/XMN", "XOTA/XMOFFO", "XOTA/XMCASNR", *(f"XOTA/XMNS{k}" for k in range(1, 13))}


def capacitor(d, x, y, device):
    """MIM hung from y, its top plate taken up on TopMetal1 to a Metal5 island, its bottom plate down to VSS under the block."""
    name = d.kit.device(device[2], device[3])
    box = d.box(name)
    ox, oy = grid(x - box.left), grid(y - box.top)
    d.place(name, ox, oy)
    cx = grid(ox + box.center().x)
    d.rect(TOPMETAL1, cx - 0.9, y - 1.0, cx + 0.9, y + 3.0)
    d.rect(TOPVIA1, cx - 0.21, y + 1.8, cx + 0.21, y + 2.22)
    d.rect(METAL5, cx - 0.6, y + 1.3, cx + 0.6, y + 2.7)
    d.via4(cx, y + 2.0)
    d.via3(cx, y + 2.0)
    d.reach(device[1][0], cx, y + 2.0, 3)
    d.rect(METAL5, ox + box.left, VSS_STRAP - 1.0, ox + box.left + 2.0, oy + box.bottom + 1.0)
    d.rect(METAL5, ox + box.left, VSS_STRAP - 1.0, RAILS["VSS"] + 0.5, VSS_STRAP + 1.0)
    return ox + box.right


def main():
    kit = Kit()
    d = Drawing(kit)
    devices = {name: core(name) for name in ("rdac", "ota", "mirror")}
    mos = {name: [dev for dev in devs if dev[2].startswith("sg13") and dev[0] not in MATCHED] for name, devs in devices.items()}
    nmos = {name: [dev for dev in devs if dev[2] == "sg13_lv_nmos"] for name, devs in mos.items()}
    pmos = {name: [dev for dev in devs if dev[2] == "sg13_lv_pmos"] for name, devs in mos.items()}
    widths = {name: sum(d.box(kit.device(dev[2], dev[3])).width() + 1.2 for dev in devs) for name, devs in
              (("rdac", nmos["rdac"]), ("ota", nmos["ota"] + nmos["mirror"]))}
    RAILS["VSS"] = grid(max(RDAC_X + widths["rdac"], CAP_X + widths["ota"], OTA_X + 170.0) + 6.0)
    RAILS["VDD"] = RAILS["VSS"] + 2.0

    # mirror with the input pair and the PMOS row over it, the NMOS row over the OTA channel
    d.channel = "ota"
    y, width = mirror_array(d, OTA_X, 0.0)
    input_y, pair_width = input_pair(d, OTA_X, y + 6.0)
    row_x = OTA_X + pair_width + 6.0
    y = device_row(d, pmos["ota"] + pmos["mirror"], row_x, y + 6.0, True, True, gap=1.2,
                   first={"XOTA/XMCASPL", "XOTA/XMCASPR", "XOTA/XMTOPL", "XOTA/XMTOPR"})
    band = max(y, input_y)
    top = band + 2.0 + OTA_TRACKS * OTA_PITCH
    y = device_row(d, nmos["ota"] + nmos["mirror"], CAP_X, top, False, False, gap=1.2, first=OUT_FIRST, last={"XMIR/XMBR"})

    # bias resistor and capacitors left of the mirror
    resistor = next(dev for dev in devices["mirror"] if dev[2] == "rppd")
    name = kit.device(resistor[2], resistor[3])
    box = d.box(name)
    ox, oy = grid(VR_LINK + 2.0 - box.left), grid(-box.bottom)
    d.place(name, ox, oy)
    middle = ox + float(resistor[3]["w"][:-1]) / 2
    d.reach(resistor[1][0], middle, oy - 0.28, 1, -1.0)
    d.reach(resistor[1][1], middle, oy + box.top - 0.61 + 0.28, 1)
    x = CAP_X
    for device in sorted((dev for name in ("ota", "mirror") for dev in devices[name] if dev[2] == "cap_cmim"), key=lambda dev: dev[3]["w"]):
        x = capacitor(d, x, band - 4.0, device) + 4.0
    assert x < OTA_X - 4.5, x
    for offset in (-0.21, 0.21):
        d.rect(VIA4, RAILS["VSS"] - 0.095 + offset, VSS_STRAP - 0.095, RAILS["VSS"] + 0.095 + offset, VSS_STRAP + 0.095)
    d.rails["VSS"].append(VSS_STRAP)

    # resistor array, its switches under the rdac channel and the trim logic over it
    d.channel = "rdac"
    resistor_array(d, 0.0, 0.0)
    rdac_y = y + 3.0
    y = device_row(d, nmos["rdac"], RDAC_X, rdac_y, False, True, supply=rdac_y + 0.5, gap=1.2, first=VR_SWITCHES)
    rdac_band = y + 1.0
    device_row(d, pmos["rdac"], RDAC_X, rdac_band + RDAC_TRACKS * TRACK_PITCH + 2.0, True, False, gap=1.2)

    # channels: nets in order of their mean height, VR on the rdac channel's first track
    def height(channel, net):
        points = d.access[(channel, net)]
        return sum(point[1] for point in points) / len(points)

    nets = {channel: sorted((net for key, net in d.access if key == channel and (len(d.access[(key, net)]) > 1 or net in RAILS)),
                            key=lambda net: height(channel, net)) for channel in ("rdac", "ota")}
    nets["rdac"] = ["VR"] + [net for net in nets["rdac"] if net != "VR"]
    assert len(nets["rdac"]) <= RDAC_TRACKS and len(nets["ota"]) <= OTA_TRACKS, {k: len(v) for k, v in nets.items()}
    for k, net in enumerate(nets["ota"]):
        d.join("ota", net, grid(band + 1.0 + k * OTA_PITCH))
    for k, net in enumerate(nets["rdac"]):
        d.join("rdac", net, grid(rdac_band + k * TRACK_PITCH))

    assert d.columns <= COLUMN_ROOM, d.columns

    # VR from the rdac channel up to the OTA channel on Metal3, left of the switches
    levels = [level for left, right, level, net in d.tracks if net == "VR"]
    for left, right, level, net in [track for track in d.tracks if track[3] == "VR"]:
        d.rect(METAL4, VR_LINK - 0.3, level - 0.15, left, level + 0.15)
        d.via3(VR_LINK, level)
    d.rect(METAL3, VR_LINK - 0.14, min(levels) - 0.145, VR_LINK + 0.14, max(levels) + 0.145)

    # ports on gate pads and on a substrate tie
    gates = {dev[1][1]: dev[0] for name in ("rdac", "mirror", "ota") for dev in reversed(devices[name])
             if dev[2].startswith("sg13")}
    for net, device in (("RUN", "XMIR/XMS1"), ("RUNB", "XMIR/XGP1"), ("BG", "XMIR/XGN2"),
                        *((f"T{bit}", gates[f"T{bit}"]) for bit in range(7))):
        d.port(net, METAL1, *d.pads[device], 0.26, 0.36)
    d.port("VSS", METAL1, RDAC_X + 0.5, rdac_y + 0.5, 0.6)
    for net, levels in d.rails.items():
        d.rect(METAL4, RAILS[net] - 0.5, min(levels) - 0.5, RAILS[net] + 0.5, max(levels) + 0.5)

    d.write(OUT)

    # Drops of two nets too close leave the layout unmatched: fail on them.
    problems = [f"drops of {net} and {other} too close at ({x:.2f}, {y:.2f})" for net, other, x, y in d.crossings()]
    if problems:
        raise SystemExit("\n".join(problems))


if __name__ == "__main__":
    main()
