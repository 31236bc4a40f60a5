#!/usr/bin/env python3
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

# sizes as in cells/ota.spice: w (total), l and nf; w and l of a capacitor
SIZES = {
    "xmbias": (20, 2, 2),
    "xmtail": (80, 2, 8),
    "xmtailcas": (192, 2, 20),
    "xm1a": (48, 2, 8),
    "xm1b": (48, 2, 8),
    "xm2a": (48, 2, 8),
    "xm2b": (48, 2, 8),
    "xm3a": (24, 0.75, 4),
    "xm4a": (72, 0.75, 12),
    "xm3b": (24, 0.75, 4),
    "xm4b": (72, 0.75, 12),
    "xm5a": (16, 0.75, 1),
    "xm5b": (16, 0.75, 1),
    "xm6a": (96, 2, 10),
    "xm6b": (96, 2, 10),
    "xm7a": (24, 2, 5),
    "xm7b": (24, 2, 5),
    "xm8a": (14.4, 2, 3),
    "xm8b": (14.4, 2, 3),
    "xmbn1": (8, 2, 1),
    "xmbn2": (1.6, 0.5, 1),
    "xmbn3": (0.42, 5, 1),
    "xmbn4": (1.6, 0.5, 1),
    "xmbn5": (0.42, 5, 1),
    "xmbp1": (1.6, 0.5, 1),
    "xmbp2": (0.42, 5, 1),
    "xmbp3": (9.6, 2, 1),
    "xmbp4": (1.2, 2, 1),
    "xmrep1": (1.6, 0.5, 1),
    "xmrep2": (0.42, 5, 1),
    "xmrep3": (9.6, 2, 1),
    "xmrep4": (4.8, 2, 1),
    "xcsensep": (9, 9, 1),
    "xcsensen": (9, 9, 1),
    "xcrefreshp": (7, 7, 1),
    "xcrefreshn": (7, 7, 1),
    "xccontrol": (15.66, 15.66, 1),
    "xmsref1pn": (0.42, 0.15, 1),
    "xmsref1pp": (0.84, 0.35, 1),
    "xmsref1nn": (0.42, 0.15, 1),
    "xmsref1np": (0.84, 0.35, 1),
    "xmsbias1pn": (0.42, 0.15, 1),
    "xmsbias1pp": (0.84, 0.35, 1),
    "xmsbias1nn": (0.42, 0.15, 1),
    "xmsbias1np": (0.84, 0.35, 1),
    "xmsout2pn": (0.42, 0.15, 1),
    "xmsout2pp": (0.84, 0.35, 1),
    "xmsout2nn": (0.42, 0.15, 1),
    "xmsout2np": (0.84, 0.35, 1),
    "xmscmc2pn": (0.42, 0.15, 1),
    "xmscmc2pp": (0.84, 0.35, 1),
    "xmscmc2nn": (0.42, 0.15, 1),
    "xmscmc2np": (0.84, 0.35, 1),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

GRID = 0.005
CONTACT = 0.29     # source or drain strip between gates, one licon wide
PAD = (0.22, 0.55)  # gate contact pad, from and to its height above the diffusion
ENDCAP = 0.15
STRAP = 0.13       # half width of a met1 strap
PITCH = 0.5        # met2 track pitch
QUIET = {"folda", "foldb", "mirrora", "mirrorb"}
WIDE = 0.9         # track pitch beside the folding and mirror nodes, which set the phase margin
MARGIN = 0.3       # device to guard ring
RING = 0.34
ISLAND_GAP = 0.6


def grid(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self):
        self.shapes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        self.shapes.append((layer, x0, y0, x1, y1, net))

    def cut(self, layer, x, y, size):
        x0, y0 = grid(x - size / 2), grid(y - size / 2)
        self.shapes.append((layer, x0, y0, grid(x0 + size), grid(y0 + size), None))

    def label(self, net, layer, x, y):
        self.labels.append((net, layer, grid(x), grid(y)))

    def via1(self, x, y):
        self.cut("via1", x, y, 0.15)

    def via2(self, x, y):
        self.cut("via2", x, y, 0.2)

    def via3(self, x, y):
        self.cut("via3", x, y, 0.2)

    def shorts(self):
        """Pairs of shapes on different nets that touch or sit closer than the layer's spacing."""
        found = []
        for layer, space in SPACING.items():
            boxes = sorted((s for s in self.shapes if s[0] == layer and s[5]), key=lambda s: s[1])
            for i, a in enumerate(boxes):
                for b in boxes[i + 1:]:
                    if b[1] >= a[3] + space - 1e-6:
                        break
                    if a[5] != b[5] and b[2] < a[4] + space - 1e-6 and a[2] < b[4] + space - 1e-6:
                        if math.hypot(max(0, b[1] - a[3]), max(0, b[2] - a[4], a[2] - b[4])) < space - 1e-6:
                            found.append((layer, a, b))
        return found

    def bare_gate_contacts(self, margin=0.1):
        """Poly contacts that npc does not enclose by margin on every side (licon.15)."""
        def boxes(*layers):
            return [s for s in self.shapes if s[0] in layers]

        def overlaps(a, b):
            return a[1] < b[3] and b[1] < a[3] and a[2] < b[4] and b[2] < a[4]

        poly, active, npc = boxes("poly"), boxes("diff", "tap"), boxes("npc")
        found = []
        for cut in boxes("licon"):
            if not any(overlaps(cut, p) for p in poly) or any(overlaps(cut, a) for a in active):
                continue
            grown = (None, cut[1] - margin, cut[2] - margin, cut[3] + margin, cut[4] + margin)
            cover = [gdstk.rectangle(n[1:3], n[3:5]) for n in npc if overlaps(grown, n)]
            if gdstk.boolean(gdstk.rectangle(grown[1:3], grown[3:5]), cover, "not", precision=1e-4):
                found.append(cut)
        return found

    def write(self, path):
        library = gdstk.Library("ota", unit=1e-6, precision=1e-9)
        cell = library.new_cell("ota")
        for layer, x0, y0, x1, y1, _ in self.shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        for net, layer, x, y in self.labels:
            number, texttype = TEXT[layer]
            cell.add(gdstk.Label(net, (x, y), layer=number, texttype=texttype))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)


