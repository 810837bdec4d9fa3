#!/usr/bin/env python3
# ============================================================================
# implant_check.py  Holds a GDS cell to the implant rule of diffusion and tap
# ============================================================================
"""Checks that every diffusion and tap of a GDS cell lies under nsdm or psdm.

Usage: implant_check.py GDS [--cell NAME]

The rule is the kit's: diffusion and tap must lie under nsdm or psdm. The
kit's KLayout deck and Magic's rules, as the sign-off command runs them on a
drawn cell, do not report a diffusion or tap outside both implants, so the
project runs this check beside them. It flattens the cell, subtracts the
merged nsdm and psdm from the merged diffusion and tap, and prints each
piece left with its box in um. Exit 0
when nothing is left, 1 on any piece, on a GDS that can't be read, or on a
cell with no diffusion or tap to check.

Needs the klayout Python module, which plain python3 may not have.
"""

import argparse
import sys

import klayout.db as db

from plot_layout import pick_cell

DIFF = (65, 20)
TAP  = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
RULE = "diffusion and tap must lie under nsdm or psdm"


def uncovered(layout, cell):
    """Returns the number of diffusion and tap shapes and the boxes (um) left outside both implants."""
    def region(pair):
        return db.Region(cell.begin_shapes_rec(layout.layer(*pair)))

    active = (region(DIFF) + region(TAP)).merged()
    implant = (region(NSDM) + region(PSDM)).merged()
    left = active - implant
    return active.count(), [piece.bbox().to_dtype(layout.dbu) for piece in left.each()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        raise SystemExit(f"implant_check: can't read {args.gds}: {error}")
    cell = pick_cell(layout, args.cell)
    checked, pieces = uncovered(layout, cell)
    if checked == 0:
        raise SystemExit(f"implant_check: {cell.name} has no diffusion or tap to check")
    for box in pieces:
        print(f"implant_check: {cell.name}: {RULE}: ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
    print(f"implant_check: {cell.name}: {len(pieces)} of '{RULE}' in {checked} merged diffusion and tap shapes")
    return 1 if pieces else 0


if __name__ == "__main__":
    sys.exit(main())
