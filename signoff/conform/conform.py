#!/usr/bin/env python3
"""Template conformance gate (Library specification, §8 row "template conformance", §4): an
emitted cell's row geometry, read from its GDS and LEF, against its row template.

The template is read through Tcl: tclsh sources the template file (templates/templates.tcl)
and takes the template with ir::templates::get (signoff/conform/template.tcl prints the
values); no number of a template is written here. The cell's kind (logic, tap, fill) is its
description's `-kind`, read by library.py's kind().

What every cell carries (§4: the rails, nwell and implant edges of the template, so that cells
abut in either order and orientation; a width of whole sites), with H the template's height
and W the width of the cell's boundary:
  - prBoundary and areaid.standardc: one rectangle each, (0, 0, W, H);
  - width: a whole number of SITE widths, at least one; the number of sites the description
    names (`-sites N`) where it names one;
  - nwell: one rectangle, (-overhang, y1, W + overhang, y2) from the template's `nwell`;
  - met1 rails (the template's rail_layer, which must be metal1): on the bottom edge (VGND) and
    the top edge (VPWR) one lone rectangle each, (0, y - rail_width/2, W, y + rail_width/2);
  - li1 rails: the same with li_rail_width; the li1 rail is the full-width rectangle through
    the cell's edge, and li1 leaving it towards the inside (the cell's own ties) is allowed;
  - HVTP: where the template's hvtp_policy is `band` and names the cell, one rectangle
    (0, y1, W, y2); elsewhere none. That the band makes no device hvt (§2: no pfet gate under
    HVTP or within 0.18 um of it, hvtp.4) is the HVTP gate's (signoff/hvtp/), not this one's.
What each kind carries besides:
  - logic: NSDM and PSDM, one rectangle each, (0, y1, W, y2) from `nsdm` and `psdm`; NPC as
    below; LEF CLASS CORE;
  - tap: NSDM and PSDM as the template's tap_implants bands (each (0, y1, W, y2)) instead of
    the nsdm and psdm bands; no NPC; LEF CLASS CORE WELLTAP;
  - fill: the nsdm and psdm bands; no NPC; LEF CLASS CORE SPACER.
LEF (MACRO of the cell; its header statements, each once): SIZE W BY H, SITE the template's
SITE name, ORIGIN 0 0 (the boundary's corner is the origin), CLASS as above.

NPC of a logic cell: the band B = (0, y1, W, y2) from `npc_band`, united with the NPC that the
cell's own poly contacts imply. Magic draws NPC around every poly contact (the kit's
sky130A.tech, cifoutput `layer NPC pc`: each contact square grown 0.1 um, bridged, less the
diffusion contacts grown 0.09 um, bridged, closed by 0.13 um) and unites it with the band it is
given as a mask hint. The gate takes the poly contacts from the cell's GDS (licon 66/44 over
poly 66/20, not over diff 65/20 or tap 65/44) and the diffusion contacts (licon over diff or
tap), paints them alone into a scratch Magic cell and has Magic write its NPC: that is G, the
contacts' NPC, bridges and all (Magic's licon output must be the cell's contacts again). With
A the cell's NPC and E = G - B, the items are:
  - the band: the pieces of A - E touching B must be one rectangle, B (each edge an item);
  - `npc beyond the band and the contacts' NPC`: no other piece of A - E;
  - `npc enclosure of poly contact at (x, y)`, one per poly contact: the contact grown by
    0.1 um lies inside A and B together (its part inside the band is the band's items');
  - `npc bridging between poly contacts`: no part of G - B outside every contact's 0.1 um
    enclosure is missing from A.
So the cell passes exactly when A = B + G (and every poly contact has its 0.1 um).

Every edge is an item of its own, compared exactly in database units; a layer that is not the
rectangles expected leaves its edges undecided, which fails. A missing or unreadable GDS, LEF,
template file, template or description, a LEF header line not understood, or a crash fails.

Tools: tclsh (the template file) and, for a logic cell with poly contacts, Magic; each
missing or not answering fails the gate, named.

Usage: conform.py --cell C --template T --gds build/T/C/C.gds --lef build/T/C/C.lef
                  --report build/T/C/conform.rpt [--templates FILE] [--top DIR]
Exit status 0 only on PASS; the report ends with "VERDICT: PASS" or "VERDICT: FAIL".
"""
import argparse
import os
import pathlib
import re
import sys
import tempfile
from decimal import Decimal, InvalidOperation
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

