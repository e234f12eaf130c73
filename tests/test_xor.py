"""XOR gate (signoff/xor/xor.py; Library specification, §8): no project cell equal on diff, poly
and met1 to a kit cell. Equality cases are built in tmp from the project's own cells, registered
as a stand-in "kit" library (the gate takes the reference GDS as an argument); no kit cell is
ever written into the repository."""
import os
import pathlib

import pytest

from cellgate_util import BUILD, gate, need, verdict_line

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def xor(tmp_path, cell, gds, ref):
    return gate("xor/xor.py", "--cell", cell, "--gds", gds, "--ref", ref,
                "--report", tmp_path / "xor.rpt")


def fake_kit(tmp_path, cell, t="t272", change=None, shift=(0, 0)):
    """A tmp GDS holding a copy of a project cell renamed sky130_fd_sc_hd__copy, flattened,
    optionally with one layer changed and moved by shift (dbu)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(need(BUILD / t / cell / (cell + ".gds"))))
    c = ly.cell(cell)
    c.flatten(True)
    if change:
        li = ly.layer(*change)
        # one 0.1 um square added on that layer, outside everything else
        c.shapes(li).insert(kdb.Box(-5000, -5000, -4900, -4900))
    c.transform(kdb.Trans(kdb.Vector(*shift)))
    c.name = "sky130_fd_sc_hd__copy"
    out = tmp_path / "fake_kit.gds"
    ly.write(str(out), kdb.SaveLayoutOptions())
    return out


@pytest.mark.parametrize("shift", [(0, 0), (460, 340)])
def test_all_three_equal_is_caught(tmp_path, shift):
    """A copy of the cell itself as the "kit" cell: equal on all three layers, also when the copy
    is moved (the boundary corners are aligned)."""
    ref = fake_kit(tmp_path, "ir_inv_1", shift=shift)
    rc, text = xor(tmp_path, "ir_inv_1", BUILD / "t272/ir_inv_1/ir_inv_1.gds", ref)
    assert rc != 0 and "EQUAL to kit cell sky130_fd_sc_hd__copy" in text, text


@pytest.mark.parametrize("layer", [(65, 20), (66, 20), (68, 20)])
def test_one_layer_differing_is_not_equal(tmp_path, layer):
    ref = fake_kit(tmp_path, "ir_inv_1", change=layer)
    import xor.xor as X
    rows, _ = X.compare(need(BUILD / "t272/ir_inv_1/ir_inv_1.gds"), "ir_inv_1", ref)
    assert len(rows) == 1
    name, areas, equal = rows[0]
    assert equal is False
    differing = [k for k, a in areas.items() if a]
    assert differing == [{(65, 20): "diff", (66, 20): "poly", (68, 20): "met1"}[layer]], areas
    rc, text = xor(tmp_path, "ir_inv_1", BUILD / "t272/ir_inv_1/ir_inv_1.gds", ref)
    assert rc == 0 and verdict_line(text) == "VERDICT: PASS", text


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "no_kit_cells"])
def test_bad_kit_gds_fails(tmp_path, damage):
    ref = tmp_path / "kit.gds"
    if damage == "empty":
        ref.write_bytes(b"")
    elif damage == "garbled":
        ref.write_bytes(need(KIT).read_bytes()[:4096])
    elif damage == "no_kit_cells":
        import klayout.db as kdb
        ly = kdb.Layout()
        ly.create_cell("other")
        ly.write(str(ref))
    rc, text = xor(tmp_path, "ir_inv_1", need(BUILD / "t272/ir_inv_1/ir_inv_1.gds"), ref)
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text


def test_missing_project_gds_fails(tmp_path):
    rc, text = xor(tmp_path, "ir_inv_1", tmp_path / "absent.gds", need(KIT))
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
