#!/usr/bin/env python3
# Comparator core layout

import argparse
import collections
import dataclasses
import itertools
import pathlib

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
    "diode_switch": ("nfet_01v8", 0.42, 1.0, 1, 1),     # XMG
    "input_pair": ("nfet_01v8_lvt", 4.0, 0.5, 1, 4),    # XM1, XM2
    "diode_load": ("pfet_01v8_lvt", 0.42, 2.0, 3, 1),   # XMDP1 to 3, XMDN1 to 3
    "cross_load": ("pfet_01v8_lvt", 0.46, 2.0, 1, 1),   # XMXP, XMXN
    "equalizer_n": ("nfet_01v8", 0.42, 0.15, 1, 1),     # XMEN
    "equalizer_p": ("pfet_01v8", 0.42, 0.15, 1, 1),     # XMEP
    # latch, cells/latch.sp
    "clock_p": ("pfet_01v8", 1.0, 0.15, 1, 1),          # XMCP
    "clock_n": ("nfet_01v8", 0.64, 0.15, 1, 1),         # XMCN
    "latch_tail": ("pfet_01v8", 1.25, 0.15, 1, 1),      # XMT
    "latch_pair": ("pfet_01v8_lvt", 4.0, 0.35, 1, 2),   # XM1, XM2
    "regen_p": ("pfet_01v8_lvt", 2.0, 0.35, 1, 2),      # XM3, XM4
    "regen_n": ("nfet_01v8", 4.0, 0.5, 1, 2),           # XM5, XM6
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
VT_GAP = 600          # between lvt and standard-threshold diffusions
BAND = 410            # tap band of rings and rungs
ROW_LIFT = 450        # rung tap to diffusion
PAD_CLEAR = 250       # gate pads to a tap band or to the first track
RING_MARGIN = 450     # ring tap to the first diffusion
TRACK = 280           # met2 track width
TRACK_PITCH = 480
TRUNK = 340           # met3 trunk width
TRUNK_PITCH = 700
END_GAP = 300         # between two nets on one track
GROUP_GAP = 600       # ring to ring
WELL_OVER = 250       # n-well beyond its ring
WELL_GAP = 1300       # between n-wells on different supplies
MIM_CLEAR = 1400      # capacitor's bottom plate to other met3


def snap(value):
    return int(round(value / 5.0)) * 5


@dataclasses.dataclass(frozen=True)
class Finger:
    key: str
    gate: str
    drain: str
    source: str
    far: bool = False  # gate contacted on the side away from the row's channel


def fingers(key, gate, drain, source, far=False):
    """Every finger of every unit of a device."""
    _, _, _, units, count = DEVICES[key]
    return [Finger(key, gate, drain, source, far)] * (units * count)


def dummy(key, net, far=False):
    return Finger(key, net, net, net, far)


def swap_sides(finger):
    other = {"OUTP": "OUTN", "OUTN": "OUTP"}
    return dataclasses.replace(finger, **{name: other.get(getattr(finger, name), getattr(finger, name))
                                          for name in ("gate", "drain", "source")})


# Matched patterns

def centroid(first, second):
    """Common-centroid line of two equal devices, with a dummy at each end on the source net."""
    half = len(first) // 2
    ends = dummy(first[0].key, first[0].source, first[0].far)
    return [ends] + first[:half] + second + first[half:] + [ends]


def split_centroid(first, second, mark):
    """Common-centroid line of two devices of two fingers each, ABBA, in three diffusions
    so that each drain net takes two end columns, with a dummy at each end on the
    source net."""
    ends = dummy(first[0].key, first[0].source, first[0].far)
    outer = [dataclasses.replace(one, source=one.drain, drain=one.source) for one in first]
    inner = [dataclasses.replace(second[0], source=second[0].drain, drain=second[0].source), second[1]]
    return ([Start(mark=mark), ends, first[0]] + [Start()] + inner + [Start()] + [outer[1], ends])


def mirror():
    """Tail mirror units around the bias diode, dummies on VSS."""
    tail = fingers("tail_mirror", "IBIAS", "TAILD", "VSS")
    half = len(tail) // 2
    ends = dummy("tail_mirror", "VSS")
    return ([ends] + tail[:half] + fingers("bias_diode", "IBIAS", "BIASD", "VSS")
            + fingers("diode_switch", "TE", "BIASD", "IBIAS") + tail[half:] + [ends])


def loads():
    """Diode and cross-coupled load units of both sides, interdigitated.

    The left half holds every cross unit of OUTP and enough diode units of each side to
    balance its two drains. The right half is its mirror image with the sides exchanged.
    The dummies take the cross units' width, so that each end shares one diffusion.
    """
    diode = fingers("diode_load", "OUTP", "OUTP", "VDDP")
    cross = fingers("cross_load", "OUTN", "OUTP", "VDDP")
    own = (len(diode) - len(cross)) // 2
    other = [swap_sides(one) for one in diode[:len(diode) - own]]
    left = [dummy("cross_load", "VDDP")] + cross + diode[:own] + other
    return left + [swap_sides(one) for one in reversed(left)]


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

    def add(self, other, y=0, flip=False):
        """Copy another drawing, mirrored in y first if flip, then moved up by y."""
        for layer, boxes in other.shapes.items():
            for x0, y0, x1, y1 in boxes:
                if flip:
                    y0, y1 = -y1, -y0
                self.box(layer, x0, y0 + y, x1, y1 + y)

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
    side: int       # +1 on the row's channel side, -1 on its far side; after placement, +1 when the stub runs up


@dataclasses.dataclass
class Row:
    fingers: list
    supply: str
    bars: tuple = ()          # nets whose columns an li bar joins on the channel side
    far_columns: tuple = ()   # source or drain nets contacted on the far side


def finger_size(key):
    model, width, length, units, count = DEVICES[key]
    return model, snap(width * 1000 / count), snap(length * 1000)


