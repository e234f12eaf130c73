"""Template conformance gate (signoff/conform/conform.py; Library specification, §8 row
"template conformance", §4): each emitted cell's nwell, NSDM, PSDM, HVTP and NPC edges, rails,
width and LEF SIZE, SITE, ORIGIN and CLASS against the template file.

NPC of a logic cell (the band united with the NPC its poly contacts imply, bridges and all):
tests/cases/conform/npc_cases.py redraws a built logic cell's contacts and NPC (contacts in the
band, above it, touching it, side by side, catecorner, three apart; the NPC worked out from the
kit's rules), and the same layouts with the NPC one grid step beyond or short, a bridge or the
band left out, which must fail and name the item; tests/cases/conform/npc_magic.tcl has Magic
itself redraw a cell with two rows of gate contacts and write its NPC, which must pass.

Damaged copies are made by tests/cases/conform/plant.py (GDS edges moved, rectangles added or
removed, LEF header statements rewritten) on copies of the built GDS and LEF in tmp folders,
and by the patches in tests/cases/conform/ on copies of the template file, the retargeter and
a description. Every edge of every built cell in both templates is moved one grid step in and
one out, each on its own, and the report must name exactly that edge.
"""
import contextlib
import importlib.util
import io
import os
import pathlib
import re
import subprocess
import sys
from decimal import ROUND_FLOOR, Decimal

import pytest

from cellgate_util import BUILD, CASES, PY, TOP, apply_patch, copy, need, verdict_line
from conftest import copy_retargeter
from tool_util import hanging, names_tool, path_without

sys.path.insert(0, str(TOP))
import library  # noqa: E402

CELLS = library.cells()
TEMPLATES = library.templates()
GATE = TOP / "signoff" / "conform" / "conform.py"
CONFORM_CASES = CASES / "conform"
GRID = Decimal("0.005")    # the kit's manufacturing grid (um): one step past each limit
NWELL_MOVE = Decimal("0.045")   # the nwell move that once passed every gate (issue 5, item 9)
# GDS layer/datatype of the layers moved (sky130A), by the first word of the gate's item name.
LAYER = {"prBoundary": "235/4", "areaid.standardc": "81/4", "nwell": "64/20", "nsdm": "93/44",
         "psdm": "94/20", "hvtp": "78/44", "npc": "95/20", "met1": "68/20", "li1": "67/20"}
SIDES = ("left", "bottom", "right", "top")
CLASSES = ["CORE", "CORE WELLTAP", "CORE SPACER"]


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


GATE_MOD = _load("conform_gate", GATE)
PLANT = _load("conform_plant", CONFORM_CASES / "plant.py")
NPC_CASES = _load("conform_npc_cases", CONFORM_CASES / "npc_cases.py")


# ---- running the gate ------------------------------------------------------------------------

def built(cell, t):
    return need(BUILD / t / cell / (cell + ".gds")), need(BUILD / t / cell / (cell + ".lef"))


def conform(tmp_path, cell, t, gds=None, lef=None, templates=None, top=None, env=None):
    """The gate as make runs it (a process): (exit code, report text, output)."""
    g = gds or BUILD / t / cell / (cell + ".gds")
    l = lef or BUILD / t / cell / (cell + ".lef")
    report = tmp_path / "conform.rpt"
    if report.exists():
        report.unlink()
    cmd = [PY, str(GATE), "--cell", cell, "--template", t, "--gds", str(g), "--lef", str(l),
           "--report", str(report)]
    if templates:
        cmd += ["--templates", str(templates)]
    if top:
        cmd += ["--top", str(top)]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=300, env=env)
    return p.returncode, report.read_text() if report.exists() else "", p.stdout + p.stderr


def conform_in(tmp_path, cell, t, gds, lef):
    """The same gate called in this process (the sweeps run it hundreds of times)."""
    report = tmp_path / "conform.rpt"
    if report.exists():
        report.unlink()
    with contextlib.redirect_stdout(io.StringIO()):
        rc = GATE_MOD.main(["--cell", cell, "--template", t, "--gds", str(gds), "--lef", str(lef),
                            "--report", str(report)])
    return rc, report.read_text() if report.exists() else ""


ROW = re.compile(r"^(PASS|FAIL)  (.+?):\s+expected (.*), found (.*)$")


def rows(text):
    return [m.groups() for m in map(ROW.match, text.splitlines()) if m]


def failed(text):
    return {name for v, name, _, _ in rows(text) if v == "FAIL"}


def assert_fails_with(rc, text, names):
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
    assert failed(text) == set(names), text


def built_report(tmp_path, cell, t):
    gds, lef = built(cell, t)
    rc, text = conform_in(tmp_path, cell, t, gds, lef)
    assert rc == 0 and verdict_line(text) == "VERDICT: PASS", text
    return text


def edges(text):
    """{shape: {side: expected um}} of the report's edge items (the built cell passes, so the
    expected edges are the drawn ones)."""
    out = {}
    for v, name, exp, _ in rows(text):
        words = name.rsplit(" ", 1)
        if len(words) == 2 and words[1] in SIDES and re.fullmatch(r"-?[0-9.]+", exp):
            out.setdefault(words[0], {})[words[1]] = Decimal(exp)
    return out


