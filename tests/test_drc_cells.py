"""DRC gates on the project's built cells (Library specification, §8, first three rows), the
layouts signoff/drc/arrays.tcl builds (sandwiches, the all-pairs array with its facing rows,
the fixed mixed array of tests/cases/drc/mixed_t272.rows), the rows they are made of
(signoff/drc/rows.tcl, on made-up widths through tclsh), and the damaged copies "a spacing cut
below the rule" (§8), an NPC band moved toward the nfet gate (npc.4, which only the third deck
holds) and a cell emitted without its HVTP band (tests/cases/drc/
templates_t272_band_without_ir_inv_1.patch), which the fixed mixed array must catch.

Tests that need the built cells (`make library`, which runs `make drc`) FAIL when they are missing.
"""
import functools
import itertools
import shutil
import subprocess
import sys

import pytest

import drc_util as u
from cellgate_util import apply_patch
from conftest import BUILD, copy_retargeter

CELLS, TEMPLATES, TAP = u.CELLS, u.TEMPLATES, u.TAP
KIT_TEMPLATES = u.mk_list("DRC_KIT_TEMPLATES")
KIT_CELLS = u.mk_list("DRC_KIT_CELLS")
# Library specification, §8, first row: the kit cells every project cell stands beside (T272).
SPEC_KIT = ["sky130_fd_sc_hd__" + c for c in
            ("inv_1", "nand2_1", "dfxtp_1", "mux2_1", "tapvpwrvgnd_1", "fill_1")]
UNIT_UM = 0.005  # Magic units of a magscale 1 2 layout
ORIENT = {"r0": "N", "m90": "MY", "m0": "MX", "r180": "R180"}
IN_ROW = {"N": {"N": "N", "MY": "MY"}, "MX": {"N": "MX", "MY": "R180"}}  # a variant's orientation in a row
ROW_ORIENT = {"N": "N", "FS": "MX"}   # a case file's row orientation in Magic's terms
OTHER = {"N": "MX", "MX": "N"}


def mixed_case(t):
    return u.CASES / f"mixed_{t}.rows"


def layouts(t):
    return [f"sandwich_{c}" for c in CELLS] + ["array"] + (["mixed"] if t in KIT_TEMPLATES else [])


def block_rule(t):
    """(even, first orientation) of template t's block_rows, read apart from rows.tcl's reader."""
    spec = u.block_rows(t)
    if spec == ["any"]:
        return False, "N"
    assert spec[:2] == ["even", "first"] and len(spec) == 3, spec
    return True, ROW_ORIENT[spec[2]]


def array_plan(t):
    """The rows of template t's all-pairs array: (index, orientation, content), Library
    specification, §8 (rows of both orientations sharing rails, sequence rows facing facing
    rows) and §4 (a T272 block: an even number of rows, the first N)."""
    even, first = block_rule(t)
    if not even:
        return [(-1, "MX", "facing"), (0, "N", "sequence"), (1, "MX", "facing")]
    return [(0, first, "sequence"), (1, OTHER[first], "facing"), (2, first, "sequence"),
            (3, OTHER[first], "facing")]


def test_kit_list_holds_the_specification_list():
    assert set(SPEC_KIT) <= set(KIT_CELLS), KIT_CELLS
    assert set(KIT_TEMPLATES) == {"t272"} and set(KIT_TEMPLATES) <= set(TEMPLATES)


# ------------------------------------------------------------ the built library

@pytest.mark.parametrize("t,name", [(t, n) for t in TEMPLATES for n in layouts(t)])
def test_built_layout_passes_all_three_decks(t, name):
    d = BUILD / t / "arrays"
    # A sandwich covers its cell and the tap cell; an array covers every cell.
    covered = [name[len("sandwich_"):], TAP] if name.startswith("sandwich_") else CELLS
    inputs = [BUILD / t / c / f"{c}.mag" for c in covered]
    for f in inputs:
        assert f.is_file(), f"missing built cell {f} (run make library)"
    reports = {"magic": d / f"{name}.magic_drc.rpt",
               "klayout": d / f"{name}.klayout_drc.rpt", "klayout_db": d / f"{name}.klayout_drc.lyrdb",
               "lydrc": d / f"{name}.lydrc.rpt", "lydrc_db": d / f"{name}.lydrc.lyrdb"}
    for f in [d / f"{name}.gds", *reports.values()]:
        assert f.is_file(), f"missing {f} (run make drc)"
        # A report older than a cell it covers says nothing about that cell.
        assert all(f.stat().st_mtime >= i.stat().st_mtime for i in inputs), f"{f} is stale"
    total, rules = u.drcgate.read_magic_report(reports["magic"], name)
    assert total == 0, f"Magic drc(full) on {t}/{name}: {rules}"
    for deck, kit_deck in (("klayout", u.drcgate.DECK_MR), ("lydrc", u.drcgate.DECK_LYDRC)):
        counts, _ = u.drcgate.read_lyrdb(reports[deck + "_db"], name, kit_deck)
        assert counts == {}, f"KLayout {kit_deck} on {t}/{name}: {counts}"
        total, rules = u.drcgate.read_klayout_report(reports[deck], name, kit_deck)
        assert total == 0 and rules == {}, f"KLayout {kit_deck} report on {t}/{name}: {rules}"


def built_boxes(t):
    """Abutment boxes of the built cells of template t and, where they abut kit cells, of the kit
    cells the layouts place."""
    boxes = {c: u.fixed_bbox(BUILD / t / c / f"{c}.mag") for c in CELLS}
    if t in KIT_TEMPLATES:
        boxes.update({k: u.fixed_bbox(u.KIT_MAG / f"{k}.mag") for k in KIT_CELLS})
    return boxes


