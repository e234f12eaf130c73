#!/usr/bin/env python3
"""DELIBERATE TEST BUG: a damaged copy for the DRC gates (Library specification, §8: "a spacing
cut below the rule"). Applied by tests/test_drc_cells.py to a COPY of a built cell in a tmp
folder; never to the build tree, never to a source.

    spacing_cut.py MAG GDS CELL LAYER RULE_UM

Reads the cell's geometry on LAYER (li1 or met1) from its GDS, finds the two facing edges of
two separate shapes that are closest while still at or above RULE_UM apart (and face each
other over at least RULE_UM, so the added piece is no narrower than a wire), and widens the
first shape towards the second, so that their spacing becomes RULE_UM - 0.005 um. The widening
is appended to the copy's .mag as one more rectangle on the layer. Prints the rectangle.
"""
import re
import sys

import klayout.db as kdb

MAG_LAYER = {"li1": "locali", "met1": "metal1"}
GDS_LAYER = {"li1": (67, 20), "met1": (68, 20)}
STEP_UM = 0.005   # the kit's manufacturing grid
MAG_UNIT_UM = 0.005  # magscale 1 2
SEARCH_UM = 4.0   # more than any row height


def main(mag, gds, cell, layer, rule_um):
    rule_um = float(rule_um)
    ly = kdb.Layout()
    ly.read(gds)
    dbu = ly.dbu
    top = ly.cell(cell)
    if top is None:
        sys.exit(f"spacing_cut: no cell {cell} in {gds}")
    li = ly.find_layer(*GDS_LAYER[layer])
    if li is None:
        sys.exit(f"spacing_cut: no {layer} in {gds}")
    region = kdb.Region(top.begin_shapes_rec(li)).merged()
    rule = int(round(rule_um / dbu))
    target = int(round((rule_um - STEP_UM) / dbu))
    shapes = list(region.each())

    def owner(edge):
        return [i for i, poly in enumerate(shapes) if poly.touches(edge)]

    best = None
    # Facing edges (projection metrics) up to a cell height apart: a cell's only met1 may be
    # its two rails.
    for ep in region.space_check(int(round(SEARCH_UM / dbu)), False, kdb.Metrics.Projection).each():
        e1, e2 = ep.first, ep.second
        d = ep.distance()
        if d < rule or owner(e1) == owner(e2):   # a notch of one shape is not two shapes
            continue
        if e1.dx() == 0 and e2.dx() == 0:       # vertical edges, gap along x
            lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
            hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
            a, b = e1.p1.x, e2.p1.x
            box = kdb.Box(a, lo, b - target, hi) if a < b else kdb.Box(b + target, lo, a, hi)
        elif e1.dy() == 0 and e2.dy() == 0:     # horizontal edges, gap along y
            lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
            hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
            a, b = e1.p1.y, e2.p1.y
            box = kdb.Box(lo, a, hi, b - target) if a < b else kdb.Box(lo, b + target, hi, a)
        else:
            continue
        if hi - lo < rule:
            continue
        # The added piece must touch only the shape it widens.
        if kdb.Region(box).overlapping(region).count() != 0:
            continue
        key = (d, -(hi - lo))
        if best is None or key < best[0]:
            best = (key, box)
    if best is None:
        sys.exit(f"spacing_cut: no pair of {layer} shapes to move closer in {cell}")
    box = best[1]
    # Magic units: the GDS was written by Magic from this .mag, same origin.
    r = [int(round(v * dbu / MAG_UNIT_UM)) for v in (box.left, box.bottom, box.right, box.top)]
    text = open(mag).read()
    if not re.search(r"^magscale 1 2$", text, re.M):
        sys.exit(f"spacing_cut: {mag} is not magscale 1 2")
    rect = "rect %d %d %d %d\n" % tuple(r)
    head = f"<< {MAG_LAYER[layer]} >>\n"
    if head in text:
        text = text.replace(head, head + rect, 1)
    else:
        text = text.replace("<< labels >>\n", head + rect + "<< labels >>\n", 1) \
            if "<< labels >>\n" in text else text.replace("<< end >>", head + rect + "<< end >>", 1)
    # A .mag that points at a GDS would have its GDS copied, not regenerated from the damage.
    text = re.sub(r"^string GDS_(FILE|START|END) .*\n", "", text, flags=re.M)
    open(mag, "w").write(text)
    print(f"spacing_cut: {cell} {layer}: gap {best[0][0] * dbu:.3f} um cut to "
          f"{target * dbu:.3f} um by {MAG_LAYER[layer]} rect {r[0]} {r[1]} {r[2]} {r[3]}")


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    main(*sys.argv[1:])