def mid(a, b):
    """A point between a and b on the database grid (0.001 um), for picking a shape."""
    return ((a + b) / 2).quantize(Decimal("0.001"), rounding=ROUND_FLOOR)


def um(s):
    return re.search(r"-?[0-9]+\.[0-9]+", s).group(0)


def lef_value(lef_text, keyword):
    m = re.search(r"^\s*%s\s+(.*?)\s*;\s*$" % keyword, lef_text, re.M)
    assert m, f"no {keyword} in the built LEF"
    return m.group(1).split()


def shift(v, d):
    return "%.3f" % (Decimal(v) + d)


# ---- the built cells -------------------------------------------------------------------------

@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes(tmp_path, cell, t):
    built(cell, t)
    rc, text, out = conform(tmp_path, cell, t)
    assert rc == 0 and verdict_line(text) == "VERDICT: PASS", text + out
    assert not failed(text)


def tcl_hvtp_names(t, cell):
    """Whether template t's hvtp_policy draws HVTP in cell, read here through tclsh on its own
    (the policy is {none} or {band Y1 Y2 cells {PATTERN ...}})."""
    script = (f"source {{{TOP}/templates/templates.tcl}}; "
              f"set p [dict get [ir::templates::get {t}] hvtp_policy]; set n 0; if {{[lindex $p 0] eq {{band}}}} {{ foreach g [lindex $p 4] "
              f"{{ if {{[string match $g {cell}]}} {{ set n 1 }} }} }}; puts $n")
    r = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0 and r.stdout.strip() in ("0", "1"), r.stdout + r.stderr
    return r.stdout.strip() == "1"


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
def test_report_holds_every_item_of_its_kind(tmp_path, cell, t):
    """The items the gate judges, by kind (the brief's list, written here apart from the gate):
    every edge of the outline, nwell, both rails on met1 and li1; NSDM/PSDM bands (tap: the two
    tap_implants bands of each); NPC in logic cells only; HVTP where the policy names the cell;
    the width; LEF SIZE, SITE, ORIGIN, CLASS."""
    text = built_report(tmp_path, cell, t)
    kind = library.kind(cell)
    want = {"prBoundary": ("left", "bottom", "top"), "areaid.standardc": SIDES, "nwell": SIDES}
    for layer in ("met1", "li1"):
        for net in ("VGND", "VPWR"):
            want[f"{layer} rail {net}"] = SIDES
    if kind == "tap":
        for layer in ("nsdm", "psdm"):
            for k in (1, 2):
                want[f"{layer} tap band {k}"] = SIDES
    else:
        want["nsdm"] = want["psdm"] = SIDES
    if kind == "logic":
        want["npc"] = SIDES
    hv = tcl_hvtp_names(t, cell)
    if hv:
        want["hvtp"] = SIDES
    got = edges(text)
    assert {k: tuple(s for s in SIDES if s in v) for k, v in got.items()} == \
        {k: tuple(v) for k, v in want.items()}, text
    names = {r[1] for r in rows(text)}
    for item in ("width", "LEF SIZE width", "LEF SIZE height", "LEF SITE", "LEF ORIGIN x",
                 "LEF ORIGIN y", "LEF CLASS"):
        assert item in names, (item, text)
    assert ("hvtp" in names) == (not hv) and ("npc" in names) == (kind != "logic"), text


# ---- every edge, one grid step in and out, each on its own -----------------------------------

GROUPS = ["outline", "nwell", "nsdm", "psdm", "hvtp", "npc", "met1", "li1"]


def in_group(shape, group):
    if group == "outline":
        return shape in ("prBoundary", "areaid.standardc")
    return shape.split()[0] == group


