#!/usr/bin/env python3
# ============================================================================
# rules.py  own measurement of LU.b and wide-metal spacing
# ============================================================================

import math
import os
import sys
import traceback

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rule values
# ----------------------------------------------------------------------------
# GDS numbers as in the KLayout layer properties of the SG13G2 PDK. Values
# from the SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2.2.

LAYERS = {
    "Activ":       (1, 0),
    "nSD":         (7, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell":       (46, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

LUB_REACH = 20.0

# A line is wide where it survives a shrink and regrow by half the width
# value, so only the parts strictly wider than the value count. The run is
# the overlap, in projection, of an edge of that wide part with a facing metal
# edge nearer than the space, and it must exceed the run value. The run
# condition holds for Metal1 as well (M1.e, M1.f). Notches within one shape
# count as spaces.
WIDE_RULES = [
    # rule      layer         width   run    space   figure
    ("M1.e",   "Metal1",      0.30,   1.0,   0.22,   "m1"),
    ("M1.f",   "Metal1",     10.00,  10.0,   0.60,   "m1"),
    ("M2.e",   "Metal2",      0.39,   1.0,   0.24,   "m2"),
    ("M2.f",   "Metal2",     10.00,  10.0,   0.60,   "m2"),
    ("M3.e",   "Metal3",      0.39,   1.0,   0.24,   "m3"),
    ("M3.f",   "Metal3",     10.00,  10.0,   0.60,   "m3"),
    ("M4.e",   "Metal4",      0.39,   1.0,   0.24,   "m4"),
    ("M4.f",   "Metal4",     10.00,  10.0,   0.60,   "m4"),
    ("M5.e",   "Metal5",      0.39,   1.0,   0.24,   "m5"),
    ("M5.f",   "Metal5",     10.00,  10.0,   0.60,   "m5"),
    ("TM2.bR", "TopMetal2",   5.00,  50.0,   5.00,   "topmetal2"),
]

DISC_POINTS = 256


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def load(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise InputError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]

    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name] = region.merged()
    if all(region.is_empty() for region in shapes.values()):
        raise InputError(f"{top.name} has no shapes on the checked layers")
    return shapes, db.Region(top.bbox()), layout.dbu


def to_dbu(value, dbu):
    return int(round(value / dbu))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
# Derived layers as in the SG13G2 Layout Rules, section 4.2.
def latchup_layers(shapes, chip):
    pwell = chip - (shapes["NWell"] + shapes["PWell.block"]) + shapes["PWell"]
    nsd = chip - (shapes["pSD"] + shapes["nSD.block"]) + shapes["nSD"]
    nplus = shapes["Activ"] & nsd & pwell
    ties = shapes["Activ"] & shapes["pSD"] & pwell
    return nplus.merged(), ties.merged()


# The disc is a polygon inscribed in the circle, so distances read long by
# about 2 nm at 20 um and a marginal area fails rather than passes.
def uncovered(nplus, ties, reach):
    step = 2 * math.pi / DISC_POINTS
    disc = db.Polygon([db.Point(round(reach * math.cos(k * step)), round(reach * math.sin(k * step)))
                       for k in range(DISC_POINTS)])
    return nplus - ties.minkowski_sum(disc)


def measure_latchup(shapes, chip, dbu):
    nplus, ties = latchup_layers(shapes, chip)
    if nplus.is_empty():
        return 0.0, 0.0, []
    if ties.is_empty():
        raise InputError("N+ active in PWell but no substrate tie at all")

    limit = to_dbu(LUB_REACH, dbu)
    failing = uncovered(nplus, ties, limit).merged()

    # worst distance by bisection, in database units
    if failing.is_empty():
        low, high = 0, limit
    else:
        box = (nplus + ties).bbox()
        low, high = limit, 2 * (box.width() + box.height()) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    markers = [("LU.b", polygon.bbox(), f"N+ beyond {LUB_REACH:g} um of a substrate tie")
               for polygon in failing.each()]
    return nplus.area() * dbu * dbu, high * dbu, markers


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
# Shielding is switched off because the wide part shares its outer edges with
# the metal itself, and those edges would hide every neighbour that is wide
# too, as well as every notch.
def measure_wide(rule, shapes, dbu):
    name, layer, width, run, space, _ = rule
    metal = shapes[layer]
    half = to_dbu(width / 2, dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    pairs = metal.separation_check(wide, to_dbu(space, dbu), False, db.Metrics.Euclidian,
                                   None, to_dbu(run, dbu) + 1, None, False)
    found = pairs.polygons(1).merged()

    # TM2.bR is waived inside inductors (IND)
    if layer == "TopMetal2":
        found = found.not_inside(shapes["IND"])

    # one marker per gap, pairs seen from both sides merged
    markers = []
    for polygon in found.each():
        inside = [pair for pair in pairs.each() if polygon.inside(pair.first.bbox().center())]
        box = db.Box()
        for pair in inside:
            box += pair.bbox()
        gap = min(pair.distance() for pair in inside) * dbu
        markers.append((name, box, f"space {gap:.3f} um < {space:.3f} um"))
    return markers


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py LAYOUT.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        shapes, chip, dbu = load(argv[1], argv[2] if len(argv) == 3 else None)
        area, worst, lub_markers = measure_latchup(shapes, chip, dbu)
    except InputError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    metal_markers = [marker for rule in WIDE_RULES for marker in measure_wide(rule, shapes, dbu)]

    print(f"lub_nplus_um2 = {area:.3f}")
    print(f"lub_violations = {len(lub_markers)}")
    print(f"lub_worst_um = {worst:.3f}")
    for figure in dict.fromkeys(rule[5] for rule in WIDE_RULES):
        rules = {rule[0] for rule in WIDE_RULES if rule[5] == figure}
        count = sum(1 for marker in metal_markers if marker[0] in rules)
        print(f"{figure}_wide_space_violations = {count}")

    markers = lub_markers + metal_markers
    for name, box, text in sorted(markers, key=lambda marker: (marker[0], marker[1].left, marker[1].bottom)):
        corners = f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"
        print(f"{name} at {corners} um: {text}")
    return 1 if markers else 0


if __name__ == "__main__":
    # A crash must not read as a plain rule violation (exit 1)
    try:
        status = main(sys.argv)
    except Exception:
        traceback.print_exc()
        status = 2
    sys.exit(status)