# GDS (layer, datatype) of the drawn layers judged (sky130A).
GDS = {"prBoundary": (235, 4), "areaid.standardc": (81, 4), "nwell": (64, 20),
       "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "npc": (95, 20),
       "li1": (67, 20), "met1": (68, 20),
       "licon": (66, 44), "poly": (66, 20), "diff": (65, 20), "tap": (65, 44)}
# The template file's names of the tap implant layers.
TAP_LAYERS = {"NSDM": "nsdm", "PSDM": "psdm"}
CLASS = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
TCL_LIMIT_S = 60     # crash guard for tclsh reading the template file
MAGIC_LIMIT_S = 300  # crash guard for Magic writing the contacts' NPC
# Poly contact enclosure by NPC that Magic draws (sky130A.tech cifoutput `layer NPC pc`:
# `grow 100` in nm) and that the kit's rule asks (licon.15).
NPC_ENCLOSURE_UM = Decimal("0.1")
MAGIC_GRID_UM = Decimal("0.005")   # Magic's internal unit in the kit's tech
SIDES = ("left", "bottom", "right", "top")


class ConformError(Exception):
    pass


# ---- the template, through Tcl -----------------------------------------------------------------

# key -> the number of words that follow it on its line
TEMPLATE_KEYS = {"name": 1, "height": 1, "site": 3, "rail_layer": 1, "rail_width": 1,
                 "li_rail_width": 1, "nwell": 3, "nsdm": 2, "psdm": 2, "npc_band": 2}


def num(text, what):
    try:
        v = Decimal(text)
    except InvalidOperation:
        raise ConformError(f"{what}: {text!r} is not a number")
    if not v.is_finite():
        raise ConformError(f"{what}: {text!r} is not a number")
    return v


def read_template(templates_file, name, cell):
    """The template's values the gate judges against, as printed by template.tcl."""
    p = pathlib.Path(templates_file)
    if not p.is_file():
        raise ConformError(f"template file {templates_file}: missing")
    r = run_tool(["tclsh", HERE / "template.tcl", p, name, cell], TCL_LIMIT_S)
    if r.returncode != 0:
        raise ConformError("tclsh reading the template: " + (r.stderr.strip() or r.stdout.strip()
                                                             or f"exit {r.returncode}"))
    raw = {}
    for line in r.stdout.splitlines():
        f = line.split()
        if not f or f[0] in raw or any(c in line for c in "{}\"\\"):
            raise ConformError(f"template {name}: cannot read {line!r}")
        raw[f[0]] = f[1:]
    t = {}
    for key, n in TEMPLATE_KEYS.items():
        words = raw.get(key)
        if words is None or len(words) != n:
            raise ConformError(f"template {name}: {key} {words}: expected {n} word(s)")
    t["name"] = raw["name"][0]
    t["height"] = num(raw["height"][0], "height")
    t["site"] = (raw["site"][0], num(raw["site"][1], "site width"), num(raw["site"][2], "site height"))
    t["rail_layer"] = raw["rail_layer"][0]
    for key in ("rail_width", "li_rail_width"):
        t[key] = num(raw[key][0], key)
    t["nwell"] = tuple(num(v, "nwell") for v in raw["nwell"])
    for key in ("nsdm", "psdm", "npc_band"):
        t[key] = tuple(num(v, key) for v in raw[key])
    ti = raw.get("tap_implants")
    if not ti or len(ti) % 3:
        raise ConformError(f"template {name}: tap_implants {ti}: expected LAYER Y1 Y2 groups")
    bands = []
    for i in range(0, len(ti), 3):
        if ti[i] not in TAP_LAYERS:
            raise ConformError(f"template {name}: tap_implants: unknown layer {ti[i]!r}")
        bands.append((TAP_LAYERS[ti[i]], num(ti[i + 1], "tap_implants"),
                      num(ti[i + 2], "tap_implants")))
    t["tap_implants"] = bands
    hb = raw.get("hvtp_band")
    if hb == ["none"]:
        t["hvtp"] = None
    elif hb and len(hb) == 2 and raw.get("hvtp_names_cell") in (["0"], ["1"]):
        t["hvtp"] = (num(hb[0], "hvtp_policy"), num(hb[1], "hvtp_policy")) \
            if raw["hvtp_names_cell"] == ["1"] else None
    else:
        raise ConformError(f"template {name}: hvtp_policy not read: {hb} "
                           f"{raw.get('hvtp_names_cell')}")
    unknown = set(raw) - set(TEMPLATE_KEYS) - {"tap_implants", "hvtp_band", "hvtp_names_cell"}
    if unknown:
        raise ConformError(f"template {name}: unexpected lines {sorted(unknown)}")
    return t