@pytest.mark.parametrize("group", GROUPS)
@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
def test_each_edge_one_grid_step_in_and_out(tmp_path, cell, t, group):
    """Each edge of the group's shapes moved 0.005 um out and 0.005 um in, on a copy: the gate
    fails and names exactly that edge. A layer the cell must not carry (HVTP where the policy
    does not name the cell, NPC outside logic cells) is planted instead and must fail."""
    gds, lef = built(cell, t)
    text = built_report(tmp_path, cell, t)
    width = Decimal(lef_value(lef.read_text(), "SIZE")[0])
    shapes = {s: e for s, e in edges(text).items() if in_group(s, group)}
    out = tmp_path / "damaged.gds"
    if not shapes:
        assert group in ("hvtp", "npc") and group in {r[1] for r in rows(text)}, text
        height = Decimal(lef_value(lef.read_text(), "SIZE")[2])
        with contextlib.redirect_stdout(io.StringIO()):
            PLANT.add(str(gds), str(out), cell, LAYER[group], "0", str(mid(0, height * 2 / 3)),
                      str(width), str(mid(0, height * 4 / 3)))
        rc, t2 = conform_in(tmp_path, cell, t, out, lef)
        assert_fails_with(rc, t2, {group})
        return
    moved = 0
    for shape, e in sorted(shapes.items()):
        left, right = e["left"], e.get("right", width)
        # The middle of the shape. The NPC band's edges are also judged against the NPC a logic
        # cell's own gate contacts add: a band edge moved out may leave NPC beyond both, which
        # names that item too, so for NPC the moved edge must be among the failed items.
        xs = [mid(left, right)]
        for side, coord in sorted(e.items()):
            axis = "x" if side in ("left", "right") else "y"
            for delta in (GRID, -GRID):
                named = []
                for x in xs:
                    at = (x, mid(e["bottom"], e["top"]))
                    with contextlib.redirect_stdout(io.StringIO()):
                        PLANT.edge(str(gds), str(out), cell, LAYER[shape.split()[0]], axis, str(coord),
                                   str(delta), str(at[0]), str(at[1]))
                    rc, t2 = conform_in(tmp_path, cell, t, out, lef)
                    assert rc != 0 and verdict_line(t2) == "VERDICT: FAIL", (shape, side, delta, x, t2)
                    if shape.startswith("npc"):
                        named.append(f"{shape} {side}" in failed(t2))
                    else:
                        named.append(failed(t2) == {f"{shape} {side}"})
                    if named[-1]:
                        break
                assert any(named), (shape, side, delta, t2)
                moved += 1
    assert moved >= 2 * 3, "too few edges moved"


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
def test_one_edge_wrong_every_other_item_holds(tmp_path, cell, t):
    """The nwell bottom moved one grid step up: one FAIL line, naming it; every other line of
    the built cell's report still passes, with the same values."""
    gds, lef = built(cell, t)
    good = built_report(tmp_path, cell, t)
    nw = edges(good)["nwell"]
    out = tmp_path / "damaged.gds"
    with contextlib.redirect_stdout(io.StringIO()):
        PLANT.edge(str(gds), str(out), cell, LAYER["nwell"], "y", str(nw["bottom"]), str(-GRID),
                   str(mid(nw["left"], nw["right"])), str(mid(nw["bottom"], nw["top"])))
    rc, bad = conform(tmp_path, cell, t, gds=out, lef=lef)[:2]
    assert_fails_with(rc, bad, {"nwell bottom"})
    assert [r for r in rows(bad) if r[0] == "FAIL"] == \
        [("FAIL", "nwell bottom", str(nw["bottom"]), shift(nw["bottom"], GRID))], bad
    assert [r for r in rows(bad) if r[1] != "nwell bottom"] == \
        [r for r in rows(good) if r[1] != "nwell bottom"], bad


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("delta", [NWELL_MOVE, -NWELL_MOVE])
def test_nwell_edge_moved_0_045_um_fails(tmp_path, cell, t, delta):
    """The planted case of issue 5: an nwell edge moved 0.045 um (still legal) on a copy."""
    gds, lef = built(cell, t)
    nw = edges(built_report(tmp_path, cell, t))["nwell"]
    out = tmp_path / "damaged.gds"
    with contextlib.redirect_stdout(io.StringIO()):
        PLANT.edge(str(gds), str(out), cell, LAYER["nwell"], "y", str(nw["bottom"]), str(delta),
                   str(mid(nw["left"], nw["right"])), str(mid(nw["bottom"], nw["top"])))
    rc, text = conform(tmp_path, cell, t, gds=out, lef=lef)[:2]
    assert_fails_with(rc, text, {"nwell bottom"})


