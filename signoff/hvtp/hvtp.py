#!/usr/bin/env python3
"""HVTP gate (Library specification, §8 row "HVTP against pfet gates"; §2, §4): no project pfet
gate under HVTP or within the kit's hvtp.4 spacing of it, read from a GDS.

Why GDS: the retargeter draws HVTP as a Magic mask hint (MASKHINTS_HVTP), which Magic's
extraction does not see, so an extracted netlist cannot show that no project pfet is hvt (§2).

The limit is the rule hvtp_gate_space of the rules file (retarget/rules.tcl), read through
tclsh (signoff/hvtp/rule.tcl prints it); no number of it is written here.

What is judged, all layers of the whole layout flattened (sky130A GDS numbers):
  - gate: poly (66/20) AND diff (65/20), the kit deck's `gate`;
  - pfet gate: a gate in nwell (64/20) OR in PSDM (94/20). The kit's deck sky130A.lydrc takes a
    pfet gate as `gate.and(psdm)` (hvtp.3, hvtp.4); the project's pfet is the device in nwell
    (§2). The gate judges the union, so no gate that either reading calls a pfet goes unjudged;
    an nfet gate (in neither) is not judged;
  - HVTP: 78/44, every shape of the layout, kit cells' included.
Project gates: the pfet gates made of the poly and diff of a project cell's instance (its
shapes and its subcells'), in nwell or PSDM of the whole layout. With neither --project-cells
nor --project-prefix the top cell is the one project cell (a cell's own GDS: every pfet gate is
a project gate); with either, the project cells are the outermost instances of the cells named
(a DRC layout of signoff/drc/arrays.tcl, where kit cells sky130_fd_sc_hd__* stand beside the
project's), and pfet gates of other cells (a kit cell's hvt pfets) are counted, not judged.

Items, one per project pfet gate (its corners in the top cell, and the instance holding it):
under HVTP (the area covered) fails; else the Euclidean distance to the nearest HVTP shape,
measured exactly on the database grid, fails when below the limit (as the deck's
`hvtp.separation(gate.and(psdm), 0.18, euclidian)`: exactly the limit passes). One item per
project cell: each instance of a logic cell (its description's kind, library.py) holds at least
one pfet gate, since a logic cell whose gates were not found would otherwise pass unjudged.
One item holds the kit deck's own operation (KLayout's separation check, Euclidean) to this
gate: a pfet gate it flags that this gate passes fails.

A missing, empty or unreadable GDS, a missing top cell, a layout with no project cell, a rules
file that does not give the rule, tclsh missing or not answering, a cell description not read,
or a crash fails the gate, never a pass or a skip.

Usage: hvtp.py --gds G --cell TOP --report R [--project-cells C ... | --project-prefix P]
               [--rules FILE] [--top DIR]
Exit status 0 only on PASS; the report ends with "VERDICT: PASS" or "VERDICT: FAIL".
"""
import argparse
import math
import pathlib
import sys
from collections import defaultdict
from decimal import ROUND_FLOOR, Decimal, InvalidOperation, localcontext
from fractions import Fraction

HERE = pathlib.Path(__file__).resolve().parent
TOP = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(TOP))
from tool import ToolError, run_tool  # noqa: E402
import verdict  # noqa: E402
from verdict import close_report  # noqa: E402
from gds import read_cell  # noqa: E402  signoff/gds.py: the one GDS cell reader of the geometry gates
import library  # noqa: E402

# GDS (layer, datatype) of the layers read (sky130A).
GDS = {"poly": (66, 20), "diff": (65, 20), "nwell": (64, 20), "psdm": (94, 20), "hvtp": (78, 44)}
RULE = "hvtp_gate_space"
TCL_LIMIT_S = 60                 # crash guard for tclsh reading the rules file
KINDS = ("logic", "tap", "fill")
BUCKET_UM = 5                    # side of the spatial index's squares: a few gate pitches
SHOWN_DIGITS = Decimal("0.0001")  # distances shown floored, so a miss never shows the limit


