#!/usr/bin/env python3
"""IHP SG13G2 rule LU.b: N+ Activ on the substrate within 20 um of a substrate tie."""

import argparse
import math
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("lu_b: the klayout Python module is missing (pip install klayout)")

from gds import load

# GDS layer and datatype
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LU_b in the kit's drc/rule_decks/sg13g2_tech_default.json, checked by
# drc/rule_decks/feol/7_2_latchup.drc
REACH_UM = 20.0

# The reach is a polygon inscribed in the 20 um circle, so nothing farther than
# 20 um ever counts as reached. On the diagonals it gives up at most 24 nm.
CIRCLE_POINTS = 64

REPORTED = 20


def reach_shape(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        # int() rounds toward zero, which keeps every vertex inside the circle
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def far_n_plus(layout, cell):
    def shapes(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ = shapes(ACTIV)
    substrate = db.Region(cell.bbox()) - shapes(NWELL) - shapes(PWELL_BLOCK)

    # N+ is every Activ without pSD, unless nSD:block keeps the implant out
    n_plus = (activ - shapes(PSD) - shapes(NSD_BLOCK)) & substrate

    # Unlike the kit's deck, we count p+ Activ as a tie only where it has a contact
    ties = (activ & shapes(PSD) & substrate).overlapping(shapes(CONT))

    # The kit's deck flags an N+ area only when none of it is in reach. We flag
    # every part out of reach, as the rule is written.
    radius = int(round(REACH_UM / layout.dbu))
    reach = ties.minkowski_sum(reach_shape(radius)).merged()
    return (n_plus - reach).merged()


def main():
    parser = argparse.ArgumentParser(description="LU.b latch-up rule of IHP SG13G2")
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    layout, cell = load("lu_b", arguments.gds, arguments.top)
    far = far_n_plus(layout, cell)

    for polygon in list(far.each())[:REPORTED]:
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"lu_b: N+ farther than {REACH_UM:g} um from a substrate tie in "
              f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})",
              file=sys.stderr)
    print(f"lu_b_violations = {far.count()}")


if __name__ == "__main__":
    main()
