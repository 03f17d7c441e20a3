#!/usr/bin/env python3
# holdpll vco layout

import argparse
import itertools
import math
import sys
from pathlib import Path

import klayout.db as db

# Kit layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)

GRID = 0.005

# Device geometry (um)
SD = 0.59            # diffusion beside the gate: 0.15 to the contact, 0.17 contact, 0.27 to the gate
CONTACT_X = 0.15
GATE_PAD = 0.45      # gate contact above the diffusion
DEVICE_GAP = 0.35    # diffusion gap inside a run, implants bridged
BANK_GAP = 0.7       # bank devices keep separate implants
RUN_GAP = 1.3        # between an nfet run and a pfet run's well
TRACK_PITCH = 0.64   # met3 tracks: 0.34 wide, 0.3 apart
TRACK_WIDTH = 0.34
STRAP = 0.28         # met2 riser width
LINK = 0.33          # met4 link width
POWER_LINK = 0.8     # met4 link of vring and vss, two via3 cuts at each track

# MIM band bank
UNIT = 1.38          # capm side, replaced by the schematic's
UNIT_GAP = 0.84
GROUP_GAP = 1.5      # bottom plates of different bits stay 1.2 apart
ROW_GAP = 2.1        # the lower plate's tab keeps 1.34 from the upper capm
PLATE = 0.14
TAB = 0.5
DROP = 1.95          # a DC path's drain pad, 1.2 clear of the bit tabs


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    """The top cell and its shapes, in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vco")
        self.layers = {}

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.layers[layer]).insert(db.DBox(x0, y0, x1, y1))

    def centred(self, layer, x, y, width, height):
        # Snap the centre, not the edges, so that a cut keeps its size
        x, y = snap(x), snap(y)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, name, x, y):
        if MET3_LABEL not in self.layers:
            self.layers[MET3_LABEL] = self.layout.layer(*MET3_LABEL)
        self.top.shapes(self.layers[MET3_LABEL]).insert(db.DText(name, db.DTrans(snap(x), snap(y))))
        self.centred(MET3_PIN, x, y, 0.3, 0.3)


SIZES = {}


def read_sizes(path):
    """w and l of every device of the vco subcircuit, keyed by instance name without its X."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        if "w" in values and "l" in values:
            sizes[fields[0][1:]] = (float(values["w"]), float(values["l"]))
    if not sizes:
        raise ValueError(f"{path}: no devices")
    return sizes


class Device:
    def __init__(self, name, kind, d, g, s, down=(), fingers=1, size_of=None):
        """A transistor sized as the schematic's instance of that name, split into equal fingers."""
        key = "M" + (size_of or name)
        if key not in SIZES:
            raise KeyError(f"no device {key} in the schematic")
        w, l = SIZES[key]
        self.name, self.kind, self.w, self.l = name, kind, round(w / fingers, 3), l
        self.nets = {"d": d, "g": g, "s": s}
        self.down = set(down)    # terminals wired down to the band bank below the row

    @property
    def width(self):
        return 2 * SD + self.l


class Tap:
    def __init__(self, kind):
        self.kind = kind     # "n" for a substrate tap to vss, "p" for a well tap to vring in a pfet run
        self.name = "tap"
        self.w = 0.41
        self.nets = {"t": "vss" if kind == "n" else "vring"}
        self.down = set()

    @property
    def width(self):
        return 0.41


def contacts(start, length, size, pitch, margin):
    """Centres of as many cuts as fit along a span with a margin at both ends."""
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-9) + 1)
    used = (count - 1) * pitch
    first = snap(start + length / 2 - used / 2)
    return [first + k * pitch for k in range(count)]


def draw_sd(lay, x, y0, w):
    """Contact column of one source or drain centred at x. Returns the met1 strip's (bottom, top)."""
    cuts = contacts(y0, w, 0.17, 0.34, 0.08)
    for cy in cuts:
        lay.centred(LICON, x, cy, 0.17, 0.17)
    li_bottom, li_top = cuts[0] - 0.085 - 0.08, cuts[-1] + 0.085 + 0.08
    lay.box(LI, x - 0.165, li_bottom, x + 0.165, li_top)
    vias = contacts(li_bottom, li_top - li_bottom, 0.17, 0.36, 0.0)
    for cy in vias:
        lay.centred(MCON, x, cy, 0.17, 0.17)
    m1_bottom = min(vias[0] - 0.085 - 0.06, li_bottom)
    m1_top = max(vias[-1] + 0.085 + 0.06, m1_bottom + 0.42)
    lay.box(MET1, x - 0.145, m1_bottom, x + 0.145, m1_top)
    return m1_bottom, m1_top