def description_sites(cell, top):
    """N of the description's `cell NAME ... -sites N`, or None where it names none."""
    text = library.description(cell, top).read_text()
    m = re.search(r"^\s*cell\s+(\S+)(.*)$", text, re.M)
    if not m or m.group(1) != cell:
        raise ConformError(f"description of {cell}: no `cell {cell}` line")
    s = re.search(r"-sites\s+(\S+)", m.group(2))
    if not s:
        return None
    if not re.fullmatch(r"[1-9][0-9]*", s.group(1)):
        raise ConformError(f"description of {cell}: -sites {s.group(1)!r} is not a whole number")
    return int(s.group(1))


# ---- items -----------------------------------------------------------------------------------

class Items(verdict.Items):
    """The report's items (signoff/verdict.py), lengths written in um."""

    def __init__(self, dbu):
        super().__init__()
        self.note = None
        self.dbu = Fraction(dbu)
        self.digits = max(3, -Decimal(str(dbu)).normalize().as_tuple().exponent)

    def um(self, v):
        if v is None:
            return "unknown"
        return f"{float(Fraction(v) * self.dbu):.{self.digits}f}"

    def coord(self, name, expected, found, why=None):
        """An edge: expected and found in database units (found None: not measured)."""
        if why:
            self.add(False, name, self.um(expected), "cannot be judged: " + why)
        elif expected is None:
            self.add(False, name, "unknown", self.um(found) + " (cannot be judged: the expected "
                     "value depends on the cell width, which is unknown)")
        else:
            self.add(Fraction(found) == Fraction(expected), name, self.um(expected), self.um(found))


def to_dbu(v, dbu):
    """A template length (Decimal, um) in database units, exactly (a Fraction)."""
    return Fraction(v) / Fraction(Decimal(str(dbu)))


# ---- GDS measurement -------------------------------------------------------------------------

def read_gds(path, cell):
    return read_cell(path, cell, ConformError)


def layer_region(ly, c, name):
    import klayout.db as db
    li = ly.find_layer(*GDS[name])
    if li is None:
        return db.Region()
    return db.Region(c.begin_shapes_rec(li)).merged()


