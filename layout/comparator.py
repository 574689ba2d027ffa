#!/usr/bin/env python3
# Comparator core layout

import argparse
import collections
import dataclasses
import itertools
import pathlib
import statistics

import gdstk

# Device sizes
# A unit is one schematic instance, drawn as equal fingers. Units of one key are wired
# in parallel, as the repeated instances of the schematic are.
#   key: (model, W of a unit in um, L in um, units, fingers of a unit)
DEVICES = {
    # preamplifier, cells/preamp.sp
    "bias_diode": ("nfet_01v8", 1.0, 2.0, 1, 1),        # XMB
    "tail_mirror": ("nfet_01v8", 1.0, 2.0, 4, 1),       # XMT1 to XMT4
    "tail_switch": ("nfet_01v8", 1.0, 0.5, 1, 1),       # XMS
    "input_pair": ("nfet_01v8_lvt", 4.0, 0.5, 1, 4),    # XM1, XM2
    "diode_load": ("pfet_01v8_lvt", 0.42, 2.0, 3, 1),   # XMDP1 to 3, XMDN1 to 3
    "cross_load": ("pfet_01v8_lvt", 0.42, 2.0, 1, 1),   # XMXP, XMXN
    "equalizer_n": ("nfet_01v8", 0.42, 0.15, 1, 1),     # XMEN
    "equalizer_p": ("pfet_01v8", 0.42, 0.15, 1, 1),     # XMEP
    # latch, cells/latch.sp
    "clock_p": ("pfet_01v8", 1.0, 0.15, 1, 1),          # XMCP
    "clock_n": ("nfet_01v8", 0.64, 0.15, 1, 1),         # XMCN
    "latch_tail": ("pfet_01v8", 2.0, 0.15, 1, 1),       # XMT
    "latch_pair": ("pfet_01v8_lvt", 2.0, 0.35, 1, 4),   # XM1, XM2
    "regen_p": ("pfet_01v8_lvt", 1.0, 0.35, 1, 1),      # XM3, XM4
    "regen_n": ("nfet_01v8", 2.0, 0.5, 1, 2),           # XM5, XM6
    "reset": ("nfet_01v8", 0.42, 0.15, 1, 1),           # XMRA to XMRD
    "output_p": ("pfet_01v8", 0.84, 0.15, 1, 1),        # XMIAP, XMIBP
    "output_n": ("nfet_01v8", 0.42, 0.15, 1, 1),        # XMIAN, XMIBN
    "valid_p": ("pfet_01v8", 0.84, 0.15, 1, 1),         # XMVP1, XMVP2
    "valid_n": ("nfet_01v8", 0.84, 0.15, 1, 1),         # XMVN1, XMVN2
    "sr_p": ("pfet_01v8", 0.84, 0.15, 1, 1),            # XMQP1, XMQP2, XMBP1, XMBP2
    "sr_n": ("nfet_01v8", 0.84, 0.15, 1, 1),            # XMQN1, XMQN2, XMBN1, XMBN2
    # comparator, cells/comparator.sp
    "delay_p": ("pfet_01v8", 0.42, 2.0, 1, 1),          # XMDP
    "delay_n": ("nfet_01v8", 0.84, 0.15, 1, 1),         # XMDN
    "validb_p": ("pfet_01v8", 0.84, 0.15, 1, 1),        # XMVP
    "validb_n": ("nfet_01v8", 0.42, 0.15, 1, 1),        # XMVN
    "hold_p": ("pfet_01v8", 0.84, 0.15, 1, 1),          # XMHP1, XMHP2
    "hold_n": ("nfet_01v8", 0.84, 0.15, 1, 1),          # XMHN1, XMHN2
    "enable_p": ("pfet_01v8", 0.84, 0.15, 1, 1),        # XMEP1, XMEP2
    "enable_n": ("nfet_01v8", 0.84, 0.15, 1, 1),        # XMEN1, XMEN2
    "enb_p": ("pfet_01v8", 0.84, 0.15, 1, 1),           # XMBP
    "enb_n": ("nfet_01v8", 0.42, 0.15, 1, 1),           # XMBN
}
DELAY_CAP = (3.0, 3.0)                                  # XCD, cap_mim_m3_1 W and L in um

# Layers
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)

# Geometry in nm
CUT = 170             # licon and mcon
CONTACT_GATE = 400    # contact centre to gate centre at least, so that stubs clear gate pads
DIFF_END = 145        # diffusion beyond an end contact's centre
SEGMENT_GAP = 400     # diffusion break inside a strip
STRIP_GAP = 800
VT_GAP = 1200         # between lvt and standard-threshold strips
BAND = 410            # tap band of rings and rungs
ROW_LIFT = 450        # rung tap to diffusion
RING_MARGIN = 700     # ring tap to the first diffusion
TRACK = 280           # met2 track width
TRACK_PITCH = 480
TRUNK = 340           # met3 trunk width
TRUNK_PITCH = 700
END_GAP = 300         # between two nets on one track
GROUP_GAP = 600       # ring to ring
WELL_OVER = 250       # n-well beyond its ring


def snap(value):
    return int(round(value / 5.0)) * 5


@dataclasses.dataclass(frozen=True)
class Finger:
    key: str
    gate: str
    drain: str
    source: str