def draw_device(lay, dev, x, y0, flip=False):
    """Draw one single-finger transistor with its diffusion's lower left at (x, y0).

    The source is on the left, or on the right when flipped. Returns {terminal: (x, y of the via1)}.
    """
    w, l = dev.w, dev.l
    right = x + dev.width
    lay.box(DIFF, x, y0, right, y0 + w)
    implant = NSDM if dev.kind == "n" else PSDM
    lay.box(implant, x - 0.125, y0 - 0.125, right + 0.125, y0 + w + 0.125)

    # Gate with its contact above the diffusion
    gx = x + SD + l / 2
    lay.box(POLY, x + SD, y0 - 0.13, x + SD + l, y0 + w + GATE_PAD)
    pad_y = y0 + w + GATE_PAD + 0.165
    lay.centred(POLY, gx, pad_y, max(0.33, l), 0.33)
    lay.centred(LICON, gx, pad_y, 0.17, 0.17)
    lay.centred(NPC, gx, pad_y, max(0.37, l + 0.2), 0.37)
    lay.centred(LI, gx, pad_y, 0.33, 0.33)
    lay.centred(MCON, gx, pad_y, 0.17, 0.17)
    lay.box(MET1, gx - 0.145, pad_y - 0.145, gx + 0.145, pad_y + 0.385)
    gate_via = pad_y + 0.225

    terminals = {"g": (gx, gate_via)}
    sides = (x + CONTACT_X + 0.085, right - CONTACT_X - 0.085)
    for name, cx in zip(("d", "s") if flip else ("s", "d"), sides):
        bottom, top = draw_sd(lay, cx, y0, w)
        terminals[name] = (cx, bottom + 0.16 if name in dev.down else top - 0.16)
    return terminals


def draw_tap(lay, tap, x, y0):
    size = tap.width
    lay.box(TAP, x, y0, x + size, y0 + size)
    implant = PSDM if tap.kind == "n" else NSDM
    lay.box(implant, x - 0.125, y0 - 0.125, x + size + 0.125, y0 + size + 0.125)
    cx, cy = x + size / 2, y0 + size / 2
    lay.centred(LICON, cx, cy, 0.17, 0.17)
    lay.centred(LI, cx, cy, 0.33, 0.41)
    lay.centred(MCON, cx, cy, 0.17, 0.17)
    lay.box(MET1, cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.45)
    return {"t": (cx, cy + 0.29)}


def via1(lay, x, y):
    lay.centred(VIA1, x, y, 0.15, 0.15)
    lay.centred(MET1, x, y, 0.29, 0.32)


def via2(lay, x, y):
    """The met3 above is a track or a plate tab, which encloses the cut on its own."""
    lay.centred(VIA2, x, y, 0.2, 0.2)
    lay.centred(MET2, x, y, STRAP, 0.37)


def via3(lay, x, y, width=LINK):
    for dx in ((-0.2, 0.2) if width > 0.6 else (0.0,)):
        lay.centred(VIA3, x + dx, y, 0.2, 0.2)
    lay.centred(MET4, x, y, width, 0.33)


def riser(lay, x, y_from, y_to):
    """met2 from a via1 at y_from to a via2 at y_to."""
    via1(lay, x, y_from)
    low, high = sorted((y_from, y_to))
    lay.box(MET2, x - STRAP / 2, low - 0.16, x + STRAP / 2, high + 0.185)
    via2(lay, x, y_to)


# Netlist, as in the vco subcircuit

FINGER = 4.0             # widest finger of a split enable switch
OTHER = {"a": "b", "b": "a"}


def fingers(name, kind, d, g, s):
    """A wide device as equal fingers of at most FINGER."""
    if "M" + name not in SIZES:
        raise KeyError(f"no device M{name} in the schematic")
    count = max(1, math.ceil(SIZES["M" + name][0] / FINGER - 1e-9))
    return [Device(f"{name}_{k}", kind, d, g, s, fingers=count, size_of=name) for k in range(count)]


