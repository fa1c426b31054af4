#!/usr/bin/env python3
"""IHP SG13G2 wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR."""

import argparse
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("wide_spacing: the klayout Python module is missing (pip install klayout)")

from gds import load

# GDS layer and datatype
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

# Values are those of the kit's drc/rule_decks/sg13g2_tech_default.json, keys
# M1_e, M1_f, Mn_e, Mn_f and TM2_bR with their _w (width) and _cr (parallel
# run) limits. The kit checks them in drc/rule_decks/beol/5_16_metal1.drc,
# 5_17_metaln.drc and 5_25_topmetal2.drc. A space is needed only where the
# line is wider than the width and the parallel run is longer than the run.
# TM2.bR is a recommended rule that the kit's deck runs only on request, but
# we hold our layouts to it.
METAL_N = (("M2", METAL2), ("M3", METAL3), ("M4", METAL4), ("M5", METAL5))
RULES = (
    ("M1.e", METAL1, 0.30, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.60),
    *((f"{name}.e", layer, 0.39, 1.0, 0.24) for name, layer in METAL_N),
    *((f"{name}.f", layer, 10.0, 10.0, 0.60) for name, layer in METAL_N),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
)

REPORTED = 20


def markers(metal, excluded, dbu, width_um, run_um, space_um):
    def grid(value):
        return int(round(value / dbu))

    # Opening by half the width keeps only the parts wider than the width
    half = grid(width_um) // 2
    wide = (metal - excluded).sized(-half).sized(half)

    # Checking edges rather than polygons also catches a notch between two wide
    # arms of one polygon, which a polygon separation check passes over.
    wide_edges = metal.edges() & wide.edges()
    pairs = wide_edges.separation_check(
        metal.edges(), grid(space_um), min_projection=grid(run_um) + 1)

    # Both lines of a wide pair report the same gap, so merge the markers
    return pairs.polygons(1).merged()


def main():
    parser = argparse.ArgumentParser(description="wide-line spacing rules of IHP SG13G2")
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    layout, cell = load("wide_spacing", arguments.gds, arguments.top)
    regions = {}

    def shapes(spec):
        if spec not in regions:
            index = layout.find_layer(*spec)
            if index is None:
                regions[spec] = db.Region()
            else:
                regions[spec] = db.Region(cell.begin_shapes_rec(index)).merged()
        return regions[spec]

    total = 0
    reported = 0
    for name, layer, width_um, run_um, space_um in RULES:
        # Inductor windings are left out of the wide lines, as in the kit's deck
        excluded = shapes(IND) if layer == TOPMETAL2 else db.Region()
        found = markers(shapes(layer), excluded, layout.dbu, width_um, run_um, space_um)
        total += found.count()
        for polygon in found.each():
            if reported == REPORTED:
                break
            reported += 1
            box = polygon.bbox().to_dtype(layout.dbu)
            print(f"wide_spacing: {name} space under {space_um:g} um in "
                  f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})",
                  file=sys.stderr)
    print(f"wide_spacing_violations = {total}")


if __name__ == "__main__":
    main()