class Frame:
    """Local coordinates of a row: diffusion bottom at y = 0, gates towards +y."""

    def __init__(self, layout, base, sign):
        self.layout, self.base, self.sign = layout, base, sign

    def y(self, value):
        return self.base + self.sign * value

    def box(self, layer, x0, y0, x1, y1, net=None):
        self.layout.box(layer, x0, self.y(y0), x1, self.y(y1), net)

    def cut(self, layer, x, y, size):
        self.layout.cut(layer, x, self.y(y), size)


@dataclass
class Island:
    kind: str
    w: float
    l: float
    gates: list
    diffs: list
    dummies: bool = False
    pitch: float = 0

    def __post_init__(self):
        assert len(self.diffs) == len(self.gates) + 1
        if self.dummies:
            self.gates = [None] + self.gates + [None]
            self.diffs = [self.diffs[0]] + self.diffs + [self.diffs[-1]]

    @property
    def contact(self):
        return max(CONTACT, 0.48 - self.l, self.pitch - self.l)

    @property
    def width(self):
        return len(self.gates) * self.l + len(self.diffs) * self.contact


@dataclass
class Terminal:
    x: float
    net: str
    y0: float
    y1: float


def column(low, high, size, space):
    """Centres of as many cuts as fit between low and high."""
    count = max(1, int((high - low - size) / (size + space) + 1e-6) + 1)
    span = count * size + (count - 1) * space
    start = (low + high - span) / 2 + size / 2
    return [start + i * (size + space) for i in range(count)]