def stage_half(ring, stage):
    """One ring's half of a stage row, as runs of one well type from the bank to the axis.

    The couplers whose drain is this ring's node stand next to the axis, so only their gates cross it.
    """
    other = OTHER[ring]
    node, prev, tail = f"{ring}{stage}", f"{ring}{(stage + 2) % 3}", f"tail{stage}"
    first = stage == 0
    pull_up = Device(f"p{node}", "p", node, prev, f"{node}_u" if first else "vring")
    starved = Device(f"n{node}", "n", node, prev, f"{node}_s" if first else tail)
    direct = Device(f"d{node}", "n", node, prev, f"{node}_d" if first else "vss")
    ctl = Device(f"ctl{stage}{ring}", "n", tail, "vctrl", "vss", fingers=2, size_of=f"ctl{stage}")
    brk = Device(f"brk{stage}{ring}", "p", tail, "vctrl", "vring", fingers=2, size_of=f"brk{stage}")
    n_run = [Tap("n"), ctl, direct, starved]
    p_run = [Tap("p"), brk, pull_up]
    if first:
        out = "outp" if ring == "a" else "outn"
        hold_p = Device(f"hp{node}", "p", node, "en_t" if ring == "a" else "vring", "vring")
        hold_n = Device(f"hn{node}", "n", node, "vss" if ring == "a" else "en_b", "vss")
        n_run += [hold_n, Device(f"{out}n", "n", out, node, "vss")]
        p_run += [hold_p, Device(f"{out}p", "p", out, node, "vring")]
    p_run.append(Device(f"xp{other}{stage}", "p", node, f"{other}{stage}", "vring"))
    centre = [Device(f"xn{other}{stage}", "n", node, f"{other}{stage}", "vss"), Tap("n")]
    return [n_run, p_run, centre]


def stage_centre(stage):
    return Device(f"flr{stage}", "n", f"tail{stage}", "ibv", "vss")


def control_half(ring):
    """Enable switches of one ring's stage 0, with one phase of the enable driver and half of the select inverters.

    Ring a's side has the pass gate and inverter that drive en_b, ring b's the two inverters that drive en_t.
    """
    node = f"{ring}0"
    switches_n = (fingers(f"n{node}en", "n", f"{node}_s", "en_t", "tail0")
                  + fingers(f"d{node}en", "n", f"{node}_d", "en_t", "vss"))
    switches_p = fingers(f"p{node}en", "p", f"{node}_u", "en_b", "vring")
    if ring == "a":
        enable_n = (fingers("tgn", "n", "en_passed", "vring", "en")
                    + fingers("enn", "n", "en_b", "en_passed", "vss"))
        enable_p = (fingers("tgp", "p", "en_passed", "vss", "en")
                    + fingers("enp", "p", "en_b", "en_passed", "vring"))
        bits = (0, 1)
    else:
        enable_n = (fingers("ein", "n", "en_inverted", "en", "vss")
                    + fingers("etn", "n", "en_t", "en_inverted", "vss"))
        enable_p = (fingers("eip", "p", "en_inverted", "en", "vring")
                    + fingers("etp", "p", "en_t", "en_inverted", "vring"))
        bits = (3, 2)
    sel_n = [Device(f"seln{bit}", "n", f"sel{bit}", f"band{bit}", "vss") for bit in bits]
    sel_p = [Device(f"selp{bit}", "p", f"sel{bit}", f"band{bit}", "vring") for bit in bits]
    return [[Tap("n"), *switches_n, *enable_n, *sel_n], [Tap("p"), *switches_p, *enable_p, *sel_p]]


def bank_devices(node):
    """Switch and DC path of each bit, in the order drawn from the bank's outer edge."""
    devices = {}
    for bit in range(4):
        devices[f"sw{bit}"] = Device(f"sw{node}_{bit}", "n", f"{node}_bit{bit}", f"sel{bit}", "vss", down="d")
        devices[f"dc{bit}"] = Device(f"dc{node}_{bit}", "n", node, f"band{bit}", f"{node}_bit{bit}", down="sd")
    return devices


# Floorplan

SIDE = 7.6               # band and select links outside each bank
LEFT_BANK = SIDE
SIDE_PITCH = 0.85
TOP_UNITS = {2: 4, 1: 2, 0: 1}
PAIR = 2 * 1.33 + BANK_GAP       # a switch and its DC path, side by side
BANK = {}
ZONES = {}
RING_NODES = {f"{ring}{stage}": ring for ring in "ab" for stage in range(3)}


