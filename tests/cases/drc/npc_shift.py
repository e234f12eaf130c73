#!/usr/bin/env python3
"""DELIBERATE TEST BUG: a damaged copy for the DRC gates (Library specification, §8, third row:
npc.4, NPC spacing to a gate, a rule neither Magic's drc(full) nor sky130A_mr.drc holds).
Applied by tests/test_drc_cells.py to a COPY of a built cell in a tmp folder; never to the build
tree, never to a source.

    npc_shift.py MAG GDS CELL SPACING_UM

Reads the cell's NPC band from its .mag (the mask hint MASKHINTS_NPC, from which Magic writes
the GDS's NPC layer) and its nfet gates (poly over diffusion outside nwell) from its GDS, and
moves the one band edge that faces the nearest nfet gate toward that gate, so that the band
ends SPACING_UM from it (a band already SPACING_UM away stays). The band's other edges stay
where they are. Prints the old and the new spacing.
"""
import re
import sys

import klayout.db as kdb

MAG_UNIT_UM = 0.005  # magscale 1 2
GDS = {"poly": (66, 20), "diff": (65, 20), "nwell": (64, 20)}


def main(mag, gds, cell, spacing_um):
    spacing_um = float(spacing_um)
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        sys.exit(f"npc_shift: no cell {cell} in {gds}")

    def region(name):
        li = ly.find_layer(*GDS[name])
        if li is None:
            sys.exit(f"npc_shift: no {name} in {gds}")
        return kdb.Region(top.begin_shapes_rec(li)).merged()
    gates = ((region("poly") & region("diff")) - region("nwell")).merged()
    if gates.is_empty():
        sys.exit(f"npc_shift: {cell} has no nfet gate")

    text = open(mag).read()
    if not re.search(r"^magscale 1 2$", text, re.M):
        sys.exit(f"npc_shift: {mag} is not magscale 1 2")
    m = re.search(r"^string MASKHINTS_NPC ((?:-?\d+ ?)+)$", text, re.M)
    if not m:
        sys.exit(f"npc_shift: {mag} has no MASKHINTS_NPC")
    vals = [int(v) for v in m.group(1).split()]
    if len(vals) % 4:
        sys.exit(f"npc_shift: MASKHINTS_NPC of {mag} is not a list of rectangles")
    rects = [vals[i:i + 4] for i in range(0, len(vals), 4)]
    per = MAG_UNIT_UM / ly.dbu   # database units per Magic unit

    # The band edge (bottom or top) nearest to an nfet gate it faces across y.
    best = None
    for ri, (x0, y0, x1, y1) in enumerate(rects):
        bx0, by0, bx1, by1 = (round(v * per) for v in (x0, y0, x1, y1))
        for g in gates.each():
            b = g.bbox()
            if b.right <= bx0 or b.left >= bx1:
                continue
            if b.top <= by0:
                cand = (by0 - b.top, ri, 1)   # band above the gate: its bottom edge
            elif b.bottom >= by1:
                cand = (b.bottom - by1, ri, 3)  # band below the gate: its top edge
            else:
                continue
            if best is None or cand[0] < best[0]:
                best = cand
    if best is None:
        sys.exit(f"npc_shift: no NPC band edge of {cell} faces an nfet gate")
    gap, ri, k = best
    gap_um = gap * ly.dbu
    if spacing_um > gap_um + 1e-9:
        sys.exit(f"npc_shift: the band is {gap_um:.3f} um from the gate; {spacing_um} um is farther")
    move = (gap_um - spacing_um) / MAG_UNIT_UM
    if abs(move - round(move)) > 1e-6:
        sys.exit(f"npc_shift: a move of {gap_um - spacing_um:.4f} um is off the {MAG_UNIT_UM} um grid")
    move = int(round(move))
    rects[ri][k] += -move if k == 1 else move
    line = "string MASKHINTS_NPC " + " ".join(str(v) for r in rects for v in r)
    text = text[:m.start()] + line + text[m.end():]
    # A .mag that points at a GDS would have its GDS copied, not regenerated from the damage.
    text = re.sub(r"^string GDS_(FILE|START|END) .*\n", "", text, flags=re.M)
    open(mag, "w").write(text)
    print(f"npc_shift: {cell}: NPC band {'bottom' if k == 1 else 'top'} edge moved "
          f"{move * MAG_UNIT_UM:.3f} um toward the nfet gate: spacing {gap_um:.3f} um -> "
          f"{spacing_um:.3f} um")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
