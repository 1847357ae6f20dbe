# cahow_core layout

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

OUTPUT = ROOT / "build/gds/cahow_core.gds"


class CannotDraw(Exception):
    """Raised instead of SystemExit, which klayout -zz would end with status 0."""


# kit layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "prBoundary": (189, 0),
}
GRID = 0.005
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {  # cut above each metal: name, size, space, enclosure below, enclosure above
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}


# read the netlists
def instances(name):
    """{instance: (nodes, model, parameters)} of the hand-written cell file cells/NAME.spice."""
    found = {}
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / f"{name}.spice").read_text())
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found[words[0]] = (plain[:-1], plain[-1], values)
    return found


def micron(text):
    """A length in um from a SPICE value such as 58.72u."""
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([unpm]?)", text.strip().lower())
    return float(match[1]) * scale.get(match[2], 1e6)


def group(cell, prefix, model):
    """The instances of cell whose name starts with prefix and whose model is model, in file order."""
    return [(name, nodes, values) for name, (nodes, kind, values) in instances(cell).items()
            if name.upper().startswith(prefix.upper()) and kind == model]


Q1 = group("cahow_stage", "XQ1", "npn13G2")
Q2 = group("cahow_bias", "XQ2", "npn13G2")
RB = group("cahow_bias", "XRB", "rhigh")
CAPS = {key: group(cell, prefix, "cap_cmim") for key, cell, prefix in [
    ("Cblk", "cahow_match", "XCblk"), ("Csh", "cahow_match", "XCsh"), ("C1", "cahow_tank", "XC1"),
    ("C2", "cahow_tank", "XC2"), ("Cvt", "cahow_tank", "XCvt"), ("Cdec", "cahow_bias", "XCdec"),
    ("Cff", "cahow_bias", "XCff")]}
RE2 = group("cahow_bias", "XRE2", "rppd")
RF = group("cahow_tank", "XRf", "rppd")
TRIM = group("cahow_bias", "XQt", "npn13G2")
BALLASTS = group("cahow_bias", "XRt", "rppd")


def one(cell, name, model):
    """The single instance NAME of cell, of model."""
    found = [item for item in group(cell, name, model) if item[0].upper() == name.upper()]
    if len(found) != 1:
        raise CannotDraw(f"{cell} has no {model} named {name}")
    return found[0]


MSW = one("cahow_bias", "XMsw", "sg13_lv_pmos")
MB = one("cahow_bias", "XMb", "sg13_lv_nmos")
MB2 = one("cahow_bias", "XMb2", "sg13_lv_nmos")
MPI = one("cahow_bias", "XMpi", "sg13_lv_pmos")
MNI = one("cahow_bias", "XMni", "sg13_lv_nmos")
MPRE = one("cahow_bias", "XMpre", "sg13_lv_pmos")
STEERING = sorted(group("cahow_bias", "XMc", "sg13_lv_pmos"), key=lambda item: item[1][1], reverse=True)
BITS = [(one("cahow_bias", "XMv" + name[3:], "sg13_lv_pmos"), one("cahow_bias", "XMp" + name[3:], "sg13_lv_pmos"),
         one("cahow_bias", "XMn" + name[3:], "sg13_lv_nmos")) for name, _, _ in STEERING]

# start the layout
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cahow_core")
index = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}
made = {}


