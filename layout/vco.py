#!/usr/bin/env python3
# holdpll vco layout

import argparse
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

# MIM band bank
UNIT = 1.38          # capm side, replaced by the schematic's
UNIT_GAP = 0.84
GROUP_GAP = 1.5      # bottom plates of different bits stay 1.2 apart
ROW_GAP = 2.1        # the lower plate's tab keeps 1.34 from the upper capm
PLATE = 0.14
TAB = 0.5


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
    def well(self):
        return self.kind

    @property
    def width(self):
        return 2 * SD + self.l


class Tap:
    def __init__(self, kind):
        self.kind = kind     # "n" for a substrate tap to vss, "p" for a well tap to vdd in a pfet run
        self.name = "tap"
        self.w = 0.41
        self.nets = {"t": "vss" if kind == "n" else "vdd"}
        self.down = set()

    @property
    def width(self):
        return 0.41


def contacts(start, length, size, pitch, margin):
    """Centres of as many cuts as fit along a span with a margin at both ends."""
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-9) + 1)
    used = (count - 1) * pitch
    first = start + length / 2 - used / 2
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


def via3(lay, x, y):
    lay.centred(VIA3, x, y, 0.2, 0.2)
    lay.centred(MET4, x, y, LINK, 0.33)


def riser(lay, x, y_from, y_to):
    """met2 from a via1 at y_from to a via2 at y_to."""
    via1(lay, x, y_from)
    low, high = sorted((y_from, y_to))
    lay.box(MET2, x - STRAP / 2, low - 0.16, x + STRAP / 2, high + 0.185)
    via2(lay, x, y_to)


# Netlist, as in the vco subcircuit

def stage_devices(ring, stage):
    """Inverter of one ring stage: pfet, starved nfet, direct nfet."""
    node, prev = f"{ring}{stage}", f"{ring}{(stage + 2) % 3}"
    return (Device(f"p{ring}{stage}", "p", node, prev, "vdd"),
            Device(f"n{ring}{stage}", "n", node, prev, f"tail{stage}"),
            Device(f"d{ring}{stage}", "n", node, prev, "vss"))


def tail_devices(stage):
    tail = f"tail{stage}"
    return (Device(f"ctl{stage}", "n", tail, "vctrl", "vss"),
            Device(f"flr{stage}", "n", tail, "ibv", "vss"),
            Device(f"brk{stage}", "p", tail, "vctrl", "vdd"))


def coupling(stage):
    return (Device(f"xpa{stage}", "p", f"b{stage}", f"a{stage}", "vdd"),
            Device(f"xna{stage}", "n", f"b{stage}", f"a{stage}", "vss"),
            Device(f"xpb{stage}", "p", f"a{stage}", f"b{stage}", "vdd"),
            Device(f"xnb{stage}", "n", f"a{stage}", f"b{stage}", "vss"))


def bank_devices(node):
    """Switch and DC path of each bit, in the order drawn from the bank's outer edge."""
    devices = {}
    for bit in range(4):
        devices[f"sw{bit}"] = Device(f"sw{node}_{bit}", "n", f"{node}_bit{bit}", f"sel{bit}", "vss", down="d")
        devices[f"dc{bit}"] = Device(f"dc{node}_{bit}", "n", node, f"band{bit}", f"{node}_bit{bit}", down="s")
    return devices


def core_row(stage):
    """Core devices of one stage row, as runs of one well type: ring a on the left, ring b on the right."""
    pa, na, da = stage_devices("a", stage)
    pb, nb, db = stage_devices("b", stage)
    ctl, flr, brk = tail_devices(stage)
    if stage == 0:
        na.nets["s"] = "a0_s"
        da.nets["s"] = "a0_d"
        pb.nets["s"] = "b0_s"
        hold = Device("holda0", "n", "vdd", "en_b", "a0")
        a_switches = [Device(f"na0en{k}", "n", "a0_s", "en", "tail0", fingers=2, size_of="na0en") for k in range(2)]
        d_switches = [Device(f"da0en{k}", "n", "a0_d", "en", "vss", fingers=2, size_of="da0en") for k in range(2)]
        b_switches = [Device(f"pb0en{k}", "p", "b0_s", "en_b", "vdd", fingers=3, size_of="pb0en") for k in range(3)]
        b_hold = Device("nb0en", "n", "b0", "en_b", "vss")
        outpp = Device("outpp", "p", "outp", "a0", "vdd")
        outpn = Device("outpn", "n", "outp", "a0", "vss")
        outnp = Device("outnp", "p", "outn", "b0", "vdd")
        outnn = Device("outnn", "n", "outn", "b0", "vss")
        return [
            [Tap("n"), hold, da, na, outpn],
            [Tap("p"), pa, outpp, brk, *b_switches],
            [Tap("n"), *a_switches, *d_switches, ctl, flr],
            [Tap("p"), outnp, pb],
            [Tap("n"), outnn, nb, db, b_hold],
        ]
    xpa, xna, xpb, xnb = coupling(stage)
    return [
        [Tap("n"), da, na, xnb],
        [Tap("p"), pa, xpb, brk, xpa, pb],
        [Tap("n"), ctl, flr, xna, nb, db],
    ]


