"""HVTP gate (signoff/hvtp/hvtp.py; Library specification, §8 row "HVTP against pfet gates",
§2, §4): no project pfet gate under HVTP or within hvtp_gate_space (retarget/rules.tcl, the kit's
hvtp.4, 0.18 um) of it, read from GDS.

Small layouts are drawn here with klayout.db into tmp folders: one pfet gate with HVTP exactly
at the limit and one 0.005 um grid step inside it, above, below, left and right of the gate and
across a corner (Euclidean), HVTP over part of the gate and over all of it, an nfet gate under
HVTP beside a pfet gate, a logic cell with no pfet gate. The built cells are judged as they are,
side by side in one layout with one cell given an HVTP shape one step too near, and beside the
kit's inv_1 read from the kit's GDS. The patches in tests/cases/hvtp/ are deliberate test bugs
applied to copies: a template whose band starts at the kit's 1.25 um (ir_inv_1 emitted with it
must fail on its pfet gates), a rules file without the rule, and one whose rule is one grid
step larger (the built cells must then fail: the limit is the rules file's).
"""
import contextlib
import importlib.util
import io
import os
import re
import subprocess
from decimal import Decimal

import pytest

from cellgate_util import BUILD, CASES, PY, TOP, apply_patch, copy, need, verdict_line
from conftest import copy_retargeter
from tool_util import hanging, names_tool, path_without

import klayout.db as db

import library

CELLS = library.cells()
TEMPLATES = library.templates()
GATE = TOP / "signoff" / "hvtp" / "hvtp.py"
HVTP_CASES = CASES / "hvtp"
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                       "gds", "sky130_fd_sc_hd.gds")
KIT_INV = "sky130_fd_sc_hd__inv_1"
# The cell drawn here takes a logic cell's name: the gate reads its kind from its description.
LOGIC = [c for c in CELLS if library.kind(c) == "logic"]
CELL = LOGIC[0]
LAYER = {"poly": (66, 20), "diff": (65, 20), "nwell": (64, 20), "psdm": (94, 20),
         "nsdm": (93, 44), "hvtp": (78, 44)}
DBU = Decimal("0.001")
LIMIT = Decimal("0.18")    # the kit's hvtp.4: the value these cases are drawn around
STEP = Decimal("0.005")    # one grid step of the kit


def _load():
    spec = importlib.util.spec_from_file_location("hvtp_gate", GATE)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


GATE_MOD = _load()


def d(um):
    """um (a string or Decimal) in database units."""
    v = Decimal(um) / DBU
    assert v == v.to_integral_value(), um
    return int(v)


# ---- running the gate ------------------------------------------------------------------------

def run_in(tmp_path, gds, cell, *extra):
    """The gate called in this process: (exit code, report text)."""
    report = tmp_path / "hvtp.rpt"
    if report.exists():
        report.unlink()
    with contextlib.redirect_stdout(io.StringIO()):
        rc = GATE_MOD.main(["--gds", str(gds), "--cell", cell, "--report", str(report)]
                           + [str(e) for e in extra])
    return rc, report.read_text() if report.exists() else ""


def run_process(tmp_path, gds, cell, *extra, env=None):
    """The gate as make runs it (a process): (exit code, report text and output)."""
    report = tmp_path / "hvtp.rpt"
    if report.exists():
        report.unlink()
    p = subprocess.run([PY, str(GATE), "--gds", str(gds), "--cell", cell, "--report", str(report)]
                       + [str(e) for e in extra], capture_output=True, text=True, timeout=300,
                       env=env)
    return p.returncode, (report.read_text() if report.exists() else "") + p.stdout + p.stderr


ROW = re.compile(r"^(PASS|FAIL)  (.+?):\s+expected (.*), found (.*)$")


def rows(text):
    return [m.groups() for m in map(ROW.match, text.splitlines()) if m]


def failed(text):
    return [(name, found) for v, name, _, found in rows(text) if v == "FAIL"]


def gate_rows(text):
    return [(v, name, found) for v, name, _, found in rows(text) if name.startswith("pfet gate ")]


def passes(rc, text):
    assert rc == 0 and verdict_line(text) == "VERDICT: PASS", text


def fails(rc, text):
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text


def gate_name(l, b, r, t, where):
    return "pfet gate (%.3f, %.3f) to (%.3f, %.3f) in %s" % (l, b, r, t, where)


# ---- drawing small layouts -------------------------------------------------------------------