@pytest.mark.parametrize("t", TEMPLATES)
def test_emitted_with_nwell_moved_0_045_um_fails(tmp_path, t):
    """The same planted case end to end: a copy of the retargeter whose nwell bottom edge is
    0.045 um above the template's (tests/cases/conform/emit_nwell_045.patch) emits ir_inv_1;
    the gate fails on that edge alone."""
    work = tmp_path / "src"
    copy_retargeter(work)
    apply_patch(CONFORM_CASES / "emit_nwell_045.patch", work / "retarget" / "emit.tcl")
    desc = TOP / "cells" / "ir_inv_1" / "ir_inv_1.tcl"
    out = tmp_path / "out"
    r = subprocess.run([str(work / "retarget" / "emit.sh"), str(desc), t, str(out)],
                       capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    rc, text = conform(tmp_path, "ir_inv_1", t, gds=out / "ir_inv_1.gds", lef=out / "ir_inv_1.lef")[:2]
    assert_fails_with(rc, text, {"nwell bottom"})
    nw = [r for r in rows(text) if r[1] == "nwell bottom"][0]
    assert Decimal(nw[3]) - Decimal(nw[2]) == NWELL_MOVE, nw


# ---- width -----------------------------------------------------------------------------------

def site_width(text):
    (exp,) = [e for v, n, e, f in rows(text) if n == "width"]
    return Decimal(um(exp))


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
def test_width_by_one_grid_step_and_one_site(tmp_path, cell, t):
    """The boundary's right edge (the cell width) moved one grid step and one site, out and (for
    cells of more than one site) in: the width is no longer whole sites, or no longer the LEF's
    SIZE, the description's sites or the other shapes' right edges."""
    gds, lef = built(cell, t)
    text = built_report(tmp_path, cell, t)
    site = site_width(text)
    w = Decimal(lef_value(lef.read_text(), "SIZE")[0])
    b = edges(text)["prBoundary"]
    at = (mid(0, w), mid(b["bottom"], b["top"]))
    moves = [GRID, -GRID, site] + ([-site] if w > site else [])
    out = tmp_path / "damaged.gds"
    for d in moves:
        with contextlib.redirect_stdout(io.StringIO()):
            PLANT.edge(str(gds), str(out), cell, LAYER["prBoundary"], "x", str(w), str(d),
                       str(at[0]), str(at[1]))
        rc, t2 = conform_in(tmp_path, cell, t, out, lef)
        assert rc != 0 and verdict_line(t2) == "VERDICT: FAIL", (d, t2)
        bad = failed(t2)
        assert "LEF SIZE width" in bad and "areaid.standardc right" in bad, (d, t2)
        if d in (GRID, -GRID):
            assert "width" in bad, (d, t2)
        else:
            assert "width" not in bad, (d, t2)   # still whole sites
            if "width in sites" in {r[1] for r in rows(text)}:
                assert "width in sites" in bad, (d, t2)


def test_width_not_the_descriptions_sites(tmp_path):
    """ir_tap described as two sites (tests/cases/conform/tap_sites_2.patch on a copy)."""
    top = tmp_path / "top"
    d = copy(TOP / "cells/ir_tap/ir_tap.tcl", top / "cells/ir_tap/ir_tap.tcl")
    apply_patch(CONFORM_CASES / "tap_sites_2.patch", d)
    built("ir_tap", "t272")
    rc, text = conform(tmp_path, "ir_tap", "t272", top=top)[:2]
    assert_fails_with(rc, text, {"width in sites"})


# ---- LEF -------------------------------------------------------------------------------------

def lef_cases(cell, t, lef_text, site, other_site):
    size = lef_value(lef_text, "SIZE")
    origin = lef_value(lef_text, "ORIGIN")
    cls = " ".join(lef_value(lef_text, "CLASS"))
    out = []
    for d in (GRID, -GRID):
        out.append(("SIZE", [shift(size[0], d), "BY", size[2]], "LEF SIZE width"))
        out.append(("SIZE", [size[0], "BY", shift(size[2], d)], "LEF SIZE height"))
        out.append(("ORIGIN", [shift(origin[0], d), origin[1]], "LEF ORIGIN x"))
        out.append(("ORIGIN", [origin[0], shift(origin[1], d)], "LEF ORIGIN y"))
    out.append(("SIZE", [shift(size[0], site), "BY", size[2]], "LEF SIZE width"))
    out.append(("SITE", [other_site], "LEF SITE"))
    out.append(("SITE", [lef_value(lef_text, "SITE")[0] + "x"], "LEF SITE"))
    for c in CLASSES + ["BLOCK", "CORE TIEHIGH"]:
        if c != cls:
            out.append(("CLASS", c.split(), "LEF CLASS"))
    return out


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
def test_lef_header_one_step_each_way(tmp_path, cell, t):
    """LEF SIZE width and height, ORIGIN x and y one grid step each way, SIZE one site wider,
    SITE the other template's and a made-up one, CLASS each other class: each on its own fails
    and is named."""
    gds, lef = built(cell, t)
    text = built_report(tmp_path, cell, t)
    others = [o for o in TEMPLATES if o != t]
    other_site = lef_value(built(cell, others[0])[1].read_text(), "SITE")[0] if others else "unithd"
    own_site = lef_value(lef.read_text(), "SITE")[0]
    assert other_site != own_site
    cases = lef_cases(cell, t, lef.read_text(), site_width(text), other_site)
    assert len(cases) >= 13
    out = tmp_path / "damaged.lef"
    for keyword, words, item in cases:
        with contextlib.redirect_stdout(io.StringIO()):
            PLANT.lef(str(lef), str(out), keyword, *words)
        rc, t2 = conform_in(tmp_path, cell, t, gds, out)
        assert rc != 0 and verdict_line(t2) == "VERDICT: FAIL", (keyword, words, t2)
        assert failed(t2) == {item}, (keyword, words, t2)


@pytest.mark.parametrize("keyword,words,why", [
    ("SIZE", [], "missing"), ("SITE", [], "missing"), ("ORIGIN", [], "missing"),
    ("CLASS", [], "missing"),
    ("SIZE", ["1.380", "BY"], "cannot read"), ("SIZE", ["1.380", "x", "2.720"], "cannot read"),
    ("SIZE", ["1.3805", "BY", "2.720"], "off the database grid"),
    ("ORIGIN", ["0.000"], "cannot read"), ("ORIGIN", ["0.000", "zero"], "not a number"),
])
def test_lef_statement_missing_or_unreadable(tmp_path, keyword, words, why):
    gds, lef = built("ir_inv_1", "t272")
    out = tmp_path / "damaged.lef"
    with contextlib.redirect_stdout(io.StringIO()):
        PLANT.lef(str(lef), str(out), keyword, *words)
    rc, text = conform(tmp_path, "ir_inv_1", "t272", gds=gds, lef=out)[:2]
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
    fails = [l for l in text.splitlines() if l.startswith("FAIL")]
    assert fails and all(keyword in l for l in fails) and any(why in l for l in fails), text


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "second_size", "unknown_line",
                                    "other_macro", "no_end_library"])