def draw_island(frame, x, island, tie=None):
    """Diffusion, gates and contacts of one island; returns its source/drain and gate terminals.

    With tie, every gate and diffusion is joined to that net in li, and nothing is left for met1.
    """
    w, l, contact = island.w, island.l, island.contact
    frame.box("diff", x, 0, x + island.width, w)
    sources, gates = [], []
    centres = [x + contact / 2 + i * (l + contact) for i in range(len(island.diffs))]
    licons = column(0.06, w - 0.06, 0.17, 0.17)
    li_low, li_high = licons[0] - 0.185, licons[-1] + 0.185
    mcons = column(li_low, li_high, 0.17, 0.19)
    for centre, net in zip(centres, island.diffs):
        for y in licons:
            frame.cut("licon", centre, y, 0.17)
        frame.box("li", centre - 0.085, li_low, centre + 0.085, li_high if not tie else w + PAD[1], tie or net)
        if not tie:
            for y in mcons:
                frame.cut("mcon", centre, y, 0.17)
            sources.append(Terminal(centre, net, *sorted((frame.y(mcons[0] - 0.145), frame.y(mcons[-1] + 0.145)))))
    # npc 0.1 um past every gate contact (licon.15), which the kit's klayout deck does not check
    reach = max(0.1, 0.185 - l / 2)
    frame.box("npc", x + contact - reach, w + 0.2, x + island.width - contact + reach, w + 0.57)
    if tie:
        frame.box("li", x, w + PAD[0], x + island.width, w + PAD[1], tie)
    for i, net in enumerate(island.gates):
        left = x + contact + i * (l + contact)
        middle = left + l / 2
        frame.box("poly", left, -ENDCAP, left + l, w + PAD[1])
        if l < 0.27:
            frame.box("poly", middle - 0.135, w + PAD[0], middle + 0.135, w + PAD[1])
        frame.cut("licon", middle, w + 0.385, 0.17)
        if tie:
            continue
        pad_net = net or island.diffs[0 if i == 0 else -1]
        frame.box("li", middle - 0.095, w + PAD[0], middle + 0.095, w + PAD[1], pad_net)
        if net is None:
            outer = centres[0] if i == 0 else centres[-1]
            frame.box("li", min(outer - 0.085, middle), w + PAD[0], max(outer + 0.085, middle), w + PAD[1], pad_net)
            frame.box("li", outer - 0.085, li_high - 0.1, outer + 0.085, w + PAD[1], pad_net)
        else:
            frame.cut("mcon", middle, w + 0.385, 0.17)
            gates.append(Terminal(middle, net, *sorted((frame.y(w + 0.24), frame.y(w + 0.53)))))
    return sources, gates


def ring(layout, x0, y0, x1, y1, kind, net):
    """Tap ring around the inner box; its li is joined to met1 on the left and right sides."""
    implant = "nsdm" if kind == "n" else "psdm"
    outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
    sides = [(outer[0], outer[1], x0, outer[3]), (x1, outer[1], outer[2], outer[3]),
             (x0, outer[1], x1, y0), (x0, y1, x1, outer[3])]
    for side in sides:
        layout.box("tap", *side)
    for a, b, c, d in [(outer[0] - 0.125, outer[1] - 0.125, x0 + 0.125, outer[3] + 0.125),
                       (x1 - 0.125, outer[1] - 0.125, outer[2] + 0.125, outer[3] + 0.125),
                       (outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125),
                       (outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)]:
        layout.box(implant, a, b, c, d)
    middle = RING / 2
    for x in (x0 - middle, x1 + middle):
        for y in column(outer[1] + 0.12, outer[3] - 0.12, 0.17, 0.33):
            layout.cut("licon", x, y, 0.17)
        layout.box("li", x - 0.085, outer[1] + 0.02, x + 0.085, outer[3] - 0.02, net)
        for y in column(outer[1] + 0.2, outer[3] - 0.2, 0.17, 0.19):
            layout.cut("mcon", x, y, 0.17)
        layout.box("met1", x - STRAP, outer[1] + 0.1, x + STRAP, outer[3] - 0.1, net)
    for y in (y0 - middle, y1 + middle):
        for x in column(x0 + 0.2, x1 - 0.2, 0.17, 0.33):
            layout.cut("licon", x, y, 0.17)
        layout.box("li", outer[0] + 0.02, y - 0.085, outer[2] - 0.02, y + 0.085, net)
    return [x0 - middle, x1 + middle], outer


class Channel:
    """Horizontal met2 tracks beside a row, starting at a ring's outer edge.

    A tuple of nets shares one height; the nets must keep to separate stretches.
    """

    def __init__(self, nets, edge, sign):
        groups = [group if isinstance(group, tuple) else (group,) for group in dict.fromkeys(nets)]
        offsets = Channel.offsets(groups)
        self.y = {net: grid(edge + sign * offset) for group, offset in zip(groups, offsets) for net in group}
        self.far = grid(edge + sign * Channel.height(groups))
        self.xs = {net: [] for net in self.y}

    @staticmethod
    def offsets(groups):
        groups = [set(group) if isinstance(group, tuple) else {group} for group in groups]
        found = [0.45]
        for before, after in zip(groups, groups[1:]):
            found.append(found[-1] + (WIDE if (before | after) & QUIET else PITCH))
        return found[:len(groups)]

    @staticmethod
    def height(groups):
        return Channel.offsets(groups)[-1] + 0.45 if groups else 0.4