def new_layout():
    ly = db.Layout()
    ly.dbu = float(DBU)
    return ly


def box(ly, cell, layer, b):
    cell.shapes(ly.layer(*LAYER[layer])).insert(b)


# The layers around a device's diffusion: a pfet in nwell and PSDM, an nfet in NSDM alone; and
# the two halves of the gate's reading of a pfet (nwell or PSDM), each alone.
WELLS = {"p": ("nwell", "psdm"), "n": ("nsdm",), "nwell only": ("nwell",), "psdm only": ("psdm",)}


def device(ly, cell, gate, well):
    """A transistor whose channel (poly AND diff) is the box `gate`: poly past the diffusion by
    0.13 um, diffusion 0.27 um each side, in the layers WELLS[well]."""
    box(ly, cell, "poly", db.Box(gate.left, gate.bottom - 130, gate.right, gate.top + 130))
    diff = db.Box(gate.left - 270, gate.bottom, gate.right + 270, gate.top)
    box(ly, cell, "diff", diff)
    for layer in WELLS[well]:
        grow = 180 if layer == "nwell" else 125   # the kit's nwell and implant enclosures
        box(ly, cell, layer, diff.enlarged(grow, grow))


# The one pfet gate of the single-gate cases: 0.15 x 0.5 um at (1, 1).
G = db.Box(1000, 1000, 1150, 1500)
G_NAME = gate_name(1, 1, 1.15, 1.5, CELL)


def hvtp_beside(gate, side, space):
    """An HVTP rectangle `space` (dbu) from the gate on one side, wider than the gate, so that
    the nearest points face each other straight across."""
    g = gate
    return {"above": db.Box(g.left - 300, g.top + space, g.right + 300, g.top + space + 400),
            "below": db.Box(g.left - 300, g.bottom - space - 400, g.right + 300, g.bottom - space),
            "left": db.Box(g.left - space - 400, g.bottom - 300, g.left - space, g.top + 300),
            "right": db.Box(g.right + space, g.bottom - 300, g.right + space + 400, g.top + 300),
            }[side]


def one_gate(tmp_path, hvtp_boxes, extra=None, well="p"):
    """A cell with the one pfet gate G and the HVTP boxes given; returns its GDS."""
    ly = new_layout()
    c = ly.create_cell(CELL)
    device(ly, c, G, well)
    for b in hvtp_boxes:
        box(ly, c, "hvtp", b)
    if extra:
        extra(ly, c)
    out = tmp_path / "case.gds"
    ly.write(str(out))
    return out


# ---- one gate, each side, exactly at the limit and one grid step inside ----------------------

def test_the_rules_file_gives_the_kits_hvtp_4():
    """The cases below are drawn around the kit's hvtp.4 (Library specification, §4: 0.18 um);
    the gate reads that limit from the rules file."""
    assert GATE_MOD.read_limit(TOP / "retarget" / "rules.tcl") == (LIMIT, "hvtp.4")


SIDES = ["above", "below", "left", "right"]


@pytest.mark.parametrize("side", SIDES)
def test_hvtp_exactly_at_the_limit_passes(tmp_path, side):
    rc, text = run_in(tmp_path, one_gate(tmp_path, [hvtp_beside(G, side, d(LIMIT))]), CELL)
    passes(rc, text)
    assert gate_rows(text) == [("PASS", G_NAME, "0.1800 um from HVTP")], text


DECK = "the kit deck's hvtp.4 operation (separation, euclidian) on the same gates"


def deck_row(text):
    (row,) = [(v, f) for v, name, _, f in rows(text) if name == DECK]
    return row


@pytest.mark.parametrize("side", SIDES)
def test_hvtp_one_grid_step_inside_the_limit_fails(tmp_path, side):
    rc, text = run_in(tmp_path, one_gate(tmp_path, [hvtp_beside(G, side, d(LIMIT - STEP))]), CELL)
    fails(rc, text)
    assert failed(text) == [(G_NAME, "0.1750 um from HVTP")], text
    # The kit deck's own operation flags the same gate (an edge of it), which failed here too.
    assert deck_row(text) == ("PASS", "flags 1 edge(s)"), text