def test_bad_lef_fails(tmp_path, damage):
    gds, lef = built("ir_inv_1", "t272")
    src = lef.read_text()
    bad = tmp_path / "bad.lef"
    if damage == "empty":
        bad.write_text("")
    elif damage == "truncated":
        bad.write_text(src[: src.index("END ir_inv_1")])
    elif damage == "second_size":
        bad.write_text(src.replace("  SIZE", "  SIZE 1.380 BY 2.720 ;\n  SIZE", 1))
    elif damage == "unknown_line":
        bad.write_text(src.replace("  SIZE", "  SIZES 1 ;\n  SIZE", 1))
    elif damage == "other_macro":
        bad.write_text(src.replace("ir_inv_1", "ir_inv_2"))
    elif damage == "no_end_library":
        bad.write_text(src.replace("END LIBRARY", ""))
    rc, text = conform(tmp_path, "ir_inv_1", "t272", gds=gds, lef=bad)[:2]
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
    assert "LEF" in text


# ---- what each kind carries ------------------------------------------------------------------

@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
def test_layer_the_cell_must_carry_removed(tmp_path, cell, t):
    """Each layer the cell carries (nwell, NSDM, PSDM, HVTP where named, NPC in logic cells,
    met1 and li1) removed from a copy: its shape item fails."""
    gds, lef = built(cell, t)
    text = built_report(tmp_path, cell, t)
    out = tmp_path / "damaged.gds"
    carried = {s.split()[0] for s in edges(text)} - {"prBoundary", "areaid.standardc"}
    assert {"nwell", "nsdm", "psdm", "met1", "li1"} <= carried
    for layer in sorted(carried):
        with contextlib.redirect_stdout(io.StringIO()):
            PLANT.remove(str(gds), str(out), cell, LAYER[layer])
        rc, t2 = conform_in(tmp_path, cell, t, out, lef)
        assert rc != 0 and verdict_line(t2) == "VERDICT: FAIL", (layer, t2)
        assert failed(t2) and all(n.split()[0] == layer for n in failed(t2)), (layer, t2)
        assert any("shape" in n for n in failed(t2)), (layer, t2)


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("pair", [("ir_tap", "ir_fill_1"), ("ir_fill_1", "ir_tap")])
def test_tap_and_fill_implants_swapped(tmp_path, t, pair):
    """A tap carrying the filler's NSDM and PSDM bands instead of its tap_implants bands, and a
    filler carrying the tap's: both fail on NSDM and PSDM."""
    cell, donor = pair
    gds, lef = built(cell, t)
    dgds, _ = built(donor, t)
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(dgds))
    out = tmp_path / "damaged.gds"
    src = str(gds)
    for layer in ("nsdm", "psdm"):
        with contextlib.redirect_stdout(io.StringIO()):
            PLANT.remove(src, str(out), cell, LAYER[layer])
            li = ly.find_layer(*(int(v) for v in LAYER[layer].split("/")))
            for b in db.Region(ly.cell(donor).begin_shapes_rec(li)).merged().each():
                bb = b.bbox()
                PLANT.add(str(out), str(out), cell, LAYER[layer],
                          *("%.3f" % (v * ly.dbu) for v in (bb.left, bb.bottom, bb.right, bb.top)))
        src = str(out)
    rc, text = conform_in(tmp_path, cell, t, out, lef)
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
    assert {n.split()[0] for n in failed(text)} == {"nsdm", "psdm"}, text


def test_tap_judged_as_filler_fails(tmp_path):
    """ir_tap's description naming kind fill (tests/cases/conform/tap_kind_fill.patch): the
    tap_implants bands and CLASS CORE WELLTAP are not what a filler carries."""
    top = tmp_path / "top"
    d = copy(TOP / "cells/ir_tap/ir_tap.tcl", top / "cells/ir_tap/ir_tap.tcl")
    apply_patch(CONFORM_CASES / "tap_kind_fill.patch", d)
    built("ir_tap", "t238")
    rc, text = conform(tmp_path, "ir_tap", "t238", top=top)[:2]
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
    assert {"nsdm shape", "psdm shape", "LEF CLASS"} <= failed(text), text


@pytest.mark.parametrize("case", ["tap_kind_unknown", "missing"])
def test_bad_description_fails(tmp_path, case):
    top = tmp_path / "top"
    if case != "missing":
        d = copy(TOP / "cells/ir_tap/ir_tap.tcl", top / "cells/ir_tap/ir_tap.tcl")
        apply_patch(CONFORM_CASES / f"{case}.patch", d)
    built("ir_tap", "t272")
    rc, text = conform(tmp_path, "ir_tap", "t272", top=top)[:2]
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
    assert "ir_tap" in text and ("kind" in text)


# ---- GDS and template file -------------------------------------------------------------------

