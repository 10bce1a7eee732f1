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
# Layers and floorplan
# -----------------------------------------------------------------------------
GATPOLY     = (5, 0)
CONT        = (6, 0)
NWELL       = (31, 0)
METAL       = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA         = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1     = (125, 0)
TOPMETAL1   = (126, 0)
PIN         = {1: (8, 2), 3: (30, 2)}

PITCH_R     = 3.0       # resistor unit slot
SLOTS       = 30        # units in a row of the array
ROW_GAP     = 6.0       # between array rows, room for the pick-up levels
LEVELS      = 12
SPARE_GAP   = 4.0
PITCH_M     = 3.7       # mirror finger
TRACK_PITCH = 0.6       # rdac channel
OTA_PITCH   = 1.2       # OTA channel
RDAC_TRACKS = 84
OTA_TRACKS  = 23
COLUMNS     = (SLOTS + 2) * PITCH_R + 12.2
COLUMN_ROOM = 80
RDAC_X      = COLUMNS + COLUMN_ROOM * 0.6 + 1.0
VR_LINK     = RDAC_X - 2.0
CAP_X       = RDAC_X + 6.0
OTA_X       = CAP_X + 62.0
VSS_STRAP   = -3.0
RAILS       = {}

MATCHED     = {"XMIR/XM1", "XMIR/XM1A", "XMIR/XM1B", "XMIR/XM2", "XMIR/XM2A", "XMIR/XM2B", "XOTA/XMINP", "XOTA/XMINM"}
VR_SWITCHES = {"XDAC/XM49", "XDAC/XM70", "XDAC/XM92", "XDAC/XM115"}
OUT_FIRST   = {"XOTA/XMN", "XOTA/XMOFFO", "XOTA/XMCASNR", *(f"XOTA/XMNS{k}" for k in range(1, 13))}
PC_FIRST    = {"XOTA/XMCASPL", "XOTA/XMCASPR", "XOTA/XMTOPL", "XOTA/XMTOPR"}
MIRROR_HALF = ["1", "A", "B", "1", "A", "B", "1", "A", "B", "1", "A", "B", "1", "A"]
PAIR        = [["D", "P", "M", "M", "P", "P", "M", "M", "P", "D"],
               ["D", "M", "P", "P", "M", "M", "P", "P", "M", "D"]]


def grid(value):
    return round(value / 0.005) * 0.005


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
        if line and line[0].startswith("X"):
            words = [w for w in line[1:] if "=" not in w]
            devices.append((line[0], words[:-1], words[-1], dict(w.split("=") for w in line[1:] if "=" in w)))
    return devices