@dataclasses.dataclass(frozen=True)
class Start:
    """Starts a new diffusion whose first finger has its source on the left. mark records
    the x of its first column under a name, and at puts its first column at the x that
    another row marked under that name."""
    mark: str = None
    at: str = None
    offset: int = 0


def chain(row):
    """Split a row into diffusion segments: [(model, W, Start or None, left net, [(finger, L, right), ...])]."""
    segments, start = [], None
    for index, finger in enumerate(row):
        if isinstance(finger, Start):
            start = finger
            continue
        model, width, length = finger_size(finger.key)
        previous_right = segments[-1][4][-1][2] if segments else None
        if (start is None and segments and segments[-1][:2] == (model, width)
                and previous_right in (finger.source, finger.drain)):
            right = finger.drain if previous_right == finger.source else finger.source
            segments[-1][4].append((finger, length, right))
            continue
        if start is not None:
            left, right = finger.source, finger.drain
        else:
            # start a segment so that its right end meets the next finger where it can, or
            # else so that its left end faces the last column drawn on the same net
            following = next((one for one in row[index + 1:index + 2] if isinstance(one, Finger)), None)
            joins = (following.source, following.drain) if following and finger_size(following.key)[:2] == (model, width) else ()
            swap = finger.drain not in joins and finger.source in joins
            if not joins and previous_right in (finger.source, finger.drain):
                swap = previous_right == finger.drain
            left, right = (finger.drain, finger.source) if swap else (finger.source, finger.drain)
        segments.append((model, width, start, left, [(finger, length, right)]))
        start = None
    return segments