def control_row():
    en_p = Device("enp", "p", "en_b", "en", "vdd")
    en_n = Device("enn", "n", "en_b", "en", "vss")
    sel_p = [Device(f"selp{bit}", "p", f"sel{bit}", f"band{bit}", "vdd") for bit in range(4)]
    sel_n = [Device(f"seln{bit}", "n", f"sel{bit}", f"band{bit}", "vss") for bit in range(4)]
    return [[Tap("n"), en_n, *sel_n], [Tap("p"), en_p, *sel_p]]


# Floorplan

SIDE = 7.6               # band and select links outside each bank
LEFT_BANK = SIDE
SIDE_PITCH = 0.85
TOP_UNITS = {2: 4, 1: 2, 0: 1}
PAIR = 2 * 1.33 + BANK_GAP       # a switch and its DC path, side by side
BANK = {}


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


def core_x():
    return LEFT_BANK + BANK["width"]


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


def well_boxes(lay, placed, top):
    """nwell over each pfet run, with room for the implants of its tap."""
    runs, current = [], []
    for item, x in placed:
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


class Router:
    """Risers from device terminals to met3 tracks, and met4 links between channels."""

    def __init__(self, lay):
        self.lay = lay
        self.points = {}        # (channel, net) -> [x]
        self.risers = []        # (channel, net, x, y of the via1)
        self.channel_y = {}
        self.tongues = []       # (net, x, channel, y of the plate edge)

    def terminal(self, channel, net, x, y):
        self.risers.append((channel, net, x, y))
        self.points.setdefault((channel, net), []).append(x)

    def point(self, channel, net, x):
        self.points.setdefault((channel, net), []).append(x)

    def track_y(self, channel, index):
        return self.channel_y[channel] + TRACK_WIDTH / 2 + index * TRACK_PITCH

    def draw(self, tracks, links, labels):
        """tracks: {channel: [[entry, ...], ...]}, an entry 'net' or 'net@zone'."""
        lay = self.lay

        # Links and labels: a point on every channel they reach
        for net, x, channels in links:
            for channel in channels:
                self.point(channel, net, x)
        for net, channel, x in labels:
            self.point(channel, net, x)
        for net, x, channel, _ in self.tongues:
            self.point(channel, net, x)

        # Segments of each track entry
        where = {}
        for channel, rows in tracks.items():
            for index, row in enumerate(rows):
                spans = []
                for entry in row:
                    net, _, zone = entry.partition("@")
                    xs = [x for x in self.points.get((channel, net), []) if not zone or zone_of(x) == zone]
                    if not xs:
                        raise ValueError(f"channel {channel}: no points for {entry}")
                    spans.append((min(xs) - 0.3, max(xs) + 0.3, entry))
                    where[(channel, net, zone)] = index
                spans.sort()
                for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
                    if start < end + TRACK_PITCH - TRACK_WIDTH:
                        raise ValueError(f"channel {channel}: {first} and {second} overlap on track {index}")
                y = self.track_y(channel, index)
                for start, end, _ in spans:
                    lay.box(MET3, start, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)

        def index_of(channel, net, x):
            for zone in (zone_of(x), ""):
                if (channel, net, zone) in where:
                    return where[(channel, net, zone)]
            raise ValueError(f"channel {channel}: {net} at x {x:.2f} has no track")

        for (channel, net), xs in self.points.items():
            for x in xs:
                index_of(channel, net, x)

        # Risers and links
        for channel, net, x, y in self.risers:
            riser(lay, x, y, self.track_y(channel, index_of(channel, net, x)))
        for net, x, channels in links:
            ys = [self.track_y(channel, index_of(channel, net, x)) for channel in channels]
            for y in ys:
                via3(lay, x, y)
            lay.box(MET4, x - LINK / 2, min(ys) - 0.165, x + LINK / 2, max(ys) + 0.165)

        for net, x, channel, bottom in self.tongues:
            y = self.track_y(channel, index_of(channel, net, x))
            via3(lay, x, y)
            lay.box(MET4, x - LINK / 2, bottom, x + LINK / 2, y + 0.165)

        # Port labels on their tracks
        for net, channel, x in labels:
            lay.label(net, x, self.track_y(channel, index_of(channel, net, x)))