@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "no_cell"])
def test_bad_gds_fails(tmp_path, damage):
    gds, lef = built("ir_inv_1", "t238")
    bad = tmp_path / "bad.gds"
    if damage == "empty":
        bad.write_bytes(b"")
    elif damage == "truncated":
        bad.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    elif damage == "no_cell":
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(gds))
        ly.cell("ir_inv_1").name = "ir_inv_9"
        ly.write(str(bad))
    rc, text = conform(tmp_path, "ir_inv_1", "t238", gds=bad, lef=lef)[:2]
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
    assert "GDS" in text


@pytest.mark.parametrize("case", ["missing", "templates_unbalanced", "templates_t272_no_nwell",
                                  "templates_t272_nwell_words", "unknown_template"])
def test_bad_template_file_fails(tmp_path, case):
    built("ir_fill_1", "t272")
    tf = tmp_path / "templates.tcl"
    t = "t272"
    if case == "unknown_template":
        copy(TOP / "templates/templates.tcl", tf)
        t = "t999"
    elif case != "missing":
        copy(TOP / "templates/templates.tcl", tf)
        apply_patch(CONFORM_CASES / f"{case}.patch", tf)
    rc, text = conform(tmp_path, "ir_fill_1", t, templates=tf, gds=BUILD / "t272/ir_fill_1/ir_fill_1.gds",
                       lef=BUILD / "t272/ir_fill_1/ir_fill_1.lef")[:2]
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
    assert "template" in [l for l in text.splitlines() if l.startswith("FAIL")][0], text


@pytest.mark.parametrize("cell", CELLS)
def test_unknown_hvtp_policy_fails(tmp_path, cell):
    built(cell, "t238")
    tf = copy(TOP / "templates/templates.tcl", tmp_path / "templates.tcl")
    apply_patch(CONFORM_CASES / "templates_t238_hvtp_policy.patch", tf)
    rc, text = conform(tmp_path, cell, "t238", templates=tf)[:2]
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
    assert "hvtp_policy" in text and "unknown policy" in text, text


@pytest.mark.parametrize("cell", CELLS)
def test_template_file_is_what_is_judged_against(tmp_path, cell):
    """The template's nwell bottom raised 0.045 um in a copy of the template file
    (templates_t272_nwell_045.patch): the unchanged built cells fail on that edge alone."""
    built(cell, "t272")
    tf = copy(TOP / "templates/templates.tcl", tmp_path / "templates.tcl")
    apply_patch(CONFORM_CASES / "templates_t272_nwell_045.patch", tf)
    rc, text = conform(tmp_path, cell, "t272", templates=tf)[:2]
    assert_fails_with(rc, text, {"nwell bottom"})


# ---- the tool (tclsh) ------------------------------------------------------------------------

@pytest.mark.parametrize("how", ["missing", "hanging"])
def test_tclsh_missing_or_hanging_fails(tmp_path, how):
    built("ir_inv_1", "t272")
    env = path_without("tclsh", tmp_path) if how == "missing" else hanging("tclsh", tmp_path)
    rc, text, out = conform(tmp_path, "ir_inv_1", "t272", env=env)
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text + out
    assert names_tool(text, "tclsh"), text


def test_hvtp_band_other_than_the_templates_fails(tmp_path):
    """A template whose T272 band starts at 1.25 um, the kit's HVTP edge
    (templates_t272_hvtp_band_1_25.patch), judged against cells emitted with the band at
    2.53 um: the band's bottom edge fails, and no other HVTP edge does. (That the band makes no
    pfet hvt is the HVTP gate's, tests/test_hvtp.py.)"""
    built("ir_inv_1", "t272")
    tf = copy(TOP / "templates/templates.tcl", tmp_path / "templates.tcl")
    apply_patch(CONFORM_CASES / "templates_t272_hvtp_band_1_25.patch", tf)
    rc, text = conform(tmp_path, "ir_inv_1", "t272", templates=tf)[:2]
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
    assert {r for r in failed(text) if r.startswith("hvtp")} == {"hvtp bottom"}, text


# ---- NPC: the band and the poly contacts' NPC ------------------------------------------------

LOGIC = [c for c in CELLS if library.kind(c) == "logic"]
BEYOND = "npc beyond the band and the contacts' NPC"
BRIDGING = "npc bridging between poly contacts"
BAND = {"npc shape", "npc left", "npc bottom", "npc right", "npc top"}


def enclosure_item(x, y):
    return "npc enclosure of poly contact at (%.3f, %.3f)" % (x, y)