@pytest.mark.parametrize("t", TEMPLATES)
def test_built_array_holds_every_pair(t):
    d = BUILD / t / "arrays"
    kit = KIT_CELLS if t in KIT_TEMPLATES else []
    assert (d / "array.sequence").is_file(), f"missing {d / 'array.sequence'} (run make drc)"
    s = check_array(d, "array", built_boxes(t), CELLS, kit, array_plan(t))
    # Every cell edge of the sequence rows faces the inside of a cell across each rail.
    assert s["edges"] > 0 and s["shared"] == []


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("cell", CELLS)
def test_built_sandwich_rows_follow_the_row_rule(t, cell):
    # T272: two rows sharing the VPWR rail (N below, FS above), each tap-cell-tap, so that the
    # cell's HVTP band has its partner; T238 (any number of rows): one row.
    name = f"sandwich_{cell}"
    rows = rows_of(placements(BUILD / t / "arrays" / f"{name}.gds", name, built_boxes(t)))
    even, first = block_rule(t)
    want = [first, OTHER[first]] if even else ["N"]
    assert [orient for orient, _ in rows] == want
    for orient, row in rows:
        assert [(c, o) for _, _, c, o in row] == [(TAP, IN_ROW[orient]["N"]), (cell, IN_ROW[orient]["N"]),
                                                  (TAP, IN_ROW[orient]["N"])]


# ------------------------------------------------------------ the damaged copies

def copy_cells(t, tmp_path):
    for c in ("ir_inv_1", TAP):
        src = BUILD / t / c
        assert (src / f"{c}.mag").is_file(), f"missing built cell {src} (run make library)"
        shutil.copytree(src, tmp_path / c)
    return tmp_path / "ir_inv_1"


def damaged_sandwich(tmp_path, inv, t):
    arr = tmp_path / "arrays"
    r = u.gate("arrays", "sandwich", "dmg", arr, "--cells", inv, tmp_path / TAP,
               "--dut", "ir_inv_1", "--tap", TAP, "--template", t)
    assert r.returncode == 0, r.stdout + r.stderr
    return arr