def core(name):
    """Devices of one block named and wired as in vtoi."""
    instance = re.search(rf"^(X\w+)\s+(.*)\s+{name}\s*$", (ROOT / "spice/vtoi.spice").read_text(), re.M)
    ports = re.search(rf"^\.subckt {name} (.*)$", (ROOT / f"spice/{name}.spice").read_text(), re.M).group(1).split()
    nets, prefix = dict(zip(ports, instance.group(2).split())), instance.group(1)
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
        self.cells, self.boxes, self.polys, self.strips = {}, {}, {}, {}

    def cell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            index = self.layout.convert_cell_to_static(self.layout.create_cell(kind, "SG13_dev", params).cell_index())
            name = self.cells[key] = f"{kind}_{len(self.cells)}"
            self.layout.rename_cell(index, name)
            cell = self.layout.cell(index)
            if kind == "ntap1":
                # The tie's buried layer would need 3.2 um to the next one (NBL.c), far more than the wells need.
                cell.shapes(self.layout.layer(32, 0)).clear()
            if kind in ("nmos", "pmos"):
                # Narrow fingers leave source and drain strips under the Metal1 area (M1.d), so they are lengthened.
                for shape in list(cell.shapes(self.layout.layer(*METAL[1])).each()):
                    if shape.box.area() < 90000:
                        shape.box = shape.box.enlarged(0, ((90000 // shape.box.width() - shape.box.height()) // 10 + 1) * 5)
            self.boxes[name] = cell.bbox().to_dtype(0.001)
            self.polys[name] = db.Region(cell.begin_shapes_rec(self.layout.layer(*GATPOLY))).bbox().to_dtype(0.001)
            strips = db.Region(cell.shapes(self.layout.layer(*METAL[1]))).merged()
            self.strips[name] = sorted((polygon.bbox().to_dtype(0.001) for polygon in strips.each()), key=lambda box: box.left)
        return self.cells[key]

    def device(self, model, params):
        if model.startswith("sg13_lv_"):
            return self.cell(model[8:], model=model, w=params["w"], l=params["l"], ng=params["ng"])
        if model in ("rppd", "rhigh"):
            return self.cell(model, w=params["w"], l=params["l"], b="0")
        return self.cell("cmim", w=params["w"], l=params["l"])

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
        self.placed, self.shapes, self.labels, self.drops, self.tracks = [], [], [], [], []
        self.pads, self.rails, self.access = {}, {}, {}
        self.columns = 0
        self.channel = None

    def place(self, name, x, y, rotation=0):
        self.placed.append((name, grid(x), grid(y), rotation))

    def box(self, name):
        return self.kit.boxes[name]

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def pad(self, layer, x, y, dx, dy=None):
        self.rect(layer, x - dx, y - (dx if dy is None else dy), x + dx, y + (dx if dy is None else dy))

    def via(self, level, x, y, dx=0.145, dy=0.145):
        self.pad(VIA[level], x, y, 0.095)
        self.pad(METAL[level], x, y, dx, dy)
        self.pad(METAL[level + 1], x, y, dx, dy)

    def riser(self, x, y0, y1, top=1, bottom=1, over=0.0):
        """Metal2 up one column between vias at two heights."""
        self.via(bottom, x, y0)
        self.via(top, x, y1)
        self.rect(METAL[2], x - 0.1, min(y0, y1) - over, x + 0.1, max(y0, y1) + over)

    def supply(self, net, x, y):
        """Metal5 from a via stack on Metal2 at (x, y) to the net's rail on Metal4."""
        self.via(2, x, y)
        self.via(3, x, y)
        self.pad(METAL[3], x, y, 0.3, 0.145)
        self.via(4, x, y, 0.3)
        self.rect(METAL[5], x, y - 0.15, RAILS[net], y + 0.15)
        self.via(4, RAILS[net], y, 0.3)
        self.rails.setdefault(net, []).append(y)

    def reach(self, net, x, y, layer, jog=0.0, far=False):
        """A pick-up point on Metal1, 2 or 3 (layer 1 to 3), or an array pick-up (layer 5).

        Jog moves the drop aside on Metal2. A far point drops on Metal5.
        """
        self.access.setdefault((self.channel, net), []).append((x, y, layer, jog, far))

    def join(self, channel, net, level):
        """Every pick-up point of a net in one channel dropped onto its Metal4 track.

        An array pick-up goes aside on Metal4 to a column of its own right of the lanes.
        """
        xs = []
        for x, y, layer, jog, far in self.access.pop((channel, net), []):
            metal = METAL[5] if far else METAL[3]
            if layer == 5:
                column = grid(COLUMNS + 0.6 * self.columns)
                self.columns += 1
                self.via(2, x, y)
                self.pad(METAL[3], x, y, 0.3, 0.145)
                self.via(3, x, y)
                self.rect(METAL[4], x - 0.145, y - 0.145, column + 0.145, y + 0.145)
                self.pad(VIA[4], column, y, 0.095)
                self.pad(METAL[5], column, y, 0.145)
                x = column
            if layer == 1:
                self.via(1, x, y)
            if jog:
                self.rect(METAL[2], min(x, x + jog) - 0.145, y - 0.145, max(x, x + jog) + 0.145, y + 0.145)
                x = grid(x + jog)
            if layer <= 2:
                self.via(2, x, y)
                self.pad(METAL[2], x, y, 0.3, 0.145)
            if far and layer != 5:
                self.via(3, x, y)
                self.pad(METAL[3], x, y, 0.145, 0.3)
                self.via(4, x, y, 0.145, 0.3)
            low, high = sorted((y, level))
            self.rect(metal, x - 0.14, low - 0.145, x + 0.14, max(high, low + 0.4) + 0.145)
            self.drops.append((x, low, high, net, metal))
            near = [x2 for x2, metal2 in xs if abs(x2 - x) < 0.5 and metal2 == metal]
            if near:
                self.rect(metal, min(x, near[0]) - 0.14, level - 0.145, max(x, near[0]) + 0.14, level + 0.145)
                continue
            if far:
                self.pad(VIA[4], x, level, 0.095)
                self.pad(METAL[5], x, level, 0.145)
            else:
                self.via(3, x, level)
            xs.append((x, metal))
        xs = [x for x, metal in xs]
        if not xs:
            return
        right = max(max(xs), min(xs) + 0.6)
        if net in RAILS:
            right = RAILS[net] if net == "VSS" else RAILS["VSS"] - 1.5
        self.rect(METAL[4], min(xs) - 0.3, level - 0.15, right + 0.3, level + 0.15)
        self.tracks.append((min(xs), right, level, net))
        if net == "VDD":
            self.via(4, right, level, 0.3)
            self.rect(METAL[5], right, level - 0.15, RAILS["VDD"], level + 0.15)
            self.via(4, RAILS["VDD"], level, 0.3)
        if net in RAILS:
            self.rails[net].append(level)

    def crossings(self):
        """Drops or tracks of two nets that would touch."""
        return [(net, other, x, low) for k, (x, low, high, net, metal) in enumerate(self.drops)
                for x2, low2, high2, other, metal2 in self.drops[k + 1:]
                if net != other and metal == metal2 and abs(x - x2) < 0.49 and low < high2 + 0.5 and low2 < high + 0.5] + \
               [(net, other, left, level) for k, (left, right, level, net) in enumerate(self.tracks)
                for left2, right2, level2, other in self.tracks[k + 1:]
                if net != other and abs(level - level2) < 0.51 and left < right2 + 0.6 and left2 < right + 0.6]

    def poly_contact(self, x0, x1, y0, y1, y=None):
        """Gate pad past the end of a finger, one contact on it, Metal1 over the contact."""
        x, y = (x0 + x1) / 2, (y0 + y1) / 2 if y is None else y
        self.rect(GATPOLY, x0, y0, x1, y1)
        self.pad(CONT, x, y, 0.08)
        self.pad(METAL[1], x, y, 0.13, 0.15)

    def tap(self, kind, x, y, length):
        """Horizontal tap strip, 1 um wide (NBL.a for the N-well tie)."""
        self.place(self.kit.cell(kind, w=f"{length:.2f}u", l="1u"), x, y)

    def port(self, net, layer, x, y, size=0.6, height=None):
        for shape in (METAL[layer], PIN[layer]):
            self.pad(shape, x, y, size / 2, (height or size) / 2)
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
def device_row(d, devices, x0, y0, well, far, supply=None, gap=1.2, first=(), last=()):
    """One row of devices over a tap strip: a P+ tie under NMOS, an N-well tie and one well under PMOS.

    A row under its channel drops on Metal5 (far), a row over it on Metal3. Every drop keeps the
    column of its terminal, so drops of one row never meet and the two rows never share a layer.
    """
    # devices on one gate net side by side, left and right halves of a pair together
    devices = sorted(devices, key=lambda device: ((device[0] not in first) + (device[0] in last),
                                                  re.sub(r"_(left|right)$", "", device[1][1])))
    width = sum(d.box(d.kit.device(*device[2:])).width() + gap for device in devices)
    rail = "VDD" if well else "VSS"
    d.tap("ntap1" if well else "ptap1", x0, y0, width + 3.0)
    base = y0 + 1.9
    x, top = x0 + 1.4 + (0.35 if well else 0.0), base
    previous = None
    for device in devices:
        drain, gate, source = device[1][:3]
        name = d.kit.device(*device[2:])
        box, poly = d.box(name), d.kit.polys[name]
        ox, oy = grid(x - box.left), grid(base - box.bottom)
        d.place(name, ox, oy)

        # one finger takes its gate pad in the middle, more fingers past the last one
        pad = (grid(ox + (poly.center().x if device[3]["ng"] == "1" else poly.right + 0.3)), oy + poly.top + 0.47)
        d.rect(GATPOLY, min(ox + poly.left, pad[0] - 0.15), oy + poly.top - 0.01,
               max(ox + poly.right, pad[0] + 0.15), oy + poly.top + 0.69)
        d.pad(CONT, *pad, 0.08)
        d.pad(METAL[1], *pad, 0.13, 0.18)
        d.pads[device[0]] = pad

        # fingers: alternate strips joined on Metal1 under the device and on Metal2 across it
        strips = [strip.moved(ox, oy) for strip in d.kit.strips[name]]
        right = None
        if device[3]["ng"] != "1":
            bottom = min(strip.bottom for strip in strips)
            middle = grid((bottom + min(strip.top for strip in strips)) / 2)
            even, odd = (drain, source) if drain == rail else (source, drain)
            for strip in strips[::2]:
                d.rect(METAL[1], strip.left, bottom - 0.5, strip.right, bottom + 0.1)
                if even == rail:
                    d.rect(METAL[1], strip.left, y0 + 0.9, strip.right, bottom - 0.4)
            d.rect(METAL[1], strips[0].left, bottom - 0.5, strips[-1].right, bottom - 0.2)
            for strip in strips[1::2]:
                d.via(1, grid(strip.center().x), middle)
            bar = (strips[1].center().x - 0.3, strips[-2 if len(strips) % 2 else -1].center().x + 0.3)
            d.rect(METAL[2], bar[0], middle - 0.145, bar[1], middle + 0.145)
            if even != rail:
                d.reach(even, grid(strips[0].center().x), bottom - 0.35, 1, -0.3, far)
            d.reach(odd, grid(sum(bar) / 2), middle, 2, 0.0, far)

        # single fingers: neighbours in series joined on Metal1, rail strips down to the tie
        else:
            strips = [strips[0], strips[-1]]
            left, right = (source, drain) if previous and source == previous[2] else (drain, source)
            strapped = previous and previous[2] == left and previous[3]
            for net, strip, jog in zip((left, right), strips, (-0.3, 0.3)):
                if net == rail:
                    d.rect(METAL[1], strip.left, y0 + 0.9, strip.right, strip.bottom + 0.1)
                elif jog < 0 and not strapped:
                    d.reach(net, grid(strip.center().x), strip.top - 0.3, 1, jog, far)
                elif jog > 0:
                    # the right strip is picked up under the device, clear of the left one
                    d.rect(METAL[1], strip.left, strip.bottom - 0.5, strip.right, strip.bottom + 0.1)
                    d.reach(net, grid(strip.center().x), strip.bottom - 0.35, 1, jog, far)
            if strapped:
                low = max(previous[3].bottom, strips[0].bottom)
                d.rect(METAL[1], previous[3].right - 0.05, low, strips[0].left + 0.05, low + 0.3)

        # neighbours on one gate net share one pick-up
        if previous and previous[1] == gate:
            level = max(previous[0][1], pad[1])
            d.rect(METAL[1], previous[0][0] - 0.13, level - 0.15, pad[0] + 0.13, level + 0.15)
            for x_pad, y_pad in (previous[0], pad):
                d.rect(METAL[1], x_pad - 0.13, y_pad - 0.15, x_pad + 0.13, level + 0.15)
        else:
            d.reach(gate, *pad, 1, 0.0, far)
        previous = (pad, gate, right, strips[1] if right else None)
        x += box.width() + gap
        top = max(top, base + box.height())
    if well:
        d.rect(NWELL, x0 - 0.5, y0 - 0.5, x0 + width + 3.5, top + 0.3)
    y = top + (3.0 if well else 1.5)

    # tie strip out to the supply rail, under the row unless given
    spine, tie = x0 + 0.4, y0 + 0.5
    end = supply if supply is not None else tie if well else y + 0.5
    d.via(1, spine, tie)
    d.rect(METAL[2], spine - 0.1, min(end, tie) - 0.4, spine + 0.1, max(end, tie) + 0.4)
    d.supply(rail, spine, end)
    return y


# -----------------------------------------------------------------------------
# Resistor array
# -----------------------------------------------------------------------------
def unit_row(d, units, x0, y0, strap):
    """Units one unit width apart, series neighbours joined head to head on Metal1, a unit with
    no nets a dummy with its heads shorted. Returns (x, low head, high head, low net, high net)."""
    heads = []
    below = above = None
    x = x0
    for name, width, length, nets in units:
        low = high = None
        if nets is None:
            d.place(name, x, y0)
            d.rect(METAL[1], x + 0.8, y0 - 0.43, x + 1.2, y0 + length + 0.43)
        else:
            flip = nets[0] == above or nets[1] == below
            low, high = nets[::-1] if flip else nets
            d.place(name, x + width, y0 + length, 180) if flip else d.place(name, x, y0)
            if low == below:
                d.rect(METAL[1], x - 1.1, y0 - strap[0], x + 0.1, y0 - strap[1])
            if high == above:
                d.rect(METAL[1], x - 1.1, y0 + length + strap[1], x + 0.1, y0 + length + strap[0])
        below, above = low, high
        heads.append((x + width / 2, y0 - 0.28, y0 + length + 0.28, low, high))
        x += width + 1.0
    return heads


def resistor_array(d, x0, y0):
    """Unit rows of the main string and the three copies, interleaved, with dummy units at both ends."""
    units = [dev for dev in subckt("rdac") if dev[2] == "rppd"]
    lengths = {}
    for dev in units:
        lengths.setdefault(dev[1][0][0], []).append(dev[3]["l"])
    common = {s: max(set(ls), key=ls.count) for s, ls in lengths.items()}
    spare = [dev for dev in units if dev[3]["l"] != common[dev[1][0][0]]]

    # rows of each string spread evenly over the array
    rows = []
    for s in "mabc":
        string = [dev for dev in units if dev[1][0][0] == s and dev not in spare]
        chunks = [string[i:i + SLOTS] for i in range(0, len(string), SLOTS)]
        rows += [((k + 0.5) / len(chunks), s, chunk) for k, chunk in enumerate(chunks)]
    rows = [(None, "m", [])] + sorted(rows, key=lambda row: row[:2]) + [(None, "m", [])]
    y = y0
    drawn = []
    for _, s, chunk in rows:
        length = float(common[s][:-1])
        name = d.kit.cell("rppd", w="2u", l=common[s], b="0")
        slots = [None] + [dev[1][:2] for dev in chunk] + [None] * (SLOTS - len(chunk) + 1)
        drawn.append((s if chunk else None, unit_row(d, [(name, 2.0, length, nets) for nets in slots], x0, y + 0.61, (0.43, 0.13))))
        y += length + 1.22 + ROW_GAP

    # Each string goes on from the end of one of its rows to the start of its next: out on
    # Metal2, along a Metal5 lane right of the array, back on Metal3.
    lane = x0 + (SLOTS + 2) * PITCH_R + 1.0
    joined = set()
    for s in "mabc":
        own = [heads for string, heads in drawn if string == s]
        for heads, following in zip(own, own[1:]):
            end = max(k for k, head in enumerate(heads) if head[3])
            net = set(heads[end][3:]) & set(following[1][3:])
            if not net:
                continue
            net = net.pop()
            joined.add(net)
            start = (heads[end][0], heads[end][1] if heads[end][3] == net else heads[end][2])
            stop = (following[1][0], following[1][1] if following[1][3] == net else following[1][2])
            d.via(1, *start)
            d.rect(METAL[2], start[0], start[1] - 0.1, lane, start[1] + 0.1)
            for level in (2, 3):
                d.via(level, lane, start[1])
                d.via(level, *((lane, stop[1]) if level == 3 else stop))
            d.via(4, lane, start[1], 0.3)
            d.via(4, lane, stop[1], 0.3)
            d.rect(METAL[5], lane - 0.1, min(start[1], stop[1]) - 0.1, lane + 0.1, max(start[1], stop[1]) + 0.1)
            d.rect(METAL[3], stop[0], stop[1] - 0.1, lane, stop[1] + 0.1)
            d.via(1, *stop)
            d.pad(METAL[2], *stop, 0.3, 0.145)
            d.pad(METAL[3], lane, start[1], 0.145, 0.3)
            lane += 0.9

    # odd lengths and the rhigh units in a row of their own over the array
    y += SPARE_GAP
    extra = spare + [dev for dev in subckt("rdac") if dev[2] == "rhigh"]
    spare_heads = unit_row(d, [(d.kit.device(*dev[2:]), float(dev[3]["w"][:-1]), float(dev[3]["l"][:-1]), dev[1][:2])
                               for dev in extra], x0, y + 0.61, (0.41, 0.15))
    height = max(d.box(d.kit.device(*dev[2:])).height() for dev in extra)

    # Nodes that leave the array are picked up off one head of each strapped group, on a Metal2
    # stub out to a level of its own in the gap beside the row: heads under the gap take the
    # lower levels, heads over it the upper ones, so that two stubs never overlap.
    groups = {}
    rows = [heads for string, heads in drawn if string] + [spare_heads]
    spare_top = max(head[2] for head in spare_heads)
    for number, row in enumerate(rows):
        is_spare = number == len(rows) - 1
        for side in (0, 1):
            previous = None
            for x, low, high, *nets in row:
                if nets[side] and nets[side] != previous:
                    head = (low, high)[side]
                    reach = ROW_GAP / 2 + 0.33 + (SPARE_GAP / 2 if is_spare and not side else 0.0)
                    gap = spare_top + reach if is_spare and side else head + (reach if side else -reach)
                    room = LEVELS + (int(SPARE_GAP / 0.5) if is_spare and not side else 0)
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
                d.via(1, x, head)
                d.rect(METAL[2], x - 0.145, min(head, level), x + 0.145, max(head, level))
                d.reach(name, x, level, 5, 0.0, True)
    return y + height


# -----------------------------------------------------------------------------
# Matched arrays
# -----------------------------------------------------------------------------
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
    # The charge buses lie 1.6 um apart, because their wiring adds to the timing
    # capacitors. At 0.4 um IA and IB carried 76 and 71 fF, and the slow corner
    # then needed a code above the top one.
    outer = {"PB": (y0 - 0.4, high + 15.8), "IA": (y0 + 1.6, high + 13.6), "IB": (y0 + 3.6, high + 11.4)}
    inner = {"x": (low + 13.5, tap2 - 0.9), "xa": (low + 14.2, tap2 - 0.2), "xb": (low + 15.0, tap2 + 1.4)}
    for left, buses in ((x0 - 0.5, outer), (x0 - 3.0, inner)):
        for levels in buses.values():
            for level in levels:
                d.rect(METAL[3], left, level - 0.2, right + 4.0, level + 0.2)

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
        d.rect(METAL[1], x + 0.85, low + 0.5, x + 1.11, low + 2.05)
        d.rect(METAL[1], x + 0.85, high + 9.95, x + 1.11, high + 11.5)
        for bottom, top in ((low + 2.0, low + 12.0), (high, high + 10.0)):
            d.poly_contact(x + 0.34, x + 0.84, top + 0.18 if bottom < tap1 else bottom - 0.8,
                           top + 0.8 if bottom < tap1 else bottom - 0.18)
        if lower == "D":
            d.rect(METAL[1], x + 0.07, low + 0.5, x + 0.33, low + 2.05)
            d.rect(METAL[1], x + 0.07, high + 9.95, x + 0.33, high + 11.5)
            d.rect(METAL[1], x + 0.07, low + 12.0, x + 1.11, low + 12.4)
            d.rect(METAL[1], x + 0.07, high - 0.4, x + 1.11, high)

        # main rows, gates joined in poly across the gap
        d.place(main, x, row1)
        d.place(main, x, row2)
        d.rect(GATPOLY, x + 0.34, row1 + 10.0, x + 2.34, row2)
        for cx in (x + 0.72, x + 1.80):
            d.rect(CONT, cx, row1 + 10.92, cx + 0.16, row1 + 11.08)
        if lower == "D":
            d.rect(METAL[1], x + 0.07, row1 + 10.85, x + 2.0, row1 + 11.15)
            d.rect(METAL[1], x + 0.07, row1 + 10.0, x + 0.23, row2)

        # sources to the main well ties
        for y, level in ((row1 + 0.5, tap1 + 0.5), (row2 + 9.5, tap2 + 0.5)):
            for column in (0.15, 2.53) if lower == "D" else (0.15,):
                d.riser(x + column, y, level)
        if lower == "D":
            continue

        # main drains down and up to their cascodes, tapped onto the node buses
        for y, turn, end, level in ((row1 + 0.5, low + 13.0, low + 11.5, inner[node[lower]][0]),
                                    (row2 + 9.5, high - 1.3, high + 0.5, inner[node[upper]][1])):
            d.via(1, x + 2.53, y)
            d.rect(METAL[2], x + 2.43, min(y, turn) - 0.1, x + 2.63, max(y, turn) + 0.1)
            d.rect(METAL[2], x + 0.93, turn - 0.1, x + 2.63, turn + 0.1)
            d.rect(METAL[2], x + 0.93, min(turn, end) - 0.1, x + 1.13, max(turn, end) + 0.1)
            d.via(1, x + 1.03, end)
            d.via(2, x + 2.53, level)

        # cascode drains out to the drain buses
        for y, level in ((low + 2.5, outer[drain[lower]][0]), (high + 9.5, outer[drain[upper]][1])):
            d.riser(x + 0.15, y, level, 2, 1, 0.1)

    # gate buses past the dummies: PB along the middle of the main rows, PC over each cascode row
    first, last = x0 + PITCH_M, x0 + (len(rows[0]) - 2) * PITCH_M
    d.rect(METAL[1], first + 0.3, row1 + 10.6, last + 2.4, row1 + 11.4)
    d.via(1, last + 2.1, row1 + 11.0)
    d.rect(METAL[2], last + 2.1, row1 + 10.9, right + 1.0, row1 + 11.1)
    for level in (low + 12.5, high - 0.5):
        d.rect(METAL[1], first + 0.3, level - 0.15, last + 0.9, level + 0.15)
        d.via(1, first + 0.45, level)
        d.rect(METAL[2], x0 - 4.0, level - 0.1, first + 0.45, level + 0.1)
        d.via(1, x0 - 4.0, level)

    # well ties in the main well, and their VDD strap
    d.tap("ntap1", x0, tap1, width - 2 * 0.5)
    d.tap("ntap1", x0, tap2, width - 2 * 0.5)
    d.rect(NWELL, x0 - 0.5, tap1 - 0.5, right, tap2 + 1.5)

    # bus ends: each net joined from its lower level to its upper one
    for offset, (outer_levels, inner_levels) in enumerate(zip(outer.values(), inner.values())):
        d.riser(right + 1.0 + offset * 0.8, *outer_levels, 2, 2, 0.1)
        d.riser(x0 - 1.0 - offset * 0.8, *inner_levels, 2, 2, 0.1)
    xs = x0 - 4.0
    d.rect(METAL[1], xs - 0.15, low + 12.35, xs + 0.15, high - 0.35)
    d.port("PC", 1, xs, (low + high) / 2, 0.3)
    for net in ("PB", "IA", "IB"):
        d.port(net, 3, right, outer[net][0], 0.4)
    d.port("VDD", 1, x0 + 1.0, tap1 + 0.5, 0.6)
    d.supply("VDD", x0 + width - 1.17, tap2 + 0.5)
    d.reach("PC", xs, high - 1.0, 1)
    d.reach("PB", x0 + 0.6, outer["PB"][1], 3)
    return high + 16.3, width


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
            d.rect(METAL[1], left, level - 0.15, end, level + 0.15)
    for net, end in (("P", right + 0.8), ("M", right + 1.5)):
        for level in drains[net]:
            d.rect(METAL[3], x0 + 3.0, level - 0.2, end, level + 0.2)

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
                d.rect(METAL[1], x + 0.07, gate - 0.15, x + 1.47, gate + 0.15)
                d.rect(METAL[1], x + 0.07, min(gate, row + 5.0), x + 0.23, max(gate, row + 5.0))

            # sources to the tail tie, drains out to the drain buses
            source = row + 9.5 if side == 0 else row + 0.5
            d.riser(x + 0.15, source, tap + 0.5)
            level = tap + 0.5 if unit_name == "D" else drains[unit_name][side]
            d.riser(x + 2.53, row + 0.5 if side == 0 else row + 9.5, level, 1 if unit_name == "D" else 2, 1, 0.1)

    d.tap("ntap1", x0, tap, width - 0.6)
    d.rect(METAL[1], x0 - 0.8, tap + 0.35, x0 + 0.3, tap + 0.65)
    d.rect(NWELL, x0 - 0.5, row1 - 0.6, right, row2 + 10.6)

    # gate buses joined at the sides
    for xs, net in ((x0 - 1.2, "P"), (right + 2.0, "M")):
        d.rect(METAL[1], xs - 0.15, gates[net][0] - 0.15, xs + 0.15, gates[net][1] + 0.15)
    for xs, net in ((right + 0.6, "P"), (right + 1.2, "M")):
        d.riser(xs, *drains[net], 2, 2, 0.1)
    for level in gates["P"]:
        d.via(1, x0 + pitch + 0.6, level)
        d.rect(METAL[2], x0 - 1.2, level - 0.1, x0 + pitch + 0.6, level + 0.1)
        d.via(1, x0 - 1.2, level)
    d.port("VREF", 1, x0 - 1.2, gates["P"][0], 0.3)
    d.reach("VR", right + 2.0, gates["M"][1], 1)
    d.reach("XOTA/tail", x0 - 0.55, tap + 0.5, 1)
    d.reach("XOTA/fold_left", right + 0.6, drains["P"][1], 3)
    d.reach("XOTA/fold_right", right + 1.2, drains["M"][1], 3)
    return y0 + 33.0, width + 2.0


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
def capacitor(d, x, y, device):
    """MIM hung from y, its top plate taken up on TopMetal1 to a Metal5 island, its bottom plate
    down to the VSS strap under the block."""
    name = d.kit.device(*device[2:])
    box = d.box(name)
    ox, oy = grid(x - box.left), grid(y - box.top)
    d.place(name, ox, oy)
    cx = grid(ox + box.center().x)
    d.rect(TOPMETAL1, cx - 0.9, y - 1.0, cx + 0.9, y + 3.0)
    d.rect(TOPVIA1, cx - 0.21, y + 1.8, cx + 0.21, y + 2.22)
    d.rect(METAL[5], cx - 0.6, y + 1.3, cx + 0.6, y + 2.7)
    d.via(4, cx, y + 2.0, 0.145, 0.3)
    d.via(3, cx, y + 2.0)
    d.reach(device[1][0], cx, y + 2.0, 3)
    d.rect(METAL[5], ox + box.left, VSS_STRAP - 1.0, ox + box.left + 2.0, oy + box.bottom + 1.0)
    d.rect(METAL[5], ox + box.left, VSS_STRAP - 1.0, RAILS["VSS"] + 0.5, VSS_STRAP + 1.0)
    return ox + box.right


def main():
    kit = Kit()
    d = Drawing(kit)
    devices = {name: core(name) for name in ("rdac", "ota", "mirror")}
    devices["analog"] = devices["ota"] + devices["mirror"]
    mos = {name: [dev for dev in devs if dev[2].startswith("sg13") and dev[0] not in MATCHED] for name, devs in devices.items()}
    nmos = {name: [dev for dev in devs if dev[2] == "sg13_lv_nmos"] for name, devs in mos.items()}
    pmos = {name: [dev for dev in devs if dev[2] == "sg13_lv_pmos"] for name, devs in mos.items()}
    widths = {name: sum(d.box(kit.device(*dev[2:])).width() + 1.2 for dev in nmos[name]) for name in ("rdac", "analog")}
    RAILS["VSS"] = grid(max(RDAC_X + widths["rdac"], CAP_X + widths["analog"], OTA_X + 170.0) + 6.0)
    RAILS["VDD"] = RAILS["VSS"] + 2.0

    # mirror with the input pair and the PMOS row over it, the NMOS row over the OTA channel
    d.channel = "ota"
    y, width = mirror_array(d, OTA_X, 0.0)
    input_y, pair_width = input_pair(d, OTA_X, y + 6.0)
    rise = 4.9 + max(d.box(kit.device(*dev[2:])).height() for dev in pmos["analog"])
    y = device_row(d, pmos["analog"], OTA_X + pair_width + 6.0, max(y + 6.0, input_y - rise), True, True, first=PC_FIRST)
    band = max(y, input_y)
    top = band + 2.0 + OTA_TRACKS * OTA_PITCH
    y = device_row(d, nmos["analog"], CAP_X, top, False, False, first=OUT_FIRST, last={"XMIR/XMBR"})

    # bias resistor and capacitors left of the mirror
    resistor = next(dev for dev in devices["mirror"] if dev[2] == "rppd")
    name = kit.device(*resistor[2:])
    box = d.box(name)
    ox, oy = grid(VR_LINK + 2.0 - box.left), grid(band - 4.0 - box.top)
    d.place(name, ox, oy)
    middle = ox + float(resistor[3]["w"][:-1]) / 2
    d.reach(resistor[1][0], middle, oy - 0.28, 1, -1.0)
    d.reach(resistor[1][1], middle, oy + box.top - 0.61 + 0.28, 1)
    x = CAP_X
    for device in sorted((dev for dev in devices["analog"] if dev[2] == "cap_cmim"), key=lambda dev: dev[3]["w"]):
        x = capacitor(d, x, band - 4.0, device) + 4.0
    assert x < OTA_X - 4.5, x
    for offset in (-0.21, 0.21):
        d.pad(VIA[4], RAILS["VSS"] + offset, VSS_STRAP, 0.095)
    d.rails["VSS"].append(VSS_STRAP)

    # resistor array, its switches under the rdac channel and the trim logic over it
    d.channel = "rdac"
    resistor_array(d, 0.0, 0.0)
    rdac_y = y + 3.0
    y = device_row(d, nmos["rdac"], RDAC_X, rdac_y, False, True, supply=rdac_y + 0.5, first=VR_SWITCHES)
    rdac_band = y + 1.0
    device_row(d, pmos["rdac"], RDAC_X, rdac_band + RDAC_TRACKS * TRACK_PITCH + 2.0, True, False)

    # channel tracks in order of the nets' mean height, VR on the rdac channel's first
    def height(key):
        return sum(point[1] for point in d.access[key]) / len(d.access[key])

    nets = {channel: [net for _, net in sorted((key for key in d.access if key[0] == channel and
                                                (len(d.access[key]) > 1 or key[1] in RAILS)), key=height)]
            for channel in ("rdac", "ota")}
    nets["rdac"] = ["VR"] + [net for net in nets["rdac"] if net != "VR"]
    assert len(nets["rdac"]) <= RDAC_TRACKS and len(nets["ota"]) <= OTA_TRACKS, {k: len(v) for k, v in nets.items()}
    for k, net in enumerate(nets["ota"]):
        d.join("ota", net, grid(band + 1.0 + k * OTA_PITCH))
    for k, net in enumerate(nets["rdac"]):
        d.join("rdac", net, grid(rdac_band + k * TRACK_PITCH))
    assert d.columns <= COLUMN_ROOM, d.columns

    # VR from the OTA channel up to the rdac channel on Metal3, left of the switches
    levels = [track[2] for track in d.tracks if track[3] == "VR"]
    for left, right, level, net in [track for track in d.tracks if track[3] == "VR"]:
        d.rect(METAL[4], VR_LINK - 0.3, level - 0.15, left, level + 0.15)
        d.via(3, VR_LINK, level)
    d.rect(METAL[3], VR_LINK - 0.14, min(levels) - 0.145, VR_LINK + 0.14, max(levels) + 0.145)

    # ports on gate pads and on a substrate tie, rails
    gates = {dev[1][1]: dev[0] for name in ("rdac", "mirror", "ota") for dev in reversed(devices[name])
             if dev[2].startswith("sg13")}
    for net, device in (("RUN", "XMIR/XMS1"), ("RUNB", "XMIR/XGP1"), ("BG", "XMIR/XGN2"),
                        *((f"T{bit}", gates[f"T{bit}"]) for bit in range(7))):
        d.port(net, 1, *d.pads[device], 0.26, 0.36)
    d.port("VSS", 1, RDAC_X + 0.5, rdac_y + 0.5, 0.6)
    for net, levels in d.rails.items():
        d.rect(METAL[4], RAILS[net] - 0.5, min(levels) - 0.5, RAILS[net] + 0.5, max(levels) + 0.5)
    d.write(OUT)

    # Drops of two nets too close leave the layout unmatched: fail on them.
    problems = [f"drops of {net} and {other} too close at ({x:.2f}, {y:.2f})" for net, other, x, y in d.crossings()]
    if problems:
        raise SystemExit("\n".join(problems))


if __name__ == "__main__":
    main()