def fingers(key, gate, drain, source):
    """Every finger of every unit of a device."""
    _, _, _, units, count = DEVICES[key]
    return [Finger(key, gate, drain, source)] * (units * count)


SPLIT = "split"  # a row's two parts may stand apart by a gap that the floorplan chooses


def dummy(key, net):
    return Finger(key, net, net, net)


def swap_sides(finger):
    other = {"OUTP": "OUTN", "OUTN": "OUTP"}
    return Finger(finger.key, *(other.get(net, net) for net in (finger.gate, finger.drain, finger.source)))


# Matched patterns

def centroid(first, second):
    """Common-centroid line of two equal devices, with a dummy at each end on the source net."""
    half = len(first) // 2
    ends = dummy(first[0].key, first[0].source)
    return [ends] + first[:half] + second + first[half:] + [ends]


def mirror():
    """Tail mirror units around the bias diode, dummies on VSS."""
    tail = fingers("tail_mirror", "IBIAS", "TAILD", "VSS")
    half = len(tail) // 2
    ends = dummy("tail_mirror", "VSS")
    return [ends] + tail[:half] + fingers("bias_diode", "IBIAS", "IBIAS", "VSS") + tail[half:] + [ends]


def loads():
    """Diode and cross-coupled load units of both sides, interdigitated.

    The left half holds every cross unit of OUTP and enough diode units of each side to
    balance its two drains. The right half is its mirror image with the sides exchanged.
    """
    diode = fingers("diode_load", "OUTP", "OUTP", "VDDP")
    cross = fingers("cross_load", "OUTN", "OUTP", "VDDP")
    own = (len(diode) - len(cross)) // 2
    other = [swap_sides(one) for one in diode[:len(diode) - own]]
    left = cross + diode[:own] + other
    ends = dummy("diode_load", "VDDP")
    return [ends] + left + [swap_sides(one) for one in reversed(left)] + [ends]


# Floorplan
# Groups from the bottom up. Each group is a ring around its rows, tied to its supply, and
# each row is a list of fingers from left to right, centred in the ring. Fingers of one
# model and width share a strip, and a strip breaks its diffusion where neighbouring
# fingers share no net. A row facing up has its wiring channel above it, and one facing
# down below it. The channels of the preamplifier's two rows face each other. A row that
# meets the row below shares its channel, with the two rings' bands inside it, as the
# latch's P and N rows do.
GROUPS = [
    ("VDDP", "p", [
        ("up", fingers("equalizer_p", "EN", "OUTP", "OUTN") + loads()),
    ]),
    ("VSS", "n", [
        ("down", fingers("equalizer_n", "ENB", "OUTP", "OUTN")
         + centroid(fingers("input_pair", "INP", "OUTN", "TAIL"), fingers("input_pair", "INN", "OUTP", "TAIL"))
         + fingers("tail_switch", "EN", "TAIL", "TAILD")),
        ("up", fingers("valid_n", "SA", "VALID", "VM1") + fingers("valid_n", "SB", "VM1", "VSS")
         + fingers("sr_n", "SA", "CMPB", "QBM1") + fingers("sr_n", "CMP", "QBM1", "VSS")
         + fingers("sr_n", "CMPB", "QM1", "VSS") + fingers("sr_n", "SB", "CMP", "QM1")
         + fingers("output_n", "OUTA", "SA", "VSS") + fingers("output_n", "OUTB", "SB", "VSS")
         + fingers("reset", "CLKB", "OUTA", "VSS") + fingers("reset", "CLKB", "OUTB", "VSS")
         + [dummy("regen_n", "VSS")] + fingers("regen_n", "OUTB", "OUTA", "VSS")
         + fingers("regen_n", "OUTA", "OUTB", "VSS") + [dummy("regen_n", "VSS")]
         + fingers("reset", "CLKB", "XA", "VSS") + fingers("reset", "CLKB", "XB", "VSS")),
    ]),
    ("VDD", "p", [
        ("meets", fingers("valid_p", "SA", "VALID", "VDD") + fingers("valid_p", "SB", "VALID", "VDD")
         + fingers("sr_p", "SB", "CMP", "VDD") + fingers("sr_p", "CMPB", "CMP", "VDD")
         + fingers("sr_p", "SA", "CMPB", "VDD") + fingers("sr_p", "CMP", "CMPB", "VDD")
         + [SPLIT] + fingers("output_p", "OUTA", "SA", "VDD") + fingers("output_p", "OUTB", "SB", "VDD")
         + fingers("regen_p", "OUTB", "OUTA", "XA") + fingers("regen_p", "OUTA", "OUTB", "XB")
         + centroid(fingers("latch_pair", "OUTP", "XA", "LTAIL"), fingers("latch_pair", "OUTN", "XB", "LTAIL"))
         + fingers("latch_tail", "CLKB", "LTAIL", "VDD")),
        ("up", fingers("clock_p", "STROBE", "CLKB", "VDD")
         + fingers("validb_p", "VALID", "VALIDB", "VDD") + fingers("enb_p", "EN", "ENB", "VDD")
         + fingers("hold_p", "STROBE", "HOLDB", "VDD") + fingers("hold_p", "VALIDB", "HOLDB", "VDD")
         + fingers("enable_p", "TEDB", "EN", "VDD") + fingers("enable_p", "HOLDB", "EN", "VDD")
         + fingers("delay_p", "TE", "TEDB", "VDD")),
    ]),
    ("VSS", "n", [
        ("down", fingers("clock_n", "STROBE", "CLKB", "VSS")
         + fingers("validb_n", "VALID", "VALIDB", "VSS") + fingers("enb_n", "EN", "ENB", "VSS")
         + fingers("hold_n", "VALIDB", "HM1", "VSS") + fingers("hold_n", "STROBE", "HOLDB", "HM1")
         + fingers("enable_n", "TEDB", "EN", "EM1") + fingers("enable_n", "HOLDB", "EM1", "VSS")
         + fingers("delay_n", "TE", "TEDB", "VSS")
         + mirror()),
    ]),
]
PORTS = ["INP", "INN", "TE", "STROBE", "IBIAS", "CMP", "VDDP", "VDD", "VSS"]
PROBED = ["OUTP", "OUTN", "EN", "ENB", "TEDB", "VALID", "VALIDB", "HOLDB", "CMPB"]

