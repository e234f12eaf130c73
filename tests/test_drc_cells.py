"""DRC gates on the project's built cells (Library specification, §8, first three rows), the
layouts signoff/drc/arrays.tcl builds, and the damaged copies "a spacing cut below the rule" (§8)
and an NPC band moved toward the nfet gate (npc.4, which only the third deck holds).

Tests that need the built cells (`make library`, which runs `make drc`) FAIL when they are missing.
"""
import itertools
import shutil
import subprocess
import sys

import pytest

import drc_util as u
from conftest import BUILD

CELLS, TEMPLATES, TAP = u.CELLS, u.TEMPLATES, u.TAP
KIT_TEMPLATES = u.mk_list("DRC_KIT_TEMPLATES")
KIT_CELLS = u.mk_list("DRC_KIT_CELLS")
# Library specification, §8, first row: the kit cells every project cell stands beside (T272).
SPEC_KIT = ["sky130_fd_sc_hd__" + c for c in
            ("inv_1", "nand2_1", "dfxtp_1", "mux2_1", "tapvpwrvgnd_1", "fill_1")]
UNIT_UM = 0.005  # Magic units of a magscale 1 2 layout
ORIENT = {"r0": "N", "m90": "MY", "m0": "MX", "r180": "R180"}
FLIPPED = {"N": "MX", "MY": "R180"}   # a variant's orientation in a flipped (FS) row


def layouts(t):
    return [f"sandwich_{c}" for c in CELLS] + ["array"]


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


@pytest.mark.parametrize("t", TEMPLATES)
def test_built_array_holds_every_pair(t):
    d = BUILD / t / "arrays"
    kit = KIT_CELLS if t in KIT_TEMPLATES else []
    assert (d / "array.sequence").is_file(), f"missing {d / 'array.sequence'} (run make drc)"
    boxes = {c: u.fixed_bbox(BUILD / t / c / f"{c}.mag") for c in CELLS}
    boxes.update({k: u.fixed_bbox(u.KIT_MAG / f"{k}.mag") for k in kit})
    check_array(d, "array", boxes, CELLS, kit)


# ------------------------------------------------------------ the damaged copies

def copy_cells(t, tmp_path):
    for c in ("ir_inv_1", TAP):
        src = BUILD / t / c
        assert (src / f"{c}.mag").is_file(), f"missing built cell {src} (run make library)"
        shutil.copytree(src, tmp_path / c)
    return tmp_path / "ir_inv_1"


def damaged_sandwich(tmp_path, inv):
    arr = tmp_path / "arrays"
    r = u.gate("arrays", "sandwich", "dmg", arr, "--cells", inv, tmp_path / TAP,
               "--dut", "ir_inv_1", "--tap", TAP)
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
    r = run_three(damaged_sandwich(tmp_path, inv), inv, tmp_path)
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
    arr = damaged_sandwich(tmp_path, inv)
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


def expected_row(seq, splits, tap):
    """The row the sequence makes: a tap at each end and at each split, the runs on either side
    of a split sharing the cell at the split."""
    row, prev = [(tap, "N")], 0
    for i in splits:
        row += seq[prev:i + 1] + [(tap, "N")]
        prev = i
    return row + seq[prev:] + [(tap, "N")]


def check_array(folder, name, boxes, project, kit):
    """The array's one sequence holds every wanted ordered pair exactly once and nothing else;
    its row is that sequence cut into tap-ended runs no wider than the tap distance; the GDS
    places the row three times (N in the middle, flipped above and below), abutting."""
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
    assert s["row"] == expected_row(seq, s["splits"], tap)
    # Every pair of the sequence stands side by side in the row.
    assert set(pairs) <= set(zip(s["row"], s["row"][1:]))

    pl = placements(folder / f"{name}.gds", name, boxes)
    rows = {}
    for y, x0, x1, c, o in pl:
        rows.setdefault(y, []).append((x0, x1, c, o))
    ys = sorted(rows)
    assert len(ys) == 3, ys
    h = round(ys[1] - ys[0], 3)
    assert round(ys[2] - ys[1], 3) == h
    mid = rows[ys[1]]
    assert [(c, o) for _, _, c, o in mid] == s["row"]
    for y in (ys[0], ys[2]):
        # The rows above and below: the same cells flipped about their shared rail.
        assert [(c, o) for _, _, c, o in rows[y]] == [(c, FLIPPED[v]) for c, v in s["row"]]
    for row in rows.values():
        # Abutting, no gap and no overlap, starting at 0.
        assert row[0][0] == 0.0 and all(a[1] == b[0] for a, b in zip(row, row[1:]))
    # Latch-up: no run between two taps wider than the tap distance, unless one pair of the
    # sequence alone is wider (it cannot be split).
    run = []
    for x0, x1, c, _ in mid:
        if c == tap:
            if run:
                width = run[-1][1] - run[0][0]
                assert width <= s["distance_um"] + 1e-9 or len(run) <= 2, (width, run)
            run = []
        else:
            run.append((x0, x1, c))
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


WIDTHS = {"ca": 276, "cb": 184, TAP: 92, "ka": 1472, "kb": 92, "kc": 828}


@pytest.mark.parametrize("kit", [[], ["ka", "kb"]])
def test_array_pairs_every_variant_once_in_tap_ended_runs(kit, tmp_path):
    project = ["ca", "cb", TAP]
    r = fake_array(tmp_path, WIDTHS, project, kit)
    assert r.returncode == 0, r.stdout + r.stderr
    boxes = {c: (0, 0, WIDTHS[c], H) for c in project + kit}
    s = check_array(tmp_path / "out", "arr", boxes, project, kit)
    if kit:
        # The wide kit cell makes runs longer than the tap distance: the row is cut.
        assert s["splits"], s


@pytest.mark.parametrize("n_project,n_kit", [(1, 0), (2, 0), (3, 0), (1, 1), (2, 3), (3, 2)])
def test_array_size_grows_with_the_square_of_the_cell_count(n_project, n_kit, tmp_path):
    project = [TAP, "ca", "cb"][:n_project]
    kit = ["ka", "kb", "kc"][:n_kit]
    r = fake_array(tmp_path, WIDTHS, project, kit)
    assert r.returncode == 0, r.stdout + r.stderr
    s = u.drcgate.read_sequence(tmp_path / "out" / "arr.sequence")
    p, k = 2 * n_project, 2 * n_kit
    assert len(s["sequence"]) == p * p + 2 * p * k + 1
    check_array(tmp_path / "out", "arr", {c: (0, 0, WIDTHS[c], H) for c in project + kit}, project, kit)


def test_sandwich_is_tap_cell_tap(tmp_path):
    widths = {"ca": 276, TAP: 92}
    dirs = [write_cell(tmp_path, c, widths[c]) for c in ("ca", TAP)]
    r = u.gate("arrays", "sandwich", "sw", tmp_path / "out", "--cells", *dirs, "--dut", "ca", "--tap", TAP)
    assert r.returncode == 0, r.stdout + r.stderr
    pl = placements(tmp_path / "out" / "sw.gds", "sw", {c: (0, 0, w, H) for c, w in widths.items()})
    assert [(x0, c, o) for _, x0, _, c, o in pl] == [(0.0, TAP, "N"), (0.46, "ca", "N"), (1.84, TAP, "N")]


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
    (["--tap", TAP, "--template", "t999"], "tap_policy"),    # an unknown template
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