def judge_rectangles(items, label, region, expected):
    """Layer `label` must be exactly the rectangles `expected` [(name, (l, b, r, t)) ...] (dbu,
    None where unknown), sorted by bottom edge; expected [] means the layer must be absent."""
    polys = sorted(region.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    if not expected:
        items.add(not polys, label, "none", "none" if not polys else
                  "%d shape(s), the first %s" % (len(polys), polys[0].bbox()))
        return
    boxes = [p.bbox() for p in polys if p.is_box()]
    shape_ok = len(polys) == len(expected) and len(boxes) == len(polys)
    items.add(shape_ok, label + " shape", "%d rectangle(s)" % len(expected),
              "%d shape(s), %d of them rectangles" % (len(polys), len(boxes)))
    for k, (name, exp) in enumerate(expected):
        for side, e in zip(SIDES, exp):
            if shape_ok:
                b = boxes[k]
                items.coord(f"{name} {side}", e, {"left": b.left, "bottom": b.bottom,
                                                  "right": b.right, "top": b.top}[side])
            else:
                items.coord(f"{name} {side}", e, None, why=f"{label} is not the expected rectangles")


def rail_extent(region, y, span):
    """The rail through the line at height y: the one piece of `region` on that line (its left
    and right ends), then the bottom and top of the largest rectangle of that width through the
    line inside the region. Returns ((l, b, r, t), polygon holding it) or a reason string."""
    import klayout.db as db
    line = db.Edges([db.Edge(span[0], y, span[1], y)])
    pieces = list((line & region).merged().each())
    if len(pieces) != 1:
        return "%d piece(s) of the layer on the cell's edge line" % len(pieces)
    e = pieces[0]
    left, right = min(e.p1.x, e.p2.x), max(e.p1.x, e.p2.x)
    ys = sorted({pt.y for p in region.each() for pt in p.each_point_hull()}
                | {pt.y for p in region.each() for h in range(p.holes()) for pt in p.each_point_hole(h)})

    def covered(y1, y2):
        return (db.Region(db.Box(left, y1, right, y2)) - region).is_empty()

    top = y
    for yy in [v for v in ys if v > y]:
        if not covered(top, yy):
            break
        top = yy
    bottom = y
    for yy in [v for v in reversed(ys) if v < y]:
        if not covered(yy, bottom):
            break
        bottom = yy
    holder = [p for p in region.each() if p.touches(e)]
    return (left, bottom, right, top), holder


def judge_rail(items, label, region, y, half, width, span, lone):
    """A rail of half-height `half` (dbu) centred on the line at height y, from 0 to width;
    `lone`: the rail must be one rectangle on its own (met1)."""
    exp = (0, y - half, width, y + half)
    got = rail_extent(region, y, span)
    if isinstance(got, str):
        items.add(False, label + " shape", "one rectangle across the cell's edge", got)
        for side, e in zip(SIDES, exp):
            items.coord(f"{label} {side}", e, None, why=got)
        return
    box, holder = got
    if lone:
        ok = len(holder) == 1 and holder[0].is_box()
        items.add(ok, label + " shape", "one rectangle on its own",
                  "one rectangle on its own" if ok else
                  "%d shape(s) joined to it: %s"
                  % (len(holder), "; ".join(str(h) for h in holder)[:200]))
    for side, e, f in zip(SIDES, exp, box):
        items.coord(f"{label} {side}", e, f)


# ---- NPC of a logic cell: the band and the poly contacts' NPC --------------------------------

def contacts(ly, c):
    """(poly contacts, diffusion contacts) of the cell, flattened: licon over poly and not over
    diff or tap; licon over diff or tap."""
    licon = layer_region(ly, c, "licon")
    dt = layer_region(ly, c, "diff") + layer_region(ly, c, "tap")
    poly_c = ((licon & layer_region(ly, c, "poly")) - dt).merged()
    return poly_c, (licon & dt).merged()


def boxes_of(region, what):
    out = []
    for p in region.each():
        if not p.is_box():
            raise ConformError(f"{what} {p} is not a rectangle")
        out.append(p.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left))


_MAGIC_NPC = {}   # the contacts' NPC by (dbu, poly contact boxes, diffusion contact boxes)