def plan_bank(unit):
    """Capm columns of both rows and the places of the bank devices, from the unit's side."""
    column = unit + UNIT_GAP
    starts = {2: 0.0}
    starts[1] = starts[2] + TOP_UNITS[2] * column - UNIT_GAP + GROUP_GAP
    starts[0] = starts[1] + TOP_UNITS[1] * column - UNIT_GAP + GROUP_GAP
    BANK.update(unit=unit, column=column, starts=starts, width=7 * column + unit + 2 * PLATE + 0.2)

    # Start bit 2's pair after the tap and bit 3's after it, then centre the pairs of bits 1 and 0 on
    # their plates where the previous pair leaves room
    origin = {2: 0.2 + 0.41 + BANK_GAP}
    origin[3] = origin[2] + PAIR + BANK_GAP
    for bit in (1, 0):
        centre = starts[bit] + (TOP_UNITS[bit] * column - UNIT_GAP) / 2
        origin[bit] = max(centre - 1.68, origin[bit + 2 if bit == 1 else 1] + PAIR + BANK_GAP)
    for bit in (2, 1, 0):
        risers = (origin[bit] + 1.095, origin[bit] + 2.265)
        plate = (starts[bit], starts[bit] + TOP_UNITS[bit] * column - UNIT_GAP)
        if risers[0] < plate[0] or risers[1] > plate[1] + 0.5:
            raise ValueError(f"bit {bit}'s pair misses its plate at unit {unit}")
    order = sorted(origin, key=origin.get)
    places = [("tap", 0.2)]
    for bit in order:
        places += [(f"sw{bit}", origin[bit]), (f"dc{bit}", origin[bit] + 1.33 + BANK_GAP)]
    inner_tap = origin[order[-1]] + PAIR + BANK_GAP
    if inner_tap + 0.41 > BANK["width"]:
        raise ValueError(f"no room for the bank's inner tap at unit {unit}")
    BANK["devices"] = places + [("tap", inner_tap)]


def top_row_x(bit, column):
    """Left edge of a capm unit of the upper row, from the bank's outer edge."""
    return BANK["starts"][bit] + column * BANK["column"]


def place_runs(runs, x0):
    """Left edge of every item of a row's runs, with the gaps of their wells.

    A long run gets a second tap at its end, to keep every diffusion within 15 um of a tap.
    """
    placed, x = [], x0
    for index, run in enumerate(runs):
        if len(run) > 6:
            run = run + [Tap(run[0].kind)]
        if index:
            x += RUN_GAP
        for k, item in enumerate(run):
            if k:
                x += DEVICE_GAP
            placed.append((item, x))
            x += item.width
    return placed, x


def shape_of(item):
    return (item.kind, item.width, item.w, getattr(item, "l", None))


def place_mirrored(left, right, centre, axis, matched=True):
    """Ring a's half left of the axis, ring b's half as its mirror image, a centre device on the axis.

    A matched row must have the same devices in both halves. Returns [(item, x of its left edge,
    flipped)] in x order and the row's half width.
    """
    placed_left, end_left = place_runs(left, 0.0)
    placed_right, end_right = place_runs(right, 0.0)
    if matched and [shape_of(item) for item, _ in placed_left] != [shape_of(item) for item, _ in placed_right]:
        raise ValueError("ring b's row is not the mirror image of ring a's: "
                         + " ".join(item.name for item, _ in placed_right))
    middle = DEVICE_GAP + centre.width / 2 if centre else DEVICE_GAP / 2
    items = [(item, x + axis - end_left - middle, False) for item, x in placed_left]
    items += [(item, axis + end_right + middle - x - item.width, True) for item, x in placed_right]
    if centre:
        items.append((centre, axis - centre.width / 2, False))
    return sorted(items, key=lambda entry: entry[1]), max(end_left, end_right) + middle


def well_boxes(lay, placed, top):
    """nwell over each pfet run, with room for the implants of its tap."""
    runs, current = [], []
    for item, x, _ in placed:
        if item.kind == "p":
            current.append((item, x))
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    for run in runs:
        left = run[0][1] - 0.35
        right = run[-1][1] + run[-1][0].width + 0.35
        tallest = max(item.w for item, _ in run)
        lay.box(NWELL, left, top - tallest - 0.35, right, top + 0.35)


def zone_of(net, x):
    """Bank side, core, or 'x' for a ring node's point near the axis, on the track that crosses it."""
    if x < ZONES["core"][0]:
        return "left"
    if x > ZONES["core"][1]:
        return "right"
    if net in RING_NODES and abs(x - ZONES["axis"]) < CROSS:
        return "x"
    return "core"


def parse_entry(entry):
    """'net', 'net@zone', or 'net!n' for a wide track over n rows."""
    name, _, rows = entry.partition("!")
    net, _, zone = name.partition("@")
    return net, zone, int(rows) if rows else 1