def test_a_gate_the_deck_flags_but_measured_passing_fails(tmp_path, monkeypatch):
    """The deck's operation holds the gate's own measurement: with the measurement broken (every
    gate far from HVTP), the gate one grid step too near still fails, on the deck's item."""
    monkeypatch.setattr(GATE_MOD, "nearest_hvtp", lambda gate, index, limit: ("distance", 10**9))
    rc, text = run_in(tmp_path, one_gate(tmp_path, [hvtp_beside(G, "above", d(LIMIT - STEP))]),
                      CELL)
    fails(rc, text)
    assert [n for n, _ in failed(text)] == [DECK], text


# Across the gate's top right corner: (dx, dy) from the corner to HVTP's lower left corner.
# 0.108^2 + 0.144^2 = 0.18^2 exactly (on the 0.001 um database grid); 0.125, 0.13 is the
# nearest pair on the kit's 0.005 um grid past 0.18 (0.1803), 0.125, 0.125 the nearest inside
# (0.1767); 0.108, 0.143 is 0.1792. Straight across, each of these would pass.
DIAGONALS = [("0.108", "0.144", True, "0.1800"), ("0.125", "0.130", True, "0.1803"),
             ("0.108", "0.143", False, "0.1792"), ("0.125", "0.125", False, "0.1767")]


@pytest.mark.parametrize("dx,dy,ok,shown", DIAGONALS, ids=[f"{a}-{b}" for a, b, _, _ in DIAGONALS])
def test_across_a_corner_the_distance_is_euclidean(tmp_path, dx, dy, ok, shown):
    x, y = G.right + d(dx), G.top + d(dy)
    rc, text = run_in(tmp_path, one_gate(tmp_path, [db.Box(x, y, x + 400, y + 400)]), CELL)
    found = shown + " um from HVTP"
    if ok:
        passes(rc, text)
        assert gate_rows(text) == [("PASS", G_NAME, found)], text
    else:
        fails(rc, text)
        assert failed(text) == [(G_NAME, found)], text


def test_the_nearest_of_several_hvtp_shapes_is_judged(tmp_path):
    """A far shape on one side, one a grid step too near on another: the near one decides."""
    boxes = [hvtp_beside(G, "above", 2000), hvtp_beside(G, "left", d(LIMIT - STEP))]
    rc, text = run_in(tmp_path, one_gate(tmp_path, boxes), CELL)
    fails(rc, text)
    assert failed(text) == [(G_NAME, "0.1750 um from HVTP")], text


# ---- under HVTP ------------------------------------------------------------------------------

def test_hvtp_over_part_of_the_gate_fails(tmp_path):
    """HVTP over the gate's top 0.1 um: under HVTP, with the area it covers."""
    cover = db.Box(G.left - 300, G.top - 100, G.right + 300, G.top + 400)
    rc, text = run_in(tmp_path, one_gate(tmp_path, [cover]), CELL)
    fails(rc, text)
    assert failed(text) == [(G_NAME, "under HVTP (0.015000 of its 0.075000 um2)")], text


def test_hvtp_over_all_of_the_gate_fails(tmp_path):
    """The gate inside HVTP, as the kit's hvt pfets are."""
    rc, text = run_in(tmp_path, one_gate(tmp_path, [G.enlarged(500, 500)]), CELL)
    fails(rc, text)
    assert failed(text) == [(G_NAME, "under HVTP (all of it)")], text


def test_hvtp_touching_the_gate_fails(tmp_path):
    rc, text = run_in(tmp_path, one_gate(tmp_path, [hvtp_beside(G, "above", 0)]), CELL)
    fails(rc, text)
    assert failed(text) == [(G_NAME, "0.0000 um from HVTP")], text


# ---- what is a pfet gate ---------------------------------------------------------------------

def test_an_nfet_gate_under_hvtp_is_not_judged(tmp_path):
    """An nfet (NSDM, no nwell, no PSDM) inside HVTP beside a pfet gate far from it: only the
    pfet gate is an item, and it passes."""
    n = db.Box(1000, 5000, 1150, 5420)

    def nfet_under_hvtp(ly, c):
        device(ly, c, n, "n")
        box(ly, c, "hvtp", n.enlarged(500, 500))

    rc, text = run_in(tmp_path, one_gate(tmp_path, [], nfet_under_hvtp), CELL)
    passes(rc, text)
    assert [r[1] for r in gate_rows(text)] == [G_NAME], text


@pytest.mark.parametrize("well", ["nwell only", "psdm only"])
def test_a_gate_in_nwell_or_in_psdm_alone_is_judged(tmp_path, well):
    """The project's pfet (in nwell) and the kit deck's (gate AND psdm): either alone is judged."""
    gds = one_gate(tmp_path, [hvtp_beside(G, "above", d(LIMIT - STEP))], well=well)
    rc, text = run_in(tmp_path, gds, CELL)
    fails(rc, text)
    assert failed(text) == [(G_NAME, "0.1750 um from HVTP")], text


