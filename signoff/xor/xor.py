#!/usr/bin/env python3
"""XOR gate (Library specification, §8): KLayout XOR of diff (65/20), poly (66/20) and met1
(68/20) of a project cell against every cell of the kit's sky130_fd_sc_hd GDS, read at run time.

A project cell is "equal" to a kit cell when the XOR of all three layers is empty, with the two
cells aligned (a) origin on origin and (b) lower-left corner of the cell boundary (235/4 or 236/0) on
lower-left corner; equal under either alignment counts. Every kit cell is compared, not only
those of the same size (the same-size ones are a subset; the report counts them).
Limit: no project cell equal to a kit cell. A missing or empty kit GDS, a project GDS without
the cell, or a cell with none of the three layers fails.
Usage (run with $PYTHON_EXE, which has klayout):
  xor.py --cell C --gds build/t/C/C.gds --ref $PDK_ROOT/.../sky130_fd_sc_hd.gds --report xor.rpt
Exit status 0 only on PASS; the report ends with "VERDICT: PASS" or "VERDICT: FAIL".
"""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from verdict import close_report  # noqa: E402

LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
BOUNDARY = [(235, 4), (236, 0)]  # Magic writes 235/4; the kit GDS has prBoundary 236/0
KIT_PREFIX = "sky130_fd_sc_hd__"


class XorError(Exception):
    pass


def default_ref():
    root = os.environ.get("PDK_ROOT", "")
    return pathlib.Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def _regions(ly, cell):
    import klayout.db as kdb
    out = {}
    for name, (ln, dt) in LAYERS.items():
        li = ly.find_layer(ln, dt)
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged()
    b = kdb.Region()
    for ln, dt in BOUNDARY:
        li = ly.find_layer(ln, dt)
        if li is not None:
            b += kdb.Region(cell.begin_shapes_rec(li))
    return out, (None if b.is_empty() else b.bbox())


def _read(path):
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise XorError("cannot read %s: %s" % (path, e))
    return ly


def _to_dbu(ly, target_dbu):
    """Regions in a common database unit."""
    return ly.dbu / target_dbu


def compare(gds, cell, ref_gds, prefix=KIT_PREFIX):
    """Return (rows, n_same_size): rows = [(ref cell, {layer: xor area dbu^2}, equal)]."""
    import klayout.db as kdb
    ref_gds = pathlib.Path(ref_gds)
    if not ref_gds.is_file() or ref_gds.stat().st_size == 0:
        raise XorError("kit GDS missing or empty: %s" % ref_gds)
    if not pathlib.Path(gds).is_file():
        raise XorError("project GDS missing: %s" % gds)
    ply = _read(gds)
    pc = ply.cell(cell)
    if pc is None:
        raise XorError("no cell %s in %s" % (cell, gds))
    rly = _read(ref_gds)
    dbu = min(ply.dbu, rly.dbu)
    preg, pbox = _regions(ply, pc)
    ps = _to_dbu(ply, dbu)
    preg = {k: r.transformed(kdb.ICplxTrans(ps)) for k, r in preg.items()}
    pbox = pbox.transformed(kdb.ICplxTrans(ps)) if pbox else None
    if all(r.is_empty() for r in preg.values()):
        raise XorError("cell %s has none of diff, poly, met1" % cell)
    refs = [c for c in rly.each_cell() if c.name.startswith(prefix)]
    if not refs:
        raise XorError("no %s* cell in %s" % (prefix, ref_gds))
    rs = _to_dbu(rly, dbu)
    rows, same = [], 0
    for rc in sorted(refs, key=lambda c: c.name):
        rreg, rbox = _regions(rly, rc)
        rreg = {k: r.transformed(kdb.ICplxTrans(rs)) for k, r in rreg.items()}
        rbox = rbox.transformed(kdb.ICplxTrans(rs)) if rbox else None
        if pbox and rbox and pbox.width() == rbox.width() and pbox.height() == rbox.height():
            same += 1
        shifts = [kdb.Vector(0, 0)]
        if pbox and rbox:
            shifts.append(kdb.Vector(pbox.left - rbox.left, pbox.bottom - rbox.bottom))
        best = None
        for v in shifts:
            areas = {k: (preg[k] ^ rreg[k].moved(v)).area() for k in LAYERS}
            if best is None or sum(areas.values()) < sum(best.values()):
                best = areas
        rows.append((rc.name, best, all(a == 0 for a in best.values())))
    return rows, same


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--ref", default=None, help="kit GDS (default: the kit's sky130_fd_sc_hd.gds)")
    ap.add_argument("--report", required=True)
    a = ap.parse_args(argv)
    ref = pathlib.Path(a.ref) if a.ref else default_ref()
    lines = ["XOR %s against %s (layers %s)" % (a.cell, ref.name, ", ".join(
        "%s %d/%d" % (k, *v) for k, v in LAYERS.items()))]
    v = False
    try:
        rows, same = compare(a.gds, a.cell, ref)
        eq = [r for r in rows if r[2]]
        closest = sorted(rows, key=lambda r: sum(r[1].values()))[:3]
        lines.append("kit cells compared: %d (same size: %d)" % (len(rows), same))
        for name, areas, e in closest:
            lines.append("closest %s xor area dbu2 %s%s" % (
                name, " ".join("%s=%d" % kv for kv in areas.items()), "  EQUAL" if e else ""))
        for name, _, _ in eq:
            lines.append("EQUAL to kit cell %s" % name)
        v = len(rows) > 0 and not eq
    except XorError as e:
        lines.append("ERROR %s" % e)
    return close_report(a.report, lines, v)


if __name__ == "__main__":
    sys.exit(main())