# Matched nets, in pairs, from the inside out. In a channel of one row they take the
# lowest tracks, nested so that each net's neighbours mirror its partner's (OUTP INP INN
# OUTN), between two supply tracks that shield them, and no other net shares those
# tracks where they run. Partners' spans are equal, their stubs all cross the whole
# nest, the nest is mirrored from one channel to the next, and their trunks stand side by
# side.
PAIRS = [("INP", "INN"), ("OUTA", "OUTB"), ("XA", "XB"), ("OUTP", "OUTN")]

# The latch's shared channel nests the pairs of LATCH_PAIRS mirror-symmetrically about
# CLKB, so that the clock couples equally into both sides, one track a net. Of the
# nestings and sideways moves of the P row that keep the stubs of the two rows clear of
# each other, the one whose partners carry the most nearly equal met1 wins (weighted by
# how much the latch feels each pair), then the smallest move. The channel's other nets
# fill in after them, widest first and LATCH_LAST last.
LATCH_PAIRS = [("XA", "XB"), ("OUTA", "OUTB")]
LATCH_WEIGHTS = [2, 1]
LATCH_CENTRE = "CLKB"
LATCH_LAST = ("OUTP", "OUTN")

class Drawing:
    def __init__(self):
        self.shapes = collections.defaultdict(list)
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def add(self, other, shift=0, mirror_about=None):
        """Copy another drawing, moved up by shift or mirrored in y about a line."""
        for layer, boxes in other.shapes.items():
            for x0, y0, x1, y1 in boxes:
                if mirror_about is None:
                    self.box(layer, x0, y0 + shift, x1, y1 + shift)
                else:
                    self.box(layer, x0, int(2 * mirror_about - y1), x1, int(2 * mirror_about - y0))

    def extent(self):
        boxes = [one for shapes in self.shapes.values() for one in shapes]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def write(self, path, name):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        for (layer, datatype), boxes in sorted(self.shapes.items()):
            for x0, y0, x1, y1 in boxes:
                cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype))
        for (layer, datatype), text, x, y in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=datatype))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))


@dataclasses.dataclass
class Pin:
    net: str
    x: int
    y: int          # centre of the mcon where the stub starts
    channel: int
    direction: int  # +1 when the channel lies above the row
    part: int = 0   # 1 after a row's split


def finger_size(key):
    model, width, length, units, count = DEVICES[key]
    return model, snap(width * 1000 / count), snap(length * 1000)


def chain(row):
    """Split a row into strips and diffusion segments: [(model, W, [[left, (finger, L, right), ...], ...])]."""
    strips, previous_right = [], None
    for index, finger in enumerate(row):
        model, width, length = finger_size(finger.key)
        if strips and strips[-1][2]:
            previous_right = strips[-1][2][-1][-1][2]
        following = row[index + 1] if index + 1 < len(row) else None
        if not strips or strips[-1][0] != model or strips[-1][1] != width:
            strips.append((model, width, []))
        segments = strips[-1][2]
        last = segments[-1][-1][2] if segments else None
        if last is not None and last in (finger.source, finger.drain):
            right = finger.drain if last == finger.source else finger.source
            segments[-1].append((finger, length, right))
            continue

        # start a segment so that its right end meets the next finger where it can, or
        # else so that its left end faces the last column drawn on the same net
        joins = (following.source, following.drain) if following and finger_size(following.key)[:2] == (model, width) else ()
        swap = finger.drain not in joins and finger.source in joins
        if not joins and previous_right in (finger.source, finger.drain):
            swap = previous_right == finger.drain
        left, right = (finger.drain, finger.source) if swap else (finger.source, finger.drain)
        segments.append([left, (finger, length, right)])
    return strips