ZONES = {}


def place(x, left, right):
    """An x from the core's left edge, or from the right edge of its narrowest rows when negative."""
    return left + x if x >= 0 else right + x


def zone_of(x):
    if x < ZONES["core"][0]:
        return "left"
    if x > ZONES["core"][1]:
        return "right"
    return "core"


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
    hbox(MET4, -0.1, base - 0.1, plate_right + 0.1, top_base + unit + 0.1)

    # Switches and DC paths, with their bit terminals wired down to the plates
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
            if terminal in item.down:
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
    router.tongues.append((node, at(plate_right - 1.0), channel, top_base + unit))
    return top


def draw_row(lay, router, runs, x0, top, channel):
    """Devices hang from a common top edge, so every riser to the channel above is short."""
    placed, right = place_runs(runs, x0)
    well_boxes(lay, placed, top)

    # Bridge the implants of neighbouring devices of one type, which sit closer than the implant spacing
    for (first, x_first), (second, x_second) in zip(placed, placed[1:]):
        if isinstance(first, Tap) or isinstance(second, Tap) or first.kind != second.kind:
            continue
        implant = NSDM if first.kind == "n" else PSDM
        lay.box(implant, x_first + first.width, top - min(first.w, second.w) - 0.125, x_second, top + 0.125)

    for item, x in placed:
        if isinstance(item, Tap):
            terminals = draw_tap(lay, item, x, top - item.w)
        else:
            terminals = draw_device(lay, item, x, top - item.w)
        for terminal, (tx, ty) in terminals.items():
            router.terminal(channel, item.nets[terminal], tx, ty)
    return right


def build(tracks, links, labels, plan=False):
    lay = Layout()
    router = Router(lay)
    units = {size for name, size in SIZES.items() if name.startswith("C")}
    if len(units) != 1 or len(set(next(iter(units)))) != 1:
        raise ValueError(f"the band bank needs one square capacitor unit, the schematic has {sorted(units)}")
    plan_bank(next(iter(units))[0])
    left = core_x() + 0.6
    stage_runs = [core_row(stage) for stage in range(3)]
    row_edges = [place_runs(runs, left)[1] + 0.6 + BANK["width"] for runs in stage_runs]
    core_right = min(row_edges) - BANK["width"]
    ZONES["core"] = (core_x(), core_right)
    right_edge = max(row_edges)

    # Stage rows: banks of a and b at the sides, the stage's devices between
    floor = 0.0
    for stage in range(3):
        base = floor + 1.2 + PLATE + 0.2 if stage else 0.0
        top = draw_bank(lay, router, f"a{stage}", stage, base, "left", right_edge)
        draw_bank(lay, router, f"b{stage}", stage, base, "right", row_edges[stage])
        draw_row(lay, router, stage_runs[stage], left, top, stage)
        router.channel_y[stage] = top + 1.1
        floor = router.channel_y[stage] + len(tracks.get(stage, [[]])) * TRACK_PITCH

    # Control row over the core
    top = floor + 0.5 + max(item.w for run in control_row() for item in run)
    draw_row(lay, router, control_row(), left, top, 3)
    router.channel_y[3] = top + 1.1
    links = [(net, place(x, left, core_right), channels) for net, x, channels in links]
    labels = [(net, channel, place(x, left, core_right)) for net, channel, x in labels]
    for k, net in enumerate(SIDE_NETS):
        links.append((net, LEFT_BANK - 0.8 - k * SIDE_PITCH, [0, 1, 2, 3]))
        links.append((net, right_edge + 0.8 + k * SIDE_PITCH, [0, 1, 2, 3]))
    if plan:
        for net, x, channels in links:
            for channel in channels:
                router.point(channel, net, x)
        for (channel, net), xs in sorted(router.points.items()):
            zones = {}
            for x in xs:
                zones.setdefault(zone_of(x), []).append(x)
            text = "  ".join(f"{zone} {min(v):.2f}..{max(v):.2f}" for zone, v in sorted(zones.items()))
            print(f"channel {channel} {net:8s} {text}")
        return lay
    router.draw(tracks, links, labels)
    top = router.track_y(3, len(tracks[3]) - 1) + 0.5
    lay.box(BOUNDARY, -0.5, -0.5, right_edge + SIDE + 0.5, top)
    return lay


