"""Latch-up tie distance and wide-line spacing of drawn cells, as the kit's rules state them.

Usage: python3 scripts/layout_rules.py build/gds/jt_mirror.gds [...]

LU.b: every part of an N+ area outside an n-well (Activ not under pSD) lies within
20 um of a substrate tie (Activ under pSD, outside an n-well). The distance is
Euclidean, taken with a 64-sided circle.

Wide-line spacing: where a line is wider than WIDTH and runs beside another shape
for more than RUN, the two are at least SPACE apart.

Each violation is printed with its place in um. Exit 1 on a violation, 2 on a file
that cannot be read or holds no single top cell.
"""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_DISTANCE = 20.0

# rule, layer, wider than, run above, space (um)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *[(f"M{n}.e", layer, 0.39, 1.0, 0.24) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    *[(f"M{n}.f", layer, 10.0, 10.0, 0.6) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def circle(radius, dbu):
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / 64)), round(radius / dbu * math.sin(2 * math.pi * k / 64)))
              for k in range(64)]
    return db.Polygon(points)


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def tie_distance(layout, cell):
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    reach = ties.minkowski_sum(circle(TIE_DISTANCE, dbu)) if not ties.is_empty() else db.Region()
    far = n_plus - reach
    return [f"LU.b {cell.name}: N+ area at {place(polygon.bbox(), dbu)} is more than {TIE_DISTANCE:g} um from a substrate tie"
            for polygon in far.each()]


def wide_spacing(layout, cell):
    dbu = layout.dbu
    found = []
    for rule, layer, width, run, space in WIDE_RULES:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1, None)
        for pair in pairs.each():
            found.append(f"{rule} {cell.name}: {pair.distance() * dbu:.3f} um, under {space:g} um beside a line wider than "
                         f"{width:g} um over more than {run:g} um, at {place(pair.bbox(), dbu)}")
    return found


def check(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return tie_distance(layout, tops[0]) + wide_spacing(layout, tops[0])


def main(paths):
    if not paths:
        print("usage: layout_rules.py GDS [...]", file=sys.stderr)
        return 2
    total = 0
    for path in paths:
        try:
            violations = check(path)
        except LayoutError as error:
            print(f"error: {error}")
            return 2
        for line in violations:
            print(line)
        print(f"# {path}: {len(violations)} violations")
        total += len(violations)
    print(f"layout rules: {total} violations in {len(paths)} cells")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
