"""DRC gates on the project's built cells (Library specification, §8, first two rows), the layouts
signoff/drc/arrays.tcl builds, and the damaged copy "a spacing cut below the rule" (§8).

Tests that need the built cells (`make library`, which runs `make drc`) FAIL when they are missing.
"""
import itertools
import pathlib
import shutil
import subprocess
import sys

import pytest

import drc_util as u
from conftest import BUILD, CELLS, TEMPLATES

TAP = "ir_tap"


def layouts(t):
    return [f"sandwich_{c}" for c in CELLS] + ["array"] + (["array_kit"] if t == "t272" else [])


# ------------------------------------------------------------ the built library

@pytest.mark.parametrize("t,name", [(t, n) for t in TEMPLATES for n in layouts(t)])
def test_built_layout_passes_both_decks(t, name):
    d = BUILD / t / "arrays"
    # A sandwich covers its cell and ir_tap; an array covers every cell.
    covered = [name[len("sandwich_"):], "ir_tap"] if name.startswith("sandwich_") else CELLS
    inputs = [BUILD / t / c / f"{c}.mag" for c in covered]
    for f in inputs:
        assert f.is_file(), f"missing built cell {f} (run make library)"
    mrep = d / f"{name}.magic_drc.rpt"
    krep = d / f"{name}.klayout_drc.lyrdb"
    for f in (d / f"{name}.gds", mrep, krep):
        assert f.is_file(), f"missing {f} (run make drc)"
        # A report older than a cell it covers says nothing about that cell.
        assert all(f.stat().st_mtime >= i.stat().st_mtime for i in inputs), f"{f} is stale"
    total, rules = u.drcgate.read_magic_report(mrep, name)
    assert total == 0, f"Magic drc(full) on {t}/{name}: {rules}"
    counts, _ = u.drcgate.read_lyrdb(krep, name)
    assert counts == {}, f"KLayout sky130A_mr.drc on {t}/{name}: {counts}"


# ------------------------------------------------------------ the damaged copy