class HvtpError(Exception):
    pass


# ---- the limit, through Tcl ------------------------------------------------------------------

def read_limit(rules_file):
    """(limit in um as a Decimal, the kit rule it stands for) of RULE in the rules file."""
    p = pathlib.Path(rules_file)
    if not p.is_file():
        raise HvtpError(f"rules file {rules_file}: missing")
    r = run_tool(["tclsh", HERE / "rule.tcl", p, RULE], TCL_LIMIT_S)
    if r.returncode != 0:
        raise HvtpError("tclsh reading the rules file: " + (r.stderr.strip() or r.stdout.strip()
                                                            or f"exit {r.returncode}"))
    lines = r.stdout.splitlines()
    if len(lines) != 2 or not lines[0].startswith("value ") or not lines[1].startswith("kit_rule "):
        raise HvtpError(f"rules file {rules_file}: rule {RULE}: cannot read {r.stdout!r}")
    text = lines[0].split(" ", 1)[1]
    try:
        v = Decimal(text)
    except InvalidOperation:
        raise HvtpError(f"rules file {rules_file}: rule {RULE}: {text!r} is not a number")
    if not v.is_finite() or v <= 0:
        raise HvtpError(f"rules file {rules_file}: rule {RULE}: {text!r} is not a positive length")
    return v, lines[1].split(" ", 1)[1]


def limit_in_dbu(limit_um, dbu):
    d = Fraction(limit_um) / Fraction(Decimal(str(dbu)))
    if d.denominator != 1:
        raise HvtpError(f"{RULE} {limit_um} um is off the layout's database grid ({dbu} um)")
    return int(d)


# ---- the layout ------------------------------------------------------------------------------

def read_layout(path, top_name):
    return read_cell(path, top_name, HvtpError)


def region(ly, cell, name):
    """Every shape of layer `name` in `cell` and its subcells, in the cell's coordinates
    (unmerged: the raw shapes, as the spatial index wants them)."""
    import klayout.db as db
    li = ly.find_layer(*GDS[name])
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))


def project_instances(top, is_project):
    """[(cell, ICplxTrans into the top)] of the outermost instances of project cells (the top
    itself when it is one), in the order of their placement (bottom, then left)."""
    import klayout.db as db
    found = []

    def walk(cell, tr):
        if is_project(cell.name):
            found.append((cell, tr))
            return
        for inst in cell.each_inst():
            for t in inst.cell_inst.each_cplx_trans():
                walk(inst.cell, tr * t)

    walk(top, db.ICplxTrans())
    return sorted(found, key=lambda ct: (ct[1].disp.y, ct[1].disp.x, ct[0].name))