def magic_npc(ly, poly_c, diff_c):
    """G: the NPC Magic writes for these contacts alone (a Region in the cell's database units).
    Magic paints each poly contact as `pc` and each diffusion contact as `ndc` (every diffusion
    and tap contact type is in the kit's diffcutarea) in a scratch cell and writes GDS with the
    kit's cifoutput style; its licon output must be the contacts again."""
    import klayout.db as db
    step = to_dbu(MAGIC_GRID_UM, ly.dbu)
    pcs, dcs = boxes_of(poly_c, "poly contact"), boxes_of(diff_c, "diffusion contact")
    key = (ly.dbu, tuple(map(str, pcs)), tuple(map(str, dcs)))
    if key in _MAGIC_NPC:
        return _MAGIC_NPC[key]
    root = os.environ.get("PDK_ROOT", "")
    rc = pathlib.Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not root or not rc.is_file():
        raise ConformError(f"Magic rc file of the kit missing: {rc} (PDK_ROOT {root!r})")
    lines = ["drc off", "snap internal", "load ir_conform_npc -silent"]
    for layer, bs in (("pc", pcs), ("ndc", dcs)):
        for b in bs:
            coords = [Fraction(v) / step for v in (b.left, b.bottom, b.right, b.top)]
            if any(v.denominator != 1 for v in coords):
                raise ConformError(f"contact {b} is off Magic's {MAGIC_GRID_UM} um grid")
            lines.append("box %d %d %d %d; paint %s" % (*(int(v) for v in coords), layer))
    with tempfile.TemporaryDirectory(prefix="conform_npc_") as tmp:
        out = pathlib.Path(tmp) / "ir_conform_npc.gds"
        lines += [f"gds write {{{out}}}", "puts IR_CONFORM_NPC_WRITTEN", "quit -noprompt"]
        script = pathlib.Path(tmp) / "npc.tcl"
        script.write_text("\n".join(lines) + "\n")
        r = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", rc, script], MAGIC_LIMIT_S,
                     cwd=tmp)
        text = r.stdout + r.stderr
        bad = re.search(r"^(Error|.*couldn't be read).*$", text, re.M)
        if r.returncode != 0 or bad or "IR_CONFORM_NPC_WRITTEN" not in r.stdout:
            raise ConformError("magic writing the contacts' NPC: " +
                               (bad.group(0) if bad else f"exit {r.returncode}, no end mark"))
        if not out.is_file() or out.stat().st_size == 0:
            raise ConformError("magic writing the contacts' NPC: no GDS written")
        lm = db.Layout()
        try:
            lm.read(str(out))
        except Exception as err:  # klayout raises RuntimeError on an unreadable stream
            raise ConformError(f"magic writing the contacts' NPC: GDS unreadable: {err}")
    top = [t for t in lm.top_cells() if t.name == "ir_conform_npc"]
    if len(top) != 1:
        raise ConformError("magic writing the contacts' NPC: no cell ir_conform_npc in its GDS")
    scale = Fraction(Decimal(str(lm.dbu))) / Fraction(Decimal(str(ly.dbu)))
    if scale.denominator != 1:
        raise ConformError(f"magic's GDS unit {lm.dbu} um is not a whole number of {ly.dbu} um")
    tr = db.ICplxTrans(int(scale))
    g = layer_region(lm, top[0], "npc").transformed(tr).merged()
    again = layer_region(lm, top[0], "licon").transformed(tr).merged()
    if not (again ^ (poly_c + diff_c)).is_empty():
        raise ConformError("magic writing the contacts' NPC: its licon is not the cell's "
                           "contacts (a contact that is not one licon square?)")
    _MAGIC_NPC[key] = g
    return g


def um_point(items, b):
    return "(%s, %s)" % (items.um(b.left), items.um(b.bottom))


def um_extent(items, poly):
    b = poly.bbox()
    return "%s to %s%s" % (um_point(items, b), "(%s, %s)" % (items.um(b.right), items.um(b.top)),
                           "" if poly.is_box() else " (its extent)")


def enclosure(box, covered, limit):
    """The largest e <= limit (database units) with box grown by e inside `covered`."""
    import klayout.db as db
    lo, hi = -1, limit
    while lo < hi:   # covered(e) holds for every e below the answer: bisect on it
        mid = (lo + hi + 1) // 2
        if (db.Region(box.enlarged(mid, mid)) - covered).is_empty():
            lo = mid
        else:
            hi = mid - 1
    return lo