@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_spacing_cut_below_rule_caught_by_both_decks(t, layer, tmp_path):
    rule = {"li1": "li.3", "met1": "m1.2"}[layer]
    group = u.GROUPS[layer]
    for c in ("ir_inv_1", TAP):
        src = BUILD / t / c
        assert (src / f"{c}.mag").is_file(), f"missing built cell {src} (run make library)"
        shutil.copytree(src, tmp_path / c)
    # The undamaged sandwich must not show the rule already, else the damage proves nothing.
    clean = BUILD / t / "arrays" / "sandwich_ir_inv_1"
    total, rules = u.drcgate.read_magic_report(clean.with_name(clean.name + ".magic_drc.rpt"),
                                               "sandwich_ir_inv_1")
    assert not any(group["magic"] in r for r in rules), rules
    counts, _ = u.drcgate.read_lyrdb(clean.with_name(clean.name + ".klayout_drc.lyrdb"),
                                     "sandwich_ir_inv_1")
    assert rule not in counts, counts

    inv = tmp_path / "ir_inv_1"
    p = subprocess.run([sys.executable, str(u.CASES / "spacing_cut.py"), str(inv / "ir_inv_1.mag"),
                        str(inv / "ir_inv_1.gds"), "ir_inv_1", layer, str(u.deck_spacing(rule))],
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    arr = tmp_path / "arrays"
    r = u.gate("arrays", "sandwich", "dmg", arr, "--cells", inv, tmp_path / TAP,
               "--dut", "ir_inv_1", "--tap", TAP)
    assert r.returncode == 0, r.stdout + r.stderr
    m = u.gate("magic", arr / "dmg.mag", "dmg", arr / "dmg.magic_drc.rpt", "--path", inv, tmp_path / TAP)
    assert m.returncode == 1 and group["magic"] in m.stdout, m.stdout + m.stderr
    k = u.gate("klayout", arr / "dmg.gds", "dmg", arr / "dmg")
    assert k.returncode == 1 and f"x {rule}\n" in k.stdout, k.stdout + k.stderr


# ------------------------------------------------------------ the arrays themselves

H = 544          # row height of the small test cells, 0.005 um units (2.72 um)


def write_cell(folder, name, width, height=H, fixed=True):
    """A small cell written as its own source: two met1 rails on its abutment box edges."""
    d = folder / name
    d.mkdir(parents=True)
    props = f"string FIXED_BBOX 0 0 {width} {height}\n" if fixed else ""
    (d / f"{name}.mag").write_text(
        "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\n"
        f"rect 0 -48 {width} 48\nrect 0 {height - 48} {width} {height + 48}\n"
        f"<< properties >>\n{props}<< end >>\n")
    return d


def placements(gds, top, widths):
    """(row y0, x0, cell, orientation) of each instance, from the array's GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    out = []
    names = {"r0": "N", "m90": "MY", "m0": "MX", "r180": "R180"}
    for inst in ly.cell(top).each_inst():
        c = inst.cell.name
        box = kdb.DBox(0, 0, widths[c] * 0.005, H * 0.005)
        placed = inst.dcplx_trans * box
        out.append((round(placed.bottom, 3), round(placed.left, 3), round(placed.right, 3), c,
                    names[str(inst.trans).split()[0]]))
    return sorted(out)


@pytest.mark.parametrize("kind", ["array", "kit"])
def test_array_rows_abut_mirror_and_pair_every_variant(kind, tmp_path):
    widths = {"ca": 276, "cb": 184, TAP: 92, "ka": 138, "kb": 92}
    dirs = [write_cell(tmp_path, c, widths[c]) for c in ("ca", "cb", TAP)]
    kit = tmp_path / "kit"
    for k in ("ka", "kb"):
        write_cell(kit, k, widths[k])
        shutil.copy(kit / k / f"{k}.mag", kit)
    args = ["arrays", kind, "arr", tmp_path / "out", "--cells", *dirs]
    if kind == "kit":
        args += ["--tap", TAP, "--kitdir", kit, "--kit", "ka", "kb"]
    r = u.gate(*args)
    assert r.returncode == 0, r.stdout + r.stderr
    pl = placements(tmp_path / "out" / "arr.gds", "arr", widths)
    rows = {}
    for y, x0, x1, c, o in pl:
        rows.setdefault(y, []).append((x0, x1, c, o))
    h = H * 0.005
    assert sorted(rows) == [round(-h, 3), 0.0, round(h, 3)]
    for y, row in rows.items():
        # Abutting, no gap and no overlap, starting at 0.
        assert row[0][0] == 0.0 and all(a[1] == b[0] for a, b in zip(row, row[1:]))
        # Middle row upright, the rows above and below mirrored about their shared rail.
        assert {o for *_, o in row} <= ({"N", "MY"} if y == 0 else {"MX", "R180"})
    mid = [(c, o) for _, _, c, o in rows[0.0]]
    variants = [(c, o) for c in ("ca", "cb", TAP) for o in ("N", "MY")]
    pairs = list(zip(mid, mid[1:]))
    if kind == "array":
        # Every ordered pair of variants, a variant beside itself included, exactly once.
        assert sorted(pairs) == sorted(itertools.product(variants, repeat=2))
    else:
        # Every variant with each kit cell on its left (R0) and on its right (MY).
        for v in variants:
            for k in ("ka", "kb"):
                assert ((k, "N"), v) in pairs and (v, (k, "MY")) in pairs, (v, k)


def test_sandwich_is_tap_cell_tap(tmp_path):
    widths = {"ca": 276, TAP: 92}
    dirs = [write_cell(tmp_path, c, widths[c]) for c in ("ca", TAP)]
    r = u.gate("arrays", "sandwich", "sw", tmp_path / "out", "--cells", *dirs, "--dut", "ca", "--tap", TAP)
    assert r.returncode == 0, r.stdout + r.stderr
    pl = placements(tmp_path / "out" / "sw.gds", "sw", widths)
    assert [(x0, c, o) for _, x0, _, c, o in pl] == [(0.0, TAP, "N"), (0.46, "ca", "N"), (1.84, TAP, "N")]


def test_array_with_cells_of_unequal_height_fails(tmp_path):
    dirs = [write_cell(tmp_path, "ca", 276), write_cell(tmp_path, "cb", 184, height=476)]
    r = u.gate("arrays", "array", "arr", tmp_path / "out", "--cells", *dirs)
    assert r.returncode == 1 and "rails would not line up" in r.stderr, r.stdout + r.stderr


def test_array_with_cell_without_abutment_box_fails(tmp_path):
    dirs = [write_cell(tmp_path, "ca", 276), write_cell(tmp_path, "cb", 184, fixed=False)]
    r = u.gate("arrays", "array", "arr", tmp_path / "out", "--cells", *dirs)
    assert r.returncode == 1 and "FIXED_BBOX" in r.stderr, r.stdout + r.stderr


def test_array_with_missing_cell_fails(tmp_path):
    d = write_cell(tmp_path, "ca", 276)
    r = u.gate("arrays", "array", "arr", tmp_path / "out", "--cells", d, tmp_path / "nothing")
    assert r.returncode == 1 and "FAIL" in r.stderr, r.stdout + r.stderr