def npc_case(tmp_path, t, case, cell=None):
    """The case drawn on a copy of the built logic cell and judged in this process:
    (exit code, report, the case's poly contacts)."""
    cell = cell or LOGIC[0]
    gds, lef = built(cell, t)
    out = tmp_path / f"{case}.gds"
    with contextlib.redirect_stdout(io.StringIO()):
        contacts = NPC_CASES.write(str(gds), str(out), cell, case)
    rc, text = conform_in(tmp_path, cell, t, out, lef)
    return rc, text, contacts


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("case", ["in_band", "above", "touching", "pair", "catecorner", "three"])
def test_npc_of_the_contacts_passes(tmp_path, t, case):
    """The band united with each contact grown 0.1 um, side-by-side contacts joined, catecorner
    ones bridged: every NPC item passes, one enclosure item per contact."""
    rc, text, contacts = npc_case(tmp_path, t, case)
    assert rc == 0 and verdict_line(text) == "VERDICT: PASS", text
    names = {r[1] for r in rows(text)}
    assert {enclosure_item(x, y) for x, y in contacts} | BAND | {BEYOND, BRIDGING} <= names, text
    assert len([n for n in names if n.startswith("npc enclosure")]) == len(contacts), text


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("case", ["bad_beyond_left", "bad_beyond_bottom", "bad_beyond_right",
                                  "bad_beyond_top", "bad_pair_beyond_top",
                                  "bad_catecorner_bridge_beyond_right"])
def test_npc_one_grid_step_beyond_the_contacts_fails(tmp_path, t, case):
    """NPC 0.005 um beyond what the contacts imply (one side of a contact's square, the joined
    pair, the catecorner bridge): that item alone fails."""
    rc, text, _ = npc_case(tmp_path, t, case)
    assert_fails_with(rc, text, {BEYOND})


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("side", SIDES)
def test_npc_poly_contact_enclosed_by_0_095_fails(tmp_path, t, side):
    """A poly contact's NPC 0.005 um short on one side (enclosure 0.095 um): its enclosure item
    alone fails, and says 0.095."""
    rc, text, contacts = npc_case(tmp_path, t, f"bad_short_{side}")
    (item,) = [enclosure_item(*contacts[0])]
    assert_fails_with(rc, text, {item})
    assert [r[2:] for r in rows(text) if r[1] == item] == [("0.100", "0.095")], text


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("case", ["bad_short_left_0.005_right_0.010",
                                  "bad_short_left_0.010_right_0.005"])
def test_npc_enclosure_is_the_least_side_in_either_order(tmp_path, t, case):
    """Two sides short by 0.005 and 0.010 um, in both orders: the enclosure judged is the least,
    0.090 um."""
    rc, text, contacts = npc_case(tmp_path, t, case)
    item = enclosure_item(*contacts[0])
    assert_fails_with(rc, text, {item})
    assert [r[2:] for r in rows(text) if r[1] == item] == [("0.100", "0.090")], text


@pytest.mark.parametrize("t", TEMPLATES)
def test_npc_one_contact_of_three_short_fails_alone(tmp_path, t):
    """Three poly contacts, the second's NPC 0.005 um short: its item alone fails, the other
    two contacts' items pass."""
    rc, text, contacts = npc_case(tmp_path, t, "bad_three_second_short_right")
    items = [enclosure_item(x, y) for x, y in contacts]
    assert_fails_with(rc, text, {items[1]})
    verdicts = {r[1]: r[0] for r in rows(text)}
    assert [verdicts.get(i) for i in items] == ["PASS", "FAIL", "PASS"], text


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("case", ["bad_pair_not_joined", "bad_catecorner_no_bridge"])
def test_npc_bridge_left_out_fails(tmp_path, t, case):
    """Each contact enclosed, but the NPC Magic joins them with left out: the bridging item
    alone fails."""
    rc, text, _ = npc_case(tmp_path, t, case)
    assert_fails_with(rc, text, {BRIDGING})


@pytest.mark.parametrize("t", TEMPLATES)
def test_npc_band_missing_fails(tmp_path, t):
    """The contacts' NPC drawn, the band left out: the band's items fail."""
    rc, text, _ = npc_case(tmp_path, t, "bad_no_band")
    assert_fails_with(rc, text, BAND)


def magic_redrawn(tmp_path, t, cell, hint=None):
    """A copy of the built cell redrawn by Magic (tests/cases/conform/npc_magic.tcl) with two
    rows of gate contacts, the band's row and one above it (0.1 um apart once grown, so Magic
    joins and bridges them), and a contact beside a diffusion contact below the band; returns
    the GDS Magic wrote."""
    work = tmp_path / "mag"
    work.mkdir()
    copy(BUILD / t / cell / f"{cell}.mag", work / f"{cell}.mag")
    good = built_report(tmp_path, cell, t)
    band = edges(good)["npc"]
    y1, y2 = band["bottom"], band["top"]
    contacts = [(Decimal("0.185"), y1 + Decimal("0.1")), (Decimal("0.605"), y1 + Decimal("0.1")),
                (Decimal("0.395"), y2 + Decimal("0.2")), (Decimal("0.815"), y2 + Decimal("0.2")),
                (Decimal("0.6"), Decimal("0.4"))]
    out = tmp_path / "redrawn.gds"
    env = {"IR_NPC_DIR": str(work), "IR_NPC_CELL": cell, "IR_NPC_OUT": str(out),
           "IR_NPC_CONTACTS": " ".join(f"{x} {y}" for x, y in contacts),
           "IR_NPC_DIFF": "1.0 0.4"}
    if hint:
        env["IR_NPC_HINT"] = " ".join(str(v) for v in hint(y2))
    rc_file = need(pathlib.Path(os.environ.get("PDK_ROOT", "")) /
                   "sky130A/libs.tech/magic/sky130A.magicrc")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file),
                        str(CONFORM_CASES / "npc_magic.tcl")], capture_output=True, text=True,
                       timeout=300, env=dict(os.environ, **env), cwd=tmp_path)
    assert "IR_NPC_MAGIC_WRITTEN" in r.stdout and "IR_NPC_MAGIC_ERROR" not in r.stdout, \
        r.stdout + r.stderr
    return out, contacts


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("cell", LOGIC)
def test_npc_magic_redrawn_two_contact_rows_passes(tmp_path, t, cell):
    """What Magic writes for two rows of gate contacts (the band's and one above it) and a
    contact beside a diffusion contact, with the band as its mask hint: passes, every contact
    judged; its NPC reaches beyond the band."""
    gds, contacts = magic_redrawn(tmp_path, t, cell)
    rc, text = conform(tmp_path, cell, t, gds=gds, lef=built(cell, t)[1])[:2]
    assert rc == 0 and verdict_line(text) == "VERDICT: PASS", text
    assert {enclosure_item(x, y) for x, y in contacts} <= {r[1] for r in rows(text)}, text
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    npc = db.Region(ly.cell(cell).begin_shapes_rec(ly.find_layer(95, 20))).merged()
    band = edges(text)["npc"]
    b = db.Box(*(int(band[s] / Decimal(str(ly.dbu))) for s in SIDES))
    assert not (npc - db.Region(b)).is_empty(), "the redrawn NPC is only the band"