def judge_npc(items, ly, c, band):
    """The NPC of a logic cell against the band B (l, b, r, t; None where unknown) united
    with its poly contacts' NPC (see the module's description)."""
    import klayout.db as db
    a = layer_region(ly, c, "npc")
    poly_c, diff_c = contacts(ly, c)
    g = magic_npc(ly, poly_c, diff_c) if not poly_c.is_empty() else db.Region()
    items.note = ("npc: expected the band and the NPC Magic draws for %d poly contact(s) "
                  "(with %d diffusion contact(s))" % (poly_c.count(), diff_c.count()))
    if any(v is None for v in band):
        judge_rectangles(items, "npc", a, [("npc", band)])
        items.add(False, "npc around the poly contacts", "judged against the band",
                  "cannot be judged: the band is unknown (the cell width is unknown)")
        return
    if any(Fraction(v).denominator != 1 for v in band):
        raise ConformError(f"npc_band {band} is off the database grid")
    b = db.Region(db.Box(*(int(v) for v in band)))
    e = (g - b).merged()
    rest = (a - e).merged()
    judge_rectangles(items, "npc", rest.interacting(b), [("npc", band)])
    beyond = list(rest.not_interacting(b).each())
    items.add(not beyond, "npc beyond the band and the contacts' NPC", "none",
              "none" if not beyond else "%d piece(s), the first %s"
              % (len(beyond), um_extent(items, beyond[0])))
    limit = to_dbu(NPC_ENCLOSURE_UM, ly.dbu)
    if limit.denominator != 1:
        raise ConformError(f"{NPC_ENCLOSURE_UM} um is off the database grid")
    limit = int(limit)
    covered = (a + b).merged()
    grown = db.Region()
    for pc in boxes_of(poly_c, "poly contact"):
        got = enclosure(pc, covered, limit)
        items.add(got >= limit, "npc enclosure of poly contact at " + um_point(items, pc),
                  items.um(limit), items.um(got) if got >= 0 else "the contact not covered")
        grown.insert(pc.enlarged(limit, limit))
    missing = list((e - grown - a).merged().each())
    items.add(not missing, "npc bridging between poly contacts", "all drawn",
              "all drawn" if not missing else "%d piece(s) missing, the first %s"
              % (len(missing), um_extent(items, missing[0])))


# ---- LEF -------------------------------------------------------------------------------------

HEADER = ("CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE")


def read_lef_header(path, cell):
    """{keyword: [words]} of the header statements of MACRO cell (the lines before its first
    PIN or OBS). A line not understood, a second MACRO or a missing END fails."""
    p = pathlib.Path(path)
    if not p.is_file() or p.stat().st_size == 0:
        raise ConformError(f"LEF {path}: missing or empty")
    lines = p.read_text().splitlines()
    macros = [i for i, l in enumerate(lines) if re.match(r"\s*MACRO\b", l)]
    if len(macros) != 1:
        raise ConformError(f"LEF {path}: {len(macros)} MACRO statements, expected one")
    m = re.fullmatch(r"\s*MACRO\s+(\S+)\s*", lines[macros[0]])
    if not m or m.group(1) != cell:
        raise ConformError(f"LEF {path}: line {macros[0] + 1}: expected MACRO {cell}: "
                           f"{lines[macros[0]]!r}")
    if not any(re.fullmatch(r"\s*END\s+%s\s*" % re.escape(cell), l) for l in lines[macros[0]:]):
        raise ConformError(f"LEF {path}: no END {cell}")
    if not any(re.fullmatch(r"\s*END\s+LIBRARY\s*", l) for l in lines):
        raise ConformError(f"LEF {path}: no END LIBRARY")
    header = {}
    for n in range(macros[0] + 1, len(lines)):
        s = lines[n].strip()
        if re.match(r"(PIN|OBS)\b", s) or re.fullmatch(r"END\s+%s" % re.escape(cell), s):
            break
        if not s:
            continue
        f = s.split()
        if f[0] not in HEADER or f[-1] != ";" or ";" in f[:-1] or len(f) < 3:
            raise ConformError(f"LEF {path}: line {n + 1}: cannot read {lines[n]!r}")
        if f[0] in header:
            raise ConformError(f"LEF {path}: line {n + 1}: {f[0]} given twice")
        header[f[0]] = f[1:-1]
    return header