def test_a_logic_cell_with_no_pfet_gate_fails(tmp_path):
    """A logic cell whose pfet gates are not found would pass unjudged: it fails instead."""
    ly = new_layout()
    c = ly.create_cell(CELL)
    device(ly, c, G, "n")
    out = tmp_path / "nopfet.gds"
    ly.write(str(out))
    rc, text = run_in(tmp_path, out, CELL)
    fails(rc, text)
    assert [n for n, _ in failed(text)] == [f"pfet gates found in {CELL} (logic)"], text


# ---- the built cells -------------------------------------------------------------------------

def built(cell, t):
    return need(BUILD / t / cell / f"{cell}.gds")


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
def test_built_cells_pass(tmp_path, cell, t):
    rc, text = run_in(tmp_path, built(cell, t), cell)
    passes(rc, text)
    if library.kind(cell) == "logic":
        assert gate_rows(text), text


def test_built_t272_pfet_gates_stand_at_the_limit(tmp_path):
    """T272's band is drawn 0.18 um above the pfet row: the nearest gate is exactly there."""
    rc, text = run_in(tmp_path, built(CELL, "t272"), CELL)
    passes(rc, text)
    assert min(Decimal(f.split()[0]) for _, _, f in gate_rows(text)) == LIMIT, text


def test_the_limit_is_the_rules_files(tmp_path):
    """The rule one grid step larger in a copy of the rules file: the built T272 cell fails on
    every pfet gate at 0.18 um (tests/cases/hvtp/rules_hvtp_gate_space_0_185.patch)."""
    rules = copy(TOP / "retarget" / "rules.tcl", tmp_path / "rules.tcl")
    apply_patch(HVTP_CASES / "rules_hvtp_gate_space_0_185.patch", rules)
    rc, text = run_in(tmp_path, built(CELL, "t272"), CELL, "--rules", rules)
    fails(rc, text)
    at_limit = [n for v, n, f in gate_rows(text) if f == "0.1800 um from HVTP"]
    assert at_limit and [n for n, _ in failed(text)] == at_limit, text


def row_of_built_cells(t, out, hvtp_near=None):
    """Every built cell of template t once, side by side in one row `row`; with hvtp_near,
    that cell gets an HVTP shape one grid step too near above its first pfet gate. Returns
    the failing gate's name (or None)."""
    ly = new_layout()
    for c in CELLS:
        ly.read(str(built(c, t)))
    top = ly.create_cell("row")
    x, name = 0, None
    for c in CELLS:
        cell = ly.cell(c)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        if c == hvtp_near:
            li = ly.layer(*LAYER["poly"])
            gates = (db.Region(cell.begin_shapes_rec(li))
                     & db.Region(cell.begin_shapes_rec(ly.layer(*LAYER["diff"])))
                     & db.Region(cell.begin_shapes_rec(ly.layer(*LAYER["nwell"]))))
            g = max(gates.each(), key=lambda p: (p.bbox().top, -p.bbox().left)).bbox()
            box(ly, cell, "hvtp", db.Box(g.left, g.top + d(LIMIT - STEP), g.right,
                                         g.top + d(LIMIT - STEP) + 200))
            name = gate_name(*(float(Decimal(v) * DBU) for v in
                               (g.left + x, g.bottom, g.right + x, g.top)),
                             "%s at (%.3f, 0.000) r0" % (c, float(Decimal(x) * DBU)))
        x += cell.bbox().right - min(cell.bbox().left, 0) + 1000
    ly.write(str(out))
    return name


@pytest.mark.parametrize("t", TEMPLATES)
def test_one_cell_failing_among_passing_ones(tmp_path, t):
    """The built cells in one row pass; with one cell's first pfet gate given HVTP one grid step
    too near, that one gate is the only failed item, and it names the cell's instance."""
    out = tmp_path / "row.gds"
    row_of_built_cells(t, out)
    rc, text = run_in(tmp_path, out, "row", "--project-cells", *CELLS)
    passes(rc, text)
    name = row_of_built_cells(t, out, hvtp_near="ir_c2_1" if "ir_c2_1" in CELLS else LOGIC[-1])
    rc, text = run_in(tmp_path, out, "row", "--project-cells", *CELLS)
    fails(rc, text)
    assert failed(text) == [(name, "0.1750 um from HVTP")], text


