#!/usr/bin/env python3
"""DELIBERATE TEST BUG: damaged copies of a built cell's GDS and LEF for the template
conformance gate (signoff/conform/conform.py; Library specification, §8, §4). Applied by
tests/test_conform.py to COPIES in a tmp folder; never to the build tree, never to a source.

    plant.py edge   IN OUT CELL L/D AXIS COORD_UM DELTA_UM AT_X_UM AT_Y_UM
        Moves the edges of one shape of GDS layer L/D: the merged shape holding the point
        (AT_X, AT_Y); its edges lying on the line AXIS = COORD (AXIS x: a vertical line, y: a
        horizontal one) move by DELTA along their outward normal (DELTA > 0 out, < 0 in), the
        rest of the shape staying where it is. The cell is flattened first.
    plant.py add    IN OUT CELL L/D X1_UM Y1_UM X2_UM Y2_UM     adds one rectangle on L/D
    plant.py remove IN OUT CELL L/D                              removes every shape on L/D
    plant.py lef    IN OUT KEYWORD [WORD ...]
        Writes the LEF statement `KEYWORD WORD ... ;` in place of the MACRO header line that
        starts with KEYWORD (no WORD: removes that line).
Prints what it changed.
"""
import re
import sys
from decimal import Decimal
from fractions import Fraction

ONE_DBU = 1   # the probe step beside an edge, in database units


def dbu_of(um, dbu):
    v = Fraction(Decimal(um)) / Fraction(Decimal(str(dbu)))
    if v.denominator != 1:
        sys.exit(f"plant: {um} um is off the database grid")
    return int(v)


def open_gds(src, cell, ld):
    import klayout.db as db
    ly = db.Layout()
    ly.read(src)
    c = ly.cell(cell)
    if c is None:
        sys.exit(f"plant: no cell {cell} in {src}")
    c.flatten(True)
    layer, datatype = (int(v) for v in ld.split("/"))
    return ly, c, ly.layer(layer, datatype)


def edge(src, out, cell, ld, axis, coord, delta, at_x, at_y):
    import klayout.db as db
    ly, c, li = open_gds(src, cell, ld)
    dbu = ly.dbu
    coord, delta = dbu_of(coord, dbu), dbu_of(delta, dbu)
    at = db.Point(dbu_of(at_x, dbu), dbu_of(at_y, dbu))
    reg = db.Region(c.shapes(li)).merged()
    sel = [p for p in reg.each() if p.inside(at)]
    if len(sel) != 1:
        sys.exit(f"plant: {len(sel)} shapes of {ld} hold the point {at_x},{at_y}")
    poly = sel[0]
    add, cut = db.Region(), db.Region()
    moved = 0
    for e in poly.each_edge():
        if axis == "y" and e.p1.y == e.p2.y == coord:
            a, b = sorted((e.p1.x, e.p2.x))
            inside_up = poly.inside(db.Point((a + b) // 2, coord + ONE_DBU))
            out_dir = -1 if inside_up else 1
            y2 = coord + out_dir * delta
            box = db.Box(a, min(coord, y2), b, max(coord, y2))
        elif axis == "x" and e.p1.x == e.p2.x == coord:
            a, b = sorted((e.p1.y, e.p2.y))
            inside_right = poly.inside(db.Point(coord + ONE_DBU, (a + b) // 2))
            out_dir = -1 if inside_right else 1
            x2 = coord + out_dir * delta
            box = db.Box(min(coord, x2), a, max(coord, x2), b)
        else:
            continue
        (add if delta > 0 else cut).insert(box)
        moved += 1
    if not moved:
        sys.exit(f"plant: the shape of {ld} at {at_x},{at_y} has no edge on {axis} = {coord * dbu}")
    new = ((db.Region(poly) + add) - cut).merged()
    rest = reg - db.Region(poly)
    c.shapes(li).clear()
    c.shapes(li).insert(rest + new)
    ly.write(out)
    print(f"plant: {cell} {ld}: {moved} edge(s) on {axis} = {coord * dbu:.3f} moved "
          f"{delta * dbu:+.3f} um outwards")


def add(src, out, cell, ld, x1, y1, x2, y2):
    import klayout.db as db
    ly, c, li = open_gds(src, cell, ld)
    box = db.Box(*(dbu_of(v, ly.dbu) for v in (x1, y1, x2, y2)))
    c.shapes(li).insert(box)
    ly.write(out)
    print(f"plant: {cell} {ld}: rectangle {box} added")


def remove(src, out, cell, ld):
    ly, c, li = open_gds(src, cell, ld)
    n = c.shapes(li).size()
    c.shapes(li).clear()
    ly.write(out)
    print(f"plant: {cell} {ld}: {n} shape(s) removed")


def lef(src, out, keyword, *words):
    lines = open(src).read().split("\n")
    for i, line in enumerate(lines):
        if re.match(r"\s*MACRO\b", line):
            break
    else:
        sys.exit(f"plant: no MACRO in {src}")
    for j in range(i + 1, len(lines)):
        if re.match(r"\s*(PIN|OBS|END)\b", lines[j]):
            break
        if re.match(r"\s*%s\b" % re.escape(keyword), lines[j]):
            indent = re.match(r"\s*", lines[j]).group(0)
            old = lines[j]
            if words:
                lines[j] = indent + " ".join((keyword,) + words) + " ;"
            else:
                del lines[j]
            open(out, "w").write("\n".join(lines))
            print(f"plant: LEF {old.strip()!r} -> {lines[j].strip() if words else 'removed'!r}")
            return
    sys.exit(f"plant: no {keyword} statement in the MACRO header of {src}")


OPS = {"edge": (edge, 9), "add": (add, 8), "remove": (remove, 4), "lef": (lef, None)}

if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in OPS:
        sys.exit(__doc__)
    fn, n = OPS[sys.argv[1]]
    args = sys.argv[2:]
    if (n is not None and len(args) != n) or (n is None and len(args) < 3):
        sys.exit(__doc__)
    fn(*args)
