"""Merge the routed block's DEF with the cells' GDS into one GDS (KLayout).

Usage: def2gds.py LYT DEF TOP OUT.gds --lef L [L ...] --gds G [G ...]

LYT is the sky130hd platform's KLayout technology (its DEF layer map). The DEF
is read with the LEFs; every cell that the DEF places is then replaced by the
same-named cell of the given GDS files. The block's own pin shapes come from
the DEF on the pin datatype (16) only, which the KLayout deck does not read as
metal: they are copied onto the drawing datatype (20) so that both DRC decks
see the same metal, and the pin names are written as text on the pin datatype,
which Magic reads as ports for extraction.

Exits non-zero, naming the cause, when an input is missing or unreadable, when
a placed cell has no GDS, when a cell is left empty, or on an orphan cell.
"""
import argparse
import os
import sys

import klayout.db as db

PIN_DT, DRAW_DT, LABEL_DT = 16, 20, 5


def fail(msg):
    print(f"def2gds: ERROR: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("lyt")
    ap.add_argument("def_file")
    ap.add_argument("top")
    ap.add_argument("out")
    ap.add_argument("--lef", nargs="+", required=True)
    ap.add_argument("--gds", nargs="+", required=True)
    a = ap.parse_args()
    for f in [a.lyt, a.def_file] + a.lef + a.gds:
        if not os.path.isfile(f) or os.path.getsize(f) == 0:
            fail(f"missing or empty input {f}")

    tech = db.Technology()
    tech.load(a.lyt)
    opts = tech.load_layout_options
    opts.lefdef_config.lef_files = [os.path.abspath(f) for f in a.lef]
    opts.lefdef_config.read_lef_with_def = False
    opts.lefdef_config.macro_resolution_mode = 0

    ly = db.Layout()
    try:
        ly.read(a.def_file, opts)
    except Exception as e:  # a garbled DEF
        fail(f"cannot read DEF {a.def_file}: {e}")
    top = ly.cell(a.top)
    if top is None:
        fail(f"DEF {a.def_file} has no design {a.top}")
    placed = {ly.cell(i).name for i in top.each_child_cell()}
    placed = {n for n in placed if not n.startswith("VIA_")}
    if not placed:
        fail(f"DEF {a.def_file} places no cell")
    # Empty the LEF-made cells; the GDS below fills them (vias stay).
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    for g in a.gds:
        try:
            ly.read(g)
        except Exception as e:
            fail(f"cannot read GDS {g}: {e}")

    out = db.Layout()
    out.dbu = ly.dbu
    otop = out.create_cell(a.top)
    otop.copy_tree(ly.cell(a.top))

    errors = []
    for c in out.each_cell():
        if c.is_empty() or c.bbox().empty():
            errors.append(f"cell {c.name} is empty (no GDS for a placed cell?)")
        if c.cell_index() != otop.cell_index() and c.parent_cells() == 0:
            errors.append(f"orphan cell {c.name}")
    names = {c.name for c in out.each_cell()}
    for n in sorted(placed - names):
        errors.append(f"placed cell {n} missing from the merged layout")

    # Top-level pins: metal on the drawing datatype, names on the pin datatype.
    npins = 0
    for li in list(out.layer_indexes()):
        info = out.get_info(li)
        if info.datatype == PIN_DT:
            draw = out.layer(info.layer, DRAW_DT)
            for s in otop.shapes(li).each():
                if s.is_box() or s.is_polygon() or s.is_path():
                    otop.shapes(draw).insert(s)
                    npins += 1
        if info.datatype == LABEL_DT:
            pin = out.layer(info.layer, PIN_DT)
            for s in otop.shapes(li).each():
                if s.is_text():
                    otop.shapes(pin).insert(s)
    if npins == 0:
        errors.append("no top-level pin shape in the DEF")
    if errors:
        for e in errors:
            print(f"def2gds: ERROR: {e}", file=sys.stderr)
        sys.exit(1)
    out.write(a.out)
    print(f"def2gds: wrote {a.out}: top {a.top}, {len(placed)} cell types, {npins} pin shapes")


if __name__ == "__main__":
    main()