@pytest.mark.parametrize("t", TEMPLATES)
def test_npc_magic_redrawn_with_a_hint_beyond_fails(tmp_path, t):
    """The same, with one more NPC mask-hint rectangle 0.005 um tall on top of the upper row's
    NPC (a deliberate fault): the beyond item alone fails."""
    cell = LOGIC[0]
    gds, _ = magic_redrawn(tmp_path, t, cell,
                           hint=lambda y2: (Decimal("0.715"), y2 + Decimal("0.47"),
                                            Decimal("1.085"), y2 + Decimal("0.475")))
    rc, text = conform(tmp_path, cell, t, gds=gds, lef=built(cell, t)[1])[:2]
    assert_fails_with(rc, text, {BEYOND})


@pytest.mark.parametrize("how", ["missing", "hanging"])
def test_magic_missing_or_hanging_fails(tmp_path, how):
    """Magic writes the contacts' NPC of a logic cell: missing or hanging, the gate fails and
    names it."""
    cell = LOGIC[0]
    built(cell, "t272")
    env = path_without("magic", tmp_path) if how == "missing" else hanging("magic", tmp_path)
    rc, text, out = conform(tmp_path, cell, "t272", env=env)
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text + out
    assert names_tool(text, "magic"), text


@pytest.mark.parametrize("stand_in,why", [
    ("exit 0\n", "no end mark"),
    ("echo IR_CONFORM_NPC_WRITTEN\nexit 0\n", "no GDS written"),
    ("echo IR_CONFORM_NPC_WRITTEN\nexit 3\n", "exit 3"),
])
def test_magic_writing_nothing_fails(tmp_path, stand_in, why):
    """A Magic that answers but writes no NPC (quiet, claiming to be done, or exiting non-zero):
    the gate fails, naming Magic and what it missed."""
    cell = LOGIC[0]
    built(cell, "t272")
    env = path_without("magic", tmp_path)
    fake = tmp_path / "bin_without" / "magic"
    fake.write_text("#!/bin/sh\n# A stand-in Magic that writes nothing (tests/test_conform.py).\n"
                    + stand_in)
    fake.chmod(0o755)
    rc, text, out = conform(tmp_path, cell, "t272", env=env)
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text + out
    fails = [l for l in text.splitlines() if l.startswith("FAIL")]
    assert len(fails) == 1 and "magic writing the contacts' NPC" in fails[0] and why in fails[0], text


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("damage,why", [
    ("long", "not the cell's contacts"),        # a 0.17 x 0.34 um licon on poly
    ("off_grid", "off Magic's 0.005 um grid"),  # a contact 0.001 um wider
])
def test_npc_poly_contact_magic_cannot_draw_fails(tmp_path, t, damage, why):
    """A poly contact that is not one licon square on Magic's grid: the contacts' NPC cannot be
    had from Magic as the cell holds them, and the gate fails saying so."""
    cell = LOGIC[0]
    rc, text, contacts = npc_case(tmp_path, t, "above")
    assert rc == 0, text
    (x, y), = contacts
    src = tmp_path / "above.gds"
    out = tmp_path / "damaged.gds"
    box = (x, y, x + Decimal("0.17"), y + Decimal("0.34")) if damage == "long" else \
        (x, y, x + Decimal("0.171"), y + Decimal("0.17"))
    with contextlib.redirect_stdout(io.StringIO()):
        PLANT.add(str(src), str(out), cell, "66/44", *(str(v) for v in box))
    rc, text = conform_in(tmp_path, cell, t, out, built(cell, t)[1])
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
    fails = [l for l in text.splitlines() if l.startswith("FAIL")]
    assert len(fails) == 1 and why in fails[0], text