def connect(layout, terminal, channel):
    y = channel.y[terminal.net]
    layout.box("met1", terminal.x - STRAP, min(terminal.y0, y - 0.16), terminal.x + STRAP, max(terminal.y1, y + 0.16), terminal.net)
    layout.via1(terminal.x, y)
    channel.xs[terminal.net].append(terminal.x)


@dataclass
class Row:
    sources: list
    gates: list
    sides: list
    outer: tuple
    left: float
    right: float


def row_core(layout, base, sign, kind, islands, ring_net, slot=0):
    """Islands side by side about x = 0, or centred on slots of equal pitch, inside their guard ring."""
    frame = Frame(layout, base, sign)
    total = sum(island.width for island in islands) + ISLAND_GAP * (len(islands) - 1)
    x, sources, gates, extents = -total / 2, [], [], []
    for i, island in enumerate(islands):
        if slot:
            x = (i - (len(islands) - 1) / 2) * slot - island.width / 2
        x = grid(x)
        found = draw_island(frame, x, island)
        sources += found[0]
        gates += found[1]
        extents += [x, x + island.width]
        x += island.width + ISLAND_GAP
    left, right = min(extents), max(extents)
    tallest = max(island.w for island in islands)
    frame.box("psdm" if kind == "p" else "nsdm", left - 0.125, -0.125, right + 0.125, tallest + 0.125)
    frame.box("lvtn", left - 0.18, -0.18, right + 0.18, tallest + 0.18)
    y0, y1 = sorted((frame.y(-ENDCAP - MARGIN), frame.y(tallest + PAD[1] + MARGIN)))
    sides, outer = ring(layout, left - MARGIN, y0, right + MARGIN, y1, "n" if kind == "p" else "p", ring_net)
    if kind == "p":
        layout.box("nwell", outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)
    return Row(sources, gates, sides, outer, left, right)


def unique(nets):
    return [net for net in dict.fromkeys(nets) if net]


def normal_row(layout, top, kind, islands, ring_net, slot=0, order=(), gate_order=()):
    """A row with its gate tracks above and its source/drain tracks below; returns the row, both channels.

    order and gate_order, when given, list the tracks of the two channels.
    """
    gate_nets = list(gate_order) or unique(net for island in islands for net in island.gates)
    ring_top = top - Channel.height(gate_nets)
    upper = Channel(gate_nets, ring_top, +1)
    base = ring_top - RING - MARGIN - max(island.w for island in islands) - PAD[1]
    row = row_core(layout, base, +1, kind, islands, ring_net, slot)
    nets = unique([net for island in islands for net in island.diffs] + [ring_net])
    lower = Channel(list(order) or nets, row.outer[1], -1)
    for terminal in row.gates:
        connect(layout, terminal, upper)
    for terminal in row.sources:
        connect(layout, terminal, lower)
    for x in row.sides:
        connect(layout, Terminal(x, ring_net, row.outer[1] + 0.2, row.outer[1] + 0.5), lower)
    return row, upper, lower


def flipped_row(layout, upper, kind, islands, ring_net, slot=0):
    """A row hung below a channel that it shares for sources and drains; its gate tracks lie below it."""
    base = upper.far - RING - MARGIN - ENDCAP
    row = row_core(layout, base, -1, kind, islands, ring_net, slot)
    lower = Channel(unique([net for island in islands for net in island.gates] + [ring_net]), row.outer[1], -1)
    for terminal in row.sources:
        connect(layout, terminal, upper)
    for terminal in row.gates:
        connect(layout, terminal, lower)
    for x in row.sides:
        connect(layout, Terminal(x, ring_net, row.outer[1] + 0.2, row.outer[1] + 0.5), lower)
    return row, lower


