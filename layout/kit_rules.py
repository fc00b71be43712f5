#!/usr/bin/env python3
"""Latch-up and wide-metal spacing on SG13G2"""

import argparse
import math
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "pSD", "Cont", "Metal1", "Metal2")

TIE_REACH = 20.0
COARSE_POINTS = 16

# rule, layer, least space, line wider than, run above (um)
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                   (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

PASS, VIOLATION, BAD_INPUT = 0, 1, 2


class InputError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise InputError(f"{path} has top cells {names}; name one with --top")
        top = tops[0]
    return layout, top


def flat_regions(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


# LU.b

def disc(radius, points):
    """Polygon inscribed in a circle, so that it covers a little less than the circle."""
    corners = []
    for k in range(points):
        angle = 2 * math.pi * k / points
        corners.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(corners)


def coarse_reach(ties, radius):
    if radius == 0:
        return ties
    return ties.minkowski_sum(disc(radius, COARSE_POINTS))


def fine_reach(ties, radius):
    """Ties grown by radius, with a disc whose sag stays under half a dbu."""
    if radius == 0:
        return ties
    points = math.ceil(math.pi / math.acos(1 - 0.5 / radius))

    # Sweep the disc along each edge, because KLayout's sum of a whole polygon with a disc of
    # some hundred points takes seconds
    pen = db.Region(disc(radius, points))
    reach = ties.dup()
    for edge in ties.edges().each():
        reach += pen.minkowski_sum(edge)
    return reach


def farthest_from_ties(nplus, ties, start):
    """Largest distance in dbu from a point of nplus to the nearest tie, and where it is."""
    sag = 1 - math.cos(math.pi / COARSE_POINTS)

    # Bracket the distance with a coarse disc on every tie. A coarse disc that leaves some N+
    # uncovered proves only a distance above its inner radius, so low moves to that, and the
    # bracket stops a few dbu wide to keep low moving.
    low, high = 0, start
    while not (nplus - coarse_reach(ties, high)).is_empty():
        low, high = math.floor(high * (1 - sag)), 2 * high
    while high - low > 4 * sag * high + 4:
        middle = (low + high) // 2
        if (nplus - coarse_reach(ties, middle)).is_empty():
            high = middle
        else:
            low = math.floor(middle * (1 - sag))

    # Keep the far N+ and the ties within reach of it
    far = nplus - coarse_reach(ties, low)
    near = ties.interacting(far.extents(high))

    # Refine to one dbu
    while high - low > 1:
        middle = (low + high) // 2
        if (far - fine_reach(near, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, (far - fine_reach(near, low)).bbox()


def check_latchup(regions, dbu):
    active_outside = regions["Activ"] - regions["NWell"]
    nplus = active_outside - regions["pSD"]
    contacted = regions["Cont"] & regions["Metal1"]
    ties = (active_outside & regions["pSD"]).overlapping(contacted)
    print(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} contacted substrate ties")

    if nplus.is_empty():
        print("LU.b     no N+ outside NWell, nothing to measure")
        return True
    if ties.is_empty():
        print(f"LU.b     no substrate tie for N+ at {place(nplus.bbox(), dbu)}  FAIL")
        return False

    reach = round(TIE_REACH / dbu)
    worst, spot = farthest_from_ties(nplus, ties, reach)
    passed = worst <= reach
    verdict = "ok" if passed else "FAIL"
    print(f"LU.b     N+ to tie  worst {worst * dbu:.3f} um at {place(spot, dbu)}"
          f"  rule at most {TIE_REACH:g} um  {verdict}")
    return passed


# wide-metal spacing

def check_wide(regions, rule, dbu):
    name, layer, space, width, run = rule
    label = f"{name:<8} {layer:<9}"
    metal = regions[layer]
    if metal.is_empty():
        print(f"{label} no shapes, nothing to measure")
        return True

    # Open the metal by half the width, which keeps exactly the parts wider than the width.
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        print(f"{label} no line wider than {width:g} um, nothing to measure")
        return True

    # Check unshielded, because the wide part lies on its own metal and would shield every pair
    # from the metal that it was cut from.
    search = round(2 * space / dbu)
    pairs = metal.separation_check(wide, search, False, db.Metrics.Projection, None,
                                   round(run / dbu) + 1, None, False)
    condition = f"beside width > {width:g} um over run > {run:g} um"
    if pairs.is_empty():
        print(f"{label} no space under {2 * space:g} um {condition}")
        return True

    closest = min(pairs.each(), key=lambda pair: pair.distance())
    distance = closest.distance() * dbu
    passed = closest.distance() >= round(space / dbu)
    verdict = "ok" if passed else "FAIL"
    print(f"{label} worst {distance:.3f} um at {place(closest.bbox(), dbu)}"
          f"  rule at least {space:g} um {condition}  {verdict}")
    return passed


def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spaces of SG13G2.",
        epilog="Activ, pSD, Cont, Metal1 and Metal2 must hold shapes. NWell, Metal3 to Metal5 and "
               "TopMetal2 may be empty. The exit status is 1 on a violation and 2 on a bad input.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file holds more than one")
    args = parser.parse_args()

    # Read and flatten
    print(f"reading {args.gds}")
    try:
        layout, top = load(args.gds, args.top)
    except InputError as error:
        print(error)
        print("FAIL")
        return BAD_INPUT
    dbu = layout.dbu
    print(f"top cell {top.name}, dbu {dbu:g} um")
    regions = flat_regions(layout, top)

    # Refuse a layout without the layers that the rules need
    missing = [name for name in REQUIRED if regions[name].is_empty()]
    if missing:
        for name in missing:
            layer, datatype = LAYERS[name]
            print(f"{name} ({layer}/{datatype}) has no shapes under {top.name}")
        print("FAIL")
        return BAD_INPUT

    # Measure
    passed = check_latchup(regions, dbu)
    for rule in WIDE_RULES:
        passed = check_wide(regions, rule, dbu) and passed

    print("PASS" if passed else "FAIL")
    return PASS if passed else VIOLATION


if __name__ == "__main__":
    sys.exit(main())
