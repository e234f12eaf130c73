"""Row templates against the Library specification, §4 and §2, and T272 against the kit, read off
the emitted cells' GDS, apart from the template file: heights, T272's SITE and met1 rails as §4
gives them, and T272's nwell, implant, NPC (at the edges), rail and areaid edges equal to those of the
matching sky130_fd_sc_hd cell read from the kit at run time; T272's HVTP band (§4) inside the
kit's HVTP and meeting it at the VPWR edge, T238 without HVTP; no hvt device.

Each cell against its own template file (every edge, the width in sites, the LEF header) is the
template conformance gate's, tested in tests/test_conform.py."""
import os
import pathlib
import re
import sys

import klayout.db as db
import pytest

from conftest import BUILD, TOP, run

sys.path.insert(0, str(TOP))
import library  # noqa: E402

CELLS = library.cells()
TEMPLATES = library.templates()
SPEC = {  # Library specification, §4
    "t272": dict(height=2.72, site=("unithd", 0.46), rail=0.48),
    "t238": dict(height=2.38, site=None, rail=None),
}
L = dict(met1=(68, 20), li1=(67, 20), nwell=(64, 20), nsdm=(93, 44), psdm=(94, 20),
         hvtp=(78, 44), npc=(95, 20), bound=(235, 4), areaid_sc=(81, 4))
