#!/usr/bin/env python3
# Comparator slice layout
import argparse
import math
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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

# Grid of vertical met2 wires (nm): n rows on even slots, p rows and the matrix on odd ones
SLOT = 800
TRACK = 400

# Top plates: no other net on a neighbouring slot
QUIET = ("TOPP", "TOPN")

# Farthest that a diffusion may lie from a rail's tap (nm) before a second tap is drawn
# beside it, 2 um inside the 15 um of LU.2 and LU.3
TAP_REACH = 13000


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


def device_sizes(subckts):
    """{cell: {instance: (w, l)}} in um, for every transistor of the schematics."""
    sizes = {}
    for cell, (_, lines) in subckts.items():
        for words in lines:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if any("fet" in word for word in words) and "w" in values:
                sizes.setdefault(cell, {})[words[0]] = (float(values["w"]), float(values["l"]))
    return sizes


SCHEMATICS = [os.path.join(ROOT, "circuits", name + ".spice")
              for name in ("slice", "sample_switch", "threshold_array", "dummy_array", "strongarm", "sr_latch")]
SIZES = device_sizes(read_subckts(SCHEMATICS))


def build_devices():
    mos, caps = {}, []
    for path, cell, inst, model, nets in flatten(read_subckts(SCHEMATICS), "slice"):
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


def cell_widths(levels, widest, min_slots):
    return [[SLOT * math.ceil(max(diff_width(dev, widest) + 2 * (400 if dev["lvt"] else 160),
                                  min_slots * SLOT) / SLOT) for dev, _ in level] for level in levels]