class Router:
    """Risers from device terminals to met3 tracks, and met4 links between tracks."""

    def __init__(self, lay, tracks):
        self.lay = lay
        self.tracks = tracks
        self.points = []        # (channel, net, x, zone)
        self.risers = []        # (channel, net, x, y of the via1)
        self.links = []         # (net, x, [(channel, zone)], width)
        self.tongues = []       # (net, x, channel, y of the plate edge)
        self.channel_y = {}
        self.entries = {}       # (channel, net, zone) -> (row, rows)
        for channel, rows in tracks.items():
            for index, row in enumerate(rows):
                for entry in row:
                    net, zone, span = parse_entry(entry)
                    self.entries[(channel, net, zone)] = (index, span)

    def point(self, channel, net, x, zone=None):
        self.points.append((channel, net, x, zone_of(net, x) if zone is None else zone))

    def terminal(self, channel, net, x, y):
        self.risers.append((channel, net, x, y))
        self.point(channel, net, x)

    def link(self, net, x, stops, width=LINK):
        """A met4 link at x through the tracks of (channel, zone) stops; zone None takes the point's own."""
        self.links.append((net, x, stops, width))
        for channel, zone in stops:
            for dx in ((-0.25, 0.25) if width > 0.6 else (0.0,)):
                self.point(channel, net, x + dx, zone)

    def entry(self, channel, net, zone):
        for key in ((channel, net, zone), (channel, net, "")):
            if key in self.entries:
                return key
        raise ValueError(f"channel {channel}: {net} ({zone}) has no track")

    def track(self, key):
        """Centre and width of an entry's track."""
        channel = key[0]
        index, span = self.entries[key]
        y = self.channel_y[channel] + TRACK_WIDTH / 2 + (index + (span - 1) / 2) * TRACK_PITCH
        return y, TRACK_WIDTH + (span - 1) * TRACK_PITCH

    def y_of(self, channel, net, x, zone=None):
        return self.track(self.entry(channel, net, zone_of(net, x) if zone is None else zone))[0]

    def spans(self):
        """x extent of every track entry from its points."""
        xs = {}
        for channel, net, x, zone in self.points:
            xs.setdefault(self.entry(channel, net, zone), []).append(x)
        spans = {}
        for key, v in xs.items():
            # Keep a short track over the metal's minimum area
            middle, half = (min(v) + max(v)) / 2, max((max(v) - min(v)) / 2 + 0.3, 0.5)
            spans[key] = (middle - half, middle + half)
        return spans

    def draw(self):
        lay = self.lay
        spans = self.spans()

        # Tracks, each row checked for overlaps and for the rows that a wide track covers
        for channel, rows in self.tracks.items():
            covered = set()
            for index, row in enumerate(rows):
                if index in covered and row:
                    raise ValueError(f"channel {channel}: row {index} lies under a wide track")
                used = []
                for entry in row:
                    net, zone, span = parse_entry(entry)
                    key = (channel, net, zone)
                    if key not in spans:
                        raise ValueError(f"channel {channel}: no points for {entry}")
                    covered.update(range(index + 1, index + span))
                    used.append((*spans[key], entry))
                for (start, end, first), (other_start, other_end, second) in itertools.combinations(used, 2):
                    apart = max(start - other_end, other_start - end)
                    if parse_entry(first)[0] != parse_entry(second)[0] and apart < TRACK_PITCH - TRACK_WIDTH:
                        raise ValueError(f"channel {channel}: {first} and {second} overlap on row {index}")
                for start, end, entry in used:
                    net, zone, _ = parse_entry(entry)
                    y, width = self.track((channel, net, zone))
                    lay.box(MET3, start, y - width / 2, end, y + width / 2)

        # Risers, links and plate tongues. Every riser and jumper to a crossing track reaches the
        # highest one in its channel, so that ring a's wiring there is the same as ring b's.
        crossing = {}
        for (channel, net, zone) in self.entries:
            if zone == "x":
                y = self.track((channel, net, zone))[0]
                crossing[channel] = max(crossing.get(channel, y), y)
        for channel, net, x, y in self.risers:
            key = self.entry(channel, net, zone_of(net, x))
            riser(lay, x, y, self.track(key)[0])
            if key[2] == "x":
                lay.box(MET2, x - STRAP / 2, y, x + STRAP / 2, crossing[channel] + 0.185)
        for net, x, stops, width in self.links:
            ys = [self.y_of(channel, net, x, zone) for channel, zone in stops]
            for y in ys:
                via3(lay, x, y, width)
            reach = [crossing[channel] for channel, zone in stops if zone == "x"]
            lay.box(MET4, x - width / 2, min(ys) - 0.165, x + width / 2, max(ys + reach) + 0.165)
        for net, x, channel, bottom in self.tongues:
            y = self.y_of(channel, net, x)
            via3(lay, x, y)
            lay.box(MET4, x - LINK / 2, bottom, x + LINK / 2, y + 0.165)

    def label(self, net, channel):
        """A port label at the left end of the net's track."""
        key = self.entry(channel, net, "")
        start, _ = self.spans()[key]
        self.lay.label(net, start + 0.3, self.track(key)[0])

    def plan(self):
        for key, (start, end) in sorted(self.spans().items(), key=lambda item: (item[0][0], self.entries[item[0]])):
            channel, net, zone = key
            print(f"channel {channel} row {self.entries[key][0]:2d} {net + ('@' + zone if zone else ''):10s} "
                  f"{start - ZONES['axis']:8.2f} .. {end - ZONES['axis']:8.2f}")