def main():
    parser = argparse.ArgumentParser(description="draw the holdpll vco")
    parser.add_argument("gds", nargs="?", default="build/layout/vco.gds")
    parser.add_argument("--schematic", default="spice/vco.sp", help="the subcircuit whose sizes are drawn")
    parser.add_argument("--plan", action="store_true", help="print each channel's nets and stop")
    args = parser.parse_args()
    SIZES.update(read_sizes(args.schematic))
    lay = build(TRACKS, LINKS, LABELS, plan=args.plan)
    if args.plan:
        return 0
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    lay.layout.write(args.gds)
    box = lay.top.dbbox()
    print(f"vco layout: {args.gds}, {box.width():.2f} x {box.height():.2f} um", file=sys.stderr)
    return 0


# Tracks of each channel, bottom up. Ring nodes take the lowest, with a free track between them for
# less coupling and short risers; select and band lines share theirs with core nets.
TRACKS = {
    0: [["a0", "b0"], [], ["a2", "b2"], [],
        ["sel2@left", "sel2@right", "a0_d"], ["sel3@left", "sel3@right", "a0_s"],
        ["sel1@left", "sel1@right", "en"], ["sel0@left", "sel0@right", "vctrl"],
        ["band2@left", "band2@right", "outp"], ["band3@left", "band3@right", "en_b"],
        ["band1@left", "band1@right", "tail0"], ["band0@left", "band0@right", "b0_s"],
        ["outn"], ["ibv"], ["vdd"], ["vss"]],
    3: [["band0"], ["band1"], ["band2"], ["band3"], ["sel0"], ["sel1"], ["sel2"], ["sel3"],
        ["en"], ["en_b"], ["vdd"], ["vss"]],
}
for _stage in (1, 2):
    _prev = (_stage + 2) % 3
    TRACKS[_stage] = [
        [f"a{_stage}"], [], [f"b{_stage}"], [], [f"a{_prev}", f"b{_prev}"], [],
        ["sel2@left", "sel2@right", f"tail{_stage}"], ["sel3@left", "sel3@right", "vctrl"],
        ["sel1@left", "sel1@right", "ibv"], ["sel0@left", "sel0@right", "vdd"],
        ["band2@left", "band2@right"], ["band3@left", "band3@right"],
        ["band1@left", "band1@right"], ["band0@left", "band0@right"], ["vss"]]

# met4 links between channels: net, x, channels
LINKS = [("vss", 0.6, [0, 1, 2, 3]), ("a0", 4.6, [0, 1]), ("a1", 5.6, [1, 2]), ("a2", 6.6, [0, 2]),
         ("en_b", 8.6, [0, 3]), ("vdd", 10.6, [0, 1, 2, 3]), ("en", 14.6, [0, 3]),
         ("vctrl", 16.6, [0, 1, 2]), ("ibv", -6.0, [0, 1, 2]), ("b2", -5.0, [0, 2]),
         ("b1", -4.0, [1, 2]), ("b0", -3.0, [0, 1])]
SIDE_NETS = ["sel0", "sel1", "sel2", "sel3", "band0", "band1", "band2", "band3"]

# Ports: net, channel, x
LABELS = [("vctrl", 0, 19.6), ("ibv", 0, -1.0), ("outp", 0, 9.6), ("outn", 0, -0.5), ("en", 3, 4.6),
          ("band0", 3, 4.6), ("band1", 3, 6.6), ("band2", 3, 8.6), ("band3", 3, 10.6),
          ("vdd", 3, 14.6), ("vss", 3, 2.6)]

if __name__ == "__main__":
    sys.exit(main())