KIT_GDS = pathlib.Path(os.environ.get("PDK_ROOT", "")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
# The kit cell each kind of T272 cell abuts as its like: a logic cell, the tap tied to the
# rails, the one-site filler.
KIT_LIKE = {"logic": "sky130_fd_sc_hd__inv_1", "tap": "sky130_fd_sc_hd__tapvpwrvgnd_1",
            "fill": "sky130_fd_sc_hd__fill_1"}


def tcl_template(name):
    script = f"source {{{TOP}/templates/templates.tcl}}; puts [ir::templates::get {name}]"
    r = run(f"echo '{script}' | tclsh", timeout=60)
    assert r.returncode == 0, r.stderr
    return r.stdout


def r3(t):
    return tuple(round(v, 3) for v in t)


def read(gds, cell):
    assert pathlib.Path(gds).is_file(), f"{gds} missing"
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    assert c is not None, f"no cell {cell} in {gds}"
    return ly, c


def region(ly, c, key):
    li = ly.find_layer(*key)
    return db.Region() if li is None else db.Region(c.begin_shapes_rec(li)).merged()


def layer_boxes(gds, cell, key):
    ly, c = read(gds, cell)
    return [r3((b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu))
            for b in (p.bbox() for p in region(ly, c, key).each())]


def full_width_rows(reg, width):
    """The y intervals (dbu) over which the region covers the whole width 0..width."""
    ys = sorted({pt.y for p in reg.each() for pt in p.each_point_hull()})
    rows = []
    for y1, y2 in zip(ys, ys[1:]):
        if (db.Region(db.Box(0, y1, width, y2)) - reg).is_empty():
            if rows and rows[-1][1] == y1:
                rows[-1] = (rows[-1][0], y2)
            else:
                rows.append((y1, y2))
    return rows


def outline(ly, c):
    """The row geometry of a cell with x taken from its right edge where a shape reaches it:
    {layer: [(left, bottom, right - W, top) um ...]} and the li1 full-width rows, W being the
    width of its areaid.standardc."""
    (sc,) = [p.bbox() for p in region(ly, c, L["areaid_sc"]).each()]
    w = sc.right
    out = {}
    for name in ("areaid_sc", "nwell", "nsdm", "psdm", "hvtp", "npc", "met1"):
        reg = region(ly, c, L[name])
        if name == "met1":   # the rails: the met1 shapes across the whole width
            reg = db.Region([p for p in reg.each() if p.bbox().left <= 0 and p.bbox().right >= w])
        if name == "npc":    # where a neighbour meets it: NPC at either edge, (side, bottom, top)
            big = 10 ** 7
            out[name] = sorted((side,) + r3((b.bottom * ly.dbu, b.top * ly.dbu))
                               for side, x in (("left", 0), ("right", w - 1))
                               for b in (p.bbox() for p in (reg & db.Region(db.Box(x, -big, x + 1, big))).each()))
            continue
        out[name] = sorted(r3((b.left * ly.dbu, b.bottom * ly.dbu, (b.right - w) * ly.dbu, b.top * ly.dbu))
                           for b in (p.bbox() for p in reg.each()))
    out["li1 rows"] = [r3((a * ly.dbu, b * ly.dbu)) for a, b in full_width_rows(region(ly, c, L["li1"]), w)]
    return out


def test_t238_height_is_seven_met1_pitches():
    assert abs(7 * 0.34 - SPEC["t238"]["height"]) < 1e-9
    assert "height          2.38" in tcl_template("t238")


@pytest.mark.parametrize("tmpl", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
def test_emitted_cell_has_the_specified_height(tmpl, cell):
    """Library specification, §4: 2.72 um (T272), 2.38 um (T238); for T272 a width of whole
    unithd sites (0.46 um) and met1 rails 0.48 um tall centred on the top and bottom edges."""
    gds = BUILD / tmpl / cell / f"{cell}.gds"
    assert gds.exists(), f"{gds} missing: run make library"
    h = SPEC[tmpl]["height"]
    (bx,) = layer_boxes(gds, cell, L["bound"])
    assert bx[1] == 0 and bx[3] == h and bx[0] == 0
    width = bx[2]
    if SPEC[tmpl]["site"]:
        site_w = SPEC[tmpl]["site"][1]
        assert abs(width / site_w - round(width / site_w)) < 1e-6, "width off the SITE grid"
        lef = (BUILD / tmpl / cell / f"{cell}.lef").read_text()
        assert re.search(r"^\s*SITE %s ;$" % SPEC[tmpl]["site"][0], lef, re.M), lef
    if SPEC[tmpl]["rail"]:
        rails = sorted(layer_boxes(gds, cell, L["met1"]), key=lambda b: b[1])
        rw = SPEC[tmpl]["rail"] / 2
        assert rails[0] == r3((0, -rw, width, rw)) and rails[-1] == r3((0, h - rw, width, h + rw))


@pytest.mark.parametrize("cell", CELLS)
def test_t272_row_geometry_is_the_kits(cell):
    """T272 abuts sky130_fd_sc_hd (Library specification, §4): nwell (with its overhang), NSDM,
    PSDM, NPC at the cell's edges (gate contacts inside the cell add NPC of their own, judged by
    the conformance gate), the met1 rails, the li1 rails and areaid.standardc of each T272 cell
    equal those of the kit cell of its kind, read from the kit's GDS. HVTP: a full-width band
    at the VPWR edge, 0.19 um tall (half of hvtp.1's 0.38 um, so that two rows sharing a VPWR
    rail make 0.38 um together), lying inside the kit cell's HVTP and reaching its top, so that
    it joins the kit's HVTP on either side (the template file says why)."""
    kind = library.kind(cell)
    mine = outline(*read(BUILD / "t272" / cell / f"{cell}.gds", cell))
    kit = outline(*read(KIT_GDS, KIT_LIKE[kind]))
    for name in ("areaid_sc", "nwell", "nsdm", "psdm", "npc", "met1", "li1 rows"):
        assert mine[name] == kit[name], (name, mine[name], KIT_LIKE[kind], kit[name])
        assert mine[name] or name == "npc", (name, "nothing to compare")
    (band,) = mine["hvtp"]
    (kit_hvtp,) = kit["hvtp"]
    assert band[0] == 0 and band[2] == 0 and band[3] == 2.72 and round(band[3] - band[1], 3) == 0.19, band
    assert kit_hvtp[0] == 0 and kit_hvtp[2] == 0 and kit_hvtp[1] <= band[1] and kit_hvtp[3] == band[3], \
        (band, kit_hvtp)


@pytest.mark.parametrize("tmpl", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
def test_no_hvt_or_lvt_device(tmpl, cell):
    """Library specification, §2: extraction shows no hvt or lvt device in any project cell."""
    sp = BUILD / tmpl / cell / "ext" / f"{cell}.spice"
    assert sp.exists(), f"{sp} missing: run make library"
    text = sp.read_text()
    assert ".subckt " + cell in text
    assert not re.search(r"(hvt|lvt)", text)
    # T238 cells carry no HVTP; T272 cells carry only their band (test above), which the HVTP
    # gate holds 0.18 um clear of every pfet gate (signoff/hvtp/, tests/test_hvtp.py): Magic's
    # extraction does not see mask-hint HVTP.
    if tmpl == "t238":
        gds = BUILD / tmpl / cell / f"{cell}.gds"
        assert layer_boxes(gds, cell, L["hvtp"]) == []