def draw_segment(drawing, width, left, fingers_of, x, pins, contacts, pads, lift=0):
    """One diffusion segment with its bottom at lift and left edge at x. Returns its right edge.

    Gate pins go to pins, each source or drain column to contacts as (x, net, li bottom,
    li top, mcon centre), and each gate pad's li span to pads as (x0, x1, side).
    """
    count = max(1, (width - 120 - CUT) // 340 + 1)
    span = 340 * count - 170
    first = lift + snap((width - span) / 2)
    column = x + DIFF_END
    columns, nets, gates = [column], [left], []
    for finger, length, right in fingers_of:
        half = max(CONTACT_GATE, snap(length / 2 + 55 + CUT / 2))
        gates.append((column + half, length, finger.gate, finger.far))
        column += 2 * half
        columns.append(column)
        nets.append(right)
    drawing.box(DIFF, x, lift, column + DIFF_END, lift + width)

    # source and drain contacts; their li and stubs are drawn with the whole row
    top = first + span
    for cx, net in zip(columns, nets):
        for row in range(count):
            drawing.cut(LICON, cx, first + 340 * row + CUT // 2, CUT)
        contacts.append((cx, net, first - 85, top + 85, top - CUT // 2))

    # gates with their contacts beyond the diffusion, on the channel side or the far one
    # A gate on the net of a neighbouring column joins it in li (dummies, diodes), and
    # two neighbouring gates of one net share a stub.
    leader = None
    for k, (gx, length, net, far) in enumerate(gates):
        # offsets from the diffusion edge that the pad faces, mirrored for the far side
        if far:
            edge, sign = lift, -1
        else:
            edge, sign = lift + width, 1

        def level(offset):
            return edge + sign * offset

        # A long gate ends 150 beyond the diffusion and reaches its pad through a neck
        # of the pad's width, which keeps its poly, and the load on its net, small.
        drawing.box(POLY, gx - length // 2, lift - 150, gx + length // 2, lift + width + 150)
        drawing.box(POLY, gx - 165, level(150), gx + 165, level(550))
        drawing.cut(LICON, gx, level(385), CUT)
        drawing.box(NPC, gx - 185, level(200), gx + 185, level(570))
        drawing.box(LI, gx - 85, level(210), gx + 85, level(560))
        pads.append((gx - 85, gx + 85, -1 if far else 1))
        tie = k if nets[k] == net else k + 1 if nets[k + 1] == net else None
        if tie is not None:
            drawing.box(LI, min(columns[tie], gx) - 85, level(210), max(columns[tie], gx) + 85, level(380))
            drawing.box(LI, columns[tie] - 85, level(380), columns[tie] + 85, first + span // 2)
            leader = None
        elif leader is not None and gates[leader][2] == net and gates[leader][3] == far and leader == k - 1:
            drawing.box(LI, gates[leader][0] - 85, level(210), gx + 85, level(380))
            leader = None
        else:
            pins.append(Pin(net, gx, level(385), -1 if far else 1))
            leader = k
    return column + DIFF_END


def draw_row(drawing, row, x0, pins, rung_li=None, anchors=None):
    """A row of diffusion segments, the tallest from 0 and the channel above. Returns
    (right diffusion edge, top of its channel-side shapes, bottom of its far-side shapes).

    Supply columns run down to rung_li, where a rung or band lies on the far side.
    anchors holds the x of marked columns, relative to the row's start.
    """
    anchors = {} if anchors is None else anchors
    segments = chain(row.fingers)
    tallest = max(width for _, width, *_ in segments)
    x, previous, contacts, pads, implant, lvt = x0, None, [], [], None, []
    for model, width, start, left, fingers_of in segments:
        gap = VT_GAP if previous is not None and ("lvt" in model) != ("lvt" in previous) else SEGMENT_GAP
        if previous is not None:
            x += gap
        if start is not None and start.at is not None:
            place_at = x0 + anchors[start.at] + start.offset - DIFF_END
            assert place_at >= x, f"no room to put a column at {start.at}"
            x = place_at
        if start is not None and start.mark is not None:
            anchors[start.mark] = x + DIFF_END - x0
        # narrower diffusions align with the tallest on the channel side, so that every
        # stub of the row starts near the channel
        right = draw_segment(drawing, width, left, fingers_of, x, pins, contacts, pads, tallest - width)
        if "lvt" in model:
            if lvt and "lvt" in previous:
                lvt[-1][1] = right
            else:
                lvt.append([x, right])
        x, previous = right, model
        implant = NSDM if model.startswith("nfet") else PSDM
    for low, high in lvt:
        drawing.box(LVTN, low - 180, -180, high + 180, tallest + 180)
    drawing.box(implant, x0 - 125, -125, x + 125, tallest + 125)
    near_pads = [(a, b) for a, b, side in pads if side > 0]
    far_pads = [(a, b) for a, b, side in pads if side < 0]
    top = tallest + 570 if near_pads else tallest + 100
    bottom = -570 if far_pads else -150

    # columns of one net are joined by an li bar, on the channel side for the nets of
    # row.bars and otherwise under the diffusion, in runs where no column of a supply or
    # of another net's bar and no gate pad stands between them; each run leaves the row
    # by one stub only, or none
    nets = [one[1] for one in contacts]
    bars, joined = [], {}
    for net in sorted(set(nets) - {row.supply}, key=lambda one: (-nets.count(one), one)):
        where = [k for k, one in enumerate(nets) if one == net]
        if net in row.bars:
            x_low, x_high = contacts[where[0]][0] - 85, contacts[where[-1]][0] + 85
            assert not any(a < x_high + 170 and x_low - 170 < b for a, b in near_pads), f"a gate pad stands in {net}'s bar"
            drawing.box(LI, x_low, tallest + 200, x_high, tallest + 370)
            joined.update({k: False for k in where})
            top = max(top, tallest + 370)
            continue
        if net in row.far_columns:
            continue
        runs = [[where[0]]]
        for k in where[1:]:
            low, high = contacts[runs[-1][-1]][0] - 85, contacts[k][0] + 85
            if (any(one in (row.supply, *row.far_columns) for one in nets[runs[-1][-1]:k])
                    or any(a <= k and runs[-1][-1] <= b for a, b in bars)
                    or any(a < high + 170 and low - 170 < b for a, b in far_pads)):
                runs.append([k])
            else:
                runs[-1].append(k)
        for run in runs:
            if len(run) < 2:
                continue
            bars.append((run[0], run[-1]))
            drawing.box(LI, contacts[run[0]][0] - 85, -360, contacts[run[-1]][0] + 85, -190)
            joined.update({k: k == run[0] for k in run})
            bottom = min(bottom, -360)

    # column li, tied down to the rung, led to a bar, or led out to a stub
    for k, (cx, net, low, high, mcon) in enumerate(contacts):
        if net == row.supply:
            assert rung_li is not None, f"no rung for the supply columns of a row on {row.supply}"
            low = rung_li
        elif net in row.bars:
            high = tallest + 370
        elif k in joined:
            low = -360
        if net in row.far_columns:
            low = -470
            bottom = min(bottom, -570)
        drawing.box(LI, cx - 85, low, cx + 85, high)
        if net == row.supply or not joined.get(k, True):
            continue
        if net in row.far_columns:
            pins.append(Pin(net, cx, -385, -1))
        else:
            pins.append(Pin(net, cx, mcon, 1))
    return x, top, bottom


def draw_band(drawing, implant, x0, y0, x1, y1, horizontal, metal=True):
    """A tap band with its li and met1, contacted along its length but for the corner squares.

    A band that stubs cross has no met1.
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


def via1(drawing, x, y):
    drawing.cut(VIA1, x, y, 150)
    drawing.box(MET1, x - 130, y - 160, x + 130, y + 160)
    drawing.box(MET2, x - 160, y - 140, x + 160, y + 140)


def via2(drawing, x, y):
    drawing.cut(VIA2, x, y, 200)
    drawing.box(MET2, x - 185, y - 140, x + 185, y + 140)
    drawing.box(MET3, x - TRUNK // 2, y - 185, x + TRUNK // 2, y + 185)


# Rows, each a list of fingers from left to right
# The input pairs take their gate contacts on the far side of their rows, so that the
# preamplifier's outputs meet the latch's gates in one channel and never run beside
# the preamplifier's inputs.
LOADS = Row(fingers("equalizer_p", "EN", "OUTP", "OUTN") + loads(), "VDDP")
PREAMP = Row(fingers("equalizer_n", "ENB", "OUTP", "OUTN") + fingers("tail_switch", "EN", "TAIL", "TAILD")
             + centroid(fingers("input_pair", "INP", "OUTN", "TAIL", far=True),
                        fingers("input_pair", "INN", "OUTP", "TAIL", far=True)), "VSS", bars=("TAIL",), far_columns=("TAILD",))
MIRROR = Row(mirror(), "VSS")
# The latch's P row and N row face each other across one channel, and each device of the
# N row stands under the P device whose columns and gates meet the same nets or none, so
# that almost no stubs of the two rows meet. The decision runs from the regeneration pair
# through the output inverters to the VALID gate, with each SR gate beside the inverter
# that drives it.
LATCH_P = Row([Start(mark="clock")] + fingers("clock_p", "STROBE", "VDD", "CLKB")
              + [Start(mark="tail")] + fingers("latch_tail", "CLKB", "LTAIL", "VDD")
              + split_centroid(fingers("latch_pair", "OUTP", "XA", "LTAIL", far=True),
                               fingers("latch_pair", "OUTN", "XB", "LTAIL", far=True), "pair")
              + [Start(mark="xm3")] + fingers("regen_p", "OUTB", "OUTA", "XA")
              + [Start(mark="xm4")] + fingers("regen_p", "OUTA", "OUTB", "XB")
              + [Start(mark="nand_a", at="xm4", offset=5380)] + fingers("sr_p", "CMP", "CMPB", "VDD") + fingers("sr_p", "SA", "VDD", "CMPB")
              + [Start(mark="inverters")] + fingers("output_p", "OUTA", "VDD", "SA") + fingers("output_p", "OUTB", "SB", "VDD")
              + [Start(mark="valid")] + fingers("valid_p", "SA", "VALID", "VDD") + fingers("valid_p", "SB", "VALID", "VDD")
              + [Start(mark="nand_b")] + fingers("sr_p", "SB", "CMP", "VDD") + fingers("sr_p", "CMPB", "VDD", "CMP")
              + [Start(mark="validb")] + fingers("validb_p", "VALID", "VALIDB", "VDD"), "VDD", bars=("LTAIL",))
LATCH_N = Row([Start(at="clock")] + fingers("clock_n", "STROBE", "VSS", "CLKB")
              + [Start(at="pair", offset=2290)] + fingers("reset", "CLKB", "VSS", "XB") + fingers("reset", "CLKB", "XA", "VSS")
              + [Start(at="xm3", offset=-800), dummy("regen_n", "VSS")] + fingers("regen_n", "OUTB", "OUTA", "VSS")
              + [Start(at="xm4")] + fingers("regen_n", "OUTA", "OUTB", "VSS") + [dummy("regen_n", "VSS")]
              + [Start()] + fingers("reset", "CLKB", "VSS", "OUTA") + fingers("reset", "CLKB", "OUTB", "VSS")
              + [Start(at="nand_a")] + fingers("sr_n", "CMP", "QBM1", "VSS") + fingers("sr_n", "SA", "CMPB", "QBM1")
              + [Start(at="inverters")] + fingers("output_n", "OUTA", "VSS", "SA") + fingers("output_n", "OUTB", "SB", "VSS")
              + [Start(at="valid")] + fingers("valid_n", "SA", "VM1", "VALID") + fingers("valid_n", "SB", "VSS", "VM1")
              + [Start(at="nand_b")] + fingers("sr_n", "SB", "QM1", "CMP") + fingers("sr_n", "CMPB", "VSS", "QM1")
              + [Start(at="validb")] + fingers("validb_n", "VALID", "VALIDB", "VSS"), "VSS")
LOGIC_N = Row(fingers("enb_n", "EN", "ENB", "VSS")
              + fingers("hold_n", "VALIDB", "HM1", "VSS") + fingers("hold_n", "STROBE", "HOLDB", "HM1")
              + fingers("enable_n", "TEDB", "EN", "EM1") + fingers("enable_n", "HOLDB", "EM1", "VSS")
              + fingers("delay_n", "TE", "TEDB", "VSS"), "VSS")
LOGIC_P = Row(fingers("enb_p", "EN", "ENB", "VDD")
              + fingers("hold_p", "STROBE", "HOLDB", "VDD") + fingers("hold_p", "VALIDB", "HOLDB", "VDD")
              + fingers("enable_p", "TEDB", "EN", "VDD") + fingers("enable_p", "HOLDB", "EN", "VDD")
              + fingers("delay_p", "TE", "TEDB", "VDD"), "VDD")

PORTS = ["INP", "INN", "TE", "STROBE", "IBIAS", "CMP", "VDDP", "VDD", "VSS"]
PROBED = ["OUTP", "OUTN", "EN", "ENB", "TEDB", "VALID", "VALIDB", "HOLDB", "CMPB"]
# the latch's regeneration nodes, under the names that a probe of xlat.outa takes
REGENERATION = {"OUTA": "xlat_outa", "OUTB": "xlat_outb"}
SUPPLIES = ("VDDP", "VDD", "VSS")

# The latch channel nests the pairs of LATCH_PAIRS mirror-symmetrically about CLKB, so
# that the clock couples equally into both sides, one track a net, with equal spans.
# Of the nestings and sideways moves of the P row that keep the stubs of the two rows
# clear of each other, the one whose partners carry the most nearly equal met1 wins
# (weighted by how much the latch feels each pair), then the smallest move.
LATCH_PAIRS = [("XA", "XB"), ("OUTA", "OUTB")]
LATCH_WEIGHTS = [2, 1]
LATCH_CENTRE = "CLKB"
LATCH_NETS = ("XA", "XB", "OUTA", "OUTB", "CLKB", "SA", "SB", "VALID")
# The preamplifier's outputs and inputs keep an empty track on each side wherever they run.
ALONE = ("OUTP", "OUTN", "INP", "INN")


@dataclasses.dataclass
class Placed:
    pins: list      # side is +1 where the stub runs up
    x0: int         # left and right diffusion edges
    x1: int
    near: int       # y of the channel-side edge of its shapes
    far: int        # y of the far-side edge


def place(drawing, row, x, base, flip, rung=None, anchors=None):
    """Draw a row with its diffusion bottom at base, or its diffusion top there if flip,
    where the row faces down. rung is the y of the li centre line of the band on the far
    side that its supply columns tie to."""
    local, pins = Drawing(), []
    rung_li = None if rung is None else (base - rung if flip else rung - base) - 85
    right, top, bottom = draw_row(local, row, x, pins, rung_li, anchors)
    drawing.add(local, base, flip)
    sign = -1 if flip else 1
    pins = [Pin(pin.net, pin.x, base + sign * pin.y, sign * pin.side) for pin in pins]
    return Placed(pins, x, right, base + sign * top, base + sign * bottom)


def row_width(row):
    return draw_row(Drawing(), row, 0, [], 0)[0]


def constraints(pins):
    """{net: nets whose tracks must lie under its own}. A stub rising from below and one
    falling from above, of different nets and within CONTACT_GATE of each other, meet
    unless the rising one's track is lower."""
    below = collections.defaultdict(set)
    for up in pins:
        for down in pins:
            if up.side > 0 > down.side and up.net != down.net and abs(up.x - down.x) < CONTACT_GATE:
                below[down.net].add(up.net)
    return below


def acyclic(below, nets):
    state = {}

    def visit(net):
        state[net] = 1
        for other in below.get(net, ()):
            if state.get(other) == 1 or (other not in state and not visit(other)):
                return False
        state[net] = 2
        return True

    return all(net in state or visit(net) for net in nets)


def assign(spans, below, nest=(), alone=(), fixed=None):
    """Give each net a track, 0 the lowest: {net: track}, or None where none fits.

    spans is {net: (x0, x1)}. The nets of nest take consecutive tracks in that order, or
    those of fixed the tracks it gives. The nets of alone keep the tracks beside their own
    empty over their span. The rest take the lowest track that their constraints, their
    spans and those rules allow, in an order that puts every net after those that must
    lie under it.
    """
    nets = sorted(spans)
    if not acyclic(below, nets):
        return None
    for a, b in itertools.combinations(nest, 2):
        if a in below.get(b, ()) and nest.index(a) > nest.index(b) or b in below.get(a, ()) and nest.index(b) > nest.index(a):
            return None

    def overlap(one, other, gap=END_GAP):
        return one[0] < other[1] + gap and other[0] < one[1] + gap

    # an order in which every net follows those under it, left edges first
    order, placed_order = [], set()
    while len(order) < len(nets):
        ready = [net for net in nets if net not in placed_order and below.get(net, set()) & set(nets) <= placed_order]
        net = min(ready, key=lambda one: (spans[one][0], one))
        order.append(net)
        placed_order.add(net)

    for start in [None] if fixed else range(len(nets) + 1):
        level = dict(fixed) if fixed else {net: start + k for k, net in enumerate(nest)}
        preset = list(level)
        if any(a in below.get(b, ()) and level[a] >= level[b] for a in preset for b in preset):
            return None
        for net in order:
            if net in level:
                continue
            low = max([level[other] + 1 for other in below.get(net, ()) if other in level] + [0])
            high = min([level[other] for other in preset if net in below.get(other, ())] + [len(nets) * 3])
            for k in range(low, high):
                if any(level[other] == k and overlap(spans[net], spans[other]) for other in level):
                    continue
                near = [other for other in level if abs(level[other] - k) == 1 and overlap(spans[net], spans[other], 0)]
                if any(other in alone for other in near) or (net in alone and near):
                    continue
                level[net] = k
                break
            else:
                break
        if len(level) == len(nets):
            return level
    return None


def imbalance(level, pins):
    """How much more met1 one net of a latch pair carries than its partner, in tracks,
    weighted by how much the latch feels it."""
    total = 0.0
    for (a, b), weight in zip(LATCH_PAIRS, LATCH_WEIGHTS):
        lead = sum(-pin.side for pin in pins if pin.net == a)
        total += weight * abs(lead * (level[a] - level[b]))
    return total


def latch_orders():
    """Every mirror-symmetric nesting of the latch's pairs about the centre net."""
    for nesting in itertools.permutations(LATCH_PAIRS):
        for flips in itertools.product((False, True), repeat=len(nesting)):
            inner = [pair[::-1] if flip else pair for pair, flip in zip(nesting, flips)]
            yield [pair[0] for pair in reversed(inner)] + [LATCH_CENTRE] + [pair[1] for pair in inner]


def net_spans(pins, extra=None):
    """{net: (x0, x1)} of the met2 that reaches every pin, and the x of extra (trunks)."""
    found = {}
    for pin in pins:
        low, high = found.get(pin.net, (pin.x, pin.x))
        found[pin.net] = (min(low, pin.x), max(high, pin.x))
    for net, x in (extra or {}).items():
        if net in found:
            found[net] = (min(found[net][0], x), max(found[net][1], x))
    return {net: (low - 185, high + 185) for net, (low, high) in found.items()}


def equalize(spans, pairs):
    for pair in pairs:
        if all(net in spans for net in pair):
            joint = (min(spans[net][0] for net in pair), max(spans[net][1] for net in pair))
            spans.update({net: joint for net in pair})
    return spans


def route(pins, spans, pairs=(), nest=(), alone=(), fixed=None):
    """Tracks of one channel, or None: {net: track}."""
    spans = equalize(dict(spans), pairs)
    return assign(spans, constraints(pins), nest, alone, fixed)


def search_latch(pins):
    """Tracks of the latch channel: {net: track}. Of the nestings that route, the one with
    the least imbalance, then the fewest tracks, wins."""
    found = []
    for order in latch_orders():
        level = route(pins, net_spans(pins), LATCH_PAIRS, order)
        if level:
            found.append((imbalance(level, pins), max(level.values()), order, level))
    assert found, "no nesting of the latch's pairs lets the stubs of the latch channel keep clear"
    return min(found)[2:]


def search_move(upper, lower, extra, limit=6000, alone=()):
    """Tracks of a channel and the move of its upper row with the fewest tracks, then the smallest move."""
    best = None
    for move in (step * sign for step in range(0, limit, 25) for sign in (1, -1)):
        pins = [dataclasses.replace(pin, x=pin.x + move) for pin in upper] + lower
        level = route(pins, net_spans(pins, extra(move)), alone=alone)
        if level and (best is None or max(level.values()) < max(best[0].values())):
            best = (level, move)
    assert best, "no sideways move lets the stubs of a channel keep clear"
    return best


def ring(drawing, supply, kind, x0, x1, bands, quiet=()):
    """A guard ring from the bottom band to the top one of bands (their lower edges),
    with a rung at each band between, and an n-well around it if kind is p."""
    implant = PSDM if kind == "n" else NSDM
    for band in bands:
        draw_band(drawing, implant, x0, band, x1, band + BAND, True, band not in quiet)
    for low, high in zip(bands, bands[1:]):
        for x in (x0, x1 - BAND):
            draw_band(drawing, implant, x, low, x + BAND, high + BAND, False)
    if kind == "p":
        drawing.box(NWELL, x0 - WELL_OVER, bands[0] - WELL_OVER, x1 + WELL_OVER, bands[-1] + BAND + WELL_OVER)


def stubs(drawing, pins, tracks):
    """Met1 from every pin to its net's track, and a via at the track. Stubs of one net
    from both sides that come within CONTACT_GATE share one via."""
    vias = collections.defaultdict(list)
    for pin in pins:
        track = tracks[pin.net]
        drawing.cut(MCON, pin.x, pin.y, CUT)
        drawing.box(MET1, pin.x - 115, pin.y - pin.side * 145, pin.x + 115, track + pin.side * 160)
        near = next((x for x in vias[pin.net] if abs(x - pin.x) < CONTACT_GATE), None)
        if near is None:
            via1(drawing, pin.x, track)
            vias[pin.net].append(pin.x)
        else:
            drawing.box(MET1, min(near, pin.x) - 130, track - 160, max(near, pin.x) + 130, track + 160)




def main():
    parser = argparse.ArgumentParser(description="Draw the comparator core.")
    parser.add_argument("gds", type=pathlib.Path)
    args = parser.parse_args()
    inset = BAND + RING_MARGIN
    rows = {"loads": LOADS, "preamp": PREAMP, "mirror": MIRROR, "logic_n": LOGIC_N, "logic_p": LOGIC_P,
            "latch_p": LATCH_P, "latch_n": LATCH_N}
    facing = {"loads": -1, "preamp": 1, "mirror": 1, "logic_n": -1, "logic_p": 1, "latch_p": -1, "latch_n": 1}
    anchors = {}
    size = {name: draw_row(Drawing(), row, 0, [], 0, anchors) for name, row in rows.items()}
    width = {name: one[0] for name, one in size.items()}
    top = {name: one[1] for name, one in size.items()}
    bottom = {name: one[2] for name, one in size.items()}
    print("rows:", ", ".join(f"{name} {value / 1000:.2f} um" for name, value in width.items()))

    # pins of each row at a given x, split by side: (channel side, far side)
    def sides(name, x):
        pins = place(Drawing(), rows[name], x, 0, facing[name] < 0, 0, anchors).pins
        return ([pin for pin in pins if pin.side == facing[name]], [pin for pin in pins if pin.side != facing[name]])

    count = collections.Counter(pin.net for name in rows for pin in sum(sides(name, 0), []))
    named = set(PORTS) | set(PROBED)

    def wired(pins):
        return [pin for pin in pins if (count[pin.net] > 1 or pin.net in named) and pin.net not in SUPPLIES]

    def moved(pins, move):
        return [dataclasses.replace(pin, x=pin.x + move) for pin in pins]

    # latch rows, one over the other, their pairs nested about CLKB
    nest, latch_level = search_latch(wired(sides("latch_p", 0)[0] + sides("latch_n", 0)[0]))
    print("latch nest:", " ".join(nest))

    # logic rows, the N row moved sideways for the fewest tracks
    logic_level, logic_move = search_move(wired(sides("logic_n", 0)[0]), wired(sides("logic_p", 0)[0]), lambda move: {})

    # left column: the preamplifier's row against the right column, the mirror and the
    # logic under it; right column: the latch
    inner = max(width["preamp"], width["mirror"], width["logic_p"], logic_move + width["logic_n"])
    left_width = inner + 2 * inset
    right_x = left_width + GROUP_GAP + 150
    right_width = max(width["latch_p"], width["latch_n"]) + 2 * inset
    right_edge = right_x + right_width
    x_row = {"preamp": inset + inner - width["preamp"], "mirror": inset, "logic_p": inset, "logic_n": inset + logic_move,
             "latch_p": right_x + inset, "latch_n": right_x + inset}

    near_pins = {name: wired(sides(name, x_row[name])[0]) for name in x_row}
    far_pins = {name: wired(sides(name, x_row[name])[1]) for name in x_row}
    channel_pins = {
        "latch": near_pins["latch_p"] + near_pins["latch_n"],
        "logic": near_pins["logic_n"] + near_pins["logic_p"],
        "input": far_pins["preamp"] + near_pins["mirror"],
    }

    # trunks: met3 columns for nets that leave a channel, each near its pins' median in
    # its home channel but clear of its own vias, of the input pair and of each other
    trunk_nets = {"EN": ("logic", "a"), "ENB": ("logic", "a"), "STROBE": ("logic", "latch"), "VALIDB": ("logic", "latch"),
                  "TEDB": ("logic",), "TE": ("logic", "input")}
    strap = left_width - BAND // 2
    pair_span = net_spans(far_pins["preamp"])
    keep_out = [(pair_span["INP"][0] - 600, pair_span["INP"][1] + 600), (strap - TRUNK_PITCH, strap + TRUNK_PITCH)]
    trunks = {}
    for net in trunk_nets:
        home = "latch" if net in ("STROBE", "VALIDB") else "logic"
        xs = sorted(pin.x for pin in channel_pins[home] if pin.net == net)
        preferred = xs[len(xs) // 2]
        own = [pin.x for name in channel_pins for pin in channel_pins[name] if pin.net == net]
        for offset in (step * sign for step in range(0, 30000, 50) for sign in (1, -1)):
            x = snap(preferred + offset)
            if (BAND + TRUNK_PITCH <= x <= right_edge - BAND - TRUNK_PITCH
                    and not any(a < x < b for a, b in keep_out)
                    and not (home == "logic" and left_width - BAND - TRUNK_PITCH < x)
                    and not (home == "latch" and x < right_x + BAND + TRUNK_PITCH)
                    and all(abs(x - other) >= CONTACT_GATE for other in own)
                    and all(abs(x - other) >= TRUNK_PITCH for other in trunks.values())):
                trunks[net] = x
                break
    print("trunks:", ", ".join(f"{net} {x / 1000:.2f}" for net, x in trunks.items()))

    def extra(name):
        return {net: x for net, x in trunks.items() if name in trunk_nets[net]}

    # tracks of the latch, logic and input channels with the trunks in place
    latch_level = route(channel_pins["latch"], net_spans(channel_pins["latch"], extra("latch")), LATCH_PAIRS, nest)
    logic_level = route(channel_pins["logic"], net_spans(channel_pins["logic"], extra("logic")))
    input_level = route(channel_pins["input"], net_spans(channel_pins["input"]), alone=ALONE)
    assert latch_level and logic_level and input_level, "a channel lost its tracks to the trunks"

    # loads over the channel that the preamplifier's outputs share, moved sideways for
    # the shortest outputs
    lower = near_pins["preamp"] + far_pins["latch_p"]
    outputs = [pin.x for pin in lower if pin.net in ALONE]
    start = snap((min(outputs) + max(outputs)) / 2 - width["loads"] / 2)
    best = None
    for move in range(-4000, 4001, 25):
        pins = wired(sides("loads", start + move)[0]) + lower
        spans = net_spans(pins, extra("a"))
        level = route(pins, spans, alone=ALONE)
        if level:
            cost = (sum(spans[net][1] - spans[net][0] for net in ALONE if net in spans), max(level.values()), abs(move))
            if best is None or cost < best[0]:
                best = (cost, move, level)
    assert best, "no sideways move lets the stubs of the preamplifier's channel keep clear"
    x_row["loads"] = start + best[1]
    channel_pins["a"] = wired(sides("loads", x_row["loads"])[0]) + lower
    a_level = best[2]

    # the outputs as far apart as the tracks that the wells' gap leaves free allow
    free = (BAND + 2 * WELL_OVER + WELL_GAP + BAND) // TRACK_PITCH
    spans = net_spans(channel_pins["a"], extra("a"))
    pairs = sorted(((a, b) for a in range(free + 1) for b in range(free + 1) if abs(a - b) >= 2),
                   key=lambda pair: (-abs(pair[0] - pair[1]), max(pair)))
    for low, high in pairs:
        level = route(channel_pins["a"], spans, alone=ALONE, fixed={ALONE[0]: low, ALONE[1]: high})
        if level and max(level.values()) <= free:
            a_level = level
            break
    levels = {"a": a_level, "input": input_level, "latch": latch_level, "logic": logic_level}
    for name, level in levels.items():
        print(f"channel {name}:", " ".join(f"{net}:{k}" for net, k in sorted(level.items(), key=lambda item: item[1])))
    used = {name: max(level.values()) + 1 for name, level in levels.items()}

    # heights from the line of the bands under channel a, the right column downwards
    base = {}
    band_line = 0
    base["latch_p"] = band_line - PAD_CLEAR + bottom["latch_p"]
    latch_last = base["latch_p"] - top["latch_p"] - PAD_CLEAR
    latch_p_bottom = latch_last - BAND
    latch_n_top = latch_p_bottom - GROUP_GAP - BAND
    latch_first = min(latch_last - (used["latch"] - 1) * TRACK_PITCH, latch_n_top)
    base["latch_n"] = latch_first - PAD_CLEAR - top["latch_n"]
    latch_n_bottom = base["latch_n"] - ROW_LIFT - BAND

    # the left column
    base["preamp"] = band_line - PAD_CLEAR - top["preamp"]
    input_last = base["preamp"] + bottom["preamp"] - PAD_CLEAR
    input_first = input_last - (used["input"] - 1) * TRACK_PITCH
    base["mirror"] = input_first - PAD_CLEAR - top["mirror"]
    mirror_rung = base["mirror"] - ROW_LIFT - BAND
    base["logic_n"] = mirror_rung - ROW_LIFT
    logic_last = base["logic_n"] - top["logic_n"] - PAD_CLEAR
    preamp_bottom = logic_last - BAND
    logic_p_top = preamp_bottom - GROUP_GAP - BAND
    logic_first = min(logic_last - (used["logic"] - 1) * TRACK_PITCH, logic_p_top)
    base["logic_p"] = logic_first - PAD_CLEAR - top["logic_p"]
    logic_p_bottom = base["logic_p"] - ROW_LIFT - BAND

    # the loads over channel a
    a_first = band_line
    a_last = a_first + (used["a"] - 1) * TRACK_PITCH
    loads_bottom = max(band_line + BAND + 2 * WELL_OVER + WELL_GAP, a_last + PAD_CLEAR - BAND)
    base["loads"] = max(loads_bottom + BAND, a_last) + PAD_CLEAR + top["loads"]
    loads_top = base["loads"] + ROW_LIFT

    firsts = {"a": a_first, "latch": latch_first, "logic": logic_first, "input": input_first}
    tracks = {name: {net: firsts[name] + k * TRACK_PITCH for net, k in level.items()} for name, level in levels.items()}

    # rows
    drawing = Drawing()
    rungs = {"loads": loads_top, "mirror": mirror_rung, "logic_n": mirror_rung, "logic_p": logic_p_bottom,
             "latch_p": band_line, "latch_n": latch_n_bottom, "preamp": None}
    placed = {}
    for name, row in rows.items():
        rung = None if rungs[name] is None else rungs[name] + BAND // 2
        placed[name] = place(drawing, row, x_row[name], base[name], facing[name] < 0, rung, anchors)

    # rings
    loads_x0 = x_row["loads"] - inset
    loads_x1 = x_row["loads"] + width["loads"] + inset
    ring(drawing, "VDDP", "p", loads_x0, loads_x1, [loads_bottom, loads_top], quiet=[loads_bottom])
    ring(drawing, "VSS", "n", 0, left_width, [preamp_bottom, mirror_rung, band_line], quiet=[preamp_bottom, band_line])
    ring(drawing, "VDD", "p", 0, left_width, [logic_p_bottom, logic_p_top], quiet=[logic_p_top])
    ring(drawing, "VDD", "p", right_x, right_edge, [latch_p_bottom, band_line], quiet=[latch_p_bottom, band_line])
    ring(drawing, "VSS", "n", right_x, right_edge, [latch_n_bottom, latch_first], quiet=[latch_first])

    # stubs and tracks
    near_channel = {"loads": "a", "preamp": "a", "mirror": "input", "logic_n": "logic", "logic_p": "logic",
                    "latch_p": "latch", "latch_n": "latch"}
    far_channel = {"preamp": "input", "latch_p": "a"}
    channel_pins = collections.defaultdict(list)
    for name, one in placed.items():
        for pin in wired(one.pins):
            channel_pins[near_channel[name] if pin.side == facing[name] else far_channel[name]].append(pin)
    for name, pins in channel_pins.items():
        stubs(drawing, pins, tracks[name])
        spans = equalize(net_spans(pins, extra(name)), LATCH_PAIRS if name == "latch" else ())
        for net, y in tracks[name].items():
            drawing.box(MET2, spans[net][0], y - TRACK // 2, spans[net][1], y + TRACK // 2)

    # trunks, TEDB's only a via up to met3
    for net, x in trunks.items():
        levels_of = [tracks[name][net] for name in trunk_nets[net]]
        for y in levels_of:
            via2(drawing, x, y)
        drawing.box(MET3, x - TRUNK // 2, min(levels_of) - 185, x + TRUNK // 2, max(levels_of) + 185)

    # VSS of the two columns joined across the gap; VDD of the logic ring carried up to
    # the latch's P ring in met3 over the left column's right side
    bridge = (latch_n_bottom + latch_first + BAND) // 2
    assert preamp_bottom + BAND < bridge - 145 and bridge + 145 < band_line, "the columns' VSS rings do not meet"
    drawing.box(MET1, left_width - BAND // 2, bridge - 145, right_x + BAND // 2, bridge + 145)
    low, high = logic_p_bottom + BAND + 300, (latch_p_bottom + band_line + BAND) // 2
    via1(drawing, strap, low)
    via2(drawing, strap, low + 400)
    drawing.box(MET2, strap - 185, low - 140, strap + 185, low + 540)
    via2(drawing, strap, high)
    drawing.box(MET2, strap - 185, high - 140, right_x + BAND // 2 + 185, high + 140)
    via1(drawing, right_x + BAND // 2, high)
    drawing.box(MET3, strap - TRUNK // 2, low + 215, strap + TRUNK // 2, high + 185)

    # delay capacitor beside the logic rows, its bottom plate tied to the mirror's rung
    cap_w, cap_l = (snap(value * 1000) for value in DELAY_CAP)
    cap_x = strap - TRUNK // 2 - MIM_CLEAR - 200 - cap_w // 2
    cap_y = snap((logic_first + logic_last) / 2)
    capm = (cap_x - cap_w // 2, cap_y - cap_l // 2, cap_x + cap_w // 2, cap_y + cap_l // 2)
    assert capm[0] - 200 > max(placed["logic_n"].x1, placed["logic_p"].x1, *[x + TRUNK // 2 + MIM_CLEAR for x in trunks.values() if x < cap_x]), \
        "no room for the delay capacitor beside the logic"
    assert capm[3] + 200 < mirror_rung, "the delay capacitor reaches the mirror's rung"
    drawing.box(CAPM, *capm)
    drawing.box(MET3, capm[0] - 200, capm[1] - 200, capm[2] + 200, capm[3] + 600)
    plate = capm[3] + 350
    rung_y = mirror_rung + BAND // 2
    via2(drawing, cap_x, plate)
    drawing.box(MET2, cap_x - 185, plate, cap_x + 185, rung_y)
    via1(drawing, cap_x, rung_y)
    for vx in range(capm[0] + 300, capm[2] - 300 - 199, 400):
        for vy in range(capm[1] + 300, capm[3] - 300 - 199, 400):
            drawing.box(VIA3, vx, vy, vx + 200, vy + 200)
    drawing.box(MET4, capm[0] + 235, capm[1] + 235, capm[2] - 235, capm[3] - 235)

    # TEDB reaches the capacitor's top plate in met4 from its point in the logic channel
    tedb_x, tedb_y = trunks["TEDB"], tracks["logic"]["TEDB"]
    drawing.box(MET3, tedb_x - TRUNK // 2, tedb_y - 185, tedb_x + TRUNK // 2, tedb_y + 600)
    drawing.cut(VIA3, tedb_x, tedb_y + 400, 200)
    drawing.box(MET4, tedb_x - 300, tedb_y + 100, cap_x + 300, tedb_y + 700)
    drawing.box(MET4, cap_x - 300, min(cap_y, tedb_y + 100), cap_x + 300, max(cap_y, tedb_y + 700))

    # labels on the ports and probed nets
    for net in PORTS + PROBED + list(REGENERATION):
        if net in SUPPLIES:
            continue
        if net in trunks and len(trunk_nets[net]) > 1:
            levels_of = [tracks[name][net] for name in trunk_nets[net]]
            drawing.label(MET3, net, trunks[net], (min(levels_of) + max(levels_of)) // 2)
            continue
        name = next(name for name in ("input", "a", "latch", "logic") if net in tracks[name])
        spans = net_spans(channel_pins[name], extra(name))
        drawing.label(MET2, REGENERATION.get(net, net), (spans[net][0] + spans[net][1]) // 2, tracks[name][net])
    drawing.label(MET1, "VDDP", loads_x0 + BAND // 2, (loads_bottom + loads_top) // 2)
    drawing.label(MET1, "VSS", BAND // 2, (mirror_rung + band_line) // 2)
    drawing.label(MET1, "VDD", right_edge - BAND // 2, (latch_p_bottom + band_line) // 2)

    x0, y0, x1, y1 = drawing.extent()
    print(f"core {x1 - x0} x {y1 - y0} nm, {(x1 - x0) * (y1 - y0) / 1e6:.1f} um2, tracks a channel {used}")
    drawing.write(args.gds, "comparator")
    print(f"wrote {args.gds}")


if __name__ == "__main__":
    main()
