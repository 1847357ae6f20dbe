# Latch-up and wide-metal spacing on a GDS

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

LU_B = 20.0
SPACING = [  # rule, layers, a line wider than (um), over a parallel run above (um), needs a space of (um)
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]
KIT_LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "Cont", "TRANS",
              "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class Unreadable(Exception):
    pass


def kit_layers():
    """{name: (layer, datatype)} from the kit's KLayout layer properties; a bare name is the drawing purpose."""
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise Unreadable(f"the kit's layer properties are not at {path}")
    found = {}
    for block in path.read_text().split("<properties>")[1:]:
        name, source = re.search(r"<name>([^<]*)</name>", block), re.search(r"<source>(\d+)/(\d+)[^<]*</source>", block)
        if name and source:
            found[name[1]] = (int(source[1]), int(source[2]))
    layers = {}
    for wanted in KIT_LAYERS:
        key = wanted if "." in wanted else wanted + ".drawing"
        if key not in found:
            raise Unreadable(f"the kit's layer properties have no {key}")
        layers[wanted] = found[key]
    return layers


def read(path, top_name=None):
    """The flattened shapes of the top cell: a function from a layer name to its merged Region."""
    if not Path(path).is_file():
        raise Unreadable(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path} is not a layout KLayout can read: {error}") from None
    tops = [cell for cell in layout.top_cells() if top_name in (None, cell.name)]
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells named {top_name or 'anything'}, not one")
    top, layers = tops[0], kit_layers()

    def region(name):
        index = layout.find_layer(*layers[name])
        found = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        return found.merged()

    return top.name, region


def circle(radius, points=128):
    """A polygon in nm inside a circle of radius um, its edges at least radius * cos(pi/points) from the centre."""
    return db.Polygon([db.Point(round(1000 * radius * math.cos(2 * math.pi * n / points)),
                                round(1000 * radius * math.sin(2 * math.pi * n / points))) for n in range(points)])


def latchup(region):
    """LU.b: the largest distance in um from a point of N+ Activ outside NWell to a substrate tie, and where."""
    # The HBT's collector is n-type under TRANS, but the npn13G2 cell covers it with pSD, so the kit's
    # derivation of N+ Activ does not see it. TRANS counts as N+ here, which is stricter than the deck.
    nwell, trans = region("NWell"), region("TRANS")
    n_plus = ((region("Activ") - region("pSD") - region("nSD.block")) + trans) - nwell
    ties = ((region("Activ") & region("pSD")) - nwell - trans).interacting(region("Cont"))
    if n_plus.is_empty():
        return 0.0, None
    if ties.is_empty():
        return math.inf, n_plus.bbox()
    span = n_plus.bbox() + ties.bbox()
    low, high = 0.0, 1.5e-3 * max(span.width(), span.height())
    while high - low > 0.01:
        reach = (low + high) / 2
        if (n_plus - ties.minkowski_sum(circle(reach))).is_empty():
            high = reach
        else:
            low = reach
    far = n_plus - ties.minkowski_sum(circle(low))
    return high, far.bbox() if not far.is_empty() else None


def narrowest(metal, width, run, search):
    """The narrowest space in um beside a part of metal wider than width over a parallel run above run, and where."""
    half = round(500 * width)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, None
    # Shielding stays off: with it, two wide lines hide each other's facing edges, since each is
    # its own wide part too.
    pairs = metal.separation_check(wide, round(1000 * search), False, db.Region.Euclidian, None,
                                   round(1000 * run) + 1, None, False)
    best = min(pairs.each(), key=lambda pair: pair.distance(), default=None)
    return (best.distance() / 1000, best.bbox()) if best else (None, None)


def place(box):
    return f"({box.center().x / 1000:.2f}, {box.center().y / 1000:.2f})" if box else ""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="the top cell, when the file holds several")
    arguments = parser.parse_args(argv)
    try:
        name, region = read(arguments.gds, arguments.top)
    except Unreadable as error:
        print(f"rules.py: cannot measure: {error}")
        return 1
    print(f"rules.py: {name} in {arguments.gds}")
    violations = 0

    # measure LU.b
    distance, where = latchup(region)
    verdict = "pass" if distance <= LU_B else "FAIL"
    violations += verdict == "FAIL"
    shown = "no tie at all" if math.isinf(distance) else f"{distance:.2f} um"
    print(f"  LU.b    farthest N+ point outside a well from a substrate tie: {shown} (at most {LU_B:g}) "
          f"{place(where)} {verdict}")

    # measure the wide-metal spacing
    for rule, metals, width, run, space in SPACING:
        for metal in metals:
            gap, where = narrowest(region(metal), width, run, 3 * space)
            verdict = "pass" if gap is None or gap >= space - 1e-6 else "FAIL"
            violations += verdict == "FAIL"
            shown = f"{gap:.3f} um" if gap is not None else f"none within {3 * space:g} um"
            print(f"  {rule:<7} {metal:<9} beside lines wider than {width:g} um over more than {run:g} um: {shown} "
                  f"(at least {space:g}) {place(where)} {verdict}")

    print(f"rules.py: {violations} violation{'s' * (violations != 1)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