def draw_bank(lay, router, node, channel, base, side, right_edge):
    """Band bank of one ring node: capm units, their bit plates, and the switches above them."""
    def at(rel, width=0.0):
        return LEFT_BANK + rel if side == "left" else right_edge - rel - width

    def hbox(layer, rel0, y0, rel1, y1):
        lay.box(layer, at(rel0), y0, at(rel1), y1)

    unit = BANK["unit"]
    top_base = base + unit + ROW_GAP
    island_top = {3: base + unit + PLATE}
    for bit in (2, 1, 0):
        island_top[bit] = top_base + unit + PLATE

    # Capacitor units, bottom plates and the top-plate met4
    units = {3: [(k * BANK["column"], base) for k in range(8)]}
    for bit, count in TOP_UNITS.items():
        units[bit] = [(top_row_x(bit, k), top_base) for k in range(count)]
    for bit, cells in units.items():
        left = cells[0][0] - PLATE
        right = cells[-1][0] + unit + PLATE
        hbox(MET3, left, cells[0][1] - PLATE, right, cells[0][1] + unit + PLATE)
        for rel, y in cells:
            hbox(CAPM, rel, y, rel + unit, y + unit)
            for dx in (-0.2, 0.2):
                for dy in (-0.2, 0.2):
                    lay.centred(VIA3, at(rel + unit / 2) + dx, y + unit / 2 + dy, 0.2, 0.2)
    plate_right = 7 * BANK["column"] + unit
    # Join the two rows' top plates by one met4 strip only, since met4 over the gap adds to the bit plates
    hbox(MET4, -0.1, base - 0.1, plate_right + 0.1, base + unit + 0.1)
    hbox(MET4, -0.1, top_base - 0.1, plate_right + 0.1, top_base + unit + 0.1)
    hbox(MET4, plate_right - 0.2 - LINK / 2, base, plate_right - 0.2 + LINK / 2, top_base)

    # Switches and DC paths, with their bit terminals wired down to the plates. Each DC path's drain
    # drops to the top-plate met4 beside its bit tab, so the node's track need not run over the bank.
    devices = bank_devices(node)
    top = top_base + unit + PLATE + TAB + 0.7 + max(device.w for device in devices.values())
    down = {}
    for name, rel in BANK["devices"]:
        item = Tap("n") if name == "tap" else devices[name]
        x = at(rel, item.width)
        if name == "tap":
            terminals = draw_tap(lay, item, x, top - item.w)
        else:
            terminals = draw_device(lay, item, x, top - item.w, flip=side == "right")
        for terminal, (tx, ty) in terminals.items():
            net = item.nets[terminal]
            if net == node:
                pad = island_top[2] + DROP
                riser(lay, tx, ty, pad)
                lay.centred(MET3, tx, pad, 0.5, 0.5)
                via3(lay, tx, pad)
                lay.box(MET4, tx - LINK / 2, top_base + unit, tx + LINK / 2, pad + 0.165)
            elif terminal in item.down:
                down.setdefault(int(name[-1]), []).append((tx, ty))
            else:
                router.terminal(channel, net, tx, ty)
    for bit, risers in down.items():
        xs = [tx for tx, _ in risers]
        tab_bottom = island_top[bit]
        lay.box(MET3, min(xs) - 0.25, tab_bottom, max(xs) + 0.25, tab_bottom + TAB)
        for tx, ty in risers:
            riser(lay, tx, ty, tab_bottom + TAB / 2)

    # Top plates up to the node's track
    router.tongues.append((node, at(plate_right - 0.2), channel, top_base + unit))
    router.point(channel, node, at(plate_right - 0.2))
    return top