class Row:
    """Devices side by side; flip puts the rail on top."""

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
        self.stack = 0
        self.segments = []
        self.mirrored = []
        self.reserved = {}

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

    def reserve(self, net):
        """One free slot through the row, for a wire that crosses it."""
        self.x = self.next_slot(self.x + SLOT // 2) - SLOT // 2
        self.reserved[net] = self.x + SLOT // 2
        self.x += SLOT

    def next_slot(self, x):
        return self.grid_offset + math.ceil((x - self.grid_offset) / SLOT) * SLOT

    def widths(self, levels, min_slots=None):
        return cell_widths(levels, self.widest, min_slots or self.min_slots)

    def column(self, levels, min_slots=None):
        """levels: lists of (device, mirror) side by side, from the rail towards the channel."""
        self.x = self.next_slot(self.x + SLOT // 2) - SLOT // 2
        widths = self.widths(levels, min_slots)
        width = max(sum(row) for row in widths)

        # stack against the channel side, so that pins are close to their tracks
        stack = sum(max(device_height(dev, self.widest) for dev, _ in level) + 150 for level in levels) - 150
        local = 640 + self.height - stack
        self.stack = max(self.stack, stack)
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
        for layer, step in (("licon", 340), ("mcon", 360)):
            contacts = (bar1 - bar0 - 270) // step + 1
            x = snap((bar0 + bar1 - 170 - (contacts - 1) * step) / 2)
            for index in range(contacts):
                self.ybox(layer, x + index * step, origin + 80, x + index * step + 170, origin + 250)
        gate_start, gate_end = x - 60, x + (contacts - 1) * step + 230
        drain_bar = (dy0 + width + 150, dy0 + width + 440)

        # contact the sources and drains
        licons = (width - 290) // 340 + 1
        span = 170 + (licons - 1) * 340
        ly0 = dy0 + snap((width - span) / 2)
        mcons = (width - 290) // 360 + 1
        mspan = 170 + (mcons - 1) * 360
        my0 = dy0 + snap((width - mspan) / 2)
        # A mirrored device with an odd finger count has its drain strips where the source
        # strips would be, so that it is the mirror image of its twin.
        source = 1 if mirror and count % 2 else 0
        for column in range(count + 1):
            cx = dx0 + 40 + column * pitch
            for index in range(licons):
                y = ly0 + index * 340
                self.ybox("licon", cx, y, cx + 170, y + 170)
            self.ybox("li", cx, min(ly0 - 80, my0), cx + 170, max(ly0 + span + 80, my0 + mspan))
            for index in range(mcons):
                y = my0 + index * 360
                self.ybox("mcon", cx, y, cx + 170, y + 170)
            if column % 2 == source:
                self.ybox("met1", cx - 30, origin + SOURCE_BAR[0], cx + 200, my0 + mspan + 60)
            else:
                self.ybox("met1", cx - 30, my0 - 60, cx + 200, drain_bar[1])

        # Leave the metal-1 bars to the wiring, which draws each one only as long as its
        # contacts and its chosen slot need.
        cell_range = (x0 + 70, x0 + cell - 70)
        strips = [dx0 + 40 + column * pitch for column in range(count + 1)]
        sources, drains = strips[source::2], strips[1 - source::2]
        cores = {
            "g": ((gate_start, gate_end), (origin + GATE_BAR[0], origin + GATE_BAR[1])),
            "s": ((sources[0] - 30, sources[-1] + 200), (origin + SOURCE_BAR[0], origin + SOURCE_BAR[1])),
            "d": ((drains[0] - 30, drains[-1] + 200), drain_bar),
        }
        for terminal, (core, (y0, y1)) in cores.items():
            ys = sorted((self.y(y0), self.y(y1)))
            self.pins.append((dev[terminal], cell_range, (ys[0] + ys[1]) // 2, mirror, core, ys, terminal))

    def finish(self, rail_net):
        """Rail, taps and implants along every segment."""
        lay = self.lay
        tap_implant, device_implant = ("psdm", "nsdm") if self.kind == "n" else ("nsdm", "psdm")
        top = 640 + self.height
        taps, implant = [0], 1455
        if top - 420 > TAP_REACH:
            nearest = top - self.stack
            taps, implant = [0, nearest - 780], nearest + 815
        for x0, x1 in self.segments:
            self.ybox(device_implant, x0, implant, x1, top)

            # draw each tap under its own metal-1 strip, and strap a second tap to the rail at both ends
            for tap in taps:
                self.ybox("met1", x0, tap, x1, tap + 480)
                self.ybox("tap", x0 + 100, tap + 60, x1 - 100, tap + 420)
                self.ybox(tap_implant, x0 - 25, tap - 65, x1 + 25, tap + 545)
                self.ybox("li", x0 + 100, tap + 75, x1 - 100, tap + 405)
                x = x0 + 220
                while x + 170 <= x1 - 220:
                    self.ybox("licon", x, tap + 155, x + 170, tap + 325)
                    self.ybox("mcon", x, tap + 155, x + 170, tap + 325)
                    x += 400
            for tap in taps[1:]:
                self.ybox("met1", x0, 0, x0 + 480, tap)
                self.ybox("met1", x1 - 480, 0, x1, tap)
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

    def vertical(self, x, y0, y1, net, far_via=True):
        low, high = sorted((y0, y1))
        self.claim(x, low, high, net)
        self.lay.box("met2", x - 130, low - 160, x + 130, high + 160)
        self.via1(x, y0)
        if far_via:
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

    def pair(self, row, left, right, axis, rail_net, other=None):
        """Slots for a pin and its mirror image about the axis, which goes to the other
        channel if one is given."""
        other = other or self
        right_slots = self.slots(row, right)
        for x in self.slots(row, left):
            mirror = 2 * axis - x
            if mirror not in right_slots or not self.free(x, *self.span(row, left, rail_net), left[0]):
                continue
            self.claim(x, *self.span(row, left, rail_net), left[0])
            fits = other.free(mirror, *other.span(row, right, rail_net), right[0])
            self.used[x].pop()
            if fits:
                self.commit(row, left, x, rail_net)
                other.commit(row, right, mirror, rail_net)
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


# Common-centroid matrix: 8 x 8 units of both arrays in alternate columns, dummy ring around.
# The bottom plates leave the matrix downwards to the drivers below it, and the top plates
# upwards to the front end above it.
UNIT = 1800
COLUMN_PITCH = 7 * SLOT
# the least row pitch that keeps neighbouring bottom plates 1.2 um apart (capm.2b)
ROW_PITCH = 3400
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

# Slot of each group's wire in its column. Slot 1 holds the unit tabs, slot 3 lies under the
# top-plate strap and is left empty, and slots 2 and 4 run under the unit plates. Bit 4
# moves against every other group at mid-scale, so it keeps slot 0, away from them.
GROUP_SLOTS = {"4": 0, "3": 5, "2": 2, "1": 4, "0": 6, "T": 6}
DUMMY_SLOT = 0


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
    if column in DUMMY_COLUMNS:
        return "XAN.", "XAN.BOT"
    bit = PATTERN[row - 1][MAIN_COLUMNS.index(column)]
    return "XAP.", "XAP." + ("BOTT" if bit == "T" else "BOT" + bit)


# The top bit-4 unit of each inner main column joins the bit-4 wire of the outer main column
# at this offset above its tab, so that bit 4 runs up the inner columns no further than row 1.
CROSSINGS = {3: (1, 500), 6: (8, 500)}


def column_slots(column):
    """Slot of each bottom-plate wire of a column; the ring columns carry VSS on slot 0."""
    if column in (0, 9):
        return {"VSS": 0}
    nets = {unit_nets(column, row)[1] for row in range(1, 9)}
    return {net: DUMMY_SLOT if net == "XAN.BOT" else GROUP_SLOTS[net[-1]] for net in nets}


def draw_matrix(lay, lanes, x0, y0, rail_y):
    """Units and their bottom-plate wires, each down to its lane below the matrix. The ring
    is tied to VSS along rows 0 and 9 and down its outer columns to the rail at rail_y."""
    reach = {}
    runs = []
    for column in range(10):
        cx = x0 + column * COLUMN_PITCH
        slots = column_slots(column)
        highest = {}
        for row in range(10):
            ux, uy = cx + 1900, y0 + row * ROW_PITCH + 1000
            unit = unit_nets(column, row)
            net = unit[1] if unit else "VSS"

            # draw the capm on its met3 plate, with a tab on slot 1 for the bottom contact
            lay.box("capm", ux, uy, ux + UNIT, uy + UNIT)
            lay.box("met3", ux - 140, uy - 140, ux + UNIT + 140, uy + UNIT + 140)
            tab_x, tab = cx + 400 + SLOT, uy + UNIT // 2
            lay.box("met3", tab_x - 185, tab - 185, ux - 140, tab + 185)
            lay.square("via2", tab_x, tab, 200)
            lay.box("met2", tab_x - 185, tab - 185, tab_x + 185, tab + 185)
            lanes.via1(tab_x, tab)
            if row == 8 and column in CROSSINGS:
                outer, offset = CROSSINGS[column]
                slot_x = x0 + outer * COLUMN_PITCH + 400 + GROUP_SLOTS["4"] * SLOT
                y = tab + offset
                lay.box("met1", tab_x - 160, min(tab, y) - 130, tab_x + 160, max(tab, y) + 130)
                lay.box("met1", min(tab_x, slot_x) - 160, y - 130, max(tab_x, slot_x) + 160, y + 130)
                lanes.via1(slot_x, y)
                reach[outer] = y
            elif net in slots:
                slot_x = cx + 400 + slots[net] * SLOT
                lay.box("met1", min(tab_x, slot_x) - 160, tab - 130, max(tab_x, slot_x) + 160, tab + 130)
                lanes.via1(slot_x, tab)
                highest[net] = max(highest.get(net, tab), tab)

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

        runs += [(column, cx + 400 + slot * SLOT, net, highest[net]) for net, slot in slots.items()]

    # run the columns' wires down to their lanes, and the ring's down to the rail
    for column, x, net, top in runs:
        if net.endswith("BOT4"):
            top = max(top, reach.get(column, top))
        bottom = rail_y if net == "VSS" else lanes.track_y[net]
        lanes.claim(x, bottom, top, net)
        lay.box("met2", x - 130, bottom - 160, x + 130, top + 160)
        lanes.via1(x, bottom)
        if net != "VSS":
            lanes.reach(net, x)

    # tie the ring units of rows 0 and 9 along their tabs
    for row in (0, 9):
        y = y0 + row * ROW_PITCH + 1000 + UNIT // 2
        lay.box("met1", x0 + 400 - 160, y - 130, x0 + 9 * COLUMN_PITCH + 400 + 160, y + 130)

    # Run a VSS strap on metal 4 between columns 4 and 5, tied to the ring at both ends. The
    # main array's outer columns face the ring, and the strap gives the dummy array's two
    # inner columns the same, so that both top plates see VSS on two column sides.
    x = x0 + 5 * COLUMN_PITCH
    ring_x = x + 1900 - 405
    for row in (0, 9):
        uy = y0 + row * ROW_PITCH + 1000
        lay.box("met4", x - 150, uy, ring_x + 100, uy + UNIT)
    lay.box("met4", x - 150, y0 + 1000, x + 150, y0 + 9 * ROW_PITCH + 1000 + UNIT)


def jumper(lay, x, low, high):
    """Metal-3 crossing for a metal-4 wire at x under a metal-4 bus from low to high."""
    for y in (low - 500, high + 500):
        lay.square("via3", x, y, 200)
        lay.box("met4", x - 200, y - 200, x + 200, y + 200)
    lay.box("met3", x - 200, low - 700, x + 200, high + 700)


def draw_top_plates(lay, x0, y0, bus_y, risers, top_y):
    """Straps up the columns to a bus for each plate above the matrix, and a riser from each
    bus at risers[net] up to top_y. TOPP's bus lies lower and spans the whole matrix, TOPN's
    bus spans its own columns, and the TOPN straps and the TOPP riser cross the other bus on
    metal 3. With the VSS strap between columns 4 and 5, this keeps the loads of the two
    plates equal."""
    buses = {"TOPP": (bus_y, bus_y + 600), "TOPN": (bus_y + 1800, bus_y + 2400)}
    straps = {"TOPP": [], "TOPN": []}
    for column in range(1, 9):
        straps["TOPP" if column in MAIN_COLUMNS else "TOPN"].append(x0 + column * COLUMN_PITCH + 2800)
    spans = {net: (min(xs + [risers[net]]) - 150, max(xs + [risers[net]]) + 150) for net, xs in straps.items()}
    bottom = y0 + ROW_PITCH + 1000

    # draw the straps and the buses
    low, high = buses["TOPP"]
    for x in straps["TOPP"]:
        lay.box("met4", x - 150, bottom, x + 150, high)
    for x in straps["TOPN"]:
        jumper(lay, x, low, high)
        lay.box("met4", x - 150, bottom, x + 150, low - 500)
        lay.box("met4", x - 150, high + 500, x + 150, buses["TOPN"][1])
    for net, (y_low, y_high) in buses.items():
        lay.box("met4", spans[net][0], y_low, spans[net][1], y_high)
        lay.label("met4", net, risers[net], (y_low + y_high) // 2)

    # draw the risers, TOPP's crossing the TOPN bus
    x = risers["TOPN"]
    lay.box("met4", x - 200, buses["TOPN"][0], x + 200, top_y + 185)
    x = risers["TOPP"]
    low, high = buses["TOPN"]
    jumper(lay, x, low, high)
    lay.box("met4", x - 200, buses["TOPP"][0], x + 200, low - 500)
    lay.box("met4", x - 200, high + 500, x + 200, top_y + 185)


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
    poly between them: gates are (x, length, bottom, top). The width is one for the whole
    strip, or a list with one for each column, where a gate crosses the lower of its two."""
    widths = width if isinstance(width, list) else [width] * len(columns)
    low = min(widths)
    lay.box("diff", axis + columns[0] - 125, y0, axis + columns[-1] + 125, y0 + low)

    # raise the taller columns and the gaps between two of them
    for column, extent in zip(columns, widths):
        if extent > low:
            lay.box("diff", axis + column - 125, y0, axis + column + 125, y0 + extent)
    for left, right, extent in zip(columns, columns[1:], map(min, widths, widths[1:])):
        if extent > low:
            lay.box("diff", axis + left, y0, axis + right, y0 + extent)

    # contact each column over its own width
    for column, extent in zip(columns, widths):
        licons = (extent - 290) // 340 + 1
        ly0 = y0 + snap((extent - 170 - (licons - 1) * 340) / 2)
        mcons = (extent - 290) // 360 + 1
        my0 = y0 + snap((extent - 170 - (mcons - 1) * 360) / 2)
        x = axis + column
        for index in range(licons):
            lay.square("licon", x, ly0 + 85 + index * 340, 170)
        lay.box("li", x - 85, ly0 - 80, x + 85, ly0 + 170 + (licons - 1) * 340 + 80)
        for index in range(mcons):
            lay.square("mcon", x, my0 + 85 + index * 360, 170)
        lay.box("met1", x - 130, min(y0, my0 - 60), x + 130, max(y0 + extent, my0 + 170 + (mcons - 1) * 360 + 60))
    for x, length, bottom, top in gates:
        lay.box("poly", axis + x - length // 2, bottom, axis + x + length // 2, top)


def supply_rail(lay, kind, x0, x1, y):
    """Metal-1 rail 0.48 um high from y, on a tap of its own."""
    lay.box("met1", x0, y, x1, y + 480)
    lay.box("tap", x0 + 100, y + 60, x1 - 100, y + 420)
    lay.box("psdm" if kind == "n" else "nsdm", x0 - 25, y - 65, x1 + 25, y + 545)
    lay.box("li", x0 + 100, y + 75, x1 - 100, y + 405)
    x = x0 + 220
    while x + 170 <= x1 - 220:
        lay.box("licon", x, y + 155, x + 170, y + 325)
        lay.box("mcon", x, y + 155, x + 170, y + 325)
        x += 400


def side_tap(lay, x, y0, y1):
    """Vertical p tap 0.36 um wide about x from the top of a rail's tap at y0 up to y1,
    contacted to a metal-1 line on x."""
    lay.box("tap", x - 180, y0, x + 180, y1)
    lay.box("psdm", x - 305, y0 - 125, x + 305, y1 + 125)
    lay.box("li", x - 165, y0 - 15, x + 165, y1 - 15)
    y = y0 + 155
    while y + 170 <= y1 - 155:
        lay.box("licon", x - 85, y, x + 85, y + 170)
        lay.box("mcon", x - 85, y, x + 85, y + 170)
        y += 400


def draw_strongarm(lay, axis, base, top_y, entry):
    """The comparator between axis - HALF_WIDTH and axis + HALF_WIDTH, its VSS rail at base.
    TOPP comes in on metal 4 from the left and TOPN from the right, both at top_y from entry
    off the axis. Returns the top of its VDD rail and the y of the latch inputs, which leave
    on metal 2 to HALF_WIDTH + SLOT // 2 on their own sides."""
    sizes = SIZES["strongarm"]
    width = {name: snap(nm(w)) for name, (w, _) in sizes.items()}
    length = {name: nm(l) for name, (_, l) in sizes.items()}
    tail_w, tail_l = width["XMT"] // 2, length["XMT"]
    inp_w, inn_w, pair_l = snap(width["XM1"] / 2), snap(width["XM2"] / 2), length["XM1"]
    pair_w = max(inp_w, inn_w)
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

    # Move the quad's gates and drains 60 nm out from TAIL when the two inputs differ in
    # width. The wider device's source then keeps 75 nm from the narrower gate's end cap
    # (poly.4) and still reaches 250 nm past its own gate (poly.7).
    spread = 0 if inp_w == inn_w else 60
    gate_x, drain_x = COLUMN // 2 + spread, COLUMN + spread

    # draw the lower quad strip, XM1 left of TAIL, and its gate pads below it on the outer columns
    pad_y = tail_y + tail_w + 130 + 210 + 165
    lower_y = pad_y + 165 + 200
    strip(lay, axis, lower_y, [inp_w, pair_w, inn_w], [-drain_x, 0, drain_x], [])
    for side, pair in ((-1, inp_w), (1, inn_w)):
        gate = side * gate_x
        lay.box("poly", x(gate - pair_l // 2), pad_y - 165, x(gate + pair_l // 2), lower_y + pair + 130)
        lay.box("poly", x(min(gate - pair_l // 2, side * COLUMN)), pad_y - 165,
                x(max(gate + pair_l // 2, side * COLUMN)), pad_y + 165)
        contact_poly(lay, x(side * COLUMN), pad_y)
        via1(lay, x(side * COLUMN), pad_y)
        lay.box("met2", x(min(side * COLUMN, side * INPUT_X)), pad_y - 130, x(max(side * COLUMN, side * INPUT_X)), pad_y + 130)
        via2(lay, x(side * INPUT_X), pad_y)

    # join TAIL through the tail and the quad, and each quad drain to its outer line
    lay.box("met1", x(-130), tail_y, x(130), lower_y + pair_w)
    for side in (-1, 1):
        lay.box("met1", x(side * 2 * COLUMN - 130 * side), lower_y, x(side * drain_x), lower_y + 260)

    # draw the upper quad strip, XN left of TAIL, with the gate pads above it
    upper_y = lower_y + pair_w + 130 + 210 + 130
    strip(lay, axis, upper_y, [inn_w, pair_w, inp_w], [-drain_x, 0, drain_x], [])
    lay.box("met1", x(-130), lower_y, x(130), upper_y + pair_w)
    inn_y = upper_y + pair_w + 360
    inp_y = inn_y + 700
    for gate, top in ((-gate_x, inn_y), (gate_x, inp_y)):
        lay.box("poly", x(gate - pair_l // 2), upper_y - 130, x(gate + pair_l // 2), top)
        contact_poly(lay, x(gate), top)
        via1(lay, x(gate), top)
        via2(lay, x(gate), top)
    lay.box("met3", x(-INPUT_X - 150), inp_y - 150, x(gate_x), inp_y + 150)
    lay.box("met3", x(-gate_x), inn_y - 150, x(INPUT_X + 150), inn_y + 150)

    # Cross the quad drains on metal 2, XP lower, to the outer lines. Keep XN at least 0.5 um
    # above XP, because on a narrow strip the quarter points bring the XN line within the
    # metal-2 spacing of the XP via.
    narrow = min(inp_w, inn_w)
    xp_y = upper_y + snap(narrow / 4)
    xn_y = xp_y + max(snap(narrow / 2), 500)
    cross = {"XP": (xp_y, drain_x, -2 * COLUMN), "XN": (xn_y, -drain_x, 2 * COLUMN)}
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

    # run the input lines up both sides, and bring each top plate in on metal 4 from its side
    for side in (-1, 1):
        lay.box("met3", x(side * INPUT_X - 150), pad_y, x(side * INPUT_X + 150), inp_y)
    for side in (-1, 1):
        via3(lay, x(side * INPUT_X), top_y)
        low, high = sorted([side * (INPUT_X - 185), side * (entry + 185)])
        lay.box("met4", x(low), top_y - 150, x(high), top_y + 150)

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

    # Tap a tall comparator up both outer VSS lines as well. Its VSS rail alone leaves the n
    # devices above the quad out of reach (LU.2).
    if cross_y + cross_w - base > TAP_REACH:
        for side in (-1, 1):
            side_tap(lay, x(side * (LATCH_X + COLUMN)), base + 420, cross_y + cross_w - inverter_n - 400)

    # bring SBI out to the left and RBI to the right on metal 2
    exit_y = load_y + inverter_p // 2
    for side in (-1, 1):
        via1(lay, x(side * LATCH_X), exit_y)
        low, high = sorted([side * (LATCH_X - 130), side * (HALF_WIDTH + SLOT // 2 + 130)])
        lay.box("met2", x(low), exit_y - 130, x(high), exit_y + 130)
    return rail_y + 480, exit_y


def entry(name, mos):
    """Levels of (device, mirror) of a placement entry: NAME, ~NAME (mirrored), A+B side by
    side, A/B stacked from the rail, and @N for the fewest slots of each device."""
    name, _, slots = name.partition("@")
    levels = [[(mos[part.lstrip("~")], part.startswith("~")) for part in level.split("+")]
              for level in name.split("/")]
    return levels, int(slots) if slots else None


def is_device(name):
    return name != "TIE" and not name.startswith(("GAP", "SLOT:", "*"))


def place(row, names, mos):
    for name in names:
        if name == "TIE":
            row.tie()
        elif name.startswith("GAP"):
            row.gap(int(name[3:]))
        elif name.startswith("SLOT:"):
            row.reserve(name[5:])
        else:
            row.column(*entry(name, mos))


def devices_of(names, mos):
    return [dev for name in names if is_device(name) for level in entry(name, mos)[0] for dev, _ in level]


def row_height(names, mos, widest):
    height = 0
    for name in names:
        if not is_device(name):
            continue
        levels, _ = entry(name, mos)
        stack = sum(max(device_height(dev, widest) for dev, _ in level) + 150 for level in levels) - 150
        height = max(height, stack)
    return height


def pin_nets(names, mos, rail):
    return [net for dev in devices_of(names, mos) for net in (dev["g"], dev["s"], dev["d"]) if net != rail]


def place_pairs(rows, pairs, mos):
    """Both rows entry by entry, each pair of entries from the same x."""
    for names in pairs:
        start = max(row.x for row in rows)
        for row, part in zip(rows, names):
            row.gap(start - row.x)
            place(row, part, mos)


def place_mirrored(row, names, axis, mos, split=False):
    """A row about the axis, which lies in the middle of its *GAP entry, with the entries
    right of it wired as mirror images of those on the left; split leaves the gap out of
    the row's rails."""
    middle = next(i for i, name in enumerate(names) if name.startswith("*"))
    half = int(names[middle][4:]) // 2
    left = sum(max(map(sum, row.widths(*entry(name, mos)))) for name in names[:middle])
    start = axis - half - left
    if row.next_slot(start + SLOT // 2) - SLOT // 2 != start:
        raise SystemExit("a row is off the slot grid about its axis; change its axis gap")
    row.x = row.x0 = start
    first = len(row.pins)
    place(row, names[:middle], mos)
    if split:
        row.start_segment(axis + half)
    else:
        row.gap(axis + half - row.x)
    place(row, names[middle + 1:], mos)
    row.close()
    row.mirrored.append((axis, first, len(row.pins)))


def route(row, rail, channel, right=None, axis=None):
    """Pins of a row to their lanes or its rail, mirror pairs first; with right given, pins
    right of the axis go to that channel."""
    pick = (lambda pin: right if right and pin[1][0] > axis else channel)
    paired = set()
    for centre, first, last in row.mirrored:
        section = row.pins[first:last]
        for index, left in enumerate(section):
            if left[3]:
                continue
            cell = (2 * centre - left[1][1], 2 * centre - left[1][0])
            match = next(i for i, pin in enumerate(section)
                         if pin[3] and pin[1] == cell and pin[5] == left[5] and pin[6] == left[6])
            pick(left).pair(row, left, section[match], centre, rail, pick(section[match]))
            paired.update((first + index, first + match))
    for index, pin in enumerate(row.pins):
        if index not in paired:
            pick(pin).pin(row, pin, rail)
    rail_y = row.finish(rail)
    for x in row.ties:
        channel.to_track(x, rail_y, rail)
    return rail_y


# Array rows below the matrix. Each group's drivers and return switches stand together,
# with the slot where its bottom-plate wire comes down through the n row. The main array's
# groups sit under the matrix, with its DAC inverters beside the reference switches. Its
# code buffers and code latches lie to the left, with the slots where the supplies and
# phases rise to the front end, and the dummy array's devices lie to the right.
def buffers(prefix, bits="43210"):
    return [([prefix + "XMBI%sN" % bit, prefix + "XMBO%sN" % bit], [prefix + "XMBI%sP" % bit, prefix + "XMBO%sP" % bit])
            for bit in bits]


def group(prefix, bit):
    if bit == "T":
        return [prefix + "XMCT", "SLOT:" + prefix + "BOTT"], [prefix + "XMPT", prefix + "XMCPT"]
    return ([prefix + "XMN" + bit, prefix + "XMC" + bit, "SLOT:%sBOT%s" % (prefix, bit)],
            [prefix + "XMP" + bit, prefix + "XMCP" + bit])


def references(prefix):
    return [prefix + "XMRN", prefix + "XMCNR"], [prefix + "XMRP", prefix + "XMCPR"]


def inverters(prefix):
    return [prefix + "XMD2", prefix + "XMD4"], [prefix + "XMD1", prefix + "XMD3"]


MAIN_LEFT = ([(["TIE"], ["TIE"])] + buffers("XAP.")
             + [(["XL%dN" % bit], ["XL%dP" % bit]) for bit in (4, 3, 2, 1, 0)]
             + [(["SLOT:VSS", "SLOT:VDD", "SLOT:TRACKB", "SLOT:TRACK", "TIE"], ["TIE"])])
MAIN_GROUPS = [group("XAP.", "4"), group("XAP.", "3"), inverters("XAP."), references("XAP."),
               group("XAP.", "0"), group("XAP.", "1"), group("XAP.", "2"), group("XAP.", "T")]
DUMMY = [(["XAN.XMC", "SLOT:XAN.BOT"], ["XAN.XMCP"]), (["TIE"], ["TIE"])]

# Lanes below the matrix, from the bottom: one for each bottom-plate wire. The main array's
# lanes lie on top, so that its column wires stay short, and its bit-4 lane, which moves
# against the others at mid-scale, has an empty lane between it and them.
MATRIX_TRACKS = ["XAN.BOT", ("XAP.BOT0", "XAP.BOTT"),
                 "XAP.BOT1", "XAP.BOT2", "XAP.BOT3", (), "XAP.BOT4"]
MATRIX_PITCH = 600

# Lanes of the array channel from the bottom, p-row nets low and n-row nets high. Nets of
# one array share a lane with their twin in the other. Nets that lie in the code side alone
# share lanes with nets of the groups, so that the channel is low and the pins and wires
# that cross it are short. Every lane that moves when DAC rises has neighbours that hold
# still or move its own way (PR with DAC, DACB with NR), and the code side's phase lanes,
# which hold nothing under the groups, lie beside PR and the group lanes.
BOTTOM_NETS = tuple("XAP.BOT" + bit for bit in "43210T") + ("XAN.BOT",)
ARRAY_TRACKS = [
    ("VREFP", "BL0"), "VDD", "TRACKB", ("XAP.PR", "BL1"), ("DAC", "BL2"),
    "XAP.G4", "XAP.G3", "XAP.G2", "XAP.G1", "XAP.G0", ("VCM", "BL3"), "VSS",
    ("XAP.DAC2", "B0", "B1", "B2", "B3", "B4"),
    ("VREFN",) + tuple("XAP.BN" + bit for bit in "43210"),
    ("XAP.DACB", "BL4"), "XAP.NR", "TRACK", BOTTOM_NETS,
]

# Front end above the matrix: the sample switches as mirror images about the StrongARM,
# and the rest of the SR latch above it, set side left and reset side right. The axis gaps
# hold the StrongARM with the top-plate risers beside it, and in the latch the wires that
# bring SBI and RBI up.
SWITCHES = (["XSP.XMN1", "XSP.XMN2", "*GAP12000", "~XSN.XMN2", "~XSN.XMN1"],
            ["XSP.XMP1", "XSP.XMP2", "*GAP12800", "~XSN.XMP2", "~XSN.XMP1"])
LATCH = (["XSR.XMP2", "XSR.XMP1", "XSR.XMB3", "*GAP8000", "~XSR.XMB7", "~XSR.XMP3", "~XSR.XMP4"],
         ["XSR.XMN2", "XSR.XMN1", "XSR.XMB4", "*GAP8800", "~XSR.XMB8", "~XSR.XMN3", "~XSR.XMN4"])

# Lanes of each half of the front end from the bottom. The top plates lie nearest their
# switches' n devices, away from the sampling phases.
FRONT_TRACKS = (["TOPP", "VIN", "TRACK", "TRACKB"], ["TOPN", "VCMS", "TRACK", "TRACKB"])
FRONT_PITCH = 500
LATCH_TRACKS = [("XSR.SBI", "XSR.RBI"), ("XSR.SBD", "XSR.RBD"), ("XSR.NS", "XSR.NR"), "Q", "QB"]

# Offsets from the axis in the gaps beside the StrongARM: the top-plate risers, the wires
# that bring SBI and RBI up, and the sampling phases, which cross over the StrongARM on metal 4
RISER_X = HALF_WIDTH + SLOT
EXIT_X = HALF_WIDTH + SLOT // 2
PHASE_X = {"TRACK": HALF_WIDTH + 2 * SLOT, "TRACKB": HALF_WIDTH + 3 * SLOT}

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


def lane_nets(channel):
    return {net for lane in channel.lanes for net in lane}


def check_lanes(name, channel, needed):
    if lane_nets(channel) != set(needed):
        raise SystemExit("%s lanes differ from their nets: %s" % (name, sorted(lane_nets(channel) ^ set(needed))))


def riser(channel, x, y, top, net):
    """Metal 2 from a lane at y to top, with a via at the lane only."""
    channel.vertical(x, y, top, net, far_via=False)
    channel.reach(net, x)


def stack(lay, x, y):
    """Vias from a metal-1 lane up to metal 4."""
    via1(lay, x, y)
    via2(lay, x, y)
    via3(lay, x, y)


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator slice")
    parser.add_argument("output", nargs="?", default=os.path.join(ROOT, "build/layout/slice.gds"))
    args = parser.parse_args()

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
    pairs = MAIN_LEFT + MAIN_GROUPS + DUMMY
    array_n = [name for n_names, _ in pairs for name in n_names]
    array_p = [name for _, p_names in pairs for name in p_names]
    front = [name for names in SWITCHES + LATCH for name in names]
    placed = [dev["name"] for dev in devices_of(array_n + array_p + front, mos)] + [name for name, _ in by_hand]
    assert sorted(placed) == sorted(mos), set(mos) ^ set(placed)
    lay = Layout()

    # size the array rows: p row at the bottom, channel, n row upside down above it
    p_height = row_height(array_p, mos, FINGER_P)
    n_height = row_height(array_n, mos, FINGER_N)
    used = {}
    array = Wires(lay, ARRAY_TRACKS, snap(640 + p_height + 400, 10), used=used)
    n_base = array.top + 940 + n_height
    p_row = Row(lay, "p", 0, False, 0, SLOT // 2, p_height, FINGER_P)
    n_row = Row(lay, "n", n_base, True, 0, 0, n_height, FINGER_N)

    # place the main array's code side, then its groups from the matrix's left edge
    print("slice: placing the array rows")
    place_pairs((n_row, p_row), MAIN_LEFT, mos)
    x0 = SLOT * math.ceil(max(n_row.x, p_row.x) / SLOT)
    for row in (n_row, p_row):
        row.gap(x0 - row.x)
    place_pairs((n_row, p_row), MAIN_GROUPS + DUMMY, mos)
    for row in (n_row, p_row):
        row.close()
    axis = x0 + 5 * COLUMN_PITCH
    print("slice: matrix from x = %.1f um, axis at %.1f um" % (x0 / 1000, axis / 1000))

    # lanes under the matrix, then the matrix
    matrix_lanes = Wires(lay, MATRIX_TRACKS, n_base + 300, MATRIX_PITCH, used)
    y0 = matrix_lanes.top - 200
    bottoms = {net for column in range(1, 9) for net in column_slots(column)}
    check_lanes("matrix", matrix_lanes, bottoms)
    print("slice: drawing the matrix from y = %.1f um" % (y0 / 1000))
    draw_matrix(lay, matrix_lanes, x0, y0, n_row.y(240))

    # bring each bottom-plate wire down through the n row to its group
    for net in sorted(bottoms):
        x = n_row.reserved[net]
        y_low, y_high = array.track_y[net], matrix_lanes.track_y[net]
        if not matrix_lanes.free(x, y_low, y_high, net):
            raise SystemExit("no room for the %s wire at x=%d" % (net, x))
        matrix_lanes.vertical(x, y_low, y_high, net)
        matrix_lanes.reach(net, x)
        array.reach(net, x)

    # front end: switch rows about the axis, the StrongARM between them, the latch above.
    # Keep the metal-3 crossings under the lower bus 1.2 um from the ring's bottom plates
    # (capm.2b).
    bus_y = y0 + 9 * ROW_PITCH + 1000 + UNIT + 140 + 1200 + 700
    front_base = snap(bus_y + 2400 + 1000, 10)
    switch_n = Row(lay, "n", front_base, False, 0, 0, row_height(SWITCHES[0], mos, FINGER_FRONT), FINGER_FRONT, 4)
    channel_y = snap(front_base + 640 + switch_n.height + 400, 10)
    left = Wires(lay, FRONT_TRACKS[0], channel_y, FRONT_PITCH, used)
    right = Wires(lay, FRONT_TRACKS[1], channel_y, FRONT_PITCH, used)
    top_y = left.track_y["TOPP"]
    vdd_top, exit_y = draw_strongarm(lay, axis, front_base, top_y, RISER_X)
    print("slice: StrongARM about x = %.2f um from y = %.2f um" % (axis / 1000, front_base / 1000))
    p_height = row_height(SWITCHES[1], mos, FINGER_FRONT)
    p_base = vdd_top
    if left.top + 940 + p_height > p_base:
        raise SystemExit("the switch p row does not fit below the StrongARM's VDD rail")
    switch_p = Row(lay, "p", p_base, True, 0, SLOT // 2, p_base - left.top - 940, FINGER_FRONT, 4)
    place_mirrored(switch_n, SWITCHES[0], axis, mos, split=True)
    place_mirrored(switch_p, SWITCHES[1], axis, mos, split=True)
    latch_p = Row(lay, "p", p_base - 480, False, 0, SLOT // 2, row_height(LATCH[0], mos, FINGER_FRONT),
                  FINGER_FRONT, 4)
    latch = Wires(lay, LATCH_TRACKS, snap(latch_p.y(640 + latch_p.height + 400), 10), used=used)
    n_height = row_height(LATCH[1], mos, FINGER_FRONT)
    latch_n = Row(lay, "n", latch.top + 940 + n_height, True, 0, 0, n_height, FINGER_FRONT, 4)
    place_mirrored(latch_p, LATCH[0], axis, mos)
    place_mirrored(latch_n, LATCH[1], axis, mos)
    check_lanes("left front", left, pin_nets(SWITCHES[0][:2] + SWITCHES[1][:2], mos, None))
    check_lanes("right front", right, pin_nets(SWITCHES[0][3:] + SWITCHES[1][3:], mos, None))
    check_lanes("latch", latch, pin_nets(LATCH[0], mos, "VDD") + pin_nets(LATCH[1], mos, "VSS"))

    # take SBI and RBI from the StrongARM up to the latch
    for net, side in (("XSR.SBI", -1), ("XSR.RBI", 1)):
        riser(latch, axis + side * EXIT_X, latch.track_y[net], exit_y, net)

    # cross each sampling phase over the StrongARM on metal 4, above its inputs
    for index, (net, offset) in enumerate(PHASE_X.items()):
        y = top_y + 5000 + index * 800
        for channel, side in ((left, -1), (right, 1)):
            x = axis + side * offset
            riser(channel, x, channel.track_y[net], y, net)
            via2(lay, x, y)
            via3(lay, x, y)
        lay.box("met4", axis - offset - 185, y - 150, axis + offset + 185, y + 150)

    # draw the top plates up to the StrongARM's inputs, with the switch lanes joined there
    print("slice: drawing the matrix top plates")
    draw_top_plates(lay, x0, y0, bus_y, {"TOPP": axis - RISER_X, "TOPN": axis + RISER_X}, top_y)
    for channel, net, side in ((left, "TOPP", -1), (right, "TOPN", 1)):
        channel.reach(net, axis + side * RISER_X)
        stack(lay, axis + side * RISER_X, top_y)

    # wire the device pins to their lanes or rails, mirror pairs first
    print("slice: wiring")
    tops = {"VSS": latch_n.y(240), "VDD": p_base - 240, "TRACKB": left.track_y["TRACKB"],
            "TRACK": left.track_y["TRACK"]}
    check_lanes("array", array, pin_nets(array_n, mos, "VSS") + pin_nets(array_p, mos, "VDD")
                + list(bottoms) + list(tops))
    for net, top in tops.items():
        array.claim(n_row.reserved[net], array.track_y[net], top, net)
        array.reach(net, n_row.reserved[net])
    route(p_row, "VDD", array)
    route(n_row, "VSS", array)
    route(switch_n, "VSS", left, right, axis)
    route(switch_p, "VDD", left, right, axis)
    route(latch_p, "VDD", latch)
    latch_vss = route(latch_n, "VSS", latch)
    for net in PHASE_X:
        right.reach(net, right.track_x["TOPN"][1])

    # join the switch rows' VSS rails to the StrongARM's across the gaps
    gap = int(SWITCHES[0][2][4:]) // 2
    for side in (-1, 1):
        low, high = sorted([axis + side * (HALF_WIDTH - 100), axis + side * (gap + 100)])
        lay.box("met1", low, front_base, high, front_base + 480)

    # run the supplies and phases up left of the matrix: the phases to the switch lanes, the
    # supplies to the front end's rails, drawn out to them
    for net in tops:
        x = n_row.reserved[net]
        lay.box("met2", x - 130, array.track_y[net] - 160, x + 130, tops[net] + 160)
        array.via1(x, array.track_y[net])
        array.via1(x, tops[net])
        if net.startswith("TRACK"):
            left.reach(net, x)
    starts = {"VDD": [(p_base - 240, min(switch_p.segments[0][0], latch_p.segments[0][0]))],
              "VSS": [(front_base + 240, switch_n.segments[0][0]), (latch_vss, latch_n.segments[0][0])]}
    for net, rails in starts.items():
        x = n_row.reserved[net]
        for y, end in rails:
            lay.box("met1", x - 130, y - 240, end + 100, y + 240)
            array.via1(x, y)

    for channel in (array, matrix_lanes, left, right, latch):
        channel.draw_tracks()

    # label the ports
    for net in PORTS:
        if net in ("VDD", "VSS", "CMP"):
            continue
        channel = next(c for c in (array, left, right, latch) if net in c.track_x)
        lay.label("met1", net, channel.track_x[net][0], channel.track_y[net])
    lay.label("met1", "VDD", 400, p_row.y(240))
    lay.label("met1", "VSS", 400, n_row.y(240))

    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    lay.write(args.output)
    box = lay.top.dbbox()
    print("slice: %s, %.1f x %.1f um" % (args.output, box.width(), box.height()))


if __name__ == "__main__":
    main()