def test_the_prefix_names_the_project_cells_too(tmp_path):
    out = tmp_path / "row.gds"
    row_of_built_cells("t272", out)
    rc, text = run_in(tmp_path, out, "row", "--project-prefix", "ir_")
    passes(rc, text)
    assert f"project instances: {len(CELLS)} " in text, text


def test_a_layout_with_no_project_cell_fails(tmp_path):
    out = tmp_path / "row.gds"
    row_of_built_cells("t272", out)
    rc, text = run_in(tmp_path, out, "row", "--project-prefix", "nothing_")
    fails(rc, text)
    assert "no instance of a project cell" in text, text


# ---- beside the kit's cells ------------------------------------------------------------------

def beside_kit(tmp_path, kit_x):
    """The built T272 cell at (0, 0) and the kit's inv_1 (hvt pfet under its own HVTP,
    0 .. 1.38 um wide) with its left edge at kit_x (um); returns the GDS."""
    kit = db.Layout()
    kit.read(KIT_GDS)
    ly = new_layout()
    ly.read(str(built(CELL, "t272")))
    k = ly.create_cell(KIT_INV)
    k.copy_tree(kit.cell(KIT_INV))
    top = ly.create_cell("pair")
    top.insert(db.CellInstArray(ly.cell(CELL).cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(k.cell_index(), db.Trans(d(kit_x), 0)))
    out = tmp_path / "pair.gds"
    ly.write(str(out))
    return out


def boundary_width(cell, t):
    """The right edge of the built cell's prBoundary (235/4), um."""
    ly = db.Layout()
    ly.read(str(built(cell, t)))
    b = db.Region(ly.cell(cell).begin_shapes_rec(ly.layer(235, 4))).bbox()
    assert not b.empty(), f"{cell}: no prBoundary"
    return b.right * DBU


def test_a_kit_cells_hvt_pfet_is_not_judged(tmp_path):
    """The kit's inv_1 abutting the built cell on its right: its pfet gate under its own HVTP is
    counted, not judged; the project's gates pass."""
    rc, text = run_in(tmp_path, beside_kit(tmp_path, boundary_width(CELL, "t272")), "pair",
                      "--project-cells", *CELLS)
    passes(rc, text)
    assert "pfet gates of other cells, not judged: 1;" in text, text
    assert all(v == "PASS" for v, _, _ in gate_rows(text)) and gate_rows(text), text


def first_pfet_gate_left(cell, t):
    ly = db.Layout()
    ly.read(str(built(cell, t)))
    c = ly.cell(cell)
    g = (db.Region(c.begin_shapes_rec(ly.layer(*LAYER["poly"])))
         & db.Region(c.begin_shapes_rec(ly.layer(*LAYER["diff"])))
         & db.Region(c.begin_shapes_rec(ly.layer(*LAYER["nwell"]))))
    return min(p.bbox().left for p in g.each()) * DBU


@pytest.mark.parametrize("space,ok", [(LIMIT, True), (LIMIT - STEP, False)])
def test_a_project_gate_near_kit_hvtp_is_judged(tmp_path, space, ok):
    """The kit's inv_1 moved over the project cell's left edge until its HVTP (right edge 1.38 um)
    stands `space` left of the project's first pfet gate: at 0.18 um it passes, one grid step
    nearer that gate fails, and the kit's own gate is still not judged."""
    kit_x = first_pfet_gate_left(CELL, "t272") - space - Decimal("1.38")
    rc, text = run_in(tmp_path, beside_kit(tmp_path, kit_x), "pair", "--project-cells", *CELLS)
    shown = f"{space:.4f} um from HVTP"
    assert "pfet gates of other cells, not judged: 1;" in text, text
    if ok:
        passes(rc, text)
        assert shown in [f for _, _, f in gate_rows(text)], text
    else:
        fails(rc, text)
        assert [f for _, f in failed(text)] == [shown], text


# ---- inputs the gate cannot read -------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    rc, text = run_process(tmp_path, tmp_path / "none.gds", CELL)
    fails(rc, text)
    assert "missing or empty" in text, text


def test_truncated_gds_fails(tmp_path):
    src = built(CELL, "t272").read_bytes()
    out = tmp_path / "truncated.gds"
    out.write_bytes(src[: len(src) // 2])
    rc, text = run_process(tmp_path, out, CELL)
    fails(rc, text)
    assert "cannot read" in text, text


def test_garbage_gds_fails(tmp_path):
    out = tmp_path / "garbage.gds"
    out.write_bytes(b"this is no GDS stream\n" * 20)
    rc, text = run_process(tmp_path, out, CELL)
    fails(rc, text)
    assert "cannot read" in text, text


def test_missing_top_cell_fails(tmp_path):
    rc, text = run_process(tmp_path, built(CELL, "t272"), "no_such_cell")
    fails(rc, text)
    assert "no cell no_such_cell" in text, text


def test_rules_file_without_the_rule_fails(tmp_path):
    rules = copy(TOP / "retarget" / "rules.tcl", tmp_path / "rules.tcl")
    apply_patch(HVTP_CASES / "rules_without_hvtp_gate_space.patch", rules)
    rc, text = run_process(tmp_path, built(CELL, "t272"), CELL, "--rules", rules)
    fails(rc, text)
    assert "no rule named hvtp_gate_space" in text, text


def test_garbled_rules_file_fails(tmp_path):
    """The rules file cut in the middle of its dict: tclsh cannot source it."""
    lines = (TOP / "retarget" / "rules.tcl").read_text().splitlines(keepends=True)
    at = next(i for i, l in enumerate(lines) if "hvtp_gate_space" in l)
    rules = tmp_path / "rules.tcl"
    rules.write_text("".join(lines[:at + 1]))
    rc, text = run_process(tmp_path, built(CELL, "t272"), CELL, "--rules", rules)
    fails(rc, text)
    assert "tclsh reading the rules file" in text, text


def test_rule_that_is_no_length_fails(tmp_path):
    text = (TOP / "retarget" / "rules.tcl").read_text()
    rules = tmp_path / "rules.tcl"
    rules.write_text(re.sub(r"hvtp_gate_space(\s+)\{0\.18 ", r"hvtp_gate_space\1{-0.18", text))
    assert rules.read_text() != text
    rc, out = run_process(tmp_path, built(CELL, "t272"), CELL, "--rules", rules)
    fails(rc, out)
    assert "is not a positive length" in out, out


def test_missing_rules_file_fails(tmp_path):
    rc, text = run_process(tmp_path, built(CELL, "t272"), CELL, "--rules", tmp_path / "none.tcl")
    fails(rc, text)
    assert "missing" in text, text


@pytest.mark.parametrize("how", ["missing", "hanging"])
def test_tclsh_missing_or_hanging_fails(tmp_path, how):
    env = path_without("tclsh", tmp_path) if how == "missing" else hanging("tclsh", tmp_path)
    rc, text = run_process(tmp_path, built(CELL, "t272"), CELL, env=env)
    fails(rc, text)
    assert names_tool(text, "tclsh"), text


def test_a_cell_with_no_description_fails(tmp_path):
    """The kind of a project cell comes from its description: none found fails."""
    ly = new_layout()
    c = ly.create_cell("ir_no_such_cell")
    device(ly, c, G, "p")
    out = tmp_path / "nodesc.gds"
    ly.write(str(out))
    rc, text = run_process(tmp_path, out, "ir_no_such_cell")
    fails(rc, text)
    assert "kind of ir_no_such_cell" in text, text


# ---- emitted with a template whose band covers the pfet row ----------------------------------

def test_emitted_with_the_band_from_1_25_um_fails(tmp_path):
    """ir_inv_1 emitted with a copy of the template file whose T272 band starts at 1.25 um, the
    kit's HVTP bottom (tests/cases/hvtp/templates_t272_hvtp_band_1_25.patch): every pfet gate
    of the cell is under HVTP and fails, and nothing else does."""
    work = tmp_path / "src"
    copy_retargeter(work)
    apply_patch(HVTP_CASES / "templates_t272_hvtp_band_1_25.patch",
                work / "templates" / "templates.tcl")
    desc = TOP / "cells" / "ir_inv_1" / "ir_inv_1.tcl"
    out = tmp_path / "out"
    r = subprocess.run([str(work / "retarget" / "emit.sh"), str(desc), "t272", str(out)],
                       capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    rc, text = run_process(tmp_path, out / "ir_inv_1.gds", "ir_inv_1")
    fails(rc, text)
    gates = gate_rows(text)
    assert gates and all(v == "FAIL" and f == "under HVTP (all of it)" for v, _, f in gates), text
    assert [n for n, _ in failed(text)] == [n for _, n, _ in gates], text