def lef_number(text, what, dbu):
    v = num(text, what)
    d = to_dbu(v, dbu)
    if d.denominator != 1:
        raise ConformError(f"{what}: {text} is off the database grid")
    return d


def judge_lef(items, header, t, kind, width, dbu):
    def stmt(key, count, form):
        w = header.get(key)
        if w is None:
            items.add(False, f"LEF {key}", form, "missing")
            return None
        if len(w) != count:
            items.add(False, f"LEF {key}", form, "cannot read: " + " ".join(w))
            return None
        return w

    w = stmt("SIZE", 3, "W BY H")
    if w is not None:
        if w[1] != "BY":
            items.add(False, "LEF SIZE", "W BY H", "cannot read: " + " ".join(w))
        else:
            try:
                sw, sh = lef_number(w[0], "LEF SIZE width", dbu), lef_number(w[2], "LEF SIZE height", dbu)
                items.coord("LEF SIZE width", width, sw)
                items.coord("LEF SIZE height", to_dbu(t["height"], dbu), sh)
            except ConformError as err:
                items.add(False, "LEF SIZE", "W BY H on the database grid", str(err))
    w = stmt("SITE", 1, t["site"][0])
    if w is not None:
        items.add(w[0] == t["site"][0], "LEF SITE", t["site"][0], w[0])
    w = stmt("ORIGIN", 2, "0 0")
    if w is not None:
        try:
            ox, oy = lef_number(w[0], "LEF ORIGIN x", dbu), lef_number(w[1], "LEF ORIGIN y", dbu)
            items.coord("LEF ORIGIN x", 0, ox)
            items.coord("LEF ORIGIN y", 0, oy)
        except ConformError as err:
            items.add(False, "LEF ORIGIN", "0 0 on the database grid", str(err))
    cls = header.get("CLASS")
    items.add(cls is not None and " ".join(cls) == CLASS[kind], "LEF CLASS", CLASS[kind],
              "missing" if cls is None else " ".join(cls))


# ---- the gate --------------------------------------------------------------------------------