def draw_strip(drawing, model, width, segments, x, base, channel, pins, contacts):
    """One strip with its diffusion bottom at base. Returns its right diffusion edge.

    Gate pins go to pins, and each source or drain column to contacts as (x, net, li
    bottom, li top, mcon centre).
    """
    count = max(1, (width - 120 - CUT) // 340 + 1)
    span = 340 * count - 170
    first = base + snap((width - span) / 2)
    left_edge = x
    for segment in segments:
        column = x + DIFF_END
        columns, nets, gates = [column], [segment[0]], []
        for finger, length, right in segment[1:]:
            half = max(CONTACT_GATE, snap(length / 2 + 55 + CUT / 2))
            gates.append((column + half, length, finger.gate))
            column += 2 * half
            columns.append(column)
            nets.append(right)
        drawing.box(DIFF, x, base, column + DIFF_END, base + width)

        # source and drain contacts; their li and stubs are drawn with the whole row
        top = first + span
        for cx, net in zip(columns, nets):
            for row in range(count):
                drawing.cut(LICON, cx, first + 340 * row + CUT // 2, CUT)
            contacts.append((cx, net, first - 85, top + 85, top - CUT // 2))

        # gates with their contacts above the diffusion
        # A gate on the net of a neighbouring column joins it in li (dummies, diodes), and
        # two neighbouring gates of one net share a stub.
        top = base + width
        leader = None
        for k, (gx, length, net) in enumerate(gates):
            half = max(length // 2, 165)
            drawing.box(POLY, gx - length // 2, base - 150, gx + length // 2, top + 550)
            drawing.box(POLY, gx - half, top + 220, gx + half, top + 550)
            drawing.cut(LICON, gx, top + 385, CUT)
            drawing.box(NPC, gx - 185, top + 200, gx + 185, top + 570)
            drawing.box(LI, gx - 85, top + 210, gx + 85, top + 560)
            tie = k if nets[k] == net else k + 1 if nets[k + 1] == net else None
            if tie is not None:
                drawing.box(LI, min(columns[tie], gx) - 85, top + 210, max(columns[tie], gx) + 85, top + 380)
                drawing.box(LI, columns[tie] - 85, first + span, columns[tie] + 85, top + 380)
                leader = None
            elif leader is not None and gates[leader][2] == net and leader == k - 1:
                drawing.box(LI, gates[leader][0] - 85, top + 210, gx + 85, top + 380)
                leader = None
            else:
                pins.append(Pin(net, gx, top + 385, channel, 1))
                leader = k
        x = column + DIFF_END + SEGMENT_GAP
    right_edge = x - SEGMENT_GAP
    if "lvt" in model:
        drawing.box(LVTN, left_edge - 180, base - 180, right_edge + 180, base + width + 180)
    return right_edge


def draw_row(drawing, row, x0, base, supply, rung_li, channel, pins, gap=0):
    """A row of strips. Returns its right diffusion edge and the top of its gate contacts.

    The part after a SPLIT moves right by gap, and its pins are marked as part 1.
    """
    parts = [row[:row.index(SPLIT)], row[row.index(SPLIT) + 1:]] if SPLIT in row else [row]
    x, previous, tallest, contacts, implant = x0, None, 0, [], None
    for part, fingers_of_part in enumerate(parts):
        first_pin, x = len(pins), x + gap * part
        for model, width, segments in chain(fingers_of_part):
            if previous is not None:
                x += VT_GAP if ("lvt" in model) != ("lvt" in previous) else STRIP_GAP
            x = draw_strip(drawing, model, width, segments, x, base, channel, pins, contacts)
            previous, tallest = model, max(tallest, width)
            implant = NSDM if model.startswith("nfet") else PSDM
        pins[first_pin:] = [dataclasses.replace(pin, part=part) for pin in pins[first_pin:]]
        contacts[:] = [one if len(one) == 6 else (*one, part) for one in contacts]
    drawing.box(implant, x0 - 125, base - 125, x + 125, base + tallest + 125)

    # columns of one net are joined by a li bar under the diffusion, across strips, where
    # no supply column stands between them; such a net leaves the row by one stub only
    nets = [one[1] for one in contacts]
    bars, joined = [], {}
    for net in sorted(set(nets) - {supply}, key=lambda one: (-nets.count(one), one)):
        where = [k for k, one in enumerate(nets) if one == net]
        if len(where) < 2 or supply in nets[where[0]:where[-1]] or any(a <= where[-1] and where[0] <= b for a, b in bars):
            continue
        bars.append((where[0], where[-1]))
        drawing.box(LI, contacts[where[0]][0] - 85, base - 360, contacts[where[-1]][0] + 85, base - 190)
        joined.update({k: k == where[len(where) // 2] for k in where})

    # column li, tied down to the rung or led up to the channel
    for k, (cx, net, low, high, mcon, part) in enumerate(contacts):
        low = rung_li if net == supply else base - 360 if k in joined else low
        drawing.box(LI, cx - 85, low, cx + 85, high)
        if net != supply and joined.get(k, True):
            pins.append(Pin(net, cx, mcon, channel, 1, part))
    return x, base + tallest + 570


def draw_band(drawing, implant, x0, y0, x1, y1, horizontal, metal=True):
    """A tap band with its li and met1, contacted along its length but for the corner squares.

    A band inside a shared channel has no met1, so that stubs can cross it.
    """
    drawing.box(TAP, x0, y0, x1, y1)
    drawing.box(implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    if horizontal:
        centre, start, stop = (y0 + y1) // 2, x0, x1
        drawing.box(LI, x0 + 120, centre - 85, x1 - 120, centre + 85)
        if metal:
            drawing.box(MET1, x0 + 60, centre - 145, x1 - 60, centre + 145)
    else:
        centre, start, stop = (x0 + x1) // 2, y0, y1
        drawing.box(LI, centre - 85, y0 + 120, centre + 85, y1 - 120)
        drawing.box(MET1, centre - 145, y0 + 60, centre + 145, y1 - 60)
    position, k = start + BAND + 100, 0
    while position + CUT <= stop - BAND - 100:
        at = (position + CUT // 2, centre) if horizontal else (centre, position + CUT // 2)
        drawing.cut(LICON, *at, CUT)
        if k % 2 == 0 and metal:
            drawing.cut(MCON, *at, CUT)
        k += 1
        position += 340


def pack(spans, supply, flip):
    """Give each net a track, sharing tracks where spans leave END_GAP: {net: track}.

    spans is {net: (x0, x1)}. The nested pairs between their two shields come first and
    keep their tracks to themselves over their joint span. The rest follow by left end.
    """
    taken, found = [], {}
    present = [pair for pair in PAIRS if pair[0] in spans]
    nest = [pair[0] for pair in reversed(present)] + [pair[1] for pair in present]
    if present:
        nest = [f"{supply}:below"] + (nest[::-1] if flip else nest) + [f"{supply}:above"]
        reach = (min(spans[net][0] for net in nest[1:-1]), max(spans[net][1] for net in nest[1:-1]))
        for shield in (nest[0], nest[-1]):
            spans[shield] = (BAND // 2 - 185, reach[1])
        for net in nest:
            found[net] = len(taken)
            taken.append([spans[nest[-1]]])
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        if net in found:
            continue
        for track, used in enumerate(taken):
            if all(x1 + END_GAP <= a or b + END_GAP <= x0 for a, b in used):
                used.append((x0, x1))
                found[net] = track
                break
        else:
            found[net] = len(taken)
            taken.append([(x0, x1)])
    return found


def crossings(level, pins):
    """The pairs of stubs that would meet with the tracks of a shared channel at these levels.

    A stub rising from the lower row and one falling from the upper row, of different nets
    and within CONTACT_GATE of each other, meet unless the rising one's track is lower.
    """
    rising = [pin for pin in pins if pin.direction > 0 and pin.net in level]
    return [(up.net, down.net) for up in rising for down in pins if down.direction < 0 and down.net in level
            and up.net != down.net and abs(up.x - down.x) < CONTACT_GATE and level[up.net] >= level[down.net]]


def imbalance(level, pins):
    """How much more met1 one net of a latch pair carries than its partner, in tracks,
    weighted by how much the latch feels it."""
    total = 0.0
    for (a, b), weight in zip(LATCH_PAIRS, LATCH_WEIGHTS):
        if a in level and b in level:
            lead = sum(-pin.direction for pin in pins if pin.net == a)
            total += weight * abs(lead * (level[a] - level[b]))
    return total


def latch_orders():
    """Every mirror-symmetric nesting of the latch's pairs about the centre net."""
    for nesting in itertools.permutations(LATCH_PAIRS):
        for flip in (False, True):
            inner = [pair[::-1] if flip else pair for pair in nesting]
            yield [pair[0] for pair in reversed(inner)] + [LATCH_CENTRE] + [pair[1] for pair in inner]


def order_shared(pins, spans_at):
    """Tracks of a shared channel and the sideways moves of its upper row.

    Returns ({net: track}, move, gap), track 0 next to the lower row, lengths in nm. The
    upper row's part after its split moves by move and the part before it by move less
    gap, which the row then leaves between its parts. spans_at(move, gap) gives each
    net's span.
    """
    nets = sorted({pin.net for pin in pins})
    latch = [net for net in nets if net == LATCH_CENTRE or any(net in pair for pair in LATCH_PAIRS)]

    def shift(move, gap=0):
        return [dataclasses.replace(pin, x=pin.x + move - (gap if pin.part == 0 else 0)) if pin.direction < 0 else pin
                for pin in pins]

    def fill(level, move, gap):
        """Place the other nets on the lowest track that takes them, or None."""
        level, spans, moved = dict(level), spans_at(move, gap), shift(move, gap)
        used = collections.defaultdict(list)
        for net, k in level.items():
            used[k].append(spans[net])
        for net in sorted(set(nets) - set(level), key=lambda one: (one in LATCH_LAST, spans[one][0] - spans[one][1], one)):
            x0, x1 = spans[net]
            for k in range(len(nets) + 1):
                level[net] = k
                if all(x1 + END_GAP <= a or b + END_GAP <= x0 for a, b in used[k]) and not crossings(level, moved):
                    used[k].append((x0, x1))
                    break
                del level[net]
            else:
                return None
        return level

    found = []
    for move in (step * sign for step in range(0, 6000, 25) for sign in (1, -1)):
        moved = shift(move)
        for order in latch_orders():
            level = {net: k for k, net in enumerate(net for net in order if net in latch)}
            if not crossings(level, moved):
                found.append((imbalance(level, moved), abs(move), move, level))
    for _, _, move, level in sorted(found, key=lambda one: one[:2]):
        for gap in range(0, 8000, 50) if any(pin.part for pin in pins) else [0]:
            full = fill(level, move, gap)
            if full:
                return full, move, gap
    raise AssertionError("no sideways move lets the stubs of the shared channel keep clear")


def via1(drawing, x, y):
    drawing.cut(VIA1, x, y, 150)
    drawing.box(MET1, x - 130, y - 160, x + 130, y + 160)
    drawing.box(MET2, x - 160, y - 140, x + 160, y + 140)


def via2(drawing, x, y):
    drawing.cut(VIA2, x, y, 200)
    drawing.box(MET2, x - 185, y - 140, x + 185, y + 140)
    drawing.box(MET3, x - TRUNK // 2, y - 185, x + TRUNK // 2, y + 185)


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator core.")
    parser.add_argument("gds", type=pathlib.Path)
    args = parser.parse_args()

    # find each row's width, then every pin's x with the rows centred
    left = BAND + RING_MARGIN
    rows, channels = [], []
    for group, (supply, kind, group_rows) in enumerate(GROUPS):
        for facing, row in group_rows:
            channels.append(channels[-1] if facing == "meets" else len(set(channels)))
            rows.append((group, supply, kind, facing, row))
    shared = {channels[index] for index, one in enumerate(rows) if one[3] == "meets"}
    widths = [draw_row(Drawing(), row, 0, 0, supply, 0, 0, [])[0] for _, supply, _, _, row in rows]
    starts = [left + snap((max(widths) - width) / 2) for width in widths]
    starts[0] = left  # the delay capacitor takes the room at the right of the first row
    right = left + max(widths) + RING_MARGIN + BAND
    pins = []
    for index, (_, supply, _, facing, row) in enumerate(rows):
        found = []
        draw_row(Drawing(), row, starts[index], 0, supply, 0, channels[index], found)
        pins += [dataclasses.replace(pin, direction=-1) for pin in found] if facing in ("down", "meets") else found
    print(f"rows: {len(rows)}, widest {max(widths) / 1000:.2f} um, fingers {sum(len(one[-1]) for one in rows)}")

    # order the tracks of each shared channel, moving its upper row sideways
    count = collections.Counter(pin.net for pin in pins)
    named = set(PORTS) | set(PROBED)
    shared_order, shared_spans, gaps = {}, {}, collections.Counter()
    for channel in shared:
        upper = next(index for index, one in enumerate(rows) if one[3] == "meets" and channels[index] == channel)
        inside = [pin for pin in pins if pin.channel == channel and (count[pin.net] > 1 or pin.net in named)]

        def spans_at(move, gap=0):
            found = {}
            for pin in inside:
                x = pin.x + (move - (gap if pin.part == 0 else 0) if pin.direction < 0 else 0)
                low, high = found.get(pin.net, (x, x))
                found[pin.net] = (min(low, x), max(high, x))
            for pair in PAIRS + LATCH_PAIRS:
                if all(net in found for net in pair):
                    joint = (min(found[net][0] for net in pair), max(found[net][1] for net in pair))
                    found.update({net: joint for net in pair})
            return {net: (low - 185, high + 185) for net, (low, high) in found.items()}

        shared_order[channel], move, gap = order_shared(inside, spans_at)
        starts[upper] += move - gap
        gaps[upper] = gap
        pins = [dataclasses.replace(pin, x=pin.x + move - (gap if pin.part == 0 else 0))
                if pin.channel == channel and pin.direction < 0 else pin for pin in pins]
        inside = [dataclasses.replace(pin, x=pin.x + move - (gap if pin.part == 0 else 0)) if pin.direction < 0 else pin for pin in inside]
        shared_spans[channel] = spans_at(0)
        print(f"channel {channel} shared, upper row moved by {move} nm, its parts {gap} nm apart")
    assert min(starts) >= left, "a moved row runs past the ring's left side"
    right = max(start + width + gaps[index] for index, (start, width) in enumerate(zip(starts, widths))) + RING_MARGIN + BAND

    # keep the nets that leave their device
    wired = {pin.net for pin in pins if count[pin.net] > 1 or pin.net in named}
    supplies = {one[1] for one in rows}
    reach = collections.defaultdict(set)
    for pin in pins:
        if pin.net in wired:
            reach[pin.net].add(pin.channel)

    # delay capacitor at the right end of the first group, under the TEDB trunk
    cap_w, cap_l = (snap(value * 1000) for value in DELAY_CAP)
    right = max(right, starts[0] + widths[0] + 1500 + 200 + cap_w + 1000 + BAND + 5)
    cap_x = right - BAND - 1000 - cap_w // 2
    assert cap_x - cap_w // 2 - 200 > starts[0] + widths[0] + 1500, "no room for the delay capacitor beside the first row"

    # trunks: met3 columns for nets in more than one channel, each as near its pins' median
    # as the trunks that share its height allow; pairs are placed first
    trunked = sorted(net for net in reach if len(reach[net]) > 1 and net not in supplies)
    height = {net: (min(reach[net]), max(reach[net])) for net in trunked}
    trunks, placed = {"TEDB": cap_x}, [(cap_x, 0, len(set(channels)), 0)]
    # the pairs' trunks stand in one block, nested as their tracks are
    nested = [pair[0] for pair in reversed(PAIRS)] + [pair[1] for pair in PAIRS]
    members = [net for net in nested if net in trunked]
    blocks = [(False, statistics.median(pin.x for pin in pins if pin.net in members), members)] if members else []
    blocks += [(True, statistics.median(pin.x for pin in pins if pin.net == net), [net]) for net in trunked if net not in nested and net not in trunks]
    for _, preferred, members in sorted(blocks):
        # the block keeps two free pitches on each side, so that partners see the same neighbours
        margin = 2 * TRUNK_PITCH if len(members) > 1 else 0
        low, high = min(height[net][0] for net in members), max(height[net][1] for net in members)

        def clear(x):
            inside = all(shared_spans[channel][net][0] + 185 <= x + k * TRUNK_PITCH <= shared_spans[channel][net][1] - 185
                         for k, net in enumerate(members) for channel in reach[net] if channel in shared_spans)
            return inside and all(abs(x + k * TRUNK_PITCH - other) >= TRUNK_PITCH + max(margin, own)
                                  for other, first, last, own in placed if first <= high and low <= last for k in range(len(members)))

        start = snap(preferred - (len(members) - 1) * TRUNK_PITCH / 2)
        offsets = (step * sign for step in range(0, right, 50) for sign in (1, -1))
        position = next(start + offset for offset in offsets
                        if left <= start + offset and clear(start + offset) and start + offset + len(members) * TRUNK_PITCH < right - BAND - 600)
        for k, net in enumerate(members):
            trunks[net] = position + k * TRUNK_PITCH
            placed.append((trunks[net], low, high, margin))

    # tracks in each channel
    spans = collections.defaultdict(dict)
    for pin in pins:
        if pin.net in wired:
            low, high = spans[pin.channel].get(pin.net, (pin.x, pin.x))
            spans[pin.channel][pin.net] = (min(low, pin.x), max(high, pin.x))
    for channel, nets in spans.items():
        for net, (low, high) in nets.items():
            if net in trunks:
                low, high = min(low, trunks[net]), max(high, trunks[net])
            if net in supplies:
                low = BAND // 2
            nets[net] = (low - 185, high + 185)
        for pair in PAIRS + LATCH_PAIRS:
            if all(net in nets for net in pair):
                joint = (min(nets[net][0] for net in pair), max(nets[net][1] for net in pair))
                nets.update({net: joint for net in pair})
    # the nest of pairs is mirrored from one channel to the next
    assignment, turn = {}, 0
    for channel, nets in sorted(spans.items()):
        if channel in shared:
            assignment[channel] = shared_order[channel]
            continue
        supply = rows[channels.index(channel)][1]
        assignment[channel] = pack(nets, supply, turn % 2 == 1)
        turn += any(pair[0] in nets for pair in PAIRS)
    for channel in sorted(assignment):
        print(f"channel {channel}:", " ".join(f"{net}:{track}" for net, track in sorted(assignment[channel].items(), key=lambda kv: kv[1])))

    # place the groups and rows from the bottom up; track 0 lies next to its row, and next
    # to the lower row in a shared channel
    drawing = Drawing()
    pins, tracks, rings, row_middles, quiet = [], {}, [], {}, set()
    y, previous_kind, index, last_track = 0, None, 0, None
    for group, (supply, kind, group_rows) in enumerate(GROUPS):
        if previous_kind is not None:
            y += GROUP_GAP + (2 * WELL_OVER + 1300 if kind == previous_kind == "p" else 0)
        bottom, bands = y, [y]
        for facing, row in group_rows:
            channel = channels[index]
            used = max(assignment.get(channel, {0: 0}).values()) + 1
            local, local_pins = Drawing(), []
            _, top = draw_row(local, row, starts[index], BAND + ROW_LIFT, supply, 120, channel, local_pins, gaps[index])
            if facing == "up":
                drawing.add(local, shift=y)
                pins += [dataclasses.replace(pin, y=pin.y + y) for pin in local_pins]
                first, step = y + top + 300, TRACK_PITCH
                row_middles[index] = y + (BAND + ROW_LIFT + top) // 2
                if channel in shared:
                    # the ring's band lies under the shared channel's first tracks
                    assert (facing, row) == group_rows[-1], "a row that the next group's row meets must end its group"
                    last_track, y = first + (used - 1) * TRACK_PITCH, first
                    quiet.add(y)
                else:
                    y = first + (used - 1) * TRACK_PITCH + 300
            else:
                if facing == "meets":
                    assert bands == [y], "a row that meets the row below must start its group"
                    quiet.add(y)
                    low = max(last_track + 300, y + BAND + 300)
                else:
                    first, step = y + BAND + 300 + (used - 1) * TRACK_PITCH, -TRACK_PITCH
                    low = first + 300
                rung = low + top - BAND
                axis = (rung + BAND) / 2
                drawing.add(local, mirror_about=axis)
                pins += [dataclasses.replace(pin, y=int(2 * axis - pin.y), direction=-1) for pin in local_pins]
                row_middles[index] = rung + BAND - (BAND + ROW_LIFT + top) // 2
                y = rung
            if facing != "meets":
                for net, track in assignment.get(channel, {}).items():
                    tracks[channel, net] = first + track * step
            bands.append(y)
            index += 1
        y += BAND
        rings.append((supply, kind, bottom, bands, y))
        previous_kind = kind

    # rings and rungs
    for supply, kind, bottom, bands, top in rings:
        implant = PSDM if kind == "n" else NSDM
        for band in bands:
            draw_band(drawing, implant, 0, band, right, band + BAND, True, band not in quiet)
        for low, high in zip(bands, bands[1:]):
            for x0 in (0, right - BAND):
                draw_band(drawing, implant, x0, low, x0 + BAND, high + BAND, False)
        if kind == "p":
            drawing.box(NWELL, -WELL_OVER, bottom - WELL_OVER, right + WELL_OVER, top + WELL_OVER)
        drawing.label(MET1, supply, BAND // 2, (bottom + top) // 2)

    # stubs from every pin to its track
    # The stubs of paired nets run on across the whole nest, so that each crosses the same
    # tracks and carries the same length of met1 as its partner.
    partner = {net: pair[1 - k] for pair in PAIRS for k, net in enumerate(pair)}
    vias, nest_end = {}, {}
    for (channel, net), track in tracks.items():
        if net in partner and channel not in shared:
            nest_end.setdefault(channel, []).append(track)
    for pin in pins:
        if pin.net not in wired:
            continue
        track = tracks[pin.channel, pin.net]
        ends = nest_end[pin.channel] if pin.net in partner and pin.channel in nest_end else [track]
        end = max(ends) if pin.direction > 0 else min(ends)
        drawing.cut(MCON, pin.x, pin.y, CUT)
        drawing.box(MET1, pin.x - 115, pin.y - pin.direction * 145, pin.x + 115, end + pin.direction * 160)
        # stubs of one net from both rows of a shared channel may meet at one via
        near = next((x for x in vias.get((track, pin.net), ()) if abs(x - pin.x) < CONTACT_GATE), None)
        if near is None:
            via1(drawing, pin.x, track)
            vias.setdefault((track, pin.net), []).append(pin.x)
        else:
            drawing.box(MET1, min(near, pin.x) - 130, track - 160, max(near, pin.x) + 130, track + 160)

    # tracks, with supply tracks tied to the ring's left side
    for (channel, net), track in tracks.items():
        x0, x1 = spans[channel][net]
        drawing.box(MET2, x0, track - TRACK // 2, x1, track + TRACK // 2)
        if net.split(":")[0] in supplies:
            via1(drawing, BAND // 2, track)

    # trunks, those of a pair equally long
    for net, x in trunks.items():
        levels = [tracks[channel, net] for channel in reach[net]]
        for level in levels:
            via2(drawing, x, level)
        levels += [tracks[channel, partner[net]] for channel in reach.get(partner.get(net), ()) if net in partner]
        drawing.box(MET3, x - TRUNK // 2, min(levels) - 185, x + TRUNK // 2, max(levels) + 185)

    # VSS rings joined on the left
    vss = [row_middles[index] for index, one in enumerate(rows) if one[1] == "VSS"]
    for level in vss:
        via1(drawing, BAND // 2, level)
        via2(drawing, BAND // 2, level + 400)
        drawing.box(MET2, BAND // 2 - 185, level - 140, BAND // 2 + 185, level + 540)
    if len(vss) > 1:
        drawing.box(MET3, BAND // 2 - TRUNK // 2, min(vss) + 215, BAND // 2 + TRUNK // 2, max(vss) + 585)

    # delay capacitor in the first group, its plate tied to the VSS ring above
    _, _, bottom, _, top = rings[0]
    cap_y = (bottom + top) // 2
    capm = (cap_x - cap_w // 2, cap_y - cap_l // 2, cap_x + cap_w // 2, cap_y + cap_l // 2)
    drawing.box(CAPM, *capm)
    drawing.box(MET3, capm[0] - 200, capm[1] - 200, capm[2] + 600, capm[3] + 200)
    strap = capm[2] + 350
    vss_band = rings[1][2] + BAND // 2
    via2(drawing, strap, cap_y)
    drawing.box(MET2, strap - 185, cap_y, strap + 185, vss_band)
    via1(drawing, strap, vss_band)
    for vx in range(capm[0] + 300, capm[2] - 300 - 199, 400):
        for vy in range(capm[1] + 300, capm[3] - 300 - 199, 400):
            drawing.box(VIA3, vx, vy, vx + 200, vy + 200)
    drawing.box(MET4, capm[0] + 235, capm[1] + 235, capm[2] - 235, capm[3] - 235)

    # TEDB reaches the capacitor through met4 from its trunk's lower end
    tedb_low = min(tracks[channel, "TEDB"] for channel in reach["TEDB"])
    end = capm[3] + 200 + 1250 + 200
    assert end < tedb_low, "TEDB trunk too short to reach the capacitor"
    drawing.box(MET3, cap_x - TRUNK // 2, end - 200, cap_x + TRUNK // 2, tedb_low)
    drawing.cut(VIA3, cap_x, end, 200)
    drawing.box(MET4, cap_x - 300, capm[1] + 235, cap_x + 300, end + 165)

    # labels on the ports and probed nets
    for net in PORTS + PROBED:
        if net in supplies:
            continue
        if net in trunks:
            levels = [tracks[channel, net] for channel in reach[net]]
            drawing.label(MET3, net, trunks[net], (min(levels) + max(levels)) // 2)
        else:
            channel = min(reach[net])
            x0, x1 = spans[channel][net]
            drawing.label(MET2, net, (x0 + x1) // 2, tracks[channel, net])

    x0, y0, x1, y1 = drawing.extent()
    print(f"core {x1 - x0} x {y1 - y0} nm, {(x1 - x0) * (y1 - y0) / 1e6:.1f} um2, "
          f"{len(trunks)} trunks, tracks a channel {[max(a.values()) + 1 for a in assignment.values()]}")
    drawing.write(args.gds, "comparator")
    print(f"wrote {args.gds}")


if __name__ == "__main__":
    main()