def pcell(name, **parameters):
    """One PCell variant of SG13_dev, drawn once for each set of parameters."""
    key = (name, tuple(sorted(parameters.items())))
    if key not in made:
        made[key] = layout.create_cell(name, "SG13_dev", dict(parameters))
    return made[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell.dbbox().moved(x, y)


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(index[layer]).insert(shape)
    return shape


def cuts(layer, area, size, space):
    """Fill area with as many square cuts as fit, centred."""
    columns = max(1, int((area.width() + space + 1e-6) // (size + space)))
    rows = max(1, int((area.height() + space + 1e-6) // (size + space)))
    x0 = snap(area.center().x - (columns * size + (columns - 1) * space) / 2)
    y0 = snap(area.center().y - (rows * size + (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            box(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    """Metal from low to high on one rectangle, with every cut between."""
    area = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        box(metal, area.left, area.bottom, area.right, area.top)
    for metal in METALS[first:last]:
        cut, size, space, below, above = CUTS[metal]
        margin = max(below, above)
        cuts(cut, area.enlarged(-margin, -margin), size, space)


def shapes(cell, layer, x=0.0, y=0.0):
    """Boxes of one layer of a cell placed at (x, y), sorted by their lower left corner."""
    found = {(round(s.dbbox().left, 3), round(s.dbbox().bottom, 3), round(s.dbbox().right, 3), round(s.dbbox().top, 3))
             for s in cell.shapes(layout.layer(*layer)).each()}
    return [pya.DBox(a + x, b + y, c + x, d + y) for a, b, c, d in sorted(found)]


def label(text, layer, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(x, y)))


def tie(x1, y1, x2, y2):
    """A substrate tie: P+ Activ with contacts under Metal1."""
    area = box("Activ", x1, y1, x2, y2)
    box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    box("Metal1", x1, y1, x2, y2)
    cuts("Cont", area.enlarged(-0.12, -0.12), 0.16, 0.2)


def well_tie(x1, y1, x2, y2):
    """An n-well tie: N+ Activ with contacts under Metal1, in a well that the caller draws."""
    area = box("Activ", x1, y1, x2, y2)
    box("Metal1", x1, y1, x2, y2)
    cuts("Cont", area.enlarged(-0.12, -0.12), 0.16, 0.2)
    return area


def mosfet(instance, kind, odd_x, top, gate_below=False):
    """A MOSFET of the cell file, its last odd Metal1 strip centred on odd_x and its Activ's top at top. The gates
    are joined on a poly pad beyond one side, the even strips by a Metal1 bar beyond the other and the odd strips
    by a Metal2 bar across the middle: (gate pad, even bar, odd bar, active area)."""
    _, _, values = instance
    cell = pcell(kind, w=values["w"], l=values["l"], ng=int(values.get("ng", "1")))
    local = shapes(cell, (8, 0))
    active = pya.DBox()
    for part in shapes(cell, (1, 0)):
        active += part
    x, y = snap(odd_x - local[1::2][-1].center().x), snap(top - active.top)
    place(cell, x, y)
    active = active.moved(x, y)
    strips = [strip.moved(x, y) for strip in local]
    fingers = [finger for finger in shapes(cell, (5, 0), x, y) if finger.height() > active.height()]

    # join the gates on a pad with one contact
    middle = (fingers[0].left + fingers[-1].right) / 2
    half = max((fingers[-1].right - fingers[0].left) / 2, 0.2)
    y1, y2 = (active.bottom - 0.7, active.bottom - 0.1) if gate_below else (active.top + 0.1, active.top + 0.7)
    box("GatPoly", middle - half, y1, middle + half, y2)
    level = (y1 + y2) / 2
    box("Cont", middle - 0.08, level - 0.08, middle + 0.08, level + 0.08)
    gate = box("Metal1", middle - 0.2, level - 0.2, middle + 0.2, level + 0.2)

    # join the even strips beyond the other side
    side, edge = (1, active.top) if gate_below else (-1, active.bottom)
    even = strips[0::2]
    for strip in even:
        box("Metal1", strip.left, edge, strip.right, edge + side * 0.45)
    even_bar = box("Metal1", min(even[0].left, even[0].center().x - 0.3), edge + side * 0.45,
                   max(even[-1].right, even[-1].center().x + 0.3), edge + side * 0.85)

    # join the odd strips on Metal2
    odd = strips[1::2]
    level = active.center().y
    for strip in odd:
        centre = strip.center().x
        stack(centre - 0.18, level - 0.145, centre + 0.18, level + 0.145, "Metal1", "Metal2")
    odd_bar = box("Metal2", odd[0].center().x - 0.18, level - 0.145,
                  max(odd[-1].center().x + 0.18, odd[0].center().x + 0.455), level + 0.145)
    return gate, even_bar, odd_bar, active


def tap(gate, dx, dy, high):
    """Lead a gate pad's Metal1 by (dx, dy) to a via stack up to high."""
    x, y = gate.center().x + dx, gate.center().y + dy
    box("Metal1", min(gate.left, x - 0.2), min(gate.bottom, y - 0.2), max(gate.right, x + 0.2), max(gate.top, y + 0.2))
    stack(x - 0.2, y - 0.2, x + 0.2, y + 0.2, "Metal1", high)
    return pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def cap_bank(units, x, y, columns=None):
    """Identical cap_cmim units in rows of columns from (x, y) upwards, the short row lowest and left, joined by
    plate bridges: (extent of the MIM, of the top plate, of the bottom plate)."""
    w, l = micron(units[0][2]["w"]), micron(units[0][2]["l"])
    if any((micron(values["w"]), micron(values["l"])) != (w, l) for _, _, values in units):
        raise CannotDraw(f"{units[0][0]} and its kin differ in size")
    cell = pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
    columns = columns or math.ceil(math.sqrt(len(units)))
    rows = math.ceil(len(units) / columns)
    gap = 3.0
    inset = shapes(cell, (126, 0))[0].left - shapes(cell, (36, 0))[0].left
    span = min(w, l, 6.0) / 2
    for number in range(len(units)):
        column, row = number % columns, rows - 1 - number // columns
        left, bottom = x + column * (w + gap), y + row * (l + gap)
        place(cell, left, bottom)

        # join each unit to its left and upper neighbours
        if column:
            box("TopMetal1", left - gap - inset - 0.1, bottom + l / 2 - span, left + inset + 0.1, bottom + l / 2 + span)
            box("Metal5", left - gap, bottom + l / 2 - span, left, bottom + l / 2 + span)
        if number >= columns:
            box("TopMetal1", left + w / 2 - span, bottom + l - inset - 0.1,
                left + w / 2 + span, bottom + l + gap + inset + 0.1)
            box("Metal5", left + w / 2 - span, bottom + l, left + w / 2 + span, bottom + l + gap)
    extent = pya.DBox(x, y, x + columns * w + (columns - 1) * gap, y + rows * l + (rows - 1) * gap)
    return extent, extent.enlarged(-inset, -inset), extent.enlarged(0.6, 0.6)


# place the transistor array
# Q2's units sit at the centre of Q1's in one row, all in one orientation. Bases are reached from below,
# collectors from above and emitters through a stack in the middle, so base and collector wiring never overlap.
npn = pcell("npn13G2", Nx=1)
for name, _, values in Q1 + Q2:
    if int(values.get("Nx", "1")) != 1:
        raise CannotDraw(f"{name}: the array is drawn for Nx=1 units")
PITCH = 6.7
count = len(Q1) + len(Q2)
centre = range((count - len(Q2)) // 2, (count - len(Q2)) // 2 + len(Q2))
columns = [(number - (count - 1) / 2) * PITCH for number in range(count)]
replica = [columns[number] for number in centre]
stage = [x for number, x in enumerate(columns) if number not in centre]
for x in columns:
    place(npn, x, 0)
left_end, right_end = columns[0] - PITCH / 2, columns[-1] + PITCH / 2

# tie the substrate beside the array
tie(left_end, -4.6, right_end, -3.9)
tie(left_end, 4.4, right_end, 5.1)

# lift Q1's emitters to the top metals
for x in stage:
    stack(x - 0.925, -0.785, x + 0.925, 0.77, "Metal2", "TopMetal1")
box("TopMetal1", left_end, -1.0, right_end, 1.0)
box("TopMetal2", left_end, -2.0, right_end, 2.0)
for x in stage[:: 2]:
    cuts("TopVia2", pya.DBox(x - 0.6, -0.45, x + 0.6, 0.45), 0.9, 1.06)

# lead Q1's bases down to the base bus
BASE_BUS = (-8.0, -5.0)
for x in stage:
    box("Metal1", x - 0.3, -2.1, x + 0.3, -1.02)
    stack(x - 0.3, -2.1, x + 0.3, -1.6, "Metal1", "Metal2")
    box("Metal2", x - 0.3, -5.85, x + 0.3, -1.6)
    stack(x - 0.65, -7.15, x + 0.65, -5.85, "Metal1", "TopMetal1")
box("TopMetal1", left_end, BASE_BUS[0], right_end, BASE_BUS[1])

# lead Q1's collectors up to the collector bus
COLLECTOR_BUS = (5.5, 8.5)
for x in stage:
    box("Metal1", x - 0.3, 1.01, x + 0.3, 2.1)
    stack(x - 0.3, 1.6, x + 0.3, 2.1, "Metal1", "Metal2")
    box("Metal2", x - 0.3, 1.6, x + 0.3, 6.35)
    stack(x - 0.65, 6.35, x + 0.65, 7.65, "Metal2", "TopMetal1")
box("TopMetal1", left_end, COLLECTOR_BUS[0], right_end, COLLECTOR_BUS[1])

# join Q2's units and lead them down
# The base goes on Metal2, the emitter on Metal3 and the collector on Metal4.
first, last = replica[0], replica[-1]
box("Metal1", first - 0.975, -1.26, last + 0.975, -1.02)
box("Metal1", first - 0.925, 1.01, last + 0.925, 1.25)
box("Metal2", first - 0.925, -0.785, last + 0.925, 0.77)
middle = (first + last) / 2
B2_X, E2_X, IREF_X = middle - 1.5, middle - 0.3, middle + 0.9
box("Metal1", B2_X, -2.1, B2_X + 0.6, -1.02)
stack(B2_X, -2.1, B2_X + 0.6, -1.6, "Metal1", "Metal2")
stack(E2_X, -0.3, E2_X + 0.6, 0.3, "Metal2", "Metal3")
box("Metal1", IREF_X, 1.01, IREF_X + 0.6, 2.6)
stack(IREF_X, 2.0, IREF_X + 0.6, 2.6, "Metal1", "Metal4")


def between_columns(left, right, width):
    """The middle of the widest gap between array columns inside (left, right), for a strap of width."""
    edges = sorted([left, right] + [x for x in columns if left < x < right])
    gap = max(zip(edges, edges[1:]), key=lambda pair: pair[1] - pair[0])
    if gap[1] - gap[0] < width + 3.0:
        raise CannotDraw(f"no room for a {width} um strap between columns in ({left}, {right})")
    return (gap[0] + gap[1]) / 2


# place the base feed resistors
# RB's segments and the RB2 segments are one row of identical rhigh units in the order dummy, RB's,
# RB2's, dummy. RB's first segment lines up with a Q1 base stack, so that its upper end meets the base
# bus there.
sizes = {(values["w"], values["l"]) for _, _, values in RB}
if len(sizes) != 1:
    raise CannotDraw("RB and RB2 must be identical rhigh units")
feeds = sum(1 for _, nodes, _ in RB if nodes[1] == RB[0][1][1])
if feeds < 1 or any(nodes[:2] != RB[0][1][:2] for _, nodes, _ in RB[:feeds]):
    raise CannotDraw("RB's segments must come first, in parallel from F to B")
(segment_w, segment_l), = sizes
rhigh = pcell("rhigh", w=segment_w, l=segment_l)
rhigh_pitch = micron(segment_w) + 1.0
feed = next(x for x in stage if x > middle)
row_x = feed - micron(segment_w) / 2 - rhigh_pitch
row_y = -10.0 - shapes(rhigh, (8, 2))[-1].top
segments = len(RB)
positions = [row_x + number * rhigh_pitch for number in range(segments + 2)]
for x in positions:
    place(rhigh, x, row_y)
lower_pad = shapes(rhigh, (8, 2), 0, row_y)[0]
upper_pad = shapes(rhigh, (8, 2), 0, row_y)[-1]
pad_left, pad_right = lower_pad.left, lower_pad.right


def pad(number, upper):
    """Metal1 pad of the rhigh unit at position number."""
    source = upper_pad if upper else lower_pad
    return pya.DBox(positions[number] + pad_left, source.bottom, positions[number] + pad_right, source.top)


# join RB's segments to the base stack
lower, upper = pad(1, False), pad(1, True)
box("Metal1", feed - 0.3, upper.bottom, feed + 0.3, -7.15)
box("Metal1", upper.left, upper.bottom, pad(feeds, True).right, upper.top)

# join the tops at F and chain the RB2 segments
box("Metal1", lower.left, lower.bottom, pad(feeds + 1, False).right, lower.top)
for number in range(feeds + 1, segments):
    upper_side = (number - feeds - 1) % 2 == 0
    box("Metal1", pad(number, upper_side).left, pad(number, upper_side).bottom,
        pad(number + 1, upper_side).right, pad(number, upper_side).top)
chain_up = (segments - feeds - 1) % 2 == 0
chain_end = pad(segments, chain_up)

# tie the dummies to ground
for number, side in ((0, -1), (segments + 1, 1)):
    x_tie = positions[number] + (pad_left - 1.9 if side < 0 else pad_right + 1.1)
    tie(x_tie, lower_pad.bottom, x_tie + 0.8, upper_pad.top)
    for upper_side in (False, True):
        one = pad(number, upper_side)
        box("Metal1", min(one.left, x_tie), one.bottom, max(one.right, x_tie + 0.8), one.top)
dummy_ties = (positions[0] + pad_left - 1.9, positions[-1] + pad_right + 1.1)

# run the replica base B2 on Metal2
B2_Y = (upper_pad.top + 0.5, upper_pad.top + 1.0)
box("Metal2", B2_X, B2_Y[0], B2_X + 0.6, -1.6)
if chain_up:
    box("Metal1", chain_end.left, chain_end.bottom, chain_end.right, B2_Y[1])
    stack(chain_end.left, B2_Y[0], chain_end.right, B2_Y[1], "Metal1", "Metal2")
else:
    # An even count of RB2 segments ends on the F side, so B2 rises over the last segment on Metal2.
    stack(chain_end.left, chain_end.bottom, chain_end.right, chain_end.top, "Metal1", "Metal2")
    box("Metal2", chain_end.left, chain_end.bottom, chain_end.right, B2_Y[1])

# place the replica ballast RE2
(_, _, re2_values), = RE2
re2 = pcell("rppd", w=re2_values["w"], l=re2_values["l"])
re2_x = dummy_ties[0] + 1.6
re2_top = lower_pad.bottom - 3.0
re2_strips = shapes(re2, (8, 2))
re2_y = re2_top - re2_strips[-1].top
place(re2, re2_x, re2_y)
re2_low, re2_high = (strip.moved(re2_x, re2_y) for strip in re2_strips)
ground_tie_y = re2_y - 0.61 - 0.6
tie(dummy_ties[0], ground_tie_y - 0.7, max(dummy_ties[1] + 0.8, re2_low.right), ground_tie_y)
box("Metal1", re2_low.left, ground_tie_y - 0.35, re2_low.right, re2_low.top)
for x_tie in dummy_ties:
    stack(x_tie, lower_pad.bottom - 0.6, x_tie + 0.8, lower_pad.bottom, "Metal1", "Metal2")
    box("Metal2", x_tie, ground_tie_y - 0.7, x_tie + 0.8, lower_pad.bottom)
    stack(x_tie, ground_tie_y - 0.7, x_tie + 0.8, ground_tie_y, "Metal1", "Metal2")

# lead the replica emitter E2 to RE2
box("Metal3", E2_X, re2_high.bottom, E2_X + 0.6, 0.3)
box("Metal3", E2_X, re2_high.bottom, re2_high.left + 0.8, re2_high.top)
stack(re2_high.left, re2_high.bottom - 0.1, re2_high.left + 0.8, re2_high.top + 0.1, "Metal1", "Metal3")

# run IREF on Metal4, and F from the tops of RB and RB2 down to Metal3 under it
IREF_Y = (ground_tie_y - 5.0, ground_tie_y - 4.4)
box("Metal4", IREF_X, IREF_Y[0], IREF_X + 0.6, 2.6)
riser = (lower.left + lower.right) / 2 + rhigh_pitch / 2 - 0.3
box("Metal1", riser, lower.bottom - 1.0, riser + 0.6, lower.top)
stack(riser, lower.bottom - 1.0, riser + 0.6, lower.bottom - 0.4, "Metal1", "Metal3")
box("Metal3", riser, IREF_Y[0], riser + 0.6, lower.bottom - 0.4)

# place the code units in a row of their own under Q2
# The row keeps Q1's pitch and orientation and is centred on Q2's axis. Each code group sits symmetrically
# about the middle, the smallest group innermost, so every group's centroid lies under Q2's.
# Each ballast stands straight below its unit.
ballast_ends = sorted(tuple(nodes[:2]) for _, nodes, _ in BALLASTS)
for name, nodes, values in TRIM:
    if int(values.get("Nx", "1")) != 1 or nodes[1] != RB[0][1][0]:
        raise CannotDraw(f"{name}: a code unit is an Nx=1 npn13G2 on F, the top of the base feeds")
if ballast_ends != sorted((nodes[2], nodes[3]) for _, nodes, _ in TRIM):
    raise CannotDraw("each code unit needs one ballast of its own from its emitter to ground")
if len({(values["w"], values["l"]) for _, _, values in BALLASTS}) != 1:
    raise CannotDraw("the code's ballasts must be identical rppd units")
code_nets = {}
for unit in TRIM:
    code_nets.setdefault(unit[1][0], []).append(unit)
order = sorted(range(len(TRIM)), key=lambda number: (abs(number - (len(TRIM) - 1) / 2), number))
code_row = [None] * len(TRIM)
for net in sorted(code_nets, key=lambda net: (len(code_nets[net]), net)):
    for unit in code_nets[net]:
        code_row[order.pop(0)] = unit
code_columns = [(number - (len(TRIM) - 1) / 2) * PITCH for number in range(len(TRIM))]

# stack the collector buses under the F line, one for each steering switch, the first lowest
if sorted(net for _, nodes, _ in STEERING for net in nodes[:1]) != sorted(code_nets):
    raise CannotDraw("each code group needs its own steering switch")
BUS_PITCH = 0.9
bus_top = IREF_Y[0] - 0.45
buses = {}
for number, (_, nodes, _) in enumerate(STEERING):
    high = bus_top - (len(STEERING) - 1 - number) * BUS_PITCH
    buses[nodes[0]] = (high - 0.5, high)
bus_bottom = min(low for low, _ in buses.values())
CODE_Y = snap(bus_bottom - 0.6 - 5.1)
for x in code_columns:
    place(npn, x, CODE_Y)
code_left, code_right = code_columns[0] - PITCH / 2 - 1.3, code_columns[-1] + PITCH / 2 + 1.3

# join the bases on Metal1 and feed them from F's line between two units
# The link drops on Metal2 from F's Metal3 line at IREF_Y, between two units right of F's riser.
box("Metal1", code_columns[0] - 0.975, CODE_Y - 1.26, code_columns[-1] + 0.975, CODE_Y - 1.02)
joints = [x + PITCH / 2 for x in code_columns[:-1] if x + PITCH / 2 > riser + 1.5]
if not joints:
    raise CannotDraw("no joint of the code row lies under F's line")
link_x = snap(joints[0] - 0.3)
stack(link_x, IREF_Y[0], link_x + 0.6, IREF_Y[1], "Metal2", "Metal3")
box("Metal2", link_x, CODE_Y - 1.5, link_x + 0.6, IREF_Y[1])
stack(link_x, CODE_Y - 1.5, link_x + 0.6, CODE_Y - 1.02, "Metal1", "Metal2")

# lead each collector up to its bus
for x, (_, nodes, _) in zip(code_columns, code_row):
    low, high = buses[nodes[0]]
    box("Metal1", x - 0.3, CODE_Y + 1.01, x + 0.3, CODE_Y + 2.1)
    stack(x - 0.3, CODE_Y + 1.6, x + 0.3, CODE_Y + 2.1, "Metal1", "Metal2")
    box("Metal2", x - 0.3, CODE_Y + 1.6, x + 0.3, high)
    stack(x - 0.3, low, x + 0.3, high, "Metal2", "Metal3")

# tie the substrate above and below the row
tie(code_left, CODE_Y + 4.4, code_right, CODE_Y + 5.1)
tie(code_left, CODE_Y - 4.6, code_right, CODE_Y - 3.9)

# place the ballasts and lead each emitter down to its own on Metal3
ballast = pcell("rppd", w=BALLASTS[0][2]["w"], l=BALLASTS[0][2]["l"])
ballast_pads = shapes(ballast, (8, 2))
ballast_y = snap(CODE_Y - 4.7 - 0.6 - ballast.dbbox().top)
for x in code_columns:
    place(ballast, x - 0.5, ballast_y)
    low_pad, high_pad = (pad.moved(x - 0.5, ballast_y) for pad in ballast_pads)
    stack(x - 0.925, CODE_Y - 0.785, x + 0.925, CODE_Y + 0.77, "Metal2", "Metal3")
    box("Metal3", x - 0.3, high_pad.bottom - 0.1, x + 0.3, CODE_Y)
    stack(high_pad.left, high_pad.bottom - 0.1, high_pad.right, high_pad.top + 0.1, "Metal1", "Metal3")
    box("Metal1", low_pad.left, ballast_y + ballast.dbbox().bottom - 1.2, low_pad.right, low_pad.top)

# tie the ballasts' lower ends to ground and join the row's ties at both ends
code_tie_top = ballast_y + ballast.dbbox().bottom - 0.6
code_tie = pya.DBox(code_left, code_tie_top - 0.7, code_right, code_tie_top)
tie(code_tie.left, code_tie.bottom, code_tie.right, code_tie.top)
for x in (code_left, code_right - 0.7):
    box("Metal1", x, code_tie.bottom, x + 0.7, CODE_Y + 5.1)

# place Cff across RB2
cff, cff_top, cff_bottom = cap_bank(CAPS["Cff"], dummy_ties[1] + 4.0, B2_Y[0] - 3.0 - micron(CAPS["Cff"][0][2]["l"]))
cff_x = cff.center().x
box("Metal2", B2_X, B2_Y[0], cff_x + 0.65, B2_Y[1])
stack(cff_x - 0.65, B2_Y[0] - 0.4, cff_x + 0.65, B2_Y[1] + 0.4, "Metal2", "Metal5")
box("Metal5", cff_x - 0.65, cff_bottom.top - 0.1, cff_x + 0.65, B2_Y[1] + 0.4)

# join IREF to the top plates of Cff and Cdec
box("Metal4", IREF_X, IREF_Y[0], cff.right + 1.0, IREF_Y[1])
iref_top = IREF_Y[1] + 0.35
stack(cff_x - 0.65, iref_top - 1.3, cff_x + 0.65, iref_top, "Metal4", "TopMetal1")
box("TopMetal1", cff_x - 1.0, iref_top - 1.3, cff_x + 1.0, cff_top.bottom + 0.1)
cdec, cdec_top, cdec_bottom = cap_bank(CAPS["Cdec"], code_right + 1.25,
                                       iref_top - 1.3 - 4.0 - micron(CAPS["Cdec"][0][2]["l"]))
if not cdec_top.left + 1.0 < cff_x < cdec_top.right - 1.0:
    raise CannotDraw("Cdec's top plate does not reach under Cff's IREF stack")
box("TopMetal1", cff_x - 1.0, cdec_top.top - 0.1, cff_x + 1.0, iref_top)

# ground RE2's tie through Cdec's bottom plate
strap = max(dummy_ties[0] + 2.0, cdec_bottom.left + 1.0)
stack(strap, ground_tie_y - 0.7, strap + 1.3, ground_tie_y, "Metal1", "Metal5")
box("Metal5", strap, cdec_bottom.top - 0.1, strap + 1.3, ground_tie_y)

# place Csh on the base bus
E_PATH = (-6.5, -2.5)
csh_w, csh_l = (micron(CAPS["Csh"][0][2][key]) for key in ("w", "l"))
csh, csh_top, csh_bottom = cap_bank(CAPS["Csh"], E_PATH[0] - 3.0 - csh_w, BASE_BUS[0] - 3.0 - csh_l)
box("TopMetal1", csh.center().x - 2.5, csh_top.top - 0.1, csh.center().x + 2.5, BASE_BUS[0] + 0.1)
strap = between_columns(csh_bottom.left, csh_bottom.right, 2.5)
box("Metal5", strap - 1.25, csh_bottom.top - 0.1, strap + 1.25, -3.9)
stack(strap - 1.25, -4.6, strap + 1.25, -3.9, "Metal1", "Metal5")

# place Cblk with its bottom plate under the base bus
cblk_w, cblk_l = (micron(CAPS["Cblk"][0][2][key]) for key in ("w", "l"))
cblk, cblk_top, cblk_bottom = cap_bank(CAPS["Cblk"], csh_bottom.left - 3.0 - cblk_w, BASE_BUS[0] - 3.0 - cblk_l)
if cblk_bottom.right > code_left - 1.0 or csh_bottom.bottom < CODE_Y + 5.1:
    raise CannotDraw("Csh or Cblk overhangs the code's row")
inside = [x for x in columns if cblk.left + cblk_w / 4 < x < cblk.right - cblk_w / 4]
box("Metal5", inside[0] - PITCH / 2, cblk_bottom.top - 0.1, inside[-1] + PITCH / 2, BASE_BUS[1] - 0.3)
for x_left, x_right in zip(inside, inside[1:]):
    cuts("TopVia1", pya.DBox(x_left + 1.3, BASE_BUS[0] + 0.45, x_right - 1.3, BASE_BUS[1] - 0.45), 0.42, 0.42)

# lead E down to its pin
box("TopMetal2", E_PATH[0], -2.0, E_PATH[1], cblk.bottom)

# place the tank capacitors and Rf
# C2, C1 and Rf sit in a row above the collector bus. The bypass Cvt stands in rows above them, or
# around them when they fit beside its short lowest row.
tank_y = COLLECTOR_BUS[1] + 3.0
cvt_w, cvt_l = (micron(CAPS["Cvt"][0][2][key]) for key in ("w", "l"))
c2_w, c2_l = (micron(CAPS["C2"][0][2][key]) for key in ("w", "l"))
c1_w, c1_l = (micron(CAPS["C1"][0][2][key]) for key in ("w", "l"))
(_, _, rf_values), = RF
rf = pcell("rppd", w=rf_values["w"], l=rf_values["l"])
rf_strips = shapes(rf, (8, 2))
tank_width = 0.6 + c2_w + 7.0 + c1_w + 6.0 + rf_strips[0].width() + 4.0
tank_height = max(c2_l, c1_l, c2_l / 2 + 8.0 + rf_strips[-1].top + 2.6) + 4.0
cvt_units = len(CAPS["Cvt"])
cvt_columns = math.ceil(math.sqrt(cvt_units))
cvt_rows = math.ceil(cvt_units / cvt_columns)
short_row = cvt_units - (cvt_rows - 1) * cvt_columns
beside = (cvt_columns - short_row) * (cvt_w + 3.0) >= tank_width and cvt_l >= tank_height
tank_x = cblk.left + (short_row * (cvt_w + 3.0) if beside else 0.0)
cvt_y = tank_y if beside else tank_y + tank_height
cvt, cvt_top, cvt_bottom = cap_bank(CAPS["Cvt"], cblk.left, cvt_y, cvt_columns)
c2, c2_top, c2_bottom = cap_bank(CAPS["C2"], tank_x + 0.6, tank_y)
c1, c1_top, c1_bottom = cap_bank(CAPS["C1"], c2_bottom.right + 7.0, tank_y)
if c1.right > right_end:
    raise CannotDraw("C1 overhangs the collector bus")

# The OUT strap is 8 um tall at C2's middle and must land on both plates; a smaller C2 or C1
# would otherwise leave it touching C1's top plate, which shorts C to OUT.
out_y = c2.center().y
if c2_top.height() < 10.0 or not c1_bottom.bottom + 1.0 <= out_y - 4.0 < out_y + 4.0 <= c1_bottom.top - 1.0:
    raise CannotDraw("C1 and C2 are too small for the OUT strap between them")

# join C1's top plate to the collector bus
box("TopMetal1", c1_top.left + 1.0, COLLECTOR_BUS[1] - 0.1, c1_top.right - 1.0, c1_top.bottom + 0.1)

# join C1's bottom plate to C2's top plate at OUT
box("Metal5", c1.left - 5.0, out_y - 4.0, c1_bottom.left + 0.1, out_y + 4.0)
cuts("TopVia1", pya.DBox(c1.left - 4.9, out_y - 3.9, c1.left - 3.1, out_y + 3.9), 0.42, 0.42)
box("TopMetal1", c2_top.right - 0.1, out_y - 4.0, c1.left - 2.6, out_y + 4.0)
cuts("TopVia2", pya.DBox(c2_top.right + 0.9, out_y - 3.5, c1.left - 3.6, out_y + 3.5), 0.9, 1.06)
box("TopMetal2", c2_top.right + 0.4, out_y - 4.0, c1.left - 3.1, out_y + 4.0)

# ground C2 on the tie above the array
strap = between_columns(max(c2_bottom.left, left_end), min(c2_bottom.right, right_end), 2.5)
box("Metal5", strap - 1.25, 4.4, strap + 1.25, c2_bottom.bottom + 0.1)
stack(strap - 1.25, 4.4, strap + 1.25, 5.1, "Metal1", "Metal5")

# place Rf beside C1 and lead VT up to the nearest row of Cvt above it
rf_x, rf_y = c1_bottom.right + 6.0, out_y + 8.0
place(rf, rf_x, rf_y)
rf_low, rf_high = (strip.moved(rf_x, rf_y) for strip in rf_strips)
vt_x = rf_low.left
short_right = cvt.left + short_row * (cvt_w + 3.0) - 3.0
vt_row = 0 if vt_x + 2.0 < short_right - 1.0 else 1
if rf_high.right + 2.0 > cvt.right or vt_row >= cvt_rows:
    raise CannotDraw("Rf does not fit under the bypass bank")
box("Metal1", vt_x, rf_low.bottom - 2.6, vt_x + 2.0, rf_low.top)
stack(vt_x, rf_low.bottom - 2.6, vt_x + 2.0, rf_low.bottom - 0.6, "Metal1", "TopMetal1")
box("TopMetal1", vt_x, rf_low.bottom - 2.6, vt_x + 2.0, cvt_y + vt_row * (cvt_l + 3.0) + cvt_l / 2)

# place the base clamps Mb and Mb2
# Mb2 stands at the end of B2's line beside Cff. Mb's drain meets a base stack of the array from below, so B
# gains only a short stub and nothing along the RF path. Mb sits 15 um or more right of Cff to leave the PD
# pin room beside the IREF pin.
clamp_x = next((x for x in stage if x > cff.right + 15.0), None)
bypass_x = next((x for x in stage if clamp_x is not None and x > clamp_x), None)
if bypass_x is None:
    raise CannotDraw("no Q1 column right of Cff for the clamps and the bypass")
mb_gate, mb_source, mb_drain, mb_active = mosfet(MB, "nmos", clamp_x, B2_Y[1])
mb2_gate, mb2_source, mb2_drain, mb2_active = mosfet(MB2, "nmos", cff_bottom.right + 2.0, B2_Y[1])
box("Metal2", mb_drain.left, mb_drain.bottom, mb_drain.left + 0.6, -6.5)
box("Metal2", cff_x, B2_Y[0], mb2_drain.right, B2_Y[1])

# lead the clamps' sources down to the ground tie
row_bottom = min(mb_active.bottom, mb2_active.bottom)
ground_row = (row_bottom - 1.15, row_bottom - 0.45)
for bar in (mb_source, mb2_source):
    box("Metal1", bar.left, ground_row[0], bar.right, bar.bottom)

# place the feed switch Msw and the bypass Mpre in one n-well at IREF
well_top = ground_row[0] - 0.4
msw_gate, msw_drain, msw_source, msw_active = mosfet(MSW, "pmos", bypass_x - 3.0, well_top - 0.9)
mpre_gate, mpre_source, mpre_drain, mpre_active = mosfet(MPRE, "pmos", bypass_x, well_top - 0.7, gate_below=True)
iref_tie = well_tie(msw_active.right + 0.6, msw_active.bottom, msw_active.right + 1.2, well_top - 0.3)
box("NWell", msw_active.left - 0.31, min(msw_active.bottom - 0.31, iref_tie.bottom - 0.24),
    mpre_active.right + 0.31, well_top)
if mpre_active.left - 0.18 < iref_tie.right + 0.2:
    raise CannotDraw("Msw and Mpre leave no room for their well tie")

# join the switch's source and the well to the IREF line
box("Metal2", msw_source.left, msw_source.bottom, iref_tie.right, msw_source.top)
stack(iref_tie.left, msw_source.bottom, iref_tie.right, msw_source.top, "Metal1", "Metal2")
box("Metal1", iref_tie.left, IREF_Y[0], iref_tie.right, iref_tie.bottom)
stack(iref_tie.left, IREF_Y[0], iref_tie.right, IREF_Y[1], "Metal1", "Metal4")
box("Metal4", cff.right, IREF_Y[0], iref_tie.right, IREF_Y[1])

# lead F from under the IREF line to the switch's drain
box("Metal3", riser, IREF_Y[0], msw_drain.right, IREF_Y[1])
box("Metal3", msw_drain.left, IREF_Y[0], msw_drain.right, msw_drain.top)
stack(msw_drain.left, msw_drain.bottom, msw_drain.right, msw_drain.top, "Metal1", "Metal3")

# lead F over the switch on Metal4 to the bypass's source
f_tap = pya.DBox(snap(iref_tie.right + 0.2), mpre_source.bottom, snap(iref_tie.right + 0.8), mpre_source.top)
box("Metal1", f_tap.left, mpre_source.bottom, mpre_source.right, mpre_source.top)
stack(f_tap.left, f_tap.bottom, f_tap.right, f_tap.top, "Metal1", "Metal4")
box("Metal4", msw_drain.left, f_tap.bottom, f_tap.right, f_tap.top)
box("Metal4", msw_drain.left, msw_drain.bottom, msw_drain.right, f_tap.top)
stack(msw_drain.left, msw_drain.bottom, msw_drain.right, msw_drain.top, "Metal3", "Metal4")

# lead the bypass's drain up to B at the next base stack
box("Metal2", mpre_drain.left, mpre_drain.bottom, mpre_drain.left + 0.6, -6.5)

# join the gates on PD
pd_taps = [tap(mb2_gate, 0.0, 0.3, "Metal3"), tap(mb_gate, -0.7, 0.0, "Metal3"), tap(msw_gate, -0.7, 0.0, "Metal3")]
box("Metal3", pd_taps[0].left, min(via.bottom for via in pd_taps[:2]), pd_taps[-1].right,
    max(via.top for via in pd_taps[:2]))
box("Metal3", pd_taps[-1].left, pd_taps[-1].bottom, pd_taps[-1].right, pd_taps[0].bottom)
pd_x = snap(pd_taps[1].left - 2.2)
pd_bottom = ground_row[0] - 2.5
box("Metal3", pd_x - 0.3, pd_bottom, pd_x + 0.3, pd_taps[1].bottom)
stack(pd_x - 1.0, pd_bottom, pd_x + 1.0, pd_bottom + 2.0, "Metal3", "TopMetal2")

# place the precharge inverter by the VCC drop
# Mpi hangs 1.2 um under Mni, so that their gate pads merge into one.
vcc_x = snap(max(right_end, rf_high.right) + 3.0)
inverter_x = vcc_x - 4.0
mni_gate, mni_source, mni_drain, mni_active = mosfet(MNI, "nmos", inverter_x, ground_row[0] - 0.5, gate_below=True)
mpi_gate, mpi_source, mpi_drain, mpi_active = mosfet(MPI, "pmos", inverter_x, mni_active.bottom - 1.2)

# run the ground tie under the clamps and Mni
ground_tie = pya.DBox(mb2_active.left - 0.6, ground_row[0], mni_active.right + 0.6, ground_row[1])
tie(ground_tie.left, ground_tie.bottom, ground_tie.right, ground_tie.top)

# tie Mpi's well to VCC
vcc_tie = well_tie(mpi_active.left - 0.2, mpi_source.bottom - 0.9, mpi_active.right + 0.8, mpi_source.bottom - 0.2)
box("Metal1", mpi_source.left, vcc_tie.top, mpi_source.right, mpi_source.bottom)
box("NWell", vcc_tie.left - 0.24, vcc_tie.bottom - 0.24, vcc_tie.right + 0.24, mpi_active.top + 0.31)

# join the inverter's drains and lead PREB to the bypass's gate
box("Metal2", mpi_drain.left, mpi_drain.bottom, mpi_drain.right, mni_drain.top)
preb_tap = tap(mpre_gate, -0.7, 0.0, "Metal3")
stack(mpi_drain.left, preb_tap.bottom, mpi_drain.right, preb_tap.top, "Metal2", "Metal3")
box("Metal3", preb_tap.left, preb_tap.bottom, mpi_drain.right, preb_tap.top)

# lead PRE down from the inverter's gates
pre_tap = tap(mni_gate, -0.9, -0.2, "Metal2")
pre_x = pre_tap.center().x
pre_bottom = vcc_tie.bottom - 3.0
box("Metal2", pre_tap.left, pre_bottom, pre_tap.right, pre_tap.top)
stack(pre_x - 1.0, pre_bottom, pre_x + 1.0, pre_bottom + 2.0, "Metal2", "TopMetal2")

# drop VCC on Metal3 from its strap to Mpi's well tie
vcc_strap = (rf_high.top + 1.6, rf_high.top + 3.6)
stack(vcc_tie.right - 0.7, vcc_tie.bottom, vcc_tie.right, vcc_tie.top, "Metal1", "Metal3")
box("Metal3", vcc_tie.right - 0.7, vcc_tie.bottom, vcc_x + 0.5, vcc_tie.top)
box("Metal3", vcc_x - 0.5, vcc_tie.bottom, vcc_x + 0.5, vcc_strap[1])
stack(vcc_x - 1.0, vcc_strap[0], vcc_x + 1.0, vcc_strap[1], "Metal3", "TopMetal2")

# place the code's switches and inverters right of the PRE pin, one slice for each bit
# A slice holds the steering pair (to IREF and to VCC) with their drains joined on Metal2 and, under
# them, the bit's inverter, whose gate pads merge. The bit's line runs on Metal3 from the steering
# gate through the inverter's gate down to its pin.
SLICE_PITCH = 8.5
first_slice = snap(pre_x + 8.5)
slices = []
for number, ((name, nodes, values), (release, pull_up, pull_down)) in enumerate(zip(STEERING, BITS)):
    inverse = release[1][1]
    if release[1][0] != nodes[0] or pull_up[1][:2] != [inverse, nodes[1]] or pull_down[1][:2] != pull_up[1][:2]:
        raise CannotDraw(f"{name}, {release[0]}, {pull_up[0]} and {pull_down[0]} are no steering pair and inverter")
    if values["w"] != release[2]["w"]:
        raise CannotDraw(f"{name} and {release[0]} must be equally wide")
    slices.append((first_slice + number * SLICE_PITCH, (name, nodes, values), release, pull_up, pull_down))
rail = (bus_bottom - 1.2, bus_bottom - 0.6)
upper_tie_y = (rail[0] - 1.2, rail[0] - 0.5)
switch_bottom = snap(upper_tie_y[0] - 1.3 - max(micron(steer[2]["w"]) for _, steer, _, _, _ in slices))
middle_tie_y = (switch_bottom - 2.2, switch_bottom - 1.5)
block_left, block_right = slices[0][0] - 2.6, slices[-1][0] + 2.6

# draw each slice
bit_taps = []
for x, steer, release, pull_up, pull_down in slices:
    device_top = switch_bottom + micron(steer[2]["w"])
    steer_gate, steer_source, steer_drain, steer_active = mosfet(steer, "pmos", x + 0.255, device_top, gate_below=True)
    release_gate, release_source, release_drain, _ = mosfet(release, "pmos", x + 1.855, device_top, gate_below=True)
    up_gate, up_source, up_drain, up_active = mosfet(pull_up, "pmos", x + 1.855, middle_tie_y[0] - 0.9, gate_below=True)
    _, _, down_drain, down_active = mosfet(pull_down, "nmos", x + 1.855, up_active.bottom - 1.2)

    # join the switches' drains and lead them up to the bit's bus
    low, high = buses[steer[1][0]]
    level = steer_active.center().y
    riser_x = x + 1.055
    box("Metal2", steer_drain.left, level - 0.19, release_drain.right, level + 0.19)
    stack(riser_x - 0.3, level - 0.19, riser_x + 0.3, level + 0.19, "Metal2", "Metal3")
    box("Metal3", riser_x - 0.3, level - 0.19, riser_x + 0.3, high)
    start = min(column for column, unit in zip(code_columns, code_row) if unit[1][0] == steer[1][0]) - 0.3
    box("Metal3", start, low, riser_x + 0.3, high)

    # lead the sources up to the IREF rail and the well ties
    stack(steer_source.left, steer_source.bottom, steer_source.right, steer_source.top, "Metal1", "Metal2")
    box("Metal2", steer_source.left, steer_source.bottom, steer_source.right, rail[1])
    box("Metal1", release_source.left, release_source.top, release_source.right, upper_tie_y[0] + 0.1)
    box("Metal1", up_source.left, up_source.top, up_source.right, middle_tie_y[0] + 0.1)

    # lead the inverter's output up to the release switch's gate
    inverse_tap = tap(release_gate, 0.3, -0.5, "Metal2")
    box("Metal2", up_drain.left, down_drain.bottom, up_drain.right, inverse_tap.top)

    # run the bit's line from the steering gate to the inverter's gate
    bit_taps.append((x, tap(steer_gate, 0.0, -0.5, "Metal3")))
    tap(up_gate, -1.6, 0.0, "Metal3")

# tie the well to VCC and the pull-downs' sources to ground
well_tie(block_left, upper_tie_y[0], block_right, upper_tie_y[1])
well_tie(block_left, middle_tie_y[0], block_right, middle_tie_y[1])
box("Metal1", block_left, middle_tie_y[0], block_left + 0.7, upper_tie_y[1])
box("NWell", block_left - 0.24, up_active.bottom - 0.31, block_right + 0.24, upper_tie_y[1] + 0.24)
switch_ground = pya.DBox(block_left, down_active.bottom - 1.15, block_right, down_active.bottom - 0.45)
tie(switch_ground.left, switch_ground.bottom, switch_ground.right, switch_ground.top)

# lead each bit's line down to its pin stack
bit_bottom = switch_ground.bottom - 3.0
for x, bit_tap in bit_taps:
    box("Metal3", x - 0.2, bit_bottom, x + 0.2, bit_tap.top)
    stack(x - 1.0, bit_bottom, x + 1.0, bit_bottom + 2.0, "Metal3", "TopMetal2")

# bring IREF down to the rail
iref_drop = slices[0][0] - 1.5
box("Metal4", iref_tie.right, IREF_Y[0], iref_drop + 0.6, IREF_Y[1])
box("Metal4", iref_drop, rail[0], iref_drop + 0.6, IREF_Y[1])
stack(iref_drop, rail[0], iref_drop + 0.6, rail[1], "Metal2", "Metal4")
box("Metal2", iref_drop, rail[0], slices[-1][0] + 0.045, rail[1])

# bring VCC from Mpi's well tie down to the switches' well on Metal5
vcc_feed = (block_left, block_left + 0.8)
box("Metal3", vcc_tie.right - 0.7, vcc_tie.bottom, vcc_feed[1], vcc_tie.top)
stack(vcc_feed[0], vcc_tie.bottom, vcc_feed[1], vcc_tie.top, "Metal3", "Metal5")
box("Metal5", vcc_feed[0], upper_tie_y[0], vcc_feed[1], vcc_tie.top)
stack(vcc_feed[0], upper_tie_y[0], vcc_feed[1], upper_tie_y[1], "Metal1", "Metal5")

# draw the ground ring
# A substrate tie with Metal1 to Metal5 above it runs round the core, so every route that leaves
# the core crosses it on TopMetal1 or TopMetal2.
RING = 2.5
inner = top.dbbox().enlarged(2.0, 2.0)
outer = inner.enlarged(RING, RING)


def sides(corners):
    """The ring's four sides, the upright ones running into the corners only when corners is true."""
    low, high = (outer.bottom, outer.top) if corners else (inner.bottom, inner.top)
    return [(outer.left, outer.bottom, outer.right, inner.bottom), (outer.left, inner.top, outer.right, outer.top),
            (outer.left, low, inner.left, high), (inner.right, low, outer.right, high)]


# Metal and contacts stop short of the corners on the upright sides, where two cut arrays would overlap.
for x1, y1, x2, y2 in sides(corners=False):
    stack(x1, y1, x2, y2, "Metal1", "Metal5")
    cuts("Cont", pya.DBox(x1 + 0.32, y1 + 0.32, x2 - 0.32, y2 - 0.32), 0.16, 0.2)
for x1, y1, x2, y2 in sides(corners=True):
    box("Activ", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    box("pSD", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

# strap the ties to the ring
for y1, y2 in ((-4.6, -3.9), (4.4, 5.1)):
    box("Metal1", inner.left, y1, left_end, y2)
    box("Metal1", right_end, y1, inner.right, y2)
box("Metal5", cdec.center().x - 2.0, inner.bottom, cdec.center().x + 2.0, cdec_bottom.bottom + 0.1)
for row in range(cvt_rows):
    middle_y = cvt_y + row * (cvt_l + 3.0) + cvt_l / 2
    box("Metal5", inner.left - 0.1, middle_y - 3.0, cvt_bottom.left + 0.1, middle_y + 3.0)
box("Metal1", ground_tie.right, ground_tie.bottom, inner.right, ground_tie.top)
box("Metal1", switch_ground.right, switch_ground.bottom, inner.right, switch_ground.top)
for x in (code_left, code_right - 2.0):
    box("Metal1", x, inner.bottom, x + 2.0, code_tie.bottom + 0.1)


def pin(name, side, centre, width=10.0):
    """A TopMetal2 pad across the ring at the given place along one side, labelled with the port."""
    middle_x = {"left": outer.left + RING / 2, "right": outer.right - RING / 2}.get(side, centre)
    middle_y = {"bottom": outer.bottom + RING / 2, "top": outer.top - RING / 2}.get(side, centre)
    along, across = (width, 6.0) if side in ("top", "bottom") else (6.0, width)
    pad = box("TopMetal2", middle_x - along / 2, middle_y - across / 2, middle_x + along / 2, middle_y + across / 2)
    label(name, "TopMetal2", middle_x, middle_y)
    return pad


# bring IN out on the left
in_y = cblk.center().y
box("TopMetal1", outer.left + 0.2, in_y - 5.0, cblk_top.left + 0.1, in_y + 5.0)
pin("IN", "left", in_y)
cuts("TopVia2", pya.DBox(outer.left + 0.7, in_y - 4.5, outer.left + 2.8, in_y + 4.5), 0.9, 1.06)

# bring E out below
box("TopMetal2", E_PATH[0], outer.bottom + 1.0, E_PATH[1], cblk.bottom)
pin("E", "bottom", sum(E_PATH) / 2)

# bring C out on the right
box("TopMetal1", right_end, COLLECTOR_BUS[0], outer.right - 0.2, COLLECTOR_BUS[1])
pin("C", "right", sum(COLLECTOR_BUS) / 2)
cuts("TopVia2", pya.DBox(outer.right - 2.8, COLLECTOR_BUS[0] + 0.5, outer.right - 0.7, COLLECTOR_BUS[1] - 0.5),
     0.9, 1.06)

# bring VT out on top
vt_pin = cvt.left + cvt_w / 2
box("TopMetal1", vt_pin - 5.0, cvt_top.top - 0.1, vt_pin + 5.0, outer.top - 0.2)
pin("VT", "top", vt_pin)
cuts("TopVia2", pya.DBox(vt_pin - 4.5, outer.top - 2.8, vt_pin + 4.5, outer.top - 0.7), 0.9, 1.06)

# bring OUT out on the right
box("TopMetal2", c2_top.right + 0.4, out_y - 4.0, outer.right - 1.0, out_y)
pin("OUT", "right", out_y - 2.0)

# bring VCC out on the right
vcc_x = rf_high.right - 2.0
box("Metal1", vcc_x, rf_high.bottom, rf_high.right, rf_high.top + 2.6)
stack(vcc_x, rf_high.top + 0.6, rf_high.right, rf_high.top + 2.6, "Metal1", "TopMetal2")
box("TopMetal2", vcc_x, rf_high.top + 0.6, outer.right - 1.0, rf_high.top + 4.6)
pin("VCC", "right", rf_high.top + 2.6)

# bring GND out below
ground_x = cblk.center().x
pin("GND", "bottom", ground_x)
stack(ground_x - 4.0, outer.bottom, ground_x + 4.0, inner.bottom, "Metal5", "TopMetal2")

# bring IREF out below
iref_x = snap(cff.right + 3.0)
stack(iref_x - 1.0, IREF_Y[0] - 0.7, iref_x + 1.0, IREF_Y[1] + 0.7, "Metal4", "TopMetal2")
box("TopMetal2", iref_x - 2.0, outer.bottom + 1.0, iref_x + 2.0, IREF_Y[1] + 0.7)
pin("IREF", "bottom", iref_x, 6.0)

# bring PD, PRE and the code's bits out below
bit_pins = [(steer[1][1], x, bit_bottom) for x, steer, _, _, _ in slices]
for name, x, low in [("PD", pd_x, pd_bottom), ("PRE", pre_x, pre_bottom)] + bit_pins:
    box("TopMetal2", x - 1.0, outer.bottom + 1.0, x + 1.0, low + 2.0)
    pin(name, "bottom", x, 6.0)

# write the GDS
box("prBoundary", outer.left, outer.bottom, outer.right, outer.top)
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"cahow_core.py: wrote {OUTPUT.relative_to(ROOT)}")
