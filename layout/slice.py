#!/usr/bin/env python3
# Comparator slice layout
import argparse
import math
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# StrongARM input device width, each of XM1 and XM2 (um)
INPUT_PAIR_W = float(os.environ.get("SLICE_INPUT_PAIR_W", "4.0"))

# Device sizes, w and l in um, as in the schematic
SIZES = {
    "slice": {
        "XL0N": (0.42, 0.15), "XL0P": (0.42, 0.15),
        "XL1N": (0.42, 0.15), "XL1P": (0.42, 0.15),
        "XL2N": (0.42, 0.15), "XL2P": (0.42, 0.15),
        "XL3N": (0.42, 0.15), "XL3P": (0.42, 0.15),
        "XL4N": (0.42, 0.15), "XL4P": (0.42, 0.15),
    },
    "sample_switch": {
        "XMN1": (6.0, 0.15), "XMP1": (14.0, 0.35),
        "XMN2": (3.0, 0.15), "XMP2": (7.0, 0.35),
    },
    "threshold_array": {
        "XMD1": (3.0, 0.15), "XMD2": (1.5, 0.15), "XMD3": (1.0, 0.15), "XMD4": (0.5, 0.15),
        "XMRP": (20.0, 0.15), "XMRN": (6.0, 0.15),
        "XMCPR": (2.0, 0.35), "XMCNR": (2.0, 0.15),
        "XMBI4P": (0.84, 0.15), "XMBI4N": (0.42, 0.15), "XMBO4P": (2.0, 0.15), "XMBO4N": (1.0, 0.15),
        "XMBI3P": (0.84, 0.15), "XMBI3N": (0.42, 0.15), "XMBO3P": (1.0, 0.15), "XMBO3N": (0.5, 0.15),
        "XMBI2P": (0.84, 0.15), "XMBI2N": (0.42, 0.15), "XMBO2P": (0.84, 0.15), "XMBO2N": (0.42, 0.15),
        "XMBI1P": (0.84, 0.15), "XMBI1N": (0.42, 0.15), "XMBO1P": (0.84, 0.15), "XMBO1N": (0.42, 0.15),
        "XMBI0P": (0.84, 0.15), "XMBI0N": (0.42, 0.15), "XMBO0P": (0.84, 0.15), "XMBO0N": (0.42, 0.15),
        "XMP4": (19.2, 0.15), "XMN4": (4.0, 0.15),
        "XMP3": (9.6, 0.15), "XMN3": (2.0, 0.15),
        "XMP2": (4.8, 0.15), "XMN2": (1.0, 0.15),
        "XMP1": (2.4, 0.15), "XMN1": (0.5, 0.15),
        "XMP0": (1.2, 0.15), "XMN0": (0.42, 0.15),
        "XMPT": (1.2, 0.15),
        "XMC4": (12.0, 0.15), "XMCP4": (8.0, 0.35),
        "XMC3": (6.0, 0.15), "XMCP3": (4.0, 0.35),
        "XMC2": (3.0, 0.15), "XMCP2": (2.0, 0.35),
        "XMC1": (1.5, 0.15), "XMCP1": (1.0, 0.35),
        "XMC0": (1.5, 0.15), "XMCP0": (1.0, 0.35),
        "XMCT": (1.5, 0.15), "XMCPT": (1.0, 0.35),
    },
    "strongarm": {
        "XMT": (3.0, 0.15),
        "XM1": (INPUT_PAIR_W, 0.2), "XM2": (INPUT_PAIR_W, 0.2),
        "XM3": (1.0, 0.2), "XM4": (1.0, 0.2), "XM5": (1.0, 0.2), "XM6": (1.0, 0.2),
        "XM7": (0.5, 0.15), "XM8": (0.5, 0.15), "XM9": (0.5, 0.15), "XM10": (0.5, 0.15),
    },
    "sr_latch": {
        "XMB1": (0.84, 0.15), "XMB2": (0.42, 0.15), "XMB3": (0.84, 0.15), "XMB4": (0.42, 0.15),
        "XMB5": (0.84, 0.15), "XMB6": (0.42, 0.15), "XMB7": (0.84, 0.15), "XMB8": (0.42, 0.15),
        "XMP1": (0.84, 0.15), "XMP2": (0.84, 0.15), "XMN1": (0.84, 0.15), "XMN2": (0.84, 0.15),
        "XMP3": (0.84, 0.15), "XMP4": (0.84, 0.15), "XMN3": (0.84, 0.15), "XMN4": (0.84, 0.15),
    },
}

# Widest finger (um) in the array rows and in the front end; wider devices are split
FINGER_N = 2.0
FINGER_P = 4.0
FINGER_FRONT = 2.0

# Layers (GDS layer, datatype)
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met4": (71, 16)}

PORTS = "VIN VCM VCMS VREFP VREFN TRACK TRACKB DAC CMP B0 B1 B2 B3 B4 Q QB VDD VSS".split()

# Grid of vertical met2 wires (nm): n row on even slots, p row and matrix on odd ones
SLOT = 800
TRACK = 400

# Top plates: no other net on a neighbouring slot
QUIET = ("TOPP", "TOPN")


def nm(value):
    return int(round(value * 1000))


def snap(value, grid=5):
    return int(round(value / grid)) * grid


# Schematic connectivity
def read_subckts(paths):
    subckts = {}
    for path in paths:
        name = None
        for raw in open(path):
            line = raw.split("*")[0].strip() if raw.lstrip().startswith("*") else raw.strip()
            if not line:
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                subckts[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Xx":
                subckts[name][1].append(words)
    return subckts


def flatten(subckts, cell, prefix="", netmap=None, devices=None):
    ports, lines = subckts[cell]
    netmap = netmap or {p: p for p in ports}
    devices = devices if devices is not None else []

    def net(name):
        return netmap.get(name, prefix + name)

    for words in lines:
        inst = words[0]
        target = next(w for w in words[1:] if "=" not in w and (w in subckts or w.startswith("sky130")))
        index = words.index(target)
        nets = [net(w) for w in words[1:index]]
        if target in subckts:
            inner = dict(zip(subckts[target][0], nets))
            flatten(subckts, target, prefix + inst + ".", inner, devices)
        else:
            devices.append((prefix + inst, cell, inst, target, nets))
    return devices


def build_devices():
    paths = [os.path.join(ROOT, "circuits", name + ".spice")
             for name in ("slice", "sample_switch", "threshold_array", "strongarm", "sr_latch")]
    mos, caps = {}, []
    for path, cell, inst, model, nets in flatten(read_subckts(paths), "slice"):
        if "cap_mim" in model:
            caps.append((path, nets[0], nets[1]))
            continue
        w, l = SIZES[cell][inst]
        kind = "p" if "pfet" in model else "n"
        mos[path] = dict(name=path, d=nets[0], g=nets[1], s=nets[2], b=nets[3],
                         w=w, l=l, kind=kind, lvt=model.endswith("_lvt"))
    return mos, caps


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("slice")
        self.regions = {key: db.Region() for key in L}
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        self.regions[layer].insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, xc, yc, size):
        half = size // 2
        self.box(layer, xc - half, yc - half, xc + half, yc + half)

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def write(self, path):
        lvt = self.regions["lvtn"].merged()
        self.regions["lvtn"] = lvt.sized(190).sized(-190)
        self.regions["npc"] = self.regions["npc"].merged().sized(140).sized(-140)
        for key, region in self.regions.items():
            index = self.layout.layer(*L[key])
            self.top.shapes(index).insert(region.merged())
        for layer, text, x, y in self.texts:
            self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, x, y))
            self.top.shapes(self.layout.layer(*PIN[layer])).insert(db.Box(x - 70, y - 70, x + 70, y + 70))
        self.layout.write(path)


