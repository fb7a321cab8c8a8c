#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_rules.py  Latch-up tie distance and wide-line spacing
# ----------------------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

USAGE = "usage: layout_rules.py GDS TOPCELL"

# ----------------------------------------------------------------------------
# Layers, as named in the kit's layer properties
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "Cont":        (6, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "IND":         (27, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# ----------------------------------------------------------------------------
# Rules, um
# ----------------------------------------------------------------------------
TIE_DISTANCE = 20.0
CIRCLE_POINTS = 64

#   rule       layer        wider than  run above  space
SPACING = [
    ("M1.e",   "Metal1",     0.3,        1.0,       0.22),
    ("M1.f",   "Metal1",    10.0,       10.0,       0.60),
] + [
    (f"M{n}.{letter}", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))
] + [
    ("TM2.bR", "TopMetal2",  5.0,       50.0,       5.00),
]


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
# The layers are derived as in the kit's KLayout DRC deck (its latch-up
# rules and its Metal spacing rules). N+ area is Activ outside pSD,
# nSD.block, NWell and PWell.block, and a tie is Activ under pSD outside
# NWell and PWell.block that holds a Cont. Every point of N+ area must lie
# within 20 um of a tie, which is stricter than the deck, as the deck passes
# a whole N+ shape once any part of it is that close. A wide part is what
# survives shrinking and regrowing by half the width, and a space below the
# rule counts where it runs along a side of a wide part for more than the
# rule's run. TopMetal2 inside IND is left out, as in the deck.
def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    if not layout.has_cell(top_name):
        raise RuleError(f"{path}: no top cell {top_name}")
    return layout, layout.cell(top_name)


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    flat = db.Region(top.begin_shapes_rec(index))
    flat.merge()
    return flat


def um(layout, value):
    return int(round(value / layout.dbu))


def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def tie_distance(layout, top):
    active = region(layout, top, "Activ")
    well = region(layout, top, "NWell") + region(layout, top, "PWell.block")
    p_plus = active & region(layout, top, "pSD")
    n_plus = active - p_plus - region(layout, top, "nSD.block") - well
    ties = (p_plus - well).interacting(region(layout, top, "Cont"))

    # Points of the circle sit on the radius, so the reach is never overstated.
    reach = ties.minkowski_sum(circle(um(layout, TIE_DISTANCE))) if not ties.is_empty() else db.Region()
    far = (n_plus - reach).merged()
    return [("LU.b", polygon.bbox(), None) for polygon in far.each()]


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
def wide_spacing(layout, top):
    found = []
    for rule, layer, width, run, space in SPACING:
        metal = region(layout, top, layer)
        if layer == "TopMetal2":
            metal -= region(layout, top, "IND")
        half = um(layout, width / 2)
        sides = metal.edges() & metal.sized(-half).sized(half).edges()
        if sides.is_empty():
            continue

        # A two-layer separation check between the layer and its own wide
        # part misses two wide lines that face each other, so every close
        # pair on the layer is taken and kept where it runs along a wide side.
        pairs = metal.space_check(um(layout, space), False, db.Region.Euclidian, None,
                                  um(layout, run) + 1, None)
        for pair in pairs.each():
            along = max((db.Edges([edge]) & sides).length() for edge in (pair.first, pair.second))
            if along > um(layout, run):
                found.append((rule, pair.bbox(), pair.distance() * layout.dbu))
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def check(path, top_name):
    layout, top = load(path, top_name)
    ties = tie_distance(layout, top)
    spaces = wide_spacing(layout, top)
    print(f"lu_b_violations       = {len(ties)}")
    print(f"wide_space_violations = {len(spaces)}")
    for rule, box, gap in ties + spaces:
        centre = box.center()
        place = f"x = {centre.x * layout.dbu:.3f} um, y = {centre.y * layout.dbu:.3f} um"
        if gap is None:
            print(f"{rule} N+ area beyond {TIE_DISTANCE:g} um of a substrate tie at {place}"
                  f" ({box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um)")
        else:
            print(f"{rule} wide-line space {gap:.3f} um at {place}")
    return len(ties) + len(spaces)


def main(argv):
    if len(argv) != 3:
        raise RuleError(USAGE)
    return 1 if check(argv[1], argv[2]) else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RuleError as error:
        sys.stderr.write(f"layout_rules.py: {error}\n")
        sys.exit(2)
