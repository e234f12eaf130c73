#!/usr/bin/env python3
"""Writes tests/cases/drc/mixed_t272.rows, the fixed mixed array of T272 and kit cells
(Library specification, §8, first row; signoff/drc.mk builds it, arrays.tcl kind `fixed`):

    python3 tests/cases/drc/mixed_t272.py > tests/cases/drc/mixed_t272.rows

Each project cell P gets a block of two rows sharing a rail, with kit cells K and K2:

    row A   tap  P   tap  K | P   tap  K2
    row B   tap  K   tap  P | K2  tap  P

Both rows reach the edge | after a tap, P, a tap and K, in either order, so the edge lies at the
same x whatever the widths: a kit-to-project edge (K | P) in row A faces a project-to-kit edge
(P | K2) in row B, each P diagonally across the other P and K diagonally across K2, the corner
that the HVTP band closes (templates/templates.tcl). Both rows end together too (2 P + K + K2
and three taps), so the blocks follow one another. The array's rows are A, B, A', B' from the
bottom (N, FS, N, FS: the T272 rule, an even number of rows, the first N), the primed rows with
every cell flipped: every shared rail, VPWR between rows 0 and 1 and between rows 2 and 3, VGND
between rows 1 and 2, holds each block's edge, so each project cell stands at both edges at
both rail kinds in both flips. Runs between taps hold K P or P K2: at most the widest project
cell and the widest kit cell, within the tap distance (the test and arrays.tcl check it on the
real widths). The kit cells are drc.mk's DRC_KIT_CELLS, two per block in turn, so every one
stands beside project cells.
"""
import pathlib
import re
import sys

TOP = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(TOP))
import library  # noqa: E402  (the one list of cells)

FLIP = {"N": "MY", "MY": "N"}


def kit_cells():
    """drc.mk's DRC_KIT_CELLS, the kit cells the DRC layouts place beside project cells."""
    text = (TOP / "signoff" / "drc.mk").read_text()
    m = re.search(r"^DRC_KIT_CELLS\s*:=((?:.*\\\n)*.*)$", text, re.M)
    return m.group(1).replace("\\\n", " ").split()


def block(p, k, k2, tap):
    """Rows A and B of one project cell's block, each a list of (cell, flip)."""
    a = [(tap, "N"), (p, "MY"), (tap, "N"), (k, "N"), (p, "N"), (tap, "N"), (k2, "MY")]
    b = [(tap, "N"), (k, "MY"), (tap, "N"), (p, "MY"), (k2, "N"), (tap, "N"), (p, "N")]
    return a, b


def rows():
    cells = library.cells()
    (tap,) = [c for c in cells if library.kind(c) == "tap"]
    kit = kit_cells()
    a, b = [], []
    for i, p in enumerate(cells):
        ra, rb = block(p, kit[2 * i % len(kit)], kit[(2 * i + 1) % len(kit)], tap)
        a += ra
        b += rb
    a.append((tap, "N"))
    b.append((tap, "N"))
    flipped = [[(c, FLIP[f]) for c, f in r] for r in (a, b)]
    return [("N", a), ("FS", b), ("N", flipped[0]), ("FS", flipped[1])]


def main():
    print("# Fixed mixed array of T272 and kit cells (Library specification, §8), written by")
    print("# tests/cases/drc/mixed_t272.py (its docstring says how it is laid out). A row per line")
    print("# from the bottom: orientation (N, FS), then CELL:FLIP from left to right.")
    for o, r in rows():
        print(" ".join([o] + [f"{c}:{f}" for c, f in r]))


if __name__ == "__main__":
    main()
