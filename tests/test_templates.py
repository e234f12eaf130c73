"""Row templates against the Library specification, §4, read off the emitted cells' GDS:
height, SITE, rails (met1, 0.48 um tall, centred on the edges for T272), nwell and implant
edges of T272 equal to sky130_fd_sc_hd's, cell widths on the SITE grid, no hvt device."""
import re

import klayout.db as db
import pytest

from conftest import BUILD, CELLS, TOP, run

SPEC = {  # Library specification, §4
    "t272": dict(height=2.72, site=("unithd", 0.46), rail=0.48),
    "t238": dict(height=2.38, site=None, rail=None),
}
L = dict(met1=(68, 20), nwell=(64, 20), nsdm=(93, 44), psdm=(94, 20), hvtp=(78, 44),
         bound=(235, 4), areaid_sc=(81, 4))


def tcl_template(name):
    script = f"source {{{TOP}/templates/templates.tcl}}; puts [ir::templates::get {name}]"
    r = run(f"echo '{script}' | tclsh", timeout=60)
    assert r.returncode == 0, r.stderr
    return r.stdout


def r3(t):
    return tuple(round(v, 3) for v in t)


def layer_boxes(gds, cell, key):
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.find_layer(*key)
    if li is None:
        return []
    reg = db.Region(c.begin_shapes_rec(li)).merged()
    return [(round(b.left * ly.dbu, 3), round(b.bottom * ly.dbu, 3), round(b.right * ly.dbu, 3), round(b.top * ly.dbu, 3))
            for b in (p.bbox() for p in reg.each())]


def test_t238_height_is_seven_met1_pitches():
    assert abs(7 * 0.34 - SPEC["t238"]["height"]) < 1e-9
    assert "height          2.38" in tcl_template("t238")


@pytest.mark.parametrize("tmpl", ["t272", "t238"])
@pytest.mark.parametrize("cell", CELLS)
def test_emitted_cell_fits_its_template(tmpl, cell):
    gds = BUILD / tmpl / cell / f"{cell}.gds"
    assert gds.exists(), f"{gds} missing: run make library"
    h = SPEC[tmpl]["height"]
    (bx,) = layer_boxes(gds, cell, L["bound"])
    assert bx[1] == 0 and bx[3] == h and bx[0] == 0
    width = bx[2]
    assert abs(width / 0.46 - round(width / 0.46)) < 1e-6, "width off the SITE grid"
    rails = sorted(layer_boxes(gds, cell, L["met1"]), key=lambda b: b[1])
    if SPEC[tmpl]["rail"]:
        rw = SPEC[tmpl]["rail"] / 2
        assert rails[0] == r3((0, -rw, width, rw)) and rails[-1] == r3((0, h - rw, width, h + rw))
    # One full-width areaid.standardc, as the kit's cells.
    assert layer_boxes(gds, cell, L["areaid_sc"]) == [(0, 0, width, h)]


@pytest.mark.parametrize("cell", CELLS)
def test_t272_well_and_implant_edges_are_the_kits(cell):
    """nwell 1.305..2.91 with 0.19 um overhang, NSDM up to 1.015, PSDM from 1.355 (sky130_fd_sc_hd)."""
    gds = BUILD / "t272" / cell / f"{cell}.gds"
    assert gds.exists()
    (bx,) = layer_boxes(gds, cell, L["bound"])
    w = bx[2]
    assert layer_boxes(gds, cell, L["nwell"]) == [r3((-0.19, 1.305, w + 0.19, 2.91))]
    if cell != "ir_tap":
        assert layer_boxes(gds, cell, L["nsdm"]) == [(0, -0.19, w, 1.015)]
        assert layer_boxes(gds, cell, L["psdm"]) == [(0, 1.355, w, 2.91)]


@pytest.mark.parametrize("tmpl", ["t272", "t238"])
@pytest.mark.parametrize("cell", CELLS)
def test_no_hvt_or_lvt_device(tmpl, cell):
    """Library specification, §2: extraction shows no hvt or lvt device in any project cell."""
    sp = BUILD / tmpl / cell / "ext" / f"{cell}.spice"
    assert sp.exists(), f"{sp} missing: run make library"
    text = sp.read_text()
    assert ".subckt " + cell in text
    assert not re.search(r"(hvt|lvt)", text)
    # HVTP is drawn only in tap and fill cells, where it makes no device hvt.
    gds = BUILD / tmpl / cell / f"{cell}.gds"
    if cell == "ir_inv_1":
        assert layer_boxes(gds, cell, L["hvtp"]) == []