def judge(cell, template, gds, lef, templates_file, top):
    """The items of one cell in one template (Items); raises ConformError where an input
    cannot be read."""
    t = read_template(templates_file, template, cell)
    try:
        kind = library.kind(cell, top)
    except (OSError, library.ListError) as err:
        raise ConformError(f"kind of {cell}: {err}")
    if kind not in CLASS:
        raise ConformError(f"description of {cell}: unknown kind {kind!r} (logic, tap, fill)")
    try:
        sites = description_sites(cell, top)
    except OSError as err:
        raise ConformError(f"description of {cell}: {err}")
    ly, c = read_gds(gds, cell)
    header = read_lef_header(lef, cell)
    dbu = ly.dbu
    items = Items(dbu)
    D = lambda v: to_dbu(v, dbu)  # noqa: E731
    H = D(t["height"])
    site_w = D(t["site"][1])
    items.add(t["rail_layer"] == "metal1", "template rail_layer", "metal1 (Library specification, §4)",
              t["rail_layer"])
    items.add(t["site"][2] == t["height"], "template SITE height", "the row height " + items.um(H),
              items.um(D(t["site"][2])))

    # Outline and width.
    bnd = layer_region(ly, c, "prBoundary")
    bpolys = list(bnd.each())
    width = None
    if len(bpolys) == 1 and bpolys[0].is_box():
        b = bpolys[0].bbox()
        width = b.right   # the cell spans 0..width (its left edge is judged on its own)
        items.add(True, "prBoundary shape", "1 rectangle", "1 rectangle")
        items.coord("prBoundary left", 0, b.left)
        items.coord("prBoundary bottom", 0, b.bottom)
        items.coord("prBoundary top", H, b.top)
    else:
        items.add(False, "prBoundary shape", "1 rectangle", "%d shape(s)" % len(bpolys))
        for side in ("left", "bottom", "top"):
            items.coord(f"prBoundary {side}", None, None, why="no single boundary rectangle")
    if width is None:
        items.add(False, "width", "whole sites of " + items.um(site_w), "unknown")
    else:
        n = Fraction(width) / site_w if site_w > 0 else Fraction(0)
        count = str(n.numerator) if n.denominator == 1 else "%.4f" % float(n)
        items.add(n.denominator == 1 and n >= 1, "width",
                  "a whole number of sites of " + items.um(site_w),
                  "%s (%s sites)" % (items.um(width), count))
        if sites is not None:
            items.add(width == sites * site_w, "width in sites",
                      "%d (the description's -sites)" % sites, "%s sites" % count)
    judge_rectangles(items, "areaid.standardc", layer_region(ly, c, "areaid.standardc"),
                     [("areaid.standardc", (0, 0, width, H))])

    W = width  # None where unknown: every edge that depends on it is undecided
    R = lambda y1, y2: (0, D(y1), W, D(y2))  # noqa: E731

    ny1, ny2, nov = t["nwell"]
    judge_rectangles(items, "nwell", layer_region(ly, c, "nwell"),
                     [("nwell", (-D(nov), D(ny1), None if W is None else W + D(nov), D(ny2)))])
    if kind == "tap":
        for layer in ("nsdm", "psdm"):
            bands = sorted([(y1, y2) for l, y1, y2 in t["tap_implants"] if l == layer])
            judge_rectangles(items, f"{layer} (tap_implants)", layer_region(ly, c, layer),
                             [(f"{layer} tap band {k + 1}", R(*yy)) for k, yy in enumerate(bands)])
    else:
        for layer in ("nsdm", "psdm"):
            judge_rectangles(items, layer, layer_region(ly, c, layer), [(layer, R(*t[layer]))])
    judge_rectangles(items, "hvtp", layer_region(ly, c, "hvtp"),
                     [("hvtp", R(*t["hvtp"]))] if t["hvtp"] else [])
    if kind == "logic":
        judge_npc(items, ly, c, R(*t["npc_band"]))
    else:
        judge_rectangles(items, "npc", layer_region(ly, c, "npc"), [])

    # Rails, on the bottom (VGND) and top (VPWR) edges.
    # The line through a rail reaches past everything in the cell on both sides.
    cb = c.bbox()
    span = (cb.left - cb.width(), cb.right + cb.width())
    for layer, key, lone in (("met1", "rail_width", True), ("li1", "li_rail_width", False)):
        reg = layer_region(ly, c, layer)
        half = D(t[key]) / 2
        for net, y in (("VGND", 0), ("VPWR", H)):
            label = f"{layer} rail {net}"
            if W is None:
                for side in SIDES:
                    items.coord(f"{label} {side}", None, None, why="the cell width is unknown")
            elif Fraction(y).denominator != 1:
                items.add(False, label, "a rail on the row edge", "the row height is off the database grid")
            else:
                judge_rail(items, label, reg, int(y), half, W, span, lone)

    judge_lef(items, header, t, kind, W, dbu)
    return items, kind, t


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--template", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--templates", default=str(TOP / "templates" / "templates.tcl"),
                    help="the template file (default: the repository's)")
    ap.add_argument("--top", default=str(TOP),
                    help="folder holding cells/<cell>/<cell>.tcl (default: the repository)")
    a = ap.parse_args(argv)
    head = [f"template conformance (Library specification, §8, §4): {a.cell} in {a.template}",
            f"gds: {a.gds}", f"lef: {a.lef}", f"template file: {a.templates}"]
    try:
        items, kind, t = judge(a.cell, a.template, a.gds, a.lef, a.templates, a.top)
    except (ConformError, ToolError) as err:
        return close_report(a.report, head + [f"FAIL  {err}"], False)
    except Exception as err:  # a crash is a failure, never a pass
        return close_report(a.report, head + [f"FAIL  gate error: {type(err).__name__}: {err}"], False)
    head.append(f"kind: {kind}; template {t['name']}")
    if items.note:
        head.append(items.note)
    bad = sum(1 for r in items.rows if not r[0])
    lines = head + items.lines() + [f"{len(items.rows)} items, {bad} failed"]
    return close_report(a.report, lines, items.ok())


if __name__ == "__main__":
    sys.exit(main())