def draw_row(lay, router, placed, top, channel):
    """Devices hang from a common top edge, so every riser to the channel above is short."""
    well_boxes(lay, placed, top)

    # Bridge the implants of neighbouring devices of one type, which sit closer than the implant spacing
    for (first, x_first, _), (second, x_second, _) in zip(placed, placed[1:]):
        taps = isinstance(first, Tap) + isinstance(second, Tap)
        if taps == 1 or first.kind != second.kind:
            continue
        implant = NSDM if (first.kind == "n") != (taps == 2) else PSDM
        lay.box(implant, x_first + first.width, top - min(first.w, second.w) - 0.125, x_second, top + 0.125)

    for item, x, flip in placed:
        if isinstance(item, Tap):
            terminals = draw_tap(lay, item, x, top - item.w)
        else:
            terminals = draw_device(lay, item, x, top - item.w, flip=flip)
        for terminal, (tx, ty) in terminals.items():
            router.terminal(channel, item.nets[terminal], tx, ty)


def mirror_net(net):
    """The net in ring b's place of a net of ring a's half, itself for a shared net."""
    pairs = {"en_t": "en_b", "en_b": "en_t", "outp": "outn", "outn": "outp"}
    if net in pairs:
        return pairs[net]
    if net[:1] in OTHER and net[1:2].isdigit():
        return OTHER[net[0]] + net[1:]
    return net


def add_links(router, axis, right_edge):
    """met4 links at their offsets from the axis, mirrored for ring b or doubled for a shared net."""
    for net, offset, channels in LINKS:
        stops = [(channel, None) for channel in channels]
        width = POWER_LINK if net in ("vring", "vss") else LINK
        if offset == 0:
            router.link(net, axis, stops, width)
            continue
        router.link(net, axis + offset, stops, width)
        router.link(mirror_net(net), axis - offset, stops, width)

    # Jumpers from each ring node's own track to the one that crosses the axis to its couplers' gates
    for stage in range(3):
        router.link(f"a{stage}", axis - JUMPER, [(stage, None), (stage, "x")])
        router.link(f"b{stage}", axis + JUMPER, [(stage, None), (stage, "x")])

    # Band and select lines down the outer edges
    for k, net in enumerate(SIDE_NETS):
        router.link(net, LEFT_BANK - 0.8 - k * SIDE_PITCH, [(channel, None) for channel in range(4)])
        router.link(net, right_edge + 0.8 + k * SIDE_PITCH, [(channel, None) for channel in range(4)])


def build(plan=False):
    lay = Layout()
    router = Router(lay, TRACKS)
    units = {size for name, size in SIZES.items() if name.startswith("C")}
    if len(units) != 1 or len(set(next(iter(units)))) != 1:
        raise ValueError(f"the band bank needs one square capacitor unit, the schematic has {sorted(units)}")
    plan_bank(next(iter(units))[0])

    # Put the axis so that the widest stage row clears both banks
    rows = [(stage_half("a", stage), stage_half("b", stage), stage_centre(stage)) for stage in range(3)]
    core_left = LEFT_BANK + BANK["width"]
    axis = core_left + 0.6 + max(place_mirrored(*row, 0.0)[1] for row in rows)
    right_edge = 2 * axis - LEFT_BANK
    ZONES.update(core=(core_left, 2 * axis - core_left), axis=axis)

    # Stage rows: banks of a and b at the sides, the stage's devices between
    floor = 0.0
    for stage, row in enumerate(rows):
        base = floor + 1.2 + PLATE + 0.2 if stage else 0.0
        top = draw_bank(lay, router, f"a{stage}", stage, base, "left", right_edge)
        draw_bank(lay, router, f"b{stage}", stage, base, "right", right_edge)
        draw_row(lay, router, place_mirrored(*row, axis)[0], top, stage)
        router.channel_y[stage] = top + 1.1
        floor = router.channel_y[stage] + len(TRACKS[stage]) * TRACK_PITCH

    # Control row over the core, and the supply rails over it
    control = [control_half("a"), control_half("b")]
    switches = [[shape_of(item) for run in half for item in run if "0en_" in item.name] for half in control]
    if switches[0] != switches[1]:
        raise ValueError("ring b's enable switches are not the mirror image of ring a's")
    top = floor + 0.5 + max(item.w for half in control for run in half for item in run)
    draw_row(lay, router, place_mirrored(*control, None, axis, matched=False)[0], top, 3)
    router.channel_y[3] = top + 1.1
    router.channel_y[4] = router.channel_y[3] + len(TRACKS[3]) * TRACK_PITCH + 0.3
    add_links(router, axis, right_edge)
    if plan:
        router.plan()
        return lay
    router.draw()
    for net, channel in LABELS:
        router.label(net, channel)
    top = router.channel_y[4] + len(TRACKS[4]) * TRACK_PITCH + 0.5
    lay.box(BOUNDARY, -0.5, -0.5, right_edge + SIDE + 0.5, top)
    return lay


