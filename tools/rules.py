#!/usr/bin/env python3
"""Latch-up (LU.b) and wide-metal spacing rules of SG13G2, measured on a GDS by our own code.

The kit's DRC passes an N+ area once any part of it touches the 20 um zone of a tie; here every
part of it must lie inside that zone. The spacing rules follow the kit's Mn.e, Mn.f and TM2.bR.
Exit status: 0 clean, 1 violations, 2 the file could not be checked.
"""

import math
import sys

import klayout.db as db

# layer numbers from the kit's libs.tech/klayout/tech/sg13g2.map
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LATCHUP_UM = 20.0

# (rule, metal, line wider than, parallel run above, space), in um
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class CheckError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError with its own text
        raise CheckError(f"cannot read {path}: {error}".strip())
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise CheckError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, points=128):
    """Polygon inscribed in a circle, so the zone it grows is never larger than the rule's."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = round(LATCHUP_UM / layout.dbu)
    zone = ties.minkowski_sum(disc(reach)) if not ties.is_empty() else db.Region()
    outside = (nplus - zone).merged()
    return [("LU.b", f"N+ active more than {LATCHUP_UM:g} um from a substrate tie", polygon.bbox())
            for polygon in outside.each()]


def wide_spacing(layout, cell):
    found = []
    for rule, metal, width, run, space in WIDE_SPACING:
        lines = region(layout, cell, METALS[metal])
        if lines.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = lines.sized(-half).sized(half) & lines
        if wide.is_empty():
            continue
        pairs = lines.separation_check(
            wide, round(space / layout.dbu), False, db.Region.Euclidian, None,
            round(run / layout.dbu) + 1, None)
        for pair in pairs.each():
            found.append((rule, f"{metal} beside a line wider than {width:g} um over more than "
                                f"{run:g} um is under {space:g} um", pair.bbox()))
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1])
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    violations = latchup(layout, cell) + wide_spacing(layout, cell)
    for rule, text, where in violations:
        print(f"{rule}: {text} at {where.to_dtype(layout.dbu)}")
    if violations:
        print(f"rules: {len(violations)} violations in {argv[1]}")
        return 1
    print(f"rules: LU.b and wide-metal spacing clean in {argv[1]} ({cell.name})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