class ShapeIndex:
    """Polygons bucketed by the squares their boxes cover, for the shapes near a box."""

    def __init__(self, polygons, step):
        self.polygons = list(polygons)
        self.step = step
        self.buckets = defaultdict(list)
        for i, p in enumerate(self.polygons):
            for key in self._keys(p.bbox()):
                self.buckets[key].append(i)
        self.span = self._span()

    def _keys(self, box):
        s = self.step
        for kx in range(box.left // s, box.right // s + 1):
            for ky in range(box.bottom // s, box.top // s + 1):
                yield kx, ky

    def _span(self):
        """How far a query box must grow to hold every shape from anywhere in the layout."""
        if not self.polygons:
            return 0
        keys = self.buckets.keys()
        return (max(k[0] for k in keys) - min(k[0] for k in keys)
                + max(k[1] for k in keys) - min(k[1] for k in keys) + 2) * self.step

    def near(self, box):
        ids = set()
        if len(self.buckets) < (box.width() // self.step + 1) * (box.height() // self.step + 1):
            # The box covers more squares than hold shapes: fewer tests to try every shape.
            candidates = range(len(self.polygons))
        else:
            candidates = (i for k in self._keys(box) for i in self.buckets.get(k, ()))
        for i in candidates:
            if i not in ids and self.polygons[i].bbox().touches(box):
                ids.add(i)
        return [self.polygons[i] for i in sorted(ids)]


# ---- distance, exactly -----------------------------------------------------------------------

def _point_segment_d2(p, a, b):
    """Squared distance from point p to segment ab, exactly: whole numbers where the nearest
    point is an end, else one fraction (the distance to the line, Pythagoras)."""
    dx, dy = b.x - a.x, b.y - a.y
    px, py = p.x - a.x, p.y - a.y
    den = dx * dx + dy * dy
    dot = px * dx + py * dy
    if den == 0 or dot <= 0:
        return px * px + py * py
    if dot >= den:
        return (p.x - b.x) ** 2 + (p.y - b.y) ** 2
    return Fraction((px * px + py * py) * den - dot * dot, den)


def _cross(o, a, b):
    return (a.x - o.x) * (b.y - o.y) - (a.y - o.y) * (b.x - o.x)


def _segments_cross(e, f):
    d1, d2 = _cross(f.p1, f.p2, e.p1), _cross(f.p1, f.p2, e.p2)
    d3, d4 = _cross(e.p1, e.p2, f.p1), _cross(e.p1, e.p2, f.p2)
    return (d1 > 0) != (d2 > 0) and (d3 > 0) != (d4 > 0) and 0 not in (d1, d2, d3, d4)


def distance2(p, q):
    """Squared Euclidean distance (database units, a Fraction) between the boundaries of two
    polygons whose insides do not overlap: the least over every pair of their edges."""
    best = None
    for e in p.each_edge():
        for f in q.each_edge():
            if _segments_cross(e, f):
                return 0
            d = min(_point_segment_d2(e.p1, f.p1, f.p2), _point_segment_d2(e.p2, f.p1, f.p2),
                    _point_segment_d2(f.p1, e.p1, e.p2), _point_segment_d2(f.p2, e.p1, e.p2))
            best = d if best is None else min(best, d)
    return best


def nearest_hvtp(gate, index, limit):
    """("under", covered area) when HVTP overlaps the gate; ("distance", squared distance) to
    the nearest HVTP shape; ("none", None) when the layout holds no HVTP."""
    import klayout.db as db
    reach, span = limit, index.span
    while True:
        near = index.near(gate.bbox().enlarged(reach, reach))
        if near:
            break
        if reach > span:
            return "none", None
        reach *= 4
    covered = (db.Region(gate) & db.Region(near)).area()
    if covered > 0:
        return "under", covered
    best = min(distance2(gate, h) for h in near)
    # Every shape nearer than `best` reaches into the box grown by sqrt(best): when that box
    # is larger than the one searched, search it once more.
    if best > reach * reach:
        grow = math.isqrt(math.ceil(best)) + 1
        best = min(distance2(gate, h) for h in index.near(gate.bbox().enlarged(grow, grow)))
    return "distance", Fraction(best)


# ---- items -----------------------------------------------------------------------------------

class Items(verdict.Items):
    """The report's items (signoff/verdict.py), lengths, areas and distances written in um."""

    def __init__(self, dbu):
        super().__init__()
        self.dbu = Decimal(str(dbu))
        self.digits = max(3, -self.dbu.normalize().as_tuple().exponent)

    def um(self, v):
        """A length in database units as um."""
        return f"{Decimal(v) * self.dbu:.{self.digits}f}"

    def um2(self, v):
        """An area in database units squared as um2."""
        return f"{Decimal(v) * self.dbu * self.dbu:.{2 * self.digits}f}"

    def um_d2(self, d2):
        """A squared distance in database units as um, floored to SHOWN_DIGITS."""
        with localcontext() as ctx:
            ctx.prec = 40
            root = (Decimal(d2.numerator) / Decimal(d2.denominator)).sqrt() * self.dbu
            return str(root.quantize(SHOWN_DIGITS, rounding=ROUND_FLOOR))

    def box(self, b):
        return "(%s, %s) to (%s, %s)" % (self.um(b.left), self.um(b.bottom), self.um(b.right),
                                         self.um(b.top))



ORIENT = ["r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135"]


def placement(items, cell, tr, is_top):
    if is_top:
        return cell.name
    return "%s at (%s, %s) %s" % (cell.name, items.um(tr.disp.x), items.um(tr.disp.y),
                                  ORIENT[tr.rot()])


# ---- the gate --------------------------------------------------------------------------------

class Layout:
    """The layers the gate reads, flattened, with the spatial indexes it queries."""

    def __init__(self, ly, top):
        import klayout.db as db
        self.ly, self.top = ly, top
        step = int(Decimal(BUCKET_UM) / Decimal(str(ly.dbu)))
        self.hvtp = ShapeIndex(region(ly, top, "hvtp").each(), step)
        wells = region(ly, top, "nwell") + region(ly, top, "psdm")
        self.wells = ShapeIndex(wells.each(), step)
        self.all_gates = (region(ly, top, "poly") & region(ly, top, "diff")
                          & wells).merged()
        self._channels = {}
        self.db = db

    def channel(self, cell):
        """The cell's own gates (poly AND diff of it and its subcells), in its coordinates."""
        if cell.cell_index() not in self._channels:
            self._channels[cell.cell_index()] = (region(self.ly, cell, "poly")
                                                 & region(self.ly, cell, "diff")).merged()
        return self._channels[cell.cell_index()]

    def pfet_gates(self, cell, tr):
        """The pfet gates of one project instance, in the top cell's coordinates."""
        ch = self.channel(cell).transformed(tr)
        if ch.is_empty():
            return []
        wells = self.db.Region(self.wells.near(ch.bbox()))
        return sorted((ch & wells).merged().each(), key=lambda p: (p.bbox().bottom, p.bbox().left))


def judge_gate(items, lay, gate, where, limit):
    name = "pfet gate %s in %s" % (items.box(gate.bbox()), where)
    expected = "at least %s um from HVTP, never under it" % items.um(limit)
    how, v = nearest_hvtp(gate, lay.hvtp, limit)
    if how == "under":
        whole = v == gate.area()
        items.add(False, name, expected, "under HVTP (%s)" % (
            "all of it" if whole else "%s of its %s um2" % (items.um2(v), items.um2(gate.area()))))
        return False
    if how == "none":
        items.add(True, name, expected, "no HVTP in the layout")
        return True
    ok = v >= limit * limit
    items.add(ok, name, expected, items.um_d2(v) + " um from HVTP")
    return ok


def judge_kinds(items, counts, kinds):
    """One item per project cell: every instance of a logic cell holds a pfet gate."""
    for name in sorted(counts):
        per = counts[name]
        empty = [where for where, n in per if n == 0]
        if kinds[name] == "logic":
            found = (f"none in {empty[0]}" + (f" and {len(empty) - 1} more" if len(empty) > 1
                                               else "")) if empty else \
                f"{sum(n for _, n in per)} in {len(per)} instance(s)"
            items.add(not empty, f"pfet gates found in {name} (logic)",
                      f"at least one in each of its {len(per)} instance(s)", found)
        else:
            items.add(True, f"pfet gates found in {name} ({kinds[name]})", "any number",
                      f"{sum(n for _, n in per)} in {len(per)} instance(s)")


def judge_deck(items, lay, judged, limit):
    """The kit deck's operation (separation, Euclidean) on the same gates: every gate it flags
    must be one this gate failed."""
    db = lay.db
    gates = db.Region([g for g, _ in judged])
    hvtp = db.Region(lay.hvtp.polygons).merged()
    flagged = hvtp.separation_check(gates, limit, False, db.Metrics.Euclidian).second_edges()
    missed = [g for g, ok in judged if ok and not flagged.is_empty()
              and not db.Region(g).interacting(flagged).is_empty()]
    items.add(not missed, "the kit deck's hvtp.4 operation (separation, euclidian) on the same "
              "gates", "flags no gate passed here",
              "flags %d edge(s)%s" % (flagged.count(), "" if not missed else
                                      ", at the passed gate " + items.box(missed[0].bbox())))


def project_kinds(names, top_dir):
    """{cell: kind} from each project cell's description (library.py)."""
    kinds = {}
    for name in sorted(names):
        try:
            kinds[name] = library.kind(name, top_dir)
        except (OSError, library.ListError) as err:
            raise HvtpError(f"kind of {name}: {err}")
        if kinds[name] not in KINDS:
            raise HvtpError(f"description of {name}: unknown kind {kinds[name]!r}")
    return kinds


def judge(gds, top_name, project, rules_file, top_dir):
    """(Items, header lines) of one layout; raises HvtpError where an input cannot be read."""
    limit_um, kit_rule = read_limit(rules_file)
    ly, top = read_layout(gds, top_name)
    limit = limit_in_dbu(limit_um, ly.dbu)
    insts = project_instances(top, project)
    if not insts:
        raise HvtpError(f"GDS {gds}: no instance of a project cell in {top_name}")
    kinds = project_kinds({cell.name for cell, _ in insts}, top_dir)
    lay = Layout(ly, top)
    items = Items(ly.dbu)
    counts, judged = defaultdict(list), []
    for cell, tr in insts:
        where = placement(items, cell, tr, cell.cell_index() == top.cell_index())
        gates = lay.pfet_gates(cell, tr)
        counts[cell.name].append((where, len(gates)))
        judged += [(g, judge_gate(items, lay, g, where, limit)) for g in gates]
    judge_kinds(items, counts, kinds)
    judge_deck(items, lay, judged, limit)
    not_judged = lay.all_gates.count() - lay.all_gates.interacting(
        lay.db.Region([g for g, _ in judged])).count()
    head = [f"limit: {RULE} {limit_um} um (the kit's {kit_rule}), Euclidean; under HVTP fails",
            f"project instances: {len(insts)} of {', '.join(sorted(kinds))}; project pfet gates "
            f"judged: {len(judged)}; pfet gates of other cells, not judged: {not_judged}; "
            f"HVTP shapes: {len(lay.hvtp.polygons)}"]
    return items, head


def project_test(a):
    if a.project_cells:
        names = set(a.project_cells)
        return lambda n: n in names, "the cells " + " ".join(sorted(names))
    if a.project_prefix:
        return lambda n: n.startswith(a.project_prefix), f"cells named {a.project_prefix}*"
    return lambda n: n == a.cell, f"the top cell {a.cell}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True, help="the layout's top cell")
    ap.add_argument("--report", required=True)
    which = ap.add_mutually_exclusive_group()
    which.add_argument("--project-cells", nargs="+", metavar="CELL",
                       help="the project cells (default: the top cell alone)")
    which.add_argument("--project-prefix", metavar="PREFIX",
                       help="project cells are those whose names start with PREFIX")
    ap.add_argument("--rules", default=str(TOP / "retarget" / "rules.tcl"),
                    help="the rules file (default: the repository's)")
    ap.add_argument("--top", default=str(TOP),
                    help="folder holding cells/<cell>/<cell>.tcl (default: the repository)")
    a = ap.parse_args(argv)
    is_project, named = project_test(a)
    head = [f"HVTP gate (Library specification, §8, §2, §4): {a.cell}",
            f"gds: {a.gds}", f"rules file: {a.rules}", f"project cells: {named}",
            "pfet gate: poly 66/20 AND diff 65/20 AND (nwell 64/20 OR psdm 94/20); "
            "HVTP: 78/44 of the whole layout"]
    try:
        items, more = judge(a.gds, a.cell, is_project, a.rules, a.top)
    except (HvtpError, ToolError) as err:
        return close_report(a.report, head + [f"FAIL  {err}"], False)
    except Exception as err:  # a crash is a failure, never a pass
        return close_report(a.report, head + [f"FAIL  gate error: {type(err).__name__}: {err}"],
                            False)
    lines = head + more + items.lines() + [f"{len(items.rows)} items, {items.failed()} failed"]
    return close_report(a.report, lines, items.ok())


if __name__ == "__main__":
    sys.exit(main())