def run_three(arr, inv, tmp_path):
    return {"magic": u.gate("magic", arr / "dmg.mag", "dmg", arr / "dmg.magic_drc.rpt",
                            "--path", inv, tmp_path / TAP),
            "klayout": u.gate("klayout", arr / "dmg.gds", "dmg", arr / "dmg"),
            "lydrc": u.gate("lydrc", arr / "dmg.gds", "dmg", arr / "dmg")}


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_spacing_cut_below_rule_caught_by_all_three_decks(t, layer, tmp_path):
    rule = {"li1": "li.3", "met1": "m1.2"}[layer]
    group = u.GROUPS[layer]
    inv = copy_cells(t, tmp_path)
    # The undamaged sandwich must not show the rule already, else the damage proves nothing.
    clean = BUILD / t / "arrays"
    total, rules = u.drcgate.read_magic_report(clean / "sandwich_ir_inv_1.magic_drc.rpt",
                                               "sandwich_ir_inv_1")
    assert not any(group["magic"] in r for r in rules), rules
    for suffix, deck in (("klayout_drc", u.drcgate.DECK_MR), ("lydrc", u.drcgate.DECK_LYDRC)):
        counts, _ = u.drcgate.read_lyrdb(clean / f"sandwich_ir_inv_1.{suffix}.lyrdb",
                                         "sandwich_ir_inv_1", deck)
        assert rule not in counts, counts

    p = subprocess.run([sys.executable, str(u.CASES / "spacing_cut.py"), str(inv / "ir_inv_1.mag"),
                        str(inv / "ir_inv_1.gds"), "ir_inv_1", layer, str(u.deck_spacing(rule))],
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    r = run_three(damaged_sandwich(tmp_path, inv, t), inv, tmp_path)
    assert r["magic"].returncode == 1 and group["magic"] in r["magic"].stdout, r["magic"].stdout + r["magic"].stderr
    for deck in ("klayout", "lydrc"):
        k = r[deck]
        assert k.returncode == 1 and f"x {group[deck]}\n" in k.stdout, k.stdout + k.stderr


NPC_RULE = u.lydrc_value("npc.4")   # 0.09 um, NPC spacing to a gate


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("case,spacing", [
    ("hole", round(NPC_RULE - 0.025, 3)),      # the reported hole: 0.065 um left
    ("one_step", round(NPC_RULE - 0.005, 3)),  # one grid step below the rule
    ("at_rule", NPC_RULE),                     # at the rule: passes
])
def test_npc_band_toward_nfet_gate(t, case, spacing, tmp_path):
    # The deliberate test bug tests/cases/drc/npc_shift.py moves the NPC band's edge toward the
    # nfet gate of a copy of ir_inv_1. Only sky130A.lydrc holds npc.4: the hole case shows that
    # Magic drc(full) and sky130A_mr.drc pass the damaged copy, and the third deck catches it.
    clean = BUILD / t / "arrays" / "sandwich_ir_inv_1.lydrc.lyrdb"
    counts, _ = u.drcgate.read_lyrdb(clean, "sandwich_ir_inv_1", u.drcgate.DECK_LYDRC)
    assert counts == {}, counts
    inv = copy_cells(t, tmp_path)
    p = subprocess.run([sys.executable, str(u.CASES / "npc_shift.py"), str(inv / "ir_inv_1.mag"),
                        str(inv / "ir_inv_1.gds"), "ir_inv_1", str(spacing)],
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0 and f"-> {spacing:.3f} um" in p.stdout, p.stdout + p.stderr
    arr = damaged_sandwich(tmp_path, inv, t)
    if case == "hole":
        r = run_three(arr, inv, tmp_path)
        for deck in ("magic", "klayout"):
            assert r[deck].returncode == 0, r[deck].stdout + r[deck].stderr
    else:
        r = {"lydrc": u.gate("lydrc", arr / "dmg.gds", "dmg", arr / "dmg")}
    ly = r["lydrc"]
    if case == "at_rule":
        assert ly.returncode == 0, ly.stdout + ly.stderr
    else:
        assert ly.returncode == 1, ly.stdout + ly.stderr
        assert [rule for _, rule in u.rule_counts(ly.stdout)] == ["npc.4"], ly.stdout
        total, rules = u.drcgate.read_klayout_report(arr / "dmg.lydrc.rpt", "dmg", u.drcgate.DECK_LYDRC)
        assert total >= 1 and list(rules) == ["npc.4"]


# ------------------------------------------------------------ the arrays themselves

H = 544          # row height of the small test cells, Magic units (2.72 um)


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


def placements(gds, top, boxes):
    """(row bottom, left, right, cell, orientation) of each instance (um), from the array's GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    out = []
    for inst in ly.cell(top).each_inst():
        c = inst.cell.name
        x0, y0, x1, y1 = boxes[c]
        placed = inst.dcplx_trans * kdb.DBox(x0 * UNIT_UM, y0 * UNIT_UM, x1 * UNIT_UM, y1 * UNIT_UM)
        out.append((round(placed.bottom, 3), round(placed.left, 3), round(placed.right, 3), c,
                    ORIENT[str(inst.trans).split()[0]]))
    return sorted(out)


def rows_of(pl):
    """The placed rows from the bottom up: (row orientation N or MX, [(left, right, cell,
    orientation)]), each row abutting from x 0, the rows stacked one row height apart."""
    by_y = {}
    for y, x0, x1, c, o in pl:
        by_y.setdefault(y, []).append((x0, x1, c, o))
    ys = sorted(by_y)
    assert len({round(b - a, 3) for a, b in zip(ys, ys[1:])}) <= 1, ys
    rows = []
    for y in ys:
        row = by_y[y]
        # Abutting, no gap and no overlap, starting at 0.
        assert row[0][0] == 0.0 and all(a[1] == b[0] for a, b in zip(row, row[1:])), row
        flipped = {o in ("MX", "R180") for _, _, _, o in row}
        assert len(flipped) == 1, f"row at y {y} mixes orientations"
        rows.append(("MX" if flipped.pop() else "N", row))
    return rows


def inner_edges(row):
    """x of each cell edge of a placed row, its two ends left out."""
    return {x1 for _, x1, _, _ in row[:-1]}


def runs(row, tap):
    """Widths (um) of the runs of cells between taps of a placed row, its ends included."""
    out, start = [], 0.0
    for x0, x1, c, _ in row:
        if c == tap:
            out.append(round(x0 - start, 3))
            start = x1
    return out + [round(row[-1][1] - start, 3)]


def expected_row(seq, splits, tap):
    """The row the sequence makes: a tap at each end and at each split, the runs on either side
    of a split sharing the cell at the split."""
    row, prev = [(tap, "N")], 0
    for i in splits:
        row += seq[prev:i + 1] + [(tap, "N")]
        prev = i
    return row + seq[prev:] + [(tap, "N")]


def check_array(folder, name, boxes, project, kit, plan):
    """The array's one sequence holds every wanted ordered pair exactly once and nothing else, no
    more than two one-site cells side by side; its sequence row is that sequence cut into
    tap-ended runs no wider than the tap distance; the GDS places the rows of `plan` (index,
    orientation, content) abutting, each shared rail between a sequence row and a facing row,
    the facing row as wide, its runs within the tap distance, and no inner cell edge of a
    sequence row at an inner cell edge of the facing row across a rail."""
    s = u.drcgate.read_sequence(folder / f"{name}.sequence")
    seq, tap = s["sequence"], s["tap"]
    pv = [(c, v) for c in project for v in ("N", "MY")]
    kv = [(k, v) for k in kit for v in ("N", "MY")]
    want = set(itertools.product(pv, pv)) | set(itertools.product(pv, kv)) | set(itertools.product(kv, pv))
    pairs = list(zip(seq, seq[1:]))
    assert len(pairs) == len(set(pairs)), "a pair stands twice"
    assert set(pairs) == want, (want - set(pairs), set(pairs) - want)
    # Both orders, both variants, every kit cell on both sides of every project cell.
    for a, b in itertools.product(pv, pv):
        assert (a, b) in pairs and (b, a) in pairs
    for a, k in itertools.product(pv, kv):
        assert (a, k) in pairs and (k, a) in pairs
    # Size: P*P + 2*P*K + 1 cells for P project and K kit variants.
    assert len(seq) == len(pv) ** 2 + 2 * len(pv) * len(kv) + 1
    site = min(x1 - x0 for x0, _, x1, _ in boxes.values())
    one_site = [(boxes[c][2] - boxes[c][0]) == site for c, _ in seq]
    assert not any(all(one_site[i:i + 3]) for i in range(len(seq) - 2)), "three one-site cells side by side"
    assert s["row"] == expected_row(seq, s["splits"], tap)
    # Every pair of the sequence stands side by side in the row.
    assert set(pairs) <= set(zip(s["row"], s["row"][1:]))
    assert s["plan"] == plan

    rows = rows_of(placements(folder / f"{name}.gds", name, boxes))
    assert [o for o, _ in rows] == [o for _, o, _ in sorted(plan)]
    content = [c for _, _, c in sorted(plan)]
    for (orient, row), what in zip(rows, content):
        cells = s["row"] if what == "sequence" else s["facing"]
        assert [(c, o) for _, _, c, o in row] == [(c, IN_ROW[orient][v]) for c, v in cells]
    assert len({row[-1][1] for _, row in rows}) == 1, "rows of unequal width"
    for (_, below), (_, above), pair in zip(rows, rows[1:], zip(content, content[1:])):
        assert set(pair) == {"sequence", "facing"}, content
        # Across the rail every cell edge faces the inside of a cell.
        assert inner_edges(below) & inner_edges(above) == set()
    seq_row = rows[content.index("sequence")][1]
    assert s["edges"] == len(inner_edges(seq_row)) and s["shared"] == []
    # Latch-up: no run between two taps wider than the tap distance, unless one pair of the
    # sequence alone is wider (it cannot be split); the facing row's runs, its ends too.
    run = []
    for x0, x1, c, _ in seq_row:
        if c == tap:
            if run:
                width = run[-1][1] - run[0][0]
                assert width <= s["distance_um"] + 1e-9 or len(run) <= 2, (width, run)
            run = []
        else:
            run.append((x0, x1, c))
    facing_row = rows[content.index("facing")][1]
    assert max(runs(facing_row, tap)) <= s["distance_um"] + 1e-9
    return s


def fake_array(tmp_path, widths, project, kit, name="arr", template="t272", tap=TAP):
    dirs = [write_cell(tmp_path, c, widths[c]) for c in project]
    args = ["arrays", "array", name, tmp_path / "out", "--cells", *dirs, "--tap", tap,
            "--template", template]
    if kit:
        kd = tmp_path / "kit"
        for k in kit:
            write_cell(kd, k, widths[k])
            shutil.copy(kd / k / f"{k}.mag", kd)
        args += ["--kitdir", kd, "--kit", *kit]
    return u.gate(*args)


# Made-up widths (Magic units, 92 a site): project cells of 5 and 2 sites and the one-site tap,
# kit cells of 16, 1 and 9 sites.
WIDTHS = {"ca": 460, "cb": 184, TAP: 92, "ka": 1472, "kb": 92, "kc": 828}


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("kit", [[], ["ka", "kb"]])
def test_array_pairs_every_variant_once_in_tap_ended_runs(t, kit, tmp_path):
    project = ["ca", "cb", TAP]
    r = fake_array(tmp_path, WIDTHS, project, kit, template=t)
    assert r.returncode == 0, r.stdout + r.stderr
    boxes = {c: (0, 0, WIDTHS[c], H) for c in project + kit}
    s = check_array(tmp_path / "out", "arr", boxes, project, kit, array_plan(t))
    if kit:
        # The wide kit cell makes runs longer than the tap distance: the row is cut.
        assert s["splits"], s


@pytest.mark.parametrize("n_project,n_kit", [(2, 0), (3, 0), (2, 1), (2, 3), (3, 2)])
def test_array_size_grows_with_the_square_of_the_cell_count(n_project, n_kit, tmp_path):
    project = [TAP, "ca", "cb"][:n_project]
    kit = ["ka", "kb", "kc"][:n_kit]
    r = fake_array(tmp_path, WIDTHS, project, kit)
    assert r.returncode == 0, r.stdout + r.stderr
    s = u.drcgate.read_sequence(tmp_path / "out" / "arr.sequence")
    p, k = 2 * n_project, 2 * n_kit
    assert len(s["sequence"]) == p * p + 2 * p * k + 1
    check_array(tmp_path / "out", "arr", {c: (0, 0, WIDTHS[c], H) for c in project + kit}, project,
                kit, array_plan("t272"))


def test_array_of_one_site_cells_alone_fails(tmp_path):
    # No cell wider than one site: no facing row could bridge the sequence's cell edges.
    r = fake_array(tmp_path, WIDTHS, [TAP], ["kb"])
    assert r.returncode == 1 and "no project cell wider than one site" in r.stderr, r.stdout + r.stderr


def test_array_without_a_facing_row_fails(tmp_path):
    # These made-up widths leave a stretch of the sequence row that no row of these cells can
    # cross without a cell edge at one of its edges (rows.tcl searches every such row).
    r = fake_array(tmp_path, WIDTHS, [TAP, "ca", "cb"], ["kc", "kb"])
    assert r.returncode == 1 and "no facing row" in r.stderr, r.stdout + r.stderr
    assert not (tmp_path / "out" / "arr.gds").exists()


@pytest.mark.parametrize("t", TEMPLATES)
def test_sandwich_is_tap_cell_tap(t, tmp_path):
    widths = {"ca": 276, TAP: 92}
    dirs = [write_cell(tmp_path, c, widths[c]) for c in ("ca", TAP)]
    r = u.gate("arrays", "sandwich", "sw", tmp_path / "out", "--cells", *dirs, "--dut", "ca",
               "--tap", TAP, "--template", t)
    assert r.returncode == 0, r.stdout + r.stderr
    rows = rows_of(placements(tmp_path / "out" / "sw.gds", "sw", {c: (0, 0, w, H) for c, w in widths.items()}))
    even, first = block_rule(t)
    assert [o for o, _ in rows] == ([first, OTHER[first]] if even else ["N"])
    for o, row in rows:
        assert [(x0, c, v) for x0, _, c, v in row] == [(0.0, TAP, IN_ROW[o]["N"]), (0.46, "ca", IN_ROW[o]["N"]),
                                                     (1.84, TAP, IN_ROW[o]["N"])]


def test_array_with_cells_of_unequal_height_fails(tmp_path):
    dirs = [write_cell(tmp_path, "ca", 276), write_cell(tmp_path, "cb", 184, height=476),
            write_cell(tmp_path, TAP, 92)]
    r = u.gate("arrays", "array", "arr", tmp_path / "out", "--cells", *dirs, "--tap", TAP,
               "--template", "t272")
    assert r.returncode == 1 and "rails would not line up" in r.stderr, r.stdout + r.stderr


def test_array_with_cell_without_abutment_box_fails(tmp_path):
    dirs = [write_cell(tmp_path, "ca", 276), write_cell(tmp_path, "cb", 184, fixed=False),
            write_cell(tmp_path, TAP, 92)]
    r = u.gate("arrays", "array", "arr", tmp_path / "out", "--cells", *dirs, "--tap", TAP,
               "--template", "t272")
    assert r.returncode == 1 and "FIXED_BBOX" in r.stderr, r.stdout + r.stderr


def test_array_with_missing_cell_fails(tmp_path):
    d = write_cell(tmp_path, TAP, 92)
    r = u.gate("arrays", "array", "arr", tmp_path / "out", "--cells", d, tmp_path / "nothing",
               "--tap", TAP, "--template", "t272")
    assert r.returncode == 1 and "FAIL" in r.stderr, r.stdout + r.stderr


@pytest.mark.parametrize("args,why", [
    (["--tap", TAP], "--template"),                          # no template: no tap distance
    (["--tap", TAP, "--template", "t999"], "unknown template"),  # an unknown template
    (["--tap", "ca", "--template", "t272"], "tap cell"),     # not the template's tap cell
    (["--tap", "kx", "--template", "t272"], "tap cell"),     # a tap not among the cells
])
def test_array_without_its_tap_distance_fails(tmp_path, args, why):
    dirs = [write_cell(tmp_path, c, WIDTHS[c]) for c in ("ca", TAP)]
    r = u.gate("arrays", "array", "arr", tmp_path / "out", "--cells", *dirs, *args)
    assert r.returncode == 1 and why in r.stderr, r.stdout + r.stderr


@pytest.fixture(scope="module")
def clean_sequence(tmp_path_factory):
    d = tmp_path_factory.mktemp("seq")
    r = fake_array(d, WIDTHS, ["ca", TAP], ["ka"])
    assert r.returncode == 0, r.stdout + r.stderr
    return d / "out" / "arr.sequence"


@pytest.mark.parametrize("edit", [
    ("end\n", ""),                                  # truncated: no end line
    ("sequence ", "sequence 1"),                    # the count disagrees
    ("splits", "splitz"),                           # an unparsed line
    ("cell ca N\n", "cell ca R90\n"),               # an unknown variant
    ("facing ", "facing 1"),                        # the facing row's count disagrees
    ("rowplan 1 ", "rowplan x "),                   # a row plan without its index
    ("edges ", "edgez "),                           # no check of the cell edges
    (" shared 0", " shared 1"),                     # a shared edge counted but not named
])
def test_garbled_sequence_fails(clean_sequence, tmp_path, edit):
    text = clean_sequence.read_text()
    assert edit[0] in text
    bad = tmp_path / "bad.sequence"
    bad.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(u.drcgate.GateError):
        u.drcgate.read_sequence(bad)


def test_missing_sequence_fails(tmp_path):
    with pytest.raises(u.drcgate.GateError, match="no sequence file"):
        u.drcgate.read_sequence(tmp_path / "none.sequence")


# ------------------------------------------------------------ the rows (rows.tcl), made-up widths

SITE = 92        # one site, Magic units


def facing(row, widths, cands, spares=(), tap="t", dist=30 * SITE):
    """rows.tcl's arr_facing_row on made-up items; (ok, facing row as [(cell, variant)] or the
    error message)."""
    ok, out = u.rows_proc("arr_facing_row", row, widths, cands, list(spares), tap, dist)
    return ok, [tuple(i) for i in u.tcl_list(out)] if ok else out


def edges_of(row, widths):
    xs, x = [], 0
    for c, _ in row:
        x += widths[c]
        xs.append(x)
    return xs


def check_facing(row, got, widths, tap, dist):
    """The facing row is as wide as the row, shares none of its inner cell edges, and keeps each
    run between its taps (its ends too) within dist."""
    a, b = edges_of(row, widths), edges_of(got, widths)
    assert a[-1] == b[-1]
    assert set(a[:-1]) & set(b[:-1]) == set(), (row, got)
    run = 0
    for c, _ in got:
        run = 0 if c == tap else run + widths[c]
        assert run <= dist, got


def facing_exists(row, widths, cands, tap, dist):
    """Whether any facing row exists: every row of the cands searched, apart from rows.tcl."""
    xs = list(itertools.accumulate(widths[c] for c, _ in row))
    end, taken = xs[-1], set(xs[:-1])

    @functools.lru_cache(maxsize=None)
    def finish(x, run):
        if x == end:
            return True
        for c, _ in cands:
            x2, run2 = x + widths[c], 0 if c == tap else run + widths[c]
            if x2 <= end and run2 <= dist and (x2 == end or x2 not in taken) and finish(x2, run2):
                return True
        return False
    return finish(0, 0)


def made_up_row(text):
    return [(c, "N") for c in text.split()]


# Made-up cells: the tap t and a filler o of one site, a of three, w of five, b of eight.
MADE_UP_WIDTHS = {"t": SITE, "o": SITE, "a": 3 * SITE, "w": 5 * SITE, "b": 8 * SITE}
# Rows with one-site cells side by side (two, and a tap between two) and in runs, as arrays.tcl
# cuts the sequence.
ONE_SITE_ROW = made_up_row("t b o o b t o b o t b a o t")
ALL_B_ROW = made_up_row("t b b b b t")


@pytest.mark.parametrize("row", [ONE_SITE_ROW, made_up_row("t b o t o b a o o b t"), ALL_B_ROW,
                                 made_up_row("t a o o a t a o t o a t")])
@pytest.mark.parametrize("cands", ["w a o t", "a o t", "w t", "w o t", "b o t"])
def test_facing_row_exists_where_a_search_of_every_row_finds_one(row, cands):
    items = made_up_row(cands)
    ok, got = facing(row, MADE_UP_WIDTHS, items, dist=8 * SITE)
    assert ok == facing_exists(row, MADE_UP_WIDTHS, items, "t", 8 * SITE), got
    if ok:
        check_facing(row, got, MADE_UP_WIDTHS, "t", 8 * SITE)


def test_facing_row_bridges_one_site_cells_side_by_side():
    ok, got = facing(ONE_SITE_ROW, MADE_UP_WIDTHS, made_up_row("w a o t"), dist=8 * SITE)
    assert ok, got
    check_facing(ONE_SITE_ROW, got, MADE_UP_WIDTHS, "t", 8 * SITE)
    # It cannot begin with a one-site cell: the row's first edge is one site in.
    assert MADE_UP_WIDTHS[got[0][0]] > SITE


def test_facing_row_takes_spares_only_where_it_must():
    ok, got = facing(ONE_SITE_ROW, MADE_UP_WIDTHS, made_up_row("w a o t"), spares=made_up_row("b"),
                     dist=8 * SITE)
    assert ok and ("b", "N") not in got, got
    # Without the five-site cell the row needs it as a spare.
    ok, got = facing(ONE_SITE_ROW, MADE_UP_WIDTHS, made_up_row("a o t"), spares=made_up_row("w"),
                     dist=8 * SITE)
    assert ok and ("w", "N") in got, got
    check_facing(ONE_SITE_ROW, got, MADE_UP_WIDTHS, "t", 8 * SITE)


def test_facing_row_keeps_its_runs_within_the_tap_distance():
    ok, got = facing(ALL_B_ROW, MADE_UP_WIDTHS, made_up_row("w t"), dist=8 * SITE)
    assert ok, got
    check_facing(ALL_B_ROW, got, MADE_UP_WIDTHS, "t", 8 * SITE)
    assert ("t", "N") in got


@pytest.mark.parametrize("row,widths,cands,why", [
    # Only one-site cells on either side: every edge of one row is an edge of the other.
    ([("t", "N"), ("o", "N"), ("t", "N")], {"t": SITE, "o": SITE}, [("o", "N"), ("t", "N")],
     "no facing row"),
    # A stretch of five sites with edges at three sites in a row, again and again, that cells of
    # one, three and eight sites cannot cross (as the T272 project cells alone could not cross
    # the all-pairs sequence row).
    ([("t", "N")] + [("o", "N"), ("o", "MY"), ("a", "N")] * 6 + [("t", "N")],
     {"t": SITE, "o": SITE, "a": 3 * SITE, "b": 8 * SITE}, [("a", "N"), ("b", "N"), ("t", "N")],
     "no facing row"),
    # Cells wide enough, but no tap can stand where the runs need one.
    ([("t", "N")] + [("a", "N")] * 12 + [("t", "N")], {"t": SITE, "a": 3 * SITE, "w": 5 * SITE},
     [("w", "N")], "no facing row"),
])
def test_facing_row_that_does_not_exist_fails(row, widths, cands, why):
    ok, out = facing(row, widths, cands, dist=10 * SITE)
    assert not ok and why in out, out


def pair_sequence(items, widths, np):
    ok, out = u.rows_proc("arr_pair_sequence", items, widths, np, SITE)
    return ok, [tuple(i) for i in u.tcl_list(out)] if ok else out


@pytest.mark.parametrize("project,kit", [(["a", "o"], []), (["a", "b", "o", "t"], []),
                                         (["a", "b", "o"], ["k", "q"]), (["a", "b", "o"], ["q"])])
def test_pair_sequence_holds_each_pair_once_and_no_three_one_site_cells(project, kit):
    widths = {"a": 3 * SITE, "b": 8 * SITE, "o": SITE, "t": SITE, "k": 9 * SITE, "q": SITE}
    items = [(c, v) for c in project + kit for v in ("N", "MY")]
    np = 2 * len(project)
    ok, seq = pair_sequence(items, widths, np)
    assert ok, seq
    pv, kv = items[:np], items[np:]
    want = set(itertools.product(pv, pv)) | set(itertools.product(pv, kv)) | set(itertools.product(kv, pv))
    pairs = list(zip(seq, seq[1:]))
    assert len(pairs) == len(set(pairs)) and set(pairs) == want
    one = [widths[c] == SITE for c, _ in seq]
    assert not any(all(one[i:i + 3]) for i in range(len(one) - 2)), seq


@pytest.mark.parametrize("project,kit,why", [
    (["o", "t"], ["k"], "no project cell wider than one site"),
    # One wide project cell (two variants) cannot stand between the pairs of six one-site ones.
    (["a", "o", "t", "u"], [], "too many pairs of narrow cells"),
])
def test_pair_sequence_that_cannot_keep_one_site_cells_apart_fails(project, kit, why):
    widths = {"a": 3 * SITE, "o": SITE, "t": SITE, "u": SITE, "k": 9 * SITE}
    items = [(c, v) for c in project + kit for v in ("N", "MY")]
    ok, out = pair_sequence(items, widths, 2 * len(project))
    assert not ok and why in out, out


@pytest.mark.parametrize("spec,rows", [
    (["any"], [["-1", "MX", "facing"], ["0", "N", "sequence"], ["1", "MX", "facing"]]),
    (["even", "first", "N"], [["0", "N", "sequence"], ["1", "MX", "facing"], ["2", "N", "sequence"],
                              ["3", "MX", "facing"]]),
    (["even", "first", "FS"], [["0", "MX", "sequence"], ["1", "N", "facing"], ["2", "MX", "sequence"],
                               ["3", "N", "facing"]]),
])
def test_array_rows_follow_the_row_rule(spec, rows):
    ok, rule = u.rows_proc("arr_block_rule", spec)
    assert ok, rule
    ok, out = u.rows_proc("arr_array_rows", u.tcl_list(rule))
    assert ok and u.tcl_list(out) == rows, out


@pytest.mark.parametrize("spec", [["even"], ["odd"], ["even", "first", "S"], ["any", "first", "N"]])
def test_unknown_row_rule_fails(spec):
    ok, out = u.rows_proc("arr_block_rule", spec)
    assert not ok and "block_rows" in out, out


@pytest.mark.parametrize("spec,orients,why", [
    (["even", "first", "N"], ["N", "MX", "N"], "even number"),
    (["even", "first", "N"], ["MX", "N"], "first row MX"),
    (["any"], ["N", "N"], "share no rail"),
    (["even", "first", "N"], ["N", "MX", "MX", "N"], "share no rail"),
])
def test_fixed_rows_against_the_row_rule_fail(spec, orients, why):
    ok, rule = u.rows_proc("arr_block_rule", spec)
    ok, out = u.rows_proc("arr_check_row_orients", u.tcl_list(rule), orients)
    assert not ok and why in out, out


# ------------------------------------------------------------ the fixed mixed array (T272)

def case_edges(row, widths):
    """{x: (cell left of x, cell right of x)} over the inner cell edges of a case row."""
    out, x = {}, 0
    for (left, _), (right, _) in zip(row, row[1:]):
        x += widths[left]
        out[x] = (left, right)
    return out


def corners(rows, widths, project, kit):
    """What the rows set at each shared rail: {(P, rail, side)}, P a project cell at an edge x
    where one row goes kit -> project and the row across the rail goes project -> kit, side
    `after kit` (P begins at x) or `before kit` (P ends at x); {(P, rail)} where P stands
    diagonally across P there (the corner the HVTP bands close); the kit cells at those edges."""
    seen, diagonal, kit_at = set(), set(), set()
    for (o1, r1), (o2, r2) in zip(rows, rows[1:]):
        # A row N's top edge is its VPWR rail, a flipped row's its VGND rail.
        rail = "VPWR" if o1 == "N" else "VGND"
        e1, e2 = case_edges(r1, widths), case_edges(r2, widths)
        for x in e1.keys() & e2.keys():
            for (k, p), (q, k2) in ((e1[x], e2[x]), (e2[x], e1[x])):
                if k in kit and p in project and q in project and k2 in kit:
                    seen |= {(p, rail, "after kit"), (q, rail, "before kit")}
                    kit_at |= {k, k2}
                    if p == q:
                        diagonal.add((p, rail))
    return seen, diagonal, kit_at


def kit_widths():
    return {k: b[2] - b[0] for k, b in ((k, u.fixed_bbox(u.KIT_MAG / f"{k}.mag")) for k in KIT_CELLS)}


@pytest.mark.parametrize("t", KIT_TEMPLATES)
def test_mixed_case_is_what_its_generator_writes(t):
    p = subprocess.run([sys.executable, str(u.CASES / f"mixed_{t}.py")], capture_output=True,
                       text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    assert p.stdout == mixed_case(t).read_text(), f"rerun tests/cases/drc/mixed_{t}.py"


@pytest.mark.parametrize("t", KIT_TEMPLATES)
def test_mixed_case_sets_each_project_cell_at_the_four_corners(t):
    # Library specification, §8: each project cell diagonally against kit -> project and
    # project -> kit edges at a shared VPWR and a shared VGND rail, beside the kit cells.
    rows = u.read_case_rows(mixed_case(t))
    widths = {c: b[2] - b[0] for c, b in built_boxes(t).items()}
    seen, diagonal, kit_at = corners(rows, widths, CELLS, KIT_CELLS)
    want = {(p, rail, side) for p in CELLS for rail in ("VPWR", "VGND")
            for side in ("after kit", "before kit")}
    assert want - seen == set()
    assert {(p, rail) for p in CELLS for rail in ("VPWR", "VGND")} - diagonal == set()
    assert set(KIT_CELLS) - kit_at == set()
    # As a block could hold it: an even number of rows, the first N, N and FS in turn (§4);
    # a tap at each row end, runs within the tap distance, the rows ending together.
    even, first = block_rule(t)
    orients = [ROW_ORIENT[o] for o, _ in rows]
    assert (len(rows) % 2 == 0 or not even) and orients[0] == first
    assert all(a != b for a, b in zip(orients, orients[1:]))
    dist = u.tap_distance_um(t) / UNIT_UM
    for _, row in rows:
        assert row[0][0] == TAP and row[-1][0] == TAP
        run = 0
        for c, _ in row:
            run = 0 if c == TAP else run + widths[c]
            assert run <= dist, row
    assert len({sum(widths[c] for c, _ in row) for _, row in rows}) == 1


@pytest.mark.parametrize("t", KIT_TEMPLATES)
def test_built_mixed_array_places_the_case(t):
    rows = u.read_case_rows(mixed_case(t))
    placed = rows_of(placements(BUILD / t / "arrays" / "mixed.gds", "mixed", built_boxes(t)))
    assert [o for o, _ in placed] == [ROW_ORIENT[o] for o, _ in rows]
    for (o, row), (_, case_row) in zip(placed, rows):
        assert [(c, v) for _, _, c, v in row] == [(c, IN_ROW[o][f]) for c, f in case_row]


TOP_CELLS = u.TOP / "cells"


def hvtp_boxes(gds, top):
    """Number of HVTP shapes (78/44) in a cell's GDS, its subcells included."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    layer = ly.find_layer(78, 44)
    return 0 if layer is None else kdb.Region(ly.cell(top).begin_shapes_rec(layer)).count()


BAND_PATCH = u.CASES / "templates_t272_band_without_ir_inv_1.patch"
BANDLESS = "ir_inv_1"
HVTP_RULES = {"hvtp.1", "hvtp.2"}


def built_klayout_rules(t, name):
    """Rule counts of the gates' own KLayout reports on a built layout, per deck."""
    d = BUILD / t / "arrays"
    return {deck: u.drcgate.read_klayout_report(d / f"{name}.{suffix}.rpt", name, deck)[1]
            for suffix, deck in (("klayout_drc", u.drcgate.DECK_MR), ("lydrc", u.drcgate.DECK_LYDRC))}


@pytest.mark.parametrize("t", KIT_TEMPLATES)
def test_mixed_array_catches_a_cell_without_its_hvtp_band(t, tmp_path):
    # The gates' own reports: no layout built from the library shows an HVTP rule on either
    # KLayout deck, the fixed mixed array included, so the band left out is what fires it
    # (each layout's whole verdict is test_built_layout_passes_all_three_decks' and the
    # verdict table's, tests/test_verdicts.py).
    for tt in TEMPLATES:
        for name in layouts(tt):
            for deck, rules in built_klayout_rules(tt, name).items():
                assert HVTP_RULES.isdisjoint(rules), (tt, name, deck, rules)
    # The deliberate test bug: a copy of the retargeter whose template file leaves ir_inv_1 out
    # of T272's HVTP band (and no other cell of the library) emits ir_inv_1.
    work = copy_retargeter(tmp_path / "src")
    apply_patch(BAND_PATCH, work / "templates" / "templates.tcl")
    script = (f"source {{{work / 'templates' / 'templates.tcl'}}}\n"
              f"set p [dict get [ir::templates::get {t}] hvtp_policy]\n"
              f"foreach c {{{' '.join(CELLS)}}} {{ set n 0; foreach g [lindex $p 4] "
              f"{{ if {{[string match $g $c]}} {{ set n 1 }} }}; puts \"$c $n\" }}\n")
    p = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    assert dict(ln.split() for ln in p.stdout.splitlines()) == {c: str(int(c != BANDLESS)) for c in CELLS}
    cells = tmp_path / "cells"
    r = subprocess.run([str(work / "retarget" / "emit.sh"), str(TOP_CELLS / BANDLESS / f"{BANDLESS}.tcl"), t,
                        str(cells / BANDLESS)], capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    assert hvtp_boxes(cells / BANDLESS / f"{BANDLESS}.gds", BANDLESS) == 0
    # The fixed mixed array with that ir_inv_1 in place of the built one.
    dirs = [cells / c if c == BANDLESS else BUILD / t / c for c in CELLS]
    arr = tmp_path / "arrays"
    r = u.gate("arrays", "fixed", "mixed", arr, "--cells", *dirs, "--tap", TAP, "--template", t,
               "--kitdir", u.KIT_MAG, "--kit", *KIT_CELLS, "--case", mixed_case(t))
    assert r.returncode == 0, r.stdout + r.stderr
    for deck in ("klayout", "lydrc"):
        k = u.gate(deck, arr / "mixed.gds", "mixed", arr / "mixed")
        fired = {rule for _, rule in u.rule_counts(k.stdout)}
        assert k.returncode == 1 and fired & HVTP_RULES, k.stdout + k.stderr


# ------------------------------------------------------------ the random arrays' rows (the score)

def random_arrays():
    sys.path.insert(0, str(u.GATE.parent))
    import random_arrays as ra
    return ra


def test_random_arrays_are_blocks_like_the_reviews():
    # signoff/drc/random_arrays.py (make drc-score): for each seed, the same rows every time, as
    # a T272 block holds them (an even number of rows, the first N, N and FS in turn, ending
    # together), of project and kit cells, a tap at each row end and no run between taps wider
    # than the spacing.
    ra = random_arrays()
    t = KIT_TEMPLATES[0]
    widths = {c: b[2] - b[0] for c, b in built_boxes(t).items()}
    (fill,) = [c for c in CELLS if u.library.kind(c) == "fill"]
    pool = CELLS + KIT_CELLS
    spacing = ra.TAP_SPACING_UM / UNIT_UM
    for seed in range(ra.SEEDS[0], ra.SEEDS[1] + 1):
        rows = ra.random_rows(seed, pool, widths, TAP, fill)
        assert rows == ra.random_rows(seed, pool, widths, TAP, fill)
        assert [o for o, _ in rows] == ["N", "FS"] * (ra.ROWS // 2) and ra.ROWS % 2 == 0
        assert len({sum(widths[c] for c, _ in r) for _, r in rows}) == 1
        for _, r in rows:
            assert r[0] == (TAP, "N") and r[-1] == (TAP, "N")
            run = 0
            for c, _ in r:
                run = 0 if c == TAP else run + widths[c]
                assert run <= spacing
        assert {c for _, r in rows for c, _ in r} <= set(pool)
    # The seeds differ, and the flips are drawn.
    first = ra.random_rows(1, pool, widths, TAP, fill)
    assert first != ra.random_rows(2, pool, widths, TAP, fill)
    assert {f for _, r in first for _, f in r} == {"N", "MY"}