def finish_tracks(layout, channels):
    for channel in channels:
        for net, xs in channel.xs.items():
            if xs:
                y = channel.y[net]
                layout.box("met2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15, net)


def fingers(gate, first, second, count):
    return [gate] * count, [first if i % 2 == 0 else second for i in range(count + 1)]


def spread(common, rare, total_common, total_rare):
    """total_common + total_rare items with the rare ones evenly spread."""
    count = total_common + total_rare
    places = {round((i + 0.5) * count / total_rare - 0.5) for i in range(total_rare)}
    return [rare if i in places else common for i in range(count)]


def finger_width(*names, per=1):
    widths = {round(SIZES[name][0] / (SIZES[name][2] * per), 4) for name in names}
    lengths = {SIZES[name][1] for name in names}
    if len(widths) != 1 or len(lengths) != 1:
        sys.exit(f"{', '.join(names)} are drawn as alike fingers, but their sizes give widths {widths} and lengths {lengths}")
    return widths.pop(), lengths.pop()


def single(kind, name, gate, drain, source, dummies=False):
    w, l, nf = SIZES[name]
    return Island(kind, w / nf, l, *fingers(gate, drain, source, nf), dummies)


def series(kind, *parts):
    """One island of devices that share their end diffusions, each part (name, gate, first, second)."""
    width, length = finger_width(*(part[0] for part in parts))
    gates, diffs = [], []
    for name, gate, first, second in parts:
        more = fingers(gate, first, second, SIZES[name][2])
        assert not diffs or diffs[-1] == more[1][0], f"{name} does not continue the island"
        gates += more[0]
        diffs = diffs[:-1] + more[1]
    return Island(kind, width, length, gates, diffs)


def pairs(*names):
    """Finger width, length and pairs of fingers per device, for devices drawn as drain-sharing pairs.

    Odd finger counts are split into twice as many fingers of half the width.
    """
    split = 1 if all(SIZES[name][2] % 2 == 0 for name in names) else 2
    width, length = finger_width(*names, per=split)
    return width, length, {name: SIZES[name][2] * split // 2 for name in names}


def units(kind, width, length, order, devices, source):
    """Pairs of fingers that share a drain, sources between them; devices maps a name to (gate, drain)."""
    gates, diffs = [], [source]
    for name in order:
        gate, drain = devices[name]
        gates += [gate, gate]
        diffs += [drain, source]
    return Island(kind, width, length, gates, diffs, True)


def output_sources():
    width, length = finger_width("xm7a", "xm8a")
    count7, count8 = SIZES["xm7a"][2], SIZES["xm8a"][2]
    order = spread("cmg", "cmref", count7, count8)
    side_a = Island("p", width, length, order, fingers("", "vdd", "topa", len(order))[1], True)
    side_b = Island("p", width, length, order[::-1], fingers("", "vdd", "topb", len(order))[1][::-1], True)
    return [side_a, single("p", "xmrep4", "cmref", "vdd", "topr", True), side_b]


def p_cascodes():
    side_a = single("p", "xm6a", "vcasp", "outn", "topa", True)
    side_b = single("p", "xm6b", "vcasp", "outp", "topb", True)
    side_b.gates, side_b.diffs = side_b.gates[::-1], side_b.diffs[::-1]
    return [side_a, single("p", "xmrep3", "vcasp", "cmref", "topr", True), side_b]


def tail_sources():
    width, length, count = pairs("xmbias", "xmtail")
    order = spread("xmtail", "xmbias", count["xmtail"], count["xmbias"])
    mirror = units("p", width, length, order, {"xmtail": ("ib", "tailsrc"), "xmbias": ("ib", "ib")}, "vdd")
    return [mirror, single("p", "xmbn1", "ib", "vcasn", "vdd", True)]


def tail_cascodes():
    return [single("p", "xmtailcas", "vcasp", "tailsrc", "tail", True),
            single("p", "xmbp3", "vcasp", "vcasp", "caspx", True),
            single("p", "xmbp4", "vcasp", "caspx", "vdd", True)]


def mirrors():
    width, length, count = pairs("xm3a", "xm4a", "xm3b", "xm4b")
    side = spread("4", "3", count["xm4a"], count["xm3a"])
    order = ["xm" + name + "b" for name in side][::-1] + ["xm" + name + "a" for name in side]
    devices = {"xm3a": ("mirrora", "mirrora"), "xm4a": ("mirrora", "foldb"),
               "xm3b": ("mirrorb", "mirrorb"), "xm4b": ("mirrorb", "folda")}
    return [units("n", width, length, order, devices, "vss")]


def n_cascodes():
    found = []
    for name, drain, source in (("xm5a", "outn", "folda"), ("xm5b", "outp", "foldb")):
        w, l, nf = SIZES[name]
        found.append(Island("n", w / (4 * nf), l, *fingers("vcasn", drain, source, 4 * nf)))
    return found


def bias_stacks():
    return [series("n", ("xmbn2", "vcasn", "vcasn", "casnx"), ("xmbn4", "vcasn", "casnx", "vcasn")),
            series("n", ("xmbn3", "vcasn", "casnx", "vss"), ("xmbn5", "vcasn", "vss", "casnx")),
            single("n", "xmbp1", "vcasn", "vcasp", "sinkpx"),
            single("n", "xmbp2", "vcasn", "sinkpx", "vss"),
            single("n", "xmrep1", "vcasn", "cmref", "sinkrx"),
            single("n", "xmrep2", "vcasn", "sinkrx", "vss")]


SWITCHES = [  # left to right: switch, clock, shared node, switch, clock, outer ends; the side letter follows the name
    ("xmsbias1n", "p1", "refreshcn", "xmscmc2n", "p2", "cmref", "cmc"),
    ("xmsref1n", "p1", "refreshon", "xmsout2n", "p2", "vcm", "outn"),
    ("xmsout2p", "p2", "refreshop", "xmsref1p", "p1", "outp", "vcm"),
    ("xmscmc2p", "p2", "refreshcp", "xmsbias1p", "p1", "cmc", "cmref"),
]


def switches(kind):
    """The transmission gates' n or p halves; both halves share one finger pitch, to be drawn one above the other."""
    bar = "b" if kind == "p" else ""
    lengths = [size[1] for name, size in SIZES.items() if name.startswith("xms")]
    pitch = max(length + max(CONTACT, 0.48 - length) for length in lengths)
    found = []
    for first, clock, node, second, other, left, right in SWITCHES:
        island = series(kind, (first + kind, clock + bar, left, node), (second + kind, other + bar, node, right))
        island.pitch = pitch
        found.append(island)
    return found


def input_pairs(layout, top):
    """xm1a, xm1b, xm2a and xm2b in two rows of two-finger units, centroids common, dummy rows above and below."""
    names = ["xm1a", "xm1b", "xm2a", "xm2b"]
    w, l, nf = SIZES["xm1a"]
    if len({SIZES[name] for name in names}) != 1:
        sys.exit("the input devices must be of one size to share a centroid")
    count = 8 * max(1, math.ceil(nf / 8))
    width = w / count
    pattern = ["xm1a", "xm1b", "xm2a", "xm2b", "xm2b", "xm2a", "xm1b", "xm1a"] * (count // 8)
    swap = dict(zip(names, names[::-1]))
    devices = {"xm1a": ("inp", "folda"), "xm1b": ("inp", "mirrora"), "xm2a": ("inn", "foldb"), "xm2b": ("inn", "mirrorb")}
    upper = units("p", width, l, pattern, devices, "tail")
    lower = units("p", width, l, [swap[name] for name in pattern], devices, "tail")
    dummy = Island("p", min(width, 2.0), l, ["tail"] * len(upper.gates[2:]), ["tail"] * len(upper.diffs[2:]), True)
    nets = ["folda", "inp", "mirrorb", "tail", "mirrora", "inn", "foldb"]

    ring_top = top - Channel.height(nets)
    step = width + PAD[1] + 0.25 + ENDCAP
    axis = ring_top - RING - MARGIN - (0.3 + step + dummy.w + PAD[1])
    left = grid(-upper.width / 2)
    right = left + upper.width
    frames = [Frame(layout, axis + 0.3, +1), Frame(layout, axis - 0.3, -1)]
    ends = [Frame(layout, axis + 0.3 + step, +1), Frame(layout, axis - 0.3 - step, -1)]
    found = [draw_island(frame, left, island) for frame, island in zip(frames, (upper, lower))]
    for frame in ends:
        draw_island(frame, left, dummy, tie="tail")
    reach = 0.3 + step + dummy.w
    layout.box("psdm", left - 0.125, axis - reach - 0.125, right + 0.125, axis + reach + 0.125)
    layout.box("lvtn", left - 0.18, axis - reach - 0.18, right + 0.18, axis + reach + 0.18)
    inner = reach + PAD[1] + MARGIN
    sides, outer = ring(layout, left - MARGIN, axis - inner, right + MARGIN, axis + inner, "n", "tail")
    for frame in ends:
        frame.box("li", sides[0], dummy.w + PAD[0], left + 0.1, dummy.w + PAD[1], "tail")
        frame.box("li", right - 0.1, dummy.w + PAD[0], sides[1], dummy.w + PAD[1], "tail")
    layout.box("nwell", outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)

    channels = [Channel(nets, outer[3], +1), Channel(nets[::-1], outer[1], -1)]
    for (sources, gates), channel in zip(found, channels):
        for terminal in sources + gates:
            connect(layout, terminal, channel)
    for x in sides:
        connect(layout, Terminal(x, "tail", outer[1] + 0.2, outer[1] + 0.5), channels[1])
    return channels, outer


CAP_GAP = 2.0
CAP_PLATE = 0.3


def capacitors(layout, top):
    """MIM capacitors in one row, the p and n halves mirrored about the control capacitor; returns their capm boxes."""
    order = ["xcrefreshn", "xcsensen", "xccontrol", "xcsensep", "xcrefreshp"]
    total = sum(SIZES[name][0] for name in order) + CAP_GAP * (len(order) - 1)
    x, boxes = -total / 2, {}
    for name in order:
        w, l, _ = SIZES[name]
        box = (grid(x), grid(top - l), grid(x) + w, top)
        boxes[name] = box
        layout.box("capm", *box)
        layout.box("met3", box[0] - CAP_PLATE, box[1] - CAP_PLATE, box[2] + CAP_PLATE, box[3] + CAP_PLATE)
        for cx in column(box[0] + 0.3, box[2] - 0.3, 0.2, 0.8):
            for cy in column(box[1] + 0.3, box[3] - 0.3, 0.2, 0.8):
                layout.via3(cx, cy)
        x += w + CAP_GAP
    for name in ("xcrefreshn", "xcrefreshp"):
        layout.box("met4", *boxes[name], "refreshc" + name[-1])
    layout.box("met4", boxes["xcsensen"][0], min(boxes[name][1] for name in order[1:4]),
               boxes["xcsensep"][2], top, "cmc")
    return boxes


def vertical(layout, net, x, channels, *more):
    """A met3 route at x joining the net's tracks in the channels, and reaching the extra heights given."""
    ys = [channel.y[net] for channel in channels] + list(more)
    for channel in channels:
        layout.via2(x, channel.y[net])
        channel.xs[net].append(x)
    layout.box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2, net)
    return x, (min(ys) + max(ys)) / 2


def top_plate(layout, net, x, capm_top, channels):
    """From a capacitor's met4 up past the capm keep-out, down to met3, and on to the tracks."""
    pad = capm_top + 2.0
    layout.box("met4", x - 0.4, capm_top - 0.5, x + 0.4, pad + 0.2, net)
    layout.via3(x, pad)
    return vertical(layout, net, x, channels, pad)


def build():
    layout = Layout()
    channels = []

    # rows, top to bottom
    source_row, source_gates, source_drains = normal_row(layout, 0, "p", output_sources(), "vdd")
    cascode_row, cascode_gates, cascode_drains = normal_row(layout, source_drains.far, "p", p_cascodes(), "vdd")
    tail_row, tail_gates, tail_drains = normal_row(layout, cascode_drains.far, "p", tail_sources(), "vdd")
    tailcas_row, tailcas_gates, tailcas_drains = normal_row(layout, tail_drains.far, "p", tail_cascodes(), "vdd")
    (input_top, input_bottom), input_outer = input_pairs(layout, tailcas_drains.far)
    mirror_row, mirror_gates, mirror_drains = normal_row(layout, input_bottom.far, "n", mirrors(), "vss",
                                                            order=[("folda", "foldb"), ("mirrorb", "mirrora"), "vss"],
                                                            gate_order=[("mirrorb", "mirrora")])
    cascodes = n_cascodes()
    fold_row, fold_gates, fold_drains = normal_row(
        layout, mirror_drains.far, "n", [cascodes[0]] + bias_stacks() + [cascodes[1]], "vss",
        order=[("folda", "casnx", "sinkpx", "sinkrx", "foldb"), ("outn", "outp"), "vss", "vcasn", "vcasp", "cmref"])
    slot = max(island.width for island in switches("p") + switches("n")) + ISLAND_GAP
    switch_p, switch_p_gates, shared = normal_row(layout, fold_drains.far - 0.5, "p", switches("p"), "vdd", slot)
    switch_n, switch_n_gates = flipped_row(layout, shared, "n", switches("n"), "vss", slot)
    channels += [source_gates, source_drains, cascode_gates, cascode_drains, tail_gates, tail_drains,
                 tailcas_gates, tailcas_drains, input_top, input_bottom, mirror_gates, mirror_drains,
                 fold_gates, fold_drains, switch_p_gates, shared, switch_n_gates]
    caps = capacitors(layout, switch_n_gates.far - 3.0)

    rows = [source_row, cascode_row, tail_row, tailcas_row, mirror_row, fold_row, switch_p, switch_n]
    edge = max([abs(x) for row in rows for x in (row.outer[0], row.outer[2])] + [abs(caps["xcrefreshn"][0])]) + 1.0
    left = [-edge - k * 0.8 for k in range(5)]
    right = [edge + k * 0.8 for k in range(5)]
    ports = {}

    # long routes at the edges
    supplies = [source_drains, cascode_drains, tail_drains, tailcas_drains, shared]
    ports["vdd"] = vertical(layout, "vdd", left[0], supplies)
    vertical(layout, "vdd", right[0], supplies)
    grounds = [mirror_drains, fold_drains, switch_n_gates]
    ports["vss"] = vertical(layout, "vss", left[1], grounds)
    vertical(layout, "vss", right[1], grounds)
    ports["outn"] = vertical(layout, "outn", left[2], [cascode_drains, fold_drains, shared])
    ports["outp"] = vertical(layout, "outp", right[2], [cascode_drains, fold_drains, shared])
    vertical(layout, "vcasn", left[3], [tail_drains, fold_gates, fold_drains])
    vertical(layout, "vcasp", right[3], [cascode_gates, tailcas_gates, tailcas_drains, fold_drains])
    vertical(layout, "cmref", right[4], [source_gates, cascode_drains, fold_drains, shared])

    # short routes between neighbouring rows
    quarter = cascode_row.right / 2
    vertical(layout, "topa", -quarter, [source_drains, cascode_drains])
    vertical(layout, "topb", quarter, [source_drains, cascode_drains])
    vertical(layout, "topr", 0, [source_drains, cascode_drains])
    ports["ib"] = vertical(layout, "ib", tail_row.outer[0] - 0.8, [tail_gates, tail_drains])
    vertical(layout, "tailsrc", 0, [tail_drains, tailcas_drains])

    # input pair routes, folding nodes nearest
    inside = input_outer[2] + 0.8
    for sign, (gate, mirror, fold) in ((-1, ("inp", "mirrorb", "folda")), (+1, ("inn", "mirrora", "foldb"))):
        vertical(layout, fold, sign * inside, [input_top, input_bottom, mirror_drains, fold_drains])
        vertical(layout, mirror, sign * (inside + 1.8), [input_top, input_bottom, mirror_gates, mirror_drains])
        vertical(layout, "tail", sign * (inside + 3.6), [tailcas_drains, input_top, input_bottom])
        ports[gate] = vertical(layout, gate, sign * (inside + 4.8), [input_top, input_bottom])

    # capacitor plates up to the switch tracks
    for name, net in (("xcrefreshn", "refreshon"), ("xcsensen", "outn"), ("xcsensep", "outp"), ("xcrefreshp", "refreshop")):
        box = caps[name]
        side = 1.2 * ("refresh" in name) * (-1 if name.endswith("n") else 1)
        vertical(layout, net, (box[0] + box[2]) / 2 + side, [shared], box[3])
        if "refresh" in name:
            top_plate(layout, "refreshc" + name[-1], (box[0] + box[2]) / 2 - side, box[3], [shared])
    control = caps["xccontrol"]
    middle = (control[0] + control[2]) / 2
    vertical(layout, "vdd", middle - 3.0, [shared], control[3])
    ports["cmc"] = top_plate(layout, "cmc", middle + 3.0, control[3], [shared])

    finish_tracks(layout, channels)

    # port labels
    for net, layer, channel in (("cmg", "met2", source_gates), ("vcm", "met2", shared), ("p1", "met2", switch_n_gates),
                                ("p2", "met2", switch_n_gates), ("p1b", "met2", switch_p_gates), ("p2b", "met2", switch_p_gates)):
        layout.label(net, layer, min(channel.xs[net]), channel.y[net])
    for net, (x, y) in ports.items():
        layout.label(net, "met3", x, y)
    return layout


def main():
    layout = build()
    if problems := layout.shorts():
        for layer, a, b in problems[:20]:
            print(f"{layer}: {a[5]} at {a[1:5]} against {b[5]} at {b[1:5]}", file=sys.stderr)
        sys.exit(f"{len(problems)} pairs of nets touch or sit too close")
    if bare := layout.bare_gate_contacts():
        for cut in bare[:20]:
            print(f"npc under 0.1 um around the poly contact at {cut[1:5]}", file=sys.stderr)
        sys.exit(f"{len(bare)} poly contacts lack npc enclosure")
    layout.write(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds"))


if __name__ == "__main__":
    main()