def main():
    parser = argparse.ArgumentParser(description="draw the holdpll vco")
    parser.add_argument("gds", nargs="?", default="build/layout/vco.gds")
    parser.add_argument("--schematic", default="spice/vco.sp", help="the subcircuit whose sizes are drawn")
    parser.add_argument("--plan", action="store_true", help="print each track's extent from the axis and stop")
    args = parser.parse_args()
    SIZES.update(read_sizes(args.schematic))
    lay = build(plan=args.plan)
    if args.plan:
        return 0
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    lay.layout.write(args.gds)
    box = lay.top.dbbox()
    print(f"vco layout: {args.gds}, {box.width():.2f} x {box.height():.2f} um", file=sys.stderr)
    return 0


# Tracks of each channel, bottom up. The ring nodes' tracks are lowest, for short risers: ring a's own
# track runs on across the axis, ring b's crosses two rows up, with free rows between ring tracks for
# less coupling. Select and band lines share rows with core nets. vring and vss are wide tracks.
TRACKS = {}
for _stage in range(3):
    _prev = (_stage + 2) % 3
    _core = [[f"tail{_stage}"], ["vctrl"], ["ibv"], [], [], [], [], []]
    if _stage == 0:
        _core = [["tail0"], ["vctrl"], ["ibv"], ["en_t", "en_b"], ["a0_u", "b0_u"], ["a0_s", "b0_s"],
                 ["a0_d", "b0_d"], ["outp", "outn"]]
    _sides = ["sel0", "sel1", "sel2", "sel3", "band0", "band1", "band2", "band3"]
    TRACKS[_stage] = (
        [[f"a{_stage}", f"b{_stage}", f"a{_stage}@x"], [], [f"b{_stage}@x"], [],
         [f"a{_prev}", f"b{_prev}"], []]
        + [[f"{side}@left", f"{side}@right", *core] for side, core in zip(_sides, _core)]
        + [["vring!2"], [], ["vss!2"], []])
TRACKS[3] = [["a0_u", "b0_u"], ["a0_s", "b0_s"], ["a0_d", "b0_d"], ["tail0"], ["en_t"], ["en_b"],
             ["en_passed", "en_inverted"], ["en"],
             ["sel0"], ["sel1"], ["sel2"], ["sel3"], ["band0"], ["band1"], ["band2"], ["band3"],
             ["vring!2"], [], ["vss!2"], []]
TRACKS[4] = [["vring!3"], [], [], ["vss!3"], [], []]

# Ring nodes within CROSS of the axis take the crossing track, which the jumper joins to the node's own.
# Other ring links stay outside, so that the crossing tracks see the same rows on both rings.
CROSS = 6.2
JUMPER = 6.8

# met4 links: net, offset of ring a's link from the axis (ring b's is mirrored, a shared net's doubled),
# channels
# The ring links stand 2.5 um apart, since a long met4 link couples to its neighbours.
LINKS = [("ibv", 0.0, [0, 1, 2]),
         ("a0", -8.0, [0, 1]), ("a2", -10.5, [0, 2]), ("a1", -13.0, [1, 2]),
         ("tail0", -15.0, [0, 3]), ("en_t", -16.0, [0, 3]), ("a0_u", -17.0, [0, 3]),
         ("a0_s", -18.0, [0, 3]), ("a0_d", -19.0, [0, 3]),
         ("vss", -20.5, [0, 1, 2, 3, 4]), ("vring", -22.0, [0, 1, 2, 3, 4]), ("vctrl", -23.5, [0, 1, 2])]
SIDE_NETS = ["sel0", "sel1", "sel2", "sel3", "band0", "band1", "band2", "band3"]

# Ports: net, channel
LABELS = [("vctrl", 0), ("ibv", 0), ("outp", 0), ("outn", 0), ("en", 3), ("band0", 3), ("band1", 3),
          ("band2", 3), ("band3", 3), ("vring", 4), ("vss", 4)]

if __name__ == "__main__":
    sys.exit(main())