# Transistor template, local y up from the gate bar:
# gate bar 0..330, source bar 500..790, diffusion from 940, drain bar above it.
GATE_BAR = (20, 310)
SOURCE_BAR = (500, 790)
DIFF_Y = 940


def fingers(dev, widest):
    count = max(1, math.ceil(dev["w"] / widest - 1e-9))
    return count, snap(nm(dev["w"]) / count)


def diff_width(dev, widest):
    count, _ = fingers(dev, widest)
    gate = nm(dev["l"])
    return 530 + count * gate + (count - 1) * 280


def device_height(dev, widest):
    _, width = fingers(dev, widest)
    return width + 1380


class Row:
    """Devices side by side; flip puts the rail on top (p row)."""

    def __init__(self, lay, kind, base, flip, x0, grid_offset, height, widest, min_slots=3):
        self.lay, self.kind, self.base, self.flip = lay, kind, base, flip
        self.x = x0
        self.x0 = x0
        self.grid_offset = grid_offset
        self.min_slots = min_slots
        self.widest = widest
        self.pins = []
        self.ties = []
        self.height = height
        self.segments = []
        self.mirrored = []

    def y(self, local):
        return self.base - local if self.flip else self.base + local

    def ybox(self, layer, x0, y0, x1, y1):
        self.lay.box(layer, x0, self.y(y0), x1, self.y(y1))

    def start_segment(self, x0):
        if self.x > self.x0:
            self.segments.append((self.x0, self.x))
        self.x = x0
        self.x0 = x0

    def close(self):
        self.segments.append((self.x0, self.x))

    def gap(self, width):
        self.x += width

    def tie(self):
        slot = self.next_slot(self.x + 160)
        self.ties.append(slot)
        self.x = slot + 400

    def next_slot(self, x):
        return self.grid_offset + math.ceil((x - self.grid_offset) / SLOT) * SLOT

    def widths(self, levels, min_slots=None):
        min_slots = min_slots or self.min_slots
        return [[SLOT * math.ceil(max(diff_width(dev, self.widest) + 2 * (400 if dev["lvt"] else 160),
                                      min_slots * SLOT) / SLOT) for dev, _ in level] for level in levels]

    def column(self, levels, min_slots=None):
        """levels: lists of (device, mirror) side by side, from the rail towards the channel."""
        self.x = self.next_slot(self.x + SLOT // 2) - SLOT // 2
        widths = self.widths(levels, min_slots)
        width = max(sum(row) for row in widths)

        # stack against the channel side, so that pins are close to their tracks
        stack = sum(max(device_height(dev, self.widest) for dev, _ in level) + 150 for level in levels) - 150
        local = 640 + self.height - stack
        mirrored = all(mirror for level in levels for _, mirror in level)
        for level, row_widths in zip(levels, widths):
            x = self.x + (width - sum(row_widths) if mirrored else 0)
            for (dev, mirror), cell in zip(level, row_widths):
                self.device(dev, x, cell, local, mirror)
                x += cell
            local += max(device_height(dev, self.widest) for dev, _ in level) + 150
        self.x += width

    def device(self, dev, x0, cell, origin, mirror=False):
        lay = self.lay
        count, width = fingers(dev, self.widest)
        gate = nm(dev["l"])
        pitch = gate + 280
        dx0 = x0 + (cell - diff_width(dev, self.widest)) // 2
        dx0 = snap(dx0)
        dy0 = origin + DIFF_Y

        # draw the diffusion and threshold implant
        self.ybox("diff", dx0, dy0, dx0 + diff_width(dev, self.widest), dy0 + width)
        if dev["lvt"]:
            self.ybox("lvtn", dx0 - 180, dy0 - 180, dx0 + diff_width(dev, self.widest) + 180,
                      dy0 + width + 180)

        # draw the gate fingers and the gate bar
        first = dx0 + 265
        last = first + (count - 1) * pitch + gate
        for index in range(count):
            gx = first + index * pitch
            self.ybox("poly", gx, origin, gx + gate, dy0 + width + 130)
        bar0, bar1 = first - 60, last + 60
        self.ybox("poly", bar0, origin, bar1, origin + 330)
        self.ybox("npc", bar0 - 100, origin - 100, bar1 + 100, origin + 430)
        self.ybox("li", bar0, origin, bar1, origin + 330)
        x = bar0 + 50
        while x + 170 <= bar1 - 50:
            self.ybox("licon", x, origin + 80, x + 170, origin + 250)
            x += 340
        x = bar0 + 50
        while x + 170 <= bar1 - 50:
            self.ybox("mcon", x, origin + 80, x + 170, origin + 250)
            gate_end = x + 230
            x += 360
        drain_bar = (dy0 + width + 150, dy0 + width + 440)

        # contact the sources and drains
        licons = (width - 290) // 340 + 1
        span = 170 + (licons - 1) * 340
        ly0 = dy0 + snap((width - span) / 2)
        mcons = (width - 290) // 360 + 1
        mspan = 170 + (mcons - 1) * 360
        my0 = dy0 + snap((width - mspan) / 2)
        for column in range(count + 1):
            cx = dx0 + 40 + column * pitch
            for index in range(licons):
                y = ly0 + index * 340
                self.ybox("licon", cx, y, cx + 170, y + 170)
            self.ybox("li", cx, min(ly0 - 80, my0), cx + 170, max(ly0 + span + 80, my0 + mspan))
            for index in range(mcons):
                y = my0 + index * 360
                self.ybox("mcon", cx, y, cx + 170, y + 170)
            if column % 2 == 0:
                self.ybox("met1", cx - 30, origin + SOURCE_BAR[0], cx + 200, my0 + mspan + 60)
            else:
                self.ybox("met1", cx - 30, my0 - 60, cx + 200, drain_bar[1])

        # Leave the metal-1 bars to the wiring, which draws each one only as long as its
        # contacts and its chosen slot need.
        cell_range = (x0 + 70, x0 + cell - 70)
        strips = [dx0 + 40 + column * pitch for column in range(count + 1)]
        cores = {
            "g": ((bar0 - 10, gate_end), (origin + GATE_BAR[0], origin + GATE_BAR[1])),
            "s": ((strips[0] - 30, strips[-1 - (count % 2)] + 200), (origin + SOURCE_BAR[0], origin + SOURCE_BAR[1])),
            "d": ((strips[1] - 30, strips[-1 - (1 - count % 2)] + 200), drain_bar),
        }
        for terminal, (core, (y0, y1)) in cores.items():
            ys = sorted((self.y(y0), self.y(y1)))
            self.pins.append((dev[terminal], cell_range, (ys[0] + ys[1]) // 2, mirror, core, ys, terminal))

    def finish(self, rail_net):
        """Rail, taps and implants along every segment."""
        lay = self.lay
        tap_implant, device_implant = ("psdm", "nsdm") if self.kind == "n" else ("nsdm", "psdm")
        top = 640 + self.height
        for x0, x1 in self.segments:
            self.ybox("met1", x0, 0, x1, 480)
            self.ybox("tap", x0 + 100, 60, x1 - 100, 420)
            self.ybox(tap_implant, x0 - 25, -65, x1 + 25, 545)
            self.ybox(device_implant, x0, 1455, x1, top)
            self.ybox("li", x0 + 100, 65, x1 - 100, 395)
            x = x0 + 220
            while x + 170 <= x1 - 220:
                self.ybox("licon", x, 145, x + 170, 315)
                self.ybox("mcon", x, 145, x + 170, 315)
                x += 400
            if self.kind == "p":
                self.ybox("nwell", x0 - 300, -300, x1 + 300, top + 300)
        return self.y(240)


class Wires:
    """Vertical met2 wires on the slot grid and horizontal met1 tracks in the channel."""

    def __init__(self, lay, lanes, channel_y, pitch=TRACK, used=None):
        """lanes: one track each, shared by nets that never overlap along it."""
        self.lay = lay
        self.lanes = [[lane] if isinstance(lane, str) else lane for lane in lanes]
        self.track_y = {net: channel_y + 130 + index * pitch
                        for index, lane in enumerate(self.lanes) for net in lane}
        self.top = channel_y + len(lanes) * pitch
        self.used = used if used is not None else {}
        self.track_x = {}

    def reach(self, net, x):
        span = self.track_x.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def free(self, x, y0, y1, net):
        for dx in (-SLOT // 2, 0, SLOT // 2):
            for a0, a1, other in self.used.get(x + dx, []):
                if other == net or not (y0 < a1 + 500 and a0 < y1 + 500):
                    continue
                if dx == 0 or net in QUIET or other in QUIET:
                    return False
        return True

    def claim(self, x, y0, y1, net):
        self.used.setdefault(x, []).append((y0, y1, net))

    def via1(self, x, y):
        self.lay.square("via", x, y, 150)

    def vertical(self, x, y0, y1, net):
        y0, y1 = sorted((y0, y1))
        self.claim(x, y0, y1, net)
        self.lay.box("met2", x - 130, y0 - 160, x + 130, y1 + 160)
        self.via1(x, y0)
        self.via1(x, y1)

    def to_track(self, x, y, net):
        track = self.track_y[net]
        self.vertical(x, y, track, net)
        self.reach(net, x)

    def span(self, row, pin, rail_net):
        net, _, y = pin[:3]
        target = row.y(240) if net == rail_net else self.track_y[net]
        return (y, target) if y < target else (target, y)

    def slots(self, row, pin):
        _, bar, _, mirror, core = pin[:5]
        slots = list(range(row.next_slot(bar[0] + 160), bar[1] - 160 + 1, SLOT))
        centre = (core[0] + core[1]) / 2
        return sorted(slots, key=lambda x: (abs(x - centre), -x if mirror else x))

    def commit(self, row, pin, x, rail_net):
        net, _, y, _, core, bar_y = pin[:6]
        self.lay.box("met1", min(core[0], x - 160), bar_y[0], max(core[1], x + 160), bar_y[1])
        if net == rail_net:
            self.vertical(x, y, row.y(240), net)
        else:
            self.to_track(x, y, net)

    def pin(self, row, pin, rail_net):
        for x in self.slots(row, pin):
            if self.free(x, *self.span(row, pin, rail_net), pin[0]):
                self.commit(row, pin, x, rail_net)
                return
        raise SystemExit("no free slot for %s at x=%d y=%d" % (pin[0], pin[1][0], pin[2]))

    def pair(self, row, left, right, axis, rail_net):
        """Slots for a pin and its mirror image about the axis."""
        right_slots = self.slots(row, right)
        for x in self.slots(row, left):
            mirror = 2 * axis - x
            if mirror not in right_slots or not self.free(x, *self.span(row, left, rail_net), left[0]):
                continue
            self.claim(x, *self.span(row, left, rail_net), left[0])
            fits = self.free(mirror, *self.span(row, right, rail_net), right[0])
            self.used[x].pop()
            if fits:
                self.commit(row, left, x, rail_net)
                self.commit(row, right, mirror, rail_net)
                return
        raise SystemExit("no mirrored slots for %s at x=%d y=%d" % (left[0], left[1][0], left[2]))

    def draw_tracks(self):
        for lane in self.lanes:
            spans = sorted(self.track_x[net] + [net] for net in lane if net in self.track_x)
            for (_, end, net), (start, _, other) in zip(spans, spans[1:]):
                if start - end < 460:
                    raise SystemExit("%s and %s overlap on one track" % (net, other))
        for net, (x0, x1) in self.track_x.items():
            y = self.track_y[net]
            self.lay.box("met1", x0 - 160, y - 130, x1 + 160, y + 130)


# Common-centroid matrix: 8 x 8 units of both arrays in alternate columns, dummy ring around
UNIT = 1800
COLUMN_PITCH = 7 * SLOT
ROW_PITCH = 3800
MAIN_COLUMNS = (1, 3, 6, 8)
DUMMY_COLUMNS = (2, 4, 5, 7)

# Bit of each unit of one array: four columns, rows from the bottom; the pattern is
# point-symmetric, so every group has its centroid at the centre of the matrix.
PATTERN = [
    "4444",  # row 1
    "4334",
    "4224",
    "3013",
    "31T3",
    "4224",
    "4334",
    "4444",
]


def check_pattern():
    counts = {}
    for row, text in enumerate(PATTERN):
        for column, bit in enumerate(text):
            counts[bit] = counts.get(bit, 0) + 1
            mirror = PATTERN[7 - row][3 - column]
            if bit in "432" and mirror != bit:
                raise SystemExit("pattern is not symmetric at %d,%d" % (row, column))
    assert counts == {"4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "T": 1}, counts


def unit_nets(column, row):
    """(array prefix, bottom net) of a unit, or None for a dummy."""
    if column in (0, 9) or row in (0, 9):
        return None
    # mirror the pattern for the dummy array, whose devices lie on the other side
    if column in MAIN_COLUMNS:
        bit = PATTERN[row - 1][MAIN_COLUMNS.index(column)]
        prefix = "XAP."
    else:
        bit = PATTERN[row - 1][3 - DUMMY_COLUMNS.index(column)]
        prefix = "XAN."
    return prefix, prefix + ("BOTT" if bit == "T" else "BOT" + bit)


def column_slots(column):
    """Slot index of each bottom net in a column; slot 3 lies under the top-plate strap."""
    nets = []
    for row in range(10):
        unit = unit_nets(column, row)
        net = unit[1] if unit else "VSS"
        if net not in nets:
            nets.append(net)
    # Keep bit 4 between VSS and the smallest group, or an empty slot. At mid-scale it moves
    # against every other group, so a neighbour doubles its coupling; the shield vias need
    # VSS on slot 0.
    slots = {"VSS": 0}
    others = [2, 4, 5, 6]
    for net in sorted(nets, key=lambda n: "3210T".find(n[-1])):
        if net != "VSS":
            slots[net] = 1 if net.endswith("BOT4") else others.pop()
    return slots


def draw_matrix(lay, wires, front, x0, y0, bus_y):
    """Units, their bottom-plate wires down to the channel and the two top-plate buses."""
    top_bus = {"TOPN": (bus_y + 2400, bus_y + 3000), "TOPP": (bus_y, bus_y + 600)}
    strap_x = {}
    for column in range(10):
        cx = x0 + column * COLUMN_PITCH
        slots = column_slots(column)
        lowest = {}
        for row in range(10):
            ry = y0 + row * ROW_PITCH
            ux, uy = cx + 1900, ry + 1000
            unit = unit_nets(column, row)
            net = unit[1] if unit else "VSS"

            # draw the capm on its met3 plate, with a tab below for the bottom contact
            lay.box("capm", ux, uy, ux + UNIT, uy + UNIT)
            lay.box("met3", ux - 140, uy - 140, ux + UNIT + 140, uy + UNIT + 140)
            # Keep the via2 cut 0.2 um from the capm, because Magic sees it with its landing.
            centre = cx + 2800
            tab = uy - 300
            lay.box("met3", centre - 185, tab - 185, centre + 185, uy - 140)
            lay.square("via2", centre, tab, 200)
            lay.box("met2", centre - 185, tab - 185, centre + 185, tab + 185)
            wires.via1(centre, tab)
            slot_x = cx + 400 + slots[net] * SLOT
            lay.box("met1", min(centre, slot_x) - 160, tab - 130, max(centre, slot_x) + 160, tab + 130)
            wires.via1(slot_x, tab)
            lowest[net] = max(lowest.get(net, 0), tab)

            # contact the top plate with via3, or short a dummy to its own bottom plate
            if unit:
                for i in range(4):
                    for j in range(4):
                        lay.square("via3", ux + 300 + i * 400, uy + 300 + j * 400, 200)
                lay.box("met4", ux, uy, ux + UNIT, uy + UNIT)
            else:
                for j in range(4):
                    lay.square("via3", ux + 260, uy + 300 + j * 400, 200)
                lay.box("met3", ux - 430, uy + 500, ux, uy + 1000)
                lay.square("via3", ux - 240, uy + 750, 200)
                lay.box("met4", ux - 405, uy, ux + 425, uy + UNIT)

        # run the bottom-plate wires of the column down to their lanes
        for net, slot in slots.items():
            x = cx + 400 + slot * SLOT
            wires.claim(x, wires.track_y[net], lowest[net], net)
            wires.lay.box("met2", x - 130, wires.track_y[net] - 160, x + 130, lowest[net] + 160)
            wires.via1(x, wires.track_y[net])
            wires.reach(net, x)

        # run the top-plate strap down the column centre
        if 1 <= column <= 8:
            net = "TOPP" if column in MAIN_COLUMNS else "TOPN"
            x = cx + 2800
            strap_x.setdefault(net, []).append(x)
            strap_top = y0 + 8 * ROW_PITCH + 1000 + UNIT
            if net == "TOPN":
                lay.box("met4", x - 150, top_bus["TOPN"][0], x + 150, strap_top)
            else:
                # cross the TOPN bus on metal 3
                upper, lower = top_bus["TOPN"][1] + 500, top_bus["TOPN"][0] - 500
                lay.box("met4", x - 150, upper - 200, x + 150, strap_top)
                lay.box("met4", x - 200, upper - 200, x + 200, upper + 200)
                lay.square("via3", x, upper, 200)
                lay.box("met3", x - 200, lower - 200, x + 200, upper + 200)
                lay.square("via3", x, lower, 200)
                lay.box("met4", x - 200, lower - 200, x + 200, lower + 200)
                lay.box("met4", x - 150, top_bus["TOPP"][0], x + 150, lower)

    # shield the buses on metal 3: a strip under the lower bus and pieces under the upper
    # bus, open around the jumpers, tied to the supply wire of every column
    right = x0 + 10 * COLUMN_PITCH
    jumpers = [x0 + column * COLUMN_PITCH + 2800 for column in MAIN_COLUMNS]
    edges = [x0] + [x for jumper in jumpers for x in (jumper - 500, jumper + 500)] + [right]
    strips = [(x0, right + 2000, top_bus["TOPP"][0] - 500, top_bus["TOPP"][0] + 200)]
    strips += [(start, end, top_bus["TOPN"][0] - 100, top_bus["TOPN"][1] + 100)
               for start, end in zip(edges[::2], edges[1::2])]
    for start, end, y_lo, y_hi in strips:
        lay.box("met3", start, y_lo, end, y_hi)
        for column in range(10):
            x = x0 + column * COLUMN_PITCH + 400
            if start + 200 < x < end - 200:
                yc = (y_lo + y_hi) // 2
                lay.square("via2", x, yc, 200)
                lay.box("met2", x - 140, yc - 185, x + 140, yc + 185)

    # draw the buses, and the risers beside the matrix up to the front-end lanes
    for net, offset in (("TOPN", 600), ("TOPP", 1600)):
        x = right + offset
        y_lo, y_hi = top_bus[net]
        lay.box("met4", min(strap_x[net]) - 150, y_lo, x + 200, y_hi)
        track = front.track_y[net]
        lay.box("met4", x - 200, y_lo, x + 200, track + 1000)
        lay.square("via3", x, track + 800, 200)
        lay.box("met3", x - 190, track + 215, x + 190, track + 990)
        lay.square("via2", x, track + 400, 200)
        lay.box("met2", x - 140, track - 160, x + 140, track + 585)
        front.via1(x, track)
        front.reach(net, x)
        lay.label("met4", net, x, (y_lo + y_hi) // 2)


# StrongARM, drawn about its own axis with explicit wires. Every strip of diffusion has its
# source and drain contacts on one column pitch, so that a net which shares a column in
# several strips (TAIL, OUTP, OUTN) runs straight through them on metal 1. From the bottom:
# the tail device in two fingers, the input quad in two strips (XM1 bottom left and top
# right), the cross-coupled n pair, the cross-coupled p pair and the precharge devices.
# The latch's input inverters sit on both outer sides, so that OUTP and OUTN never leave
# the block and see the same wiring.
# Only the quad's crossings are not mirror images: XP crosses on metal 2 below XN, and the
# gate of INP sits one pad higher than that of INN.
COLUMN = 480
CLOCK_X = 2200
INPUT_X = 1440
LATCH_X = 1920
HALF_WIDTH = 2800


def contact_poly(lay, x, y):
    """Poly pad with licon, li, mcon and metal 1, centred on (x, y)."""
    lay.box("poly", x - 135, y - 165, x + 135, y + 165)
    lay.square("licon", x, y, 170)
    lay.box("npc", x - 185, y - 185, x + 185, y + 185)
    lay.box("li", x - 85, y - 165, x + 85, y + 165)
    lay.square("mcon", x, y, 170)
    lay.box("met1", x - 130, y - 165, x + 130, y + 165)


def via1(lay, x, y):
    lay.square("via", x, y, 150)
    lay.box("met1", x - 130, y - 160, x + 130, y + 160)
    lay.box("met2", x - 130, y - 160, x + 130, y + 160)


def via2(lay, x, y):
    lay.square("via2", x, y, 200)
    lay.box("met2", x - 185, y - 185, x + 185, y + 185)
    lay.box("met3", x - 185, y - 185, x + 185, y + 185)


def via3(lay, x, y):
    lay.square("via3", x, y, 200)
    lay.box("met3", x - 200, y - 310, x + 200, y + 310)
    lay.box("met4", x - 185, y - 185, x + 185, y + 185)


def strip(lay, axis, y0, width, columns, gates):
    """Diffusion over the columns (x from the axis), contacted up to metal 1, and the gate
    poly between them: gates are (x, length, bottom, top)."""
    lay.box("diff", axis + columns[0] - 125, y0, axis + columns[-1] + 125, y0 + width)
    licons = (width - 290) // 340 + 1
    ly0 = y0 + snap((width - 170 - (licons - 1) * 340) / 2)
    mcons = (width - 290) // 360 + 1
    my0 = y0 + snap((width - 170 - (mcons - 1) * 360) / 2)
    for column in columns:
        x = axis + column
        for index in range(licons):
            lay.square("licon", x, ly0 + 85 + index * 340, 170)
        lay.box("li", x - 85, ly0 - 80, x + 85, ly0 + 170 + (licons - 1) * 340 + 80)
        for index in range(mcons):
            lay.square("mcon", x, my0 + 85 + index * 360, 170)
        lay.box("met1", x - 130, min(y0, my0 - 60), x + 130, max(y0 + width, my0 + 170 + (mcons - 1) * 360 + 60))
    for x, length, bottom, top in gates:
        lay.box("poly", axis + x - length // 2, bottom, axis + x + length // 2, top)


def supply_rail(lay, kind, x0, x1, y):
    """Metal-1 rail 0.48 um high from y, on a tap of its own."""
    lay.box("met1", x0, y, x1, y + 480)
    lay.box("tap", x0 + 100, y + 60, x1 - 100, y + 420)
    lay.box("psdm" if kind == "n" else "nsdm", x0 - 25, y - 65, x1 + 25, y + 545)
    lay.box("li", x0 + 100, y + 65, x1 - 100, y + 395)
    x = x0 + 220
    while x + 170 <= x1 - 220:
        lay.box("licon", x, y + 145, x + 170, y + 315)
        lay.box("mcon", x, y + 145, x + 170, y + 315)
        x += 400


def draw_strongarm(lay, axis, base, lanes):
    """The comparator between axis - HALF_WIDTH and axis + HALF_WIDTH, its VSS rail at base;
    lanes gives the y of the top-plate wires that come in from the left. Returns the y of
    its VDD rail centre and of the two output wires, which leave to the right."""
    sizes = SIZES["strongarm"]
    width = {name: snap(nm(w)) for name, (w, _) in sizes.items()}
    length = {name: nm(l) for name, (_, l) in sizes.items()}
    tail_w, tail_l = width["XMT"] // 2, length["XMT"]
    pair_w, pair_l = snap(width["XM1"] / 2), length["XM1"]
    cross_w, cross_l = width["XM3"], length["XM3"]
    load_w, load_l = width["XM5"], length["XM5"]
    reset_w, reset_l = width["XM7"], length["XM7"]
    latch = SIZES["sr_latch"]
    inverter_p, inverter_n = snap(nm(latch["XMB1"][0])), snap(nm(latch["XMB2"][0]))
    inverter_l = nm(latch["XMB1"][1])
    x = lambda offset: axis + offset

    # place the VSS rail and the tail clock bar
    supply_rail(lay, "n", x(-HALF_WIDTH), x(HALF_WIDTH), base)
    tail_bar = base + 865
    lay.box("poly", x(-315), tail_bar - 165, x(315), tail_bar + 165)
    contact_poly(lay, x(0), tail_bar)

    # draw the tail device, two fingers about TAIL
    tail_y = base + 1330
    strip(lay, axis, tail_y, tail_w, [-COLUMN, 0, COLUMN],
          [(side * COLUMN // 2, tail_l, tail_bar, tail_y + tail_w + 130) for side in (-1, 1)])
    for side in (-1, 1):
        lay.box("met1", x(side * COLUMN - 130), base + 240, x(side * COLUMN + 130), tail_y + 200)

    # draw the lower quad strip, XM1 left of TAIL, and its gate pads below it on the outer columns
    pad_y = tail_y + tail_w + 130 + 210 + 165
    lower_y = pad_y + 165 + 200
    strip(lay, axis, lower_y, pair_w, [-COLUMN, 0, COLUMN], [])
    for side in (-1, 1):
        gate = side * COLUMN // 2
        lay.box("poly", x(gate - pair_l // 2), pad_y - 165, x(gate + pair_l // 2), lower_y + pair_w + 130)
        lay.box("poly", x(min(gate - pair_l // 2, side * COLUMN)), pad_y - 165,
                x(max(gate + pair_l // 2, side * COLUMN)), pad_y + 165)
        contact_poly(lay, x(side * COLUMN), pad_y)
        via1(lay, x(side * COLUMN), pad_y)
        lay.box("met2", x(min(side * COLUMN, side * INPUT_X)), pad_y - 130, x(max(side * COLUMN, side * INPUT_X)), pad_y + 130)
        via2(lay, x(side * INPUT_X), pad_y)

    # join TAIL through the tail and the quad, and each quad drain to its outer line
    lay.box("met1", x(-130), tail_y, x(130), lower_y + pair_w)
    for side in (-1, 1):
        lay.box("met1", x(side * 2 * COLUMN - 130 * side), lower_y, x(side * COLUMN), lower_y + 260)

    # draw the upper quad strip, XN left of TAIL, with the gate pads above it
    upper_y = lower_y + pair_w + 130 + 210 + 130
    strip(lay, axis, upper_y, pair_w, [-COLUMN, 0, COLUMN], [])
    lay.box("met1", x(-130), lower_y, x(130), upper_y + pair_w)
    inn_y = upper_y + pair_w + 360
    inp_y = inn_y + 700
    for gate, top in ((-COLUMN // 2, inn_y), (COLUMN // 2, inp_y)):
        lay.box("poly", x(gate - pair_l // 2), upper_y - 130, x(gate + pair_l // 2), top)
        contact_poly(lay, x(gate), top)
        via1(lay, x(gate), top)
        via2(lay, x(gate), top)
    lay.box("met3", x(-INPUT_X - 150), inp_y - 150, x(COLUMN // 2), inp_y + 150)
    lay.box("met3", x(-COLUMN // 2), inn_y - 150, x(INPUT_X + 150), inn_y + 150)

    # cross the quad drains on metal 2, XP lower, to the outer lines
    cross = {"XP": (upper_y + pair_w // 4, COLUMN, -2 * COLUMN), "XN": (upper_y + 3 * pair_w // 4, -COLUMN, 2 * COLUMN)}
    for y, start, end in cross.values():
        via1(lay, x(start), y)
        via1(lay, x(end), y)
        lay.box("met2", x(min(start, end) - 130), y - 130, x(max(start, end) + 130), y + 130)

    # draw the cross-coupled n pair: XP, OUTN | OUTP, XN
    cross_y = inp_y + 165 + 140 + 130
    gate_top = {-1: cross_y + cross_w + 400, 1: cross_y + cross_w + 800}
    for side in (-1, 1):
        strip(lay, axis, cross_y, cross_w, sorted([side * COLUMN, side * 2 * COLUMN]),
              [(side * 3 * COLUMN // 2, cross_l, cross_y - 130, gate_top[side] + 165)])

    # draw the outer lines of XP and XN from the lower quad strip up past the n pair
    load_y = cross_y + cross_w + 1240
    jog_y = load_y
    for side in (-1, 1):
        lay.box("met1", x(side * 2 * COLUMN - 130), lower_y, x(side * 2 * COLUMN + 130), jog_y + 260)

    # tie each cross-coupled gate pair on a poly strap with a li wire to the far output
    for side, output in ((-1, COLUMN), (1, -COLUMN)):
        y = gate_top[side]
        low, high = sorted([side * 3 * COLUMN // 2, side * COLUMN // 2])
        lay.box("poly", x(low - 135), y - 165, x(high + 135), y + 165)
        lay.box("poly", x(side * COLUMN // 2 - load_l // 2), y - 165, x(side * COLUMN // 2 + load_l // 2),
                load_y + load_w + 130)
        for gate in (side * 3 * COLUMN // 2, side * COLUMN // 2):
            lay.square("licon", x(gate), y, 170)
        low, high = sorted([side * 3 * COLUMN // 2, output])
        lay.box("li", x(low - 165), y - 85, x(high + 165), y + 85)
        lay.square("mcon", x(output), y, 170)

    lay.box("npc", x(-3 * COLUMN // 2 - 185), gate_top[-1] - 185, x(3 * COLUMN // 2 + 185), gate_top[1] + 185)

    # draw the p load pair, OUTN | VDD | OUTP
    strip(lay, axis, load_y, load_w, [-COLUMN, 0, COLUMN], [])

    # draw the precharge devices, XP VDD OUTN | OUTP VDD XN, and their clock bar above
    reset_y = load_y + load_w + 300
    bar_y = reset_y + reset_w + 300 + 165
    for side in (-1, 1):
        columns = sorted([side * COLUMN, side * 2 * COLUMN, side * 3 * COLUMN])
        strip(lay, axis, reset_y, reset_w, columns,
              [(side * gate * COLUMN // 2, reset_l, reset_y - 130, bar_y) for gate in (3, 5)])
        low, high = sorted([side * 2 * COLUMN, side * 3 * COLUMN])
        lay.box("met1", x(low - 130), jog_y, x(high + 130), jog_y + 260)
        lay.box("met1", x(side * 3 * COLUMN - 130), jog_y, x(side * 3 * COLUMN + 130), reset_y + reset_w)
    lay.box("poly", x(-5 * COLUMN // 2 - reset_l // 2), bar_y - 165, x(5 * COLUMN // 2 + reset_l // 2), bar_y + 165)
    for side in (-1, 1):
        contact_poly(lay, x(side * COLUMN), bar_y)

    # run OUTN and OUTP straight up their columns, and VDD up the middle and beside them
    for side in (-1, 1):
        lay.box("met1", x(side * COLUMN - 130), cross_y, x(side * COLUMN + 130), reset_y + reset_w)

    # place the VDD rail and its well
    rail_y = bar_y + 165 + 140
    supply_rail(lay, "p", x(-HALF_WIDTH), x(HALF_WIDTH), rail_y)
    lay.box("met1", x(-130), load_y, x(130), rail_y + 240)
    for side in (-1, 1):
        lay.box("met1", x(side * 2 * COLUMN - 130), reset_y, x(side * 2 * COLUMN + 130), rail_y + 240)
    lay.box("nwell", x(-HALF_WIDTH - 100), load_y - 400, x(HALF_WIDTH + 100), rail_y + 780)
    lay.box("psdm", x(-3 * COLUMN - 250), load_y - 125, x(3 * COLUMN + 250), reset_y + reset_w + 125)
    lay.box("nsdm", x(-2 * COLUMN - 250), tail_y - 125, x(2 * COLUMN + 250), cross_y + cross_w + 125)

    # run the clock from the tail bar up both sides to the precharge bar
    for y in (tail_bar, bar_y):
        lay.box("met2", x(-CLOCK_X - 185), y - 130, x(CLOCK_X + 185), y + 130)
        for side in (-1, 1):
            via2(lay, x(side * CLOCK_X), y)
    via1(lay, x(0), tail_bar)
    for side in (-1, 1):
        via1(lay, x(side * COLUMN), bar_y)
        lay.box("met3", x(side * CLOCK_X - 150), tail_bar, x(side * CLOCK_X + 150), bar_y)
    lay.label("met2", "CMP", x(0), tail_bar)

    # run the input lines up both sides, and bring the top plates in on metal 4 to them;
    # both top-plate wires cross to the far line, so that each sees the other line once
    for side, top in ((-1, inp_y), (1, inn_y)):
        lay.box("met3", x(side * INPUT_X - 150), pad_y, x(side * INPUT_X + 150), top)
    for net, side in (("TOPP", -1), ("TOPN", 1)):
        y = lanes[net]
        via3(lay, x(side * INPUT_X), y)
        lay.box("met4", x(-HALF_WIDTH), y - 150, x(INPUT_X + 185), y + 150)

    # draw the latch input inverters on the outer sides, OUTN to SBI left and OUTP to RBI right
    input_y = cross_y + cross_w + 620
    for side, output in ((-1, -COLUMN), (1, COLUMN)):
        outer, inner, gate = side * (LATCH_X + COLUMN), side * LATCH_X, side * (LATCH_X + COLUMN // 2)
        columns = sorted([outer, inner])
        strip(lay, axis, cross_y + cross_w - inverter_n, inverter_n, columns, [])
        strip(lay, axis, load_y, inverter_p, columns, [])
        lay.box("poly", x(gate - inverter_l // 2), cross_y + cross_w - inverter_n - 130,
                x(gate + inverter_l // 2), load_y + inverter_p + 130)
        lay.box("poly", x(min(gate, outer)), input_y - 165, x(max(gate, outer)), input_y + 165)
        contact_poly(lay, x(outer), input_y)
        via1(lay, x(outer), input_y)
        via1(lay, x(output), input_y)
        lay.box("met2", x(min(outer, output) - 130), input_y - 130, x(max(outer, output) + 130), input_y + 130)
        lay.box("met1", x(inner - 130), cross_y + cross_w - inverter_n, x(inner + 130), load_y + inverter_p)
        lay.box("met1", x(outer - 130), base + 240, x(outer + 130), cross_y + cross_w)
        lay.box("met1", x(outer - 130), load_y, x(outer + 130), rail_y + 240)
        lay.box("nsdm", x(columns[0] - 250), cross_y + cross_w - inverter_n - 125, x(columns[1] + 250),
                cross_y + cross_w + 125)
        lay.box("psdm", x(columns[0] - 250), load_y - 125, x(columns[1] + 250), load_y + inverter_p + 125)

    # bring SBI and RBI out to the right on metal 2, both across the whole block
    exits = {"XSR.SBI": load_y + load_w // 4, "XSR.RBI": load_y + 3 * load_w // 4}
    for net, side in (("XSR.SBI", -1), ("XSR.RBI", 1)):
        y = exits[net]
        via1(lay, x(side * LATCH_X), y)
        lay.box("met2", x(-LATCH_X - 130), y - 130, x(HALF_WIDTH), y + 130)
    return rail_y + 240, exits


def array_order(prefix, kind, reverse=False):
    """Devices of one array, the smallest groups last; reversed for the array right of the matrix."""
    if kind == "p":
        names = ["XMD1", "XMD3", "XMRP", "XMCPR"]
        for bit in "43210":
            names += ["XMBI%sP" % bit, "XMBO%sP" % bit, "XMP" + bit, "XMCP" + bit]
        names += ["XMPT", "XMCPT"]
    else:
        names = ["XMD2", "XMD4", "XMRN", "XMCNR"]
        for bit in "43210":
            names += ["XMBI%sN" % bit, "XMBO%sN" % bit, "XMN" + bit, "XMC" + bit]
        names += ["XMCT"]
    return [prefix + name for name in (names[::-1] if reverse else names)]


# Front end above the dummy array's p devices: the two sample switches, the StrongARM with
# the latch's input inverters, and the rest of the latch. The switches are mirror images
# about their axis (*), which keeps the coupling into both top plates equal.
SWITCHES = (["XSP.XMN1", "XSP.XMN2", "*GAP800", "~XSN.XMN2", "~XSN.XMN1"],
            ["XSP.XMP1", "XSP.XMP2", "*GAP0", "~XSN.XMP2", "~XSN.XMP1"])
LATCH = (["XSR.XMB4", "XSR.XMB8", "XSR.XMN1", "XSR.XMN2", "XSR.XMN3", "XSR.XMN4"],
         ["XSR.XMB3", "XSR.XMB7", "XSR.XMP1", "XSR.XMP2", "XSR.XMP3", "XSR.XMP4"])
FRONT_N = [name.lstrip("*") for names in (SWITCHES[0], LATCH[0]) for name in names]
FRONT_P = [name.lstrip("*") for names in (SWITCHES[1], LATCH[1]) for name in names]

# Lanes from the bottom. Switch and latch nets share lanes, as they lie on either side of
# the StrongARM. Each top plate has a supply or VCM on both sides, and the sampling phases
# lie far from both.
FRONT_TRACKS = ["VSS", ["TOPP", "XSR.SBI"], ["VCMS", "XSR.RBI"], ["TOPN", "XSR.SBD"], "VDD",
                ["VIN", "XSR.RBD"], "XSR.NS", "XSR.NR", "Q", "QB", "TRACK", "TRACKB"]
FRONT_PITCH = 500

# StrongARM devices as the block draws them: drain, gate, source and body
STRONGARM = {
    "XMT": ("XCMP.TAIL", "CMP", "VSS", "VSS"),
    "XM1": ("XCMP.XP", "TOPP", "XCMP.TAIL", "VSS"), "XM2": ("XCMP.XN", "TOPN", "XCMP.TAIL", "VSS"),
    "XM3": ("OUTN", "OUTP", "XCMP.XP", "VSS"), "XM4": ("OUTP", "OUTN", "XCMP.XN", "VSS"),
    "XM5": ("OUTN", "OUTP", "VDD", "VDD"), "XM6": ("OUTP", "OUTN", "VDD", "VDD"),
    "XM7": ("OUTN", "CMP", "VDD", "VDD"), "XM8": ("OUTP", "CMP", "VDD", "VDD"),
    "XM9": ("XCMP.XP", "CMP", "VDD", "VDD"), "XM10": ("XCMP.XN", "CMP", "VDD", "VDD"),
}
LATCH_INPUTS = {
    "XMB1": ("XSR.SBI", "OUTN", "VDD", "VDD"), "XMB2": ("XSR.SBI", "OUTN", "VSS", "VSS"),
    "XMB5": ("XSR.RBI", "OUTP", "VDD", "VDD"), "XMB6": ("XSR.RBI", "OUTP", "VSS", "VSS"),
}

# Lanes of the main channel from the bottom, n-row nets low and p-row nets high. Nets
# inside one array's devices share a lane with their twin in the other array. The main
# array's bit-4 plates move against all its other plates at mid-scale, so their lane
# lies between VCM and the dummy array's, which stand still.
MAIN_TRACKS = [
    "VREFN", ("XAP.NR", "XAN.NR"), "TRACK", ("XAP.DACB", "XAN.DACB"), "XAN.DAC2", "XAP.DAC2",
    "B0", "B1", "B2", "B3", "B4", "BL0", "BL1", "BL2", "BL3", "BL4",
    ("XAP.BN0", "XAN.BN0"), ("XAP.BN1", "XAN.BN1"), ("XAP.BN2", "XAN.BN2"), ("XAP.BN3", "XAN.BN3"),
    ("XAP.BN4", "XAN.BN4"), ("XAP.G0", "XAN.G0"), ("XAP.G1", "XAN.G1"), ("XAP.G2", "XAN.G2"),
    ("XAP.G3", "XAN.G3"), ("XAP.G4", "XAN.G4"),
    "XAN.BOT0", "XAP.BOT0", "XAN.BOT1", "XAN.BOT2", "XAP.BOT1", "XAP.BOT2", "XAN.BOT3", "XAP.BOT3",
    "XAN.BOTT", "XAP.BOTT", "VCM", "XAP.BOT4", "XAN.BOT4",
    "DAC", "TRACKB", "VREFP", ("XAP.PR", "XAN.PR"), "VDD", "VSS",
]

# Code latches, beside the main array's code inverters
CODE_N = ["XL%dN" % i for i in range(5)]
CODE_P = ["XL%dP" % i for i in range(5)]


def entry(name, mos):
    """Levels of (device, mirror) of a placement entry: NAME, ~NAME (mirrored), A+B side by
    side, A/B stacked from the rail, and @N for the fewest slots of each device."""
    name, _, slots = name.partition("@")
    levels = [[(mos[part.lstrip("~")], part.startswith("~")) for part in level.split("+")]
              for level in name.split("/")]
    return levels, int(slots) if slots else None


def place(row, names, mos):
    for name in names:
        if name == "TIE":
            row.tie()
        elif name.startswith("GAP"):
            row.gap(int(name[3:]))
        else:
            row.column(*entry(name, mos))


def devices_of(names, mos):
    return [dev for name in names if name != "TIE" and not name.startswith("GAP")
            for level in entry(name, mos)[0] for dev, _ in level]


def row_height(names, mos, widest):
    height = 0
    for name in names:
        if name == "TIE" or name.startswith("GAP"):
            continue
        levels, _ = entry(name, mos)
        stack = sum(max(device_height(dev, widest) for dev, _ in level) + 150 for level in levels) - 150
        height = max(height, stack)
    return height


def pin_nets(names, mos, rail):
    return [net for dev in devices_of(names, mos) for net in (dev["g"], dev["s"], dev["d"]) if net != rail]


def place_section(rows, section, start, mos):
    """Both rows of a section from start; one with an axis entry (*) gets the same axis in
    both rows, and its pins are wired in mirror pairs."""
    if not any(name.startswith("*") for name in section[0]):
        for row, names in zip(rows, section):
            row.gap(start - row.x)
            place(row, names, mos)
        return
    left = {}
    for row, names in zip(rows, section):
        mid = next(i for i, name in enumerate(names) if name.startswith("*"))
        width = lambda name: int(name[3:]) if name.startswith("GAP") else max(map(sum, row.widths(*entry(name, mos))))
        left[row] = sum(width(name) for name in names[:mid]) + width(names[mid][1:]) // 2
    axis = max(row.next_slot(max(start, row.x) + SLOT // 2) - SLOT // 2 + left[row] for row in rows)
    for row, names in zip(rows, section):
        if row.next_slot(axis - left[row] + SLOT // 2) - SLOT // 2 != axis - left[row]:
            raise SystemExit("a section is off the slot grid about its axis; change its axis gap")
        row.gap(axis - left[row] - row.x)
        first = len(row.pins)
        place(row, [name.lstrip("*") for name in names], mos)
        row.mirrored.append((axis, first, len(row.pins)))


def link(wires, front, net, x_range):
    """Met2 from a front-end track down to its main track, on the first free slot."""
    y0, y1 = wires.track_y[net], front.track_y[net]
    x = SLOT // 2 + math.ceil((x_range[0] - SLOT // 2) / SLOT) * SLOT
    while x <= x_range[1]:
        if wires.free(x, y0, y1, net):
            wires.vertical(x, y0, y1, net)
            wires.reach(net, x)
            front.reach(net, x)
            return x
        x += SLOT
    raise SystemExit("no free slot to link %s" % net)


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator slice")
    parser.add_argument("output", nargs="?", default=os.path.join(ROOT, "build/layout/slice.gds"))
    parser.add_argument("--input-pair-w", type=float, help="StrongARM input device width (um)")
    args = parser.parse_args()
    if args.input_pair_w:
        SIZES["strongarm"]["XM1"] = SIZES["strongarm"]["XM2"] = (args.input_pair_w, 0.2)

    # read the netlist and check the matrix pattern against it
    check_pattern()
    mos, caps = build_devices()
    drawn = {}
    for column in range(10):
        for row in range(10):
            unit = unit_nets(column, row)
            if unit:
                drawn[unit[1]] = drawn.get(unit[1], 0) + 1
    wanted = {}
    for _, top, bottom in caps:
        wanted[bottom] = wanted.get(bottom, 0) + 1
    assert drawn == wanted, (drawn, wanted)
    by_hand = [("XCMP." + name, nets) for name, nets in STRONGARM.items()]
    by_hand += [("XSR." + name, nets) for name, nets in LATCH_INPUTS.items()]
    for name, nets in by_hand:
        dev = mos[name]
        assert (dev["d"], dev["g"], dev["s"], dev["b"]) == nets, (name, dev)
    lay = Layout()

    # list the rows left to right: the code latches, the main array's devices, the matrix,
    # then the dummy array's devices in mirror order, with the front end above them
    n_left = ["TIE"] + CODE_N + array_order("XAP.", "n") + ["TIE"]
    n_right = ["TIE"] + array_order("XAN.", "n", True) + ["TIE"]
    p_left = ["TIE"] + CODE_P + array_order("XAP.", "p") + ["TIE"]
    p_right = ["TIE"] + array_order("XAN.", "p", True) + ["TIE"]
    placed = [dev["name"] for dev in devices_of(n_left + n_right + p_left + p_right + FRONT_N + FRONT_P, mos)]
    placed += [name for name, _ in by_hand]
    assert sorted(placed) == sorted(mos), set(mos) ^ set(placed)

    # check that the main lanes hold every net of the array rows, the matrix and the links
    main_n = pin_nets(n_left + n_right, mos, "VSS")
    main_p = pin_nets(p_left + p_right, mos, "VDD")
    front_nets = set(pin_nets(FRONT_N, mos, "VSS") + pin_nets(FRONT_P, mos, "VDD"))
    missing = front_nets - {net for lane in FRONT_TRACKS
                            for net in ([lane] if isinstance(lane, str) else lane)}
    assert not missing, missing
    links = sorted((front_nets & set(main_n + main_p)) | {"VDD", "VSS"},
                   key=lambda net: (net not in ("VDD", "VSS"), net))
    needed = set(main_n + main_p + links) | {net for column in range(10) for net in column_slots(column)}
    lanes = [lane if isinstance(lane, str) else list(lane) for lane in MAIN_TRACKS]
    laned = {net for lane in lanes for net in ([lane] if isinstance(lane, str) else lane)}
    assert laned == needed, laned ^ needed

    # size the rows and the channel
    n_height = row_height(n_left + n_right, mos, FINGER_N)
    p_height = row_height(p_left + p_right, mos, FINGER_P)
    channel_y = snap(640 + n_height + 400, 10)
    wires = Wires(lay, lanes, channel_y)
    print("slice: %d main lanes, channel %.1f um" % (len(lanes), len(lanes) * TRACK / 1000))

    # place the p row left of the matrix; the gaps on both sides of the matrix are equal,
    # and the right one holds the top-plate risers and the front-end links
    print("slice: placing the rows")
    p_base = wires.top + 300 + 640 + p_height
    p_row = Row(lay, "p", p_base, True, 0, SLOT // 2, p_height, FINGER_P)
    place(p_row, p_left, mos)
    gap = (len(links) + 6) * SLOT
    matrix_x = (p_row.x // SLOT + 1) * SLOT + gap
    matrix_right = matrix_x + 10 * COLUMN_PITCH
    right_x = matrix_right + gap

    # place the front-end banks above the dummy array's p devices
    front_base = p_base + 1200
    outer = [names for section in (SWITCHES, LATCH) for names in section]
    heights = [row_height([name.lstrip("*") for name in names], mos, FINGER_FRONT) for names in outer]
    front_n = Row(lay, "n", front_base, False, right_x, 0, max(heights[0::2]), FINGER_FRONT, 4)
    front = Wires(lay, FRONT_TRACKS, snap(front_n.y(640 + front_n.height + 400), 10), FRONT_PITCH, wires.used)
    front_p = Row(lay, "p", front.top + 940 + max(heights[1::2]), True, right_x, SLOT // 2,
                  max(heights[1::2]), FINGER_FRONT, 4)
    place_section((front_n, front_p), SWITCHES, right_x, mos)
    gaps = [max(front_n.x, front_p.x)]
    for row in (front_n, front_p):
        row.gap(gaps[0] - row.x)

    # draw the StrongARM between the switches and the latch
    comparator_axis = gaps[0] + 4 * SLOT + HALF_WIDTH
    lanes = {net: front.track_y[net] for net in ("TOPP", "TOPN")}
    comparator_vdd, exits = draw_strongarm(lay, comparator_axis, front_base, lanes)
    print("slice: StrongARM about x = %.2f um from y = %.2f um" % (comparator_axis / 1000, front_base / 1000))
    gaps.append(comparator_axis + HALF_WIDTH)

    latch_x = gaps[1] + 4 * SLOT
    for row in (front_n, front_p):
        row.start_segment(latch_x)
    place_section((front_n, front_p), LATCH, latch_x, mos)
    front_n.close()
    front_p.close()

    # place the p row right of the matrix, and the n row below both, aligned with it
    p_row.start_segment(right_x)
    place(p_row, p_right, mos)
    p_row.close()
    n_row = Row(lay, "n", 0, False, 0, 0, n_height, FINGER_N)
    place(n_row, n_left, mos)
    n_row.gap(max(0, right_x - n_row.x))
    place(n_row, n_right, mos)
    n_row.close()

    # draw the matrix above the main channel
    print("slice: drawing the matrix")
    bus_y = wires.top + 600
    draw_matrix(lay, wires, front, matrix_x, bus_y + 4400, bus_y)

    # wire the device pins to their lanes or rails, mirror pairs first
    print("slice: wiring")
    for row, rail, channel in ((n_row, "VSS", wires), (p_row, "VDD", wires),
                               (front_n, "VSS", front), (front_p, "VDD", front)):
        paired = set()
        for axis, first, last in row.mirrored:
            section = row.pins[first:last]
            for index, left in enumerate(section):
                if left[3]:
                    continue
                cell = (2 * axis - left[1][1], 2 * axis - left[1][0])
                right = next(i for i, pin in enumerate(section)
                             if pin[3] and pin[1] == cell and pin[5] == left[5] and pin[6] == left[6])
                channel.pair(row, left, section[right], axis, rail)
                paired.update((first + index, first + right))
        for index, pin in enumerate(row.pins):
            if index not in paired:
                channel.pin(row, pin, rail)
        rail_y = row.finish(rail)
        for x in row.ties:
            channel.to_track(x, rail_y, rail)

    # link the front-end nets to the main channel beside the risers, supplies first; these
    # also take the front-end rails, drawn out to them
    for index, net in enumerate(links):
        x = matrix_right + 4 * SLOT + SLOT // 2 + index * SLOT
        link(wires, front, net, (x, x))
        if net in ("VDD", "VSS"):
            row = front_p if net == "VDD" else front_n
            rail_y = row.y(240)
            lay.box("met1", x - 300, rail_y - 240, right_x, rail_y + 240)
            lay.box("met2", x - 130, min(rail_y, front.track_y[net]) - 160, x + 130,
                    max(rail_y, front.track_y[net]) + 160)
            lay.square("via", x, rail_y, 150)

    # join the rails across the gaps on either side of the StrongARM
    for gap_x, left_y, right_y in ((gaps[0], front_p.y(240), comparator_vdd),
                                   (gaps[1], comparator_vdd, front_p.y(240))):
        end = gap_x + 4 * SLOT
        lay.box("met1", gap_x - 100, front_n.y(0), end + 100, front_n.y(480))
        x = gap_x + 2400
        lay.box("met1", gap_x - 100, left_y - 240, x + 300, left_y + 240)
        lay.box("met1", x - 300, right_y - 240, end + 100, right_y + 240)
        if abs(left_y - right_y) < 1000:
            lay.box("met1", x - 300, min(left_y, right_y) - 240, x + 300, max(left_y, right_y) + 240)
            continue
        lay.box("met2", x - 130, min(left_y, right_y) - 160, x + 130, max(left_y, right_y) + 160)
        for y in (left_y, right_y):
            lay.square("via", x, y, 150)

    # bring the top plates from their lanes up to metal 4 and into the StrongARM
    for net, x in (("TOPP", gaps[0] + 800), ("TOPN", gaps[0] + 1600)):
        y = front.track_y[net]
        front.reach(net, x)
        via1(lay, x, y)
        via2(lay, x, y)
        via3(lay, x, y)
        lay.box("met4", x - 185, y - 150, comparator_axis - HALF_WIDTH, y + 150)

    # take the latch inputs down from their metal-2 exits to their lanes
    for net, x in (("XSR.SBI", gaps[1] + 800), ("XSR.RBI", gaps[1] + 1600)):
        y = front.track_y[net]
        front.reach(net, x)
        lay.box("met2", comparator_axis + HALF_WIDTH - 100, exits[net] - 130, x + 130, exits[net] + 130)
        lay.box("met2", x - 130, min(y, exits[net]) - 160, x + 130, max(y, exits[net]) + 130)
        via1(lay, x, y)

    wires.draw_tracks()
    front.draw_tracks()

    # label the ports
    for net in PORTS:
        if net in ("VDD", "VSS", "CMP"):
            continue
        channel = next(c for c in (wires, front) if net in c.track_x)
        x0, _ = channel.track_x[net]
        lay.label("met1", net, x0, channel.track_y[net])
    lay.label("met1", "VSS", 400, n_row.y(240))
    lay.label("met1", "VDD", 400, p_row.y(240))

    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    lay.write(args.output)
    box = lay.top.dbbox()
    print("slice: %s, %.1f x %.1f um" % (args.output, box.width(), box.height()))


if __name__ == "__main__":
    main()
