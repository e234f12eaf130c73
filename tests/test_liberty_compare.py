"""Tests of signoff/liberty/compare.py: committed Liberty against the regenerated one
(Library specification, §8: each time figure within 1 % or 0.5 ps, whichever is larger;
each other figure within 1 %). Inputs are the synthetic files in tests/cases/liberty/."""
import pathlib
import shutil

import pytest

from liberty_util import CASES, apply_patch, gate, get_attr, scale_table, set_attr, _rows, \
    _values_span

TT = CASES / "syn_inv__tt_025C_1v80.lib"
SUFFIXES = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


def compare(*files):
    return gate("compare.py", *files)


def set_cell(text, group, i, j, value, pin="Y"):
    a, b = _values_span(text, group, pin)
    rows = _rows(text[a:b])
    rows[i][j] = value
    body = ", \\\n    ".join('"' + ", ".join("%.10g" % x for x in r) + '"' for r in rows)
    return text[:a] + body + text[b:]


def table_value(text, group, i, j, pin="Y"):
    a, b = _values_span(text, group, pin)
    return _rows(text[a:b])[i][j]


def variant(tmp_path, name, edit):
    out = tmp_path / name
    out.write_text(edit(TT.read_text()))
    return out


def test_identical_passes():
    rc, out = compare(TT, TT)
    assert rc == 0, out


# time figure: cell_fall [3][3] is about 0.12 ns, where 1 % (1.2 ps) is above the 0.5 ps floor
@pytest.mark.parametrize("pct,passes", [(1.01, False), (-1.01, False), (0.99, True),
                                        (-0.99, True), (1.00, True), (-1.00, True)])
def test_time_figure_one_percent(tmp_path, pct, passes):
    v = table_value(TT.read_text(), "cell_fall", 3, 3)
    assert v * 0.01 > 0.0005
    r = variant(tmp_path, "r.lib", lambda t: set_cell(t, "cell_fall", 3, 3, v * (1 + pct / 100)))
    rc, out = compare(TT, r)
    assert (rc == 0) == passes, out
    if not passes:
        assert "cell_fall" in out and "[3][3]" in out


# time floor: cell_fall [0][0] is about 15 ps, where 1 % is below the 0.5 ps floor
@pytest.mark.parametrize("dps,passes", [(0.51, False), (-0.51, False), (0.49, True),
                                        (-0.49, True)])
def test_time_floor_half_ps(tmp_path, dps, passes):
    v = table_value(TT.read_text(), "cell_fall", 0, 0)
    assert v * 0.01 < 0.0005
    r = variant(tmp_path, "r.lib", lambda t: set_cell(t, "cell_fall", 0, 0, v + dps * 1e-3))
    rc, out = compare(TT, r)
    assert (rc == 0) == passes, out


# the floor is for times only: a non-time figure of the same size has no floor
@pytest.mark.parametrize("what", ["rise_capacitance", "fall_capacitance", "capacitance",
                                  "cell_leakage_power", "max_capacitance", "rise_power"])
@pytest.mark.parametrize("pct,passes", [(1.01, False), (-1.01, False), (0.99, True),
                                        (-0.99, True)])
def test_other_figure_one_percent(tmp_path, what, pct, passes):
    text = TT.read_text()
    if what == "rise_power":
        v = table_value(text, what, 2, 4)
        r = variant(tmp_path, "r.lib", lambda t: set_cell(t, what, 2, 4, v * (1 + pct / 100)))
    else:
        pin = {"max_capacitance": "Y", "cell_leakage_power": None}.get(what, "A")
        v = get_attr(text, what, pin)
        r = variant(tmp_path, "r.lib", lambda t: set_attr(t, what, v * (1 + pct / 100), pin))
    rc, out = compare(TT, r)
    assert (rc == 0) == passes, out


def test_max_transition_is_a_time(tmp_path):
    # 1.5 ns: 1 % is 15 ps; +1.01 % fails
    r = variant(tmp_path, "r.lib", lambda t: set_attr(t, "max_transition", 1.5 * 1.0101, "Y"))
    rc, out = compare(TT, r)
    assert rc != 0 and "max_transition" in out


def three_corners(tmp_path):
    com, reg = tmp_path / "committed", tmp_path / "regenerated"
    com.mkdir(parents=True)
    reg.mkdir(parents=True)
    for s in SUFFIXES:
        shutil.copy(CASES / f"syn_inv__{s}.lib", com)
        shutil.copy(CASES / f"syn_inv__{s}.lib", reg)
    return com, reg


def test_only_ss_off_fails_on_that_item(tmp_path):
    com, reg = three_corners(tmp_path)
    apply_patch(com / "syn_inv__ss_100C_1v60.lib", CASES / "only_ss_off.patch",
                reg / "syn_inv__ss_100C_1v60.lib")
    args = []
    for s in SUFFIXES:
        args += [com / f"syn_inv__{s}.lib", reg / f"syn_inv__{s}.lib"]
    rc, out = compare(*args)
    assert rc != 0, out
    fails = [l for l in out.splitlines() if l.startswith("FAIL")]
    assert len(fails) == 1 and "ss_100C_1v60" in fails[0], out
    assert "1 miss(es)" in fails[0]
    assert "cell_fall" in out and "[3][3]" in out
    assert out.count("PASS ") == 2
    # each corner alone off, the others equal
    for s in SUFFIXES:
        c, r = three_corners(tmp_path / s)
        t = (c / f"syn_inv__{s}.lib").read_text()
        (r / f"syn_inv__{s}.lib").write_text(scale_table(t, "cell_rise", 1.02, "Y"))
        args = []
        for s2 in SUFFIXES:
            args += [c / f"syn_inv__{s2}.lib", r / f"syn_inv__{s2}.lib"]
        rc, out = compare(*args)
        fails = [l for l in out.splitlines() if l.startswith("FAIL")]
        assert rc != 0 and len(fails) == 1 and s in fails[0], out


@pytest.mark.parametrize("side", ["committed", "regenerated"])
def test_truncated_fails(tmp_path, side):
    text = TT.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: len(text) // 2])
    rc, out = compare(cut, TT) if side == "committed" else compare(TT, cut)
    assert rc != 0 and "unreadable" in out, out
    # the last closing brace alone missing
    cut.write_text(text.rstrip()[:-1])
    rc, out = compare(TT, cut)
    assert rc != 0 and "unreadable" in out, out


def test_missing_file_fails(tmp_path):
    rc, out = compare(TT, tmp_path / "none.lib")
    assert rc != 0 and "missing" in out
    rc, out = compare(tmp_path / "none.lib", TT)
    assert rc != 0


def test_empty_file_fails(tmp_path):
    e = tmp_path / "empty.lib"
    e.write_text("")
    rc, out = compare(TT, e)
    assert rc != 0 and "empty" in out
    e.write_text("  /* nothing */ \n")
    rc, out = compare(e, TT)
    assert rc != 0


@pytest.mark.parametrize("garble", [
    lambda t: t + "}\n",                                        # unbalanced brace
    lambda t: t.replace('direction : "input";', 'direction : "input"'),   # missing ;
    lambda t: t.replace("values(", "values((", 1),             # broken attribute
    lambda t: t.replace("0.0024000", "0.00x24", 1),             # a figure that is no number
    lambda t: t + "library (x) { }\n",                          # text after the library
])
def test_garbled_fails(tmp_path, garble):
    g = variant(tmp_path, "g.lib", garble)
    rc, out = compare(TT, g)
    assert rc != 0, out


@pytest.mark.parametrize("edit,word", [
    (lambda t: t.replace('pin ("A") {', 'pin ("B") {'), "pin(B)"),          # pin renamed
    (lambda t: t.replace('cell ("syn_inv")', 'cell ("syn_inv2")'), "cell(syn_inv2)"),
    (lambda t: t.replace('related_pin : "A";', 'related_pin : "B";', 1), "related_pin"),
    (lambda t: t.replace('function : "(!A)";', 'function : "(A)";'), "function"),
    (lambda t: t.replace('            max_transition : 1.5000000;\n            timing', '            timing'), "max_transition"),
    (lambda t: t.replace('", \\\n                        "', '"); dummy_values("', 1), "values"),
])
def test_structure_differs_fails(tmp_path, edit, word):
    r = variant(tmp_path, "r.lib", edit)
    assert r.read_text() != TT.read_text()
    rc, out = compare(TT, r)
    assert rc != 0 and word in out, out


def test_table_size_differs_fails(tmp_path):
    def drop_last_column(t):
        a, b = _values_span(t, "fall_transition", "Y")
        rows = [r[:-1] for r in _rows(t[a:b])]
        body = ", ".join('"' + ", ".join("%.10g" % x for x in r) + '"' for r in rows)
        return t[:a] + body + t[b:]
    r = variant(tmp_path, "r.lib", drop_last_column)
    rc, out = compare(TT, r)
    assert rc != 0 and "fall_transition" in out


def test_all_mode_pairs_and_orphans(tmp_path):
    top = tmp_path / "top"
    for t in ("t272", "t238"):
        (top / "cells" / "syn_inv" / t).mkdir(parents=True)
        (top / "build" / t / "char").mkdir(parents=True)
        for s in SUFFIXES:
            shutil.copy(CASES / f"syn_inv__{s}.lib", top / "cells" / "syn_inv" / t)
            shutil.copy(CASES / f"syn_inv__{s}.lib", top / "build" / t / "char")
    rc, out = compare("--all", "--top", top)
    assert rc == 0 and "6 pair(s)" in out, out
    # one regenerated file of one template off
    f = top / "build" / "t238" / "char" / "syn_inv__ff_n40C_1v95.lib"
    f.write_text(scale_table(f.read_text(), "rise_transition", 0.98, "Y"))
    rc, out = compare("--all", "--top", top)
    fails = [l for l in out.splitlines() if l.startswith("FAIL")]
    assert rc != 0 and len(fails) == 1 and "t238" in fails[0] and "ff_n40C" in fails[0], out
    shutil.copy(CASES / "syn_inv__ff_n40C_1v95.lib", f)
    # a regenerated file missing
    (top / "build" / "t272" / "char" / "syn_inv__tt_025C_1v80.lib").unlink()
    rc, out = compare("--all", "--top", top)
    assert rc != 0 and "missing" in out
    shutil.copy(CASES / "syn_inv__tt_025C_1v80.lib", top / "build" / "t272" / "char")
    # a regenerated per-cell file without a committed copy
    shutil.copy(CASES / "syn_inv__tt_025C_1v80.lib", top / "build" / "t272" / "char" / "other__tt_025C_1v80.lib")
    rc, out = compare("--all", "--top", top)
    assert rc != 0 and "without a committed copy" in out
    # nothing to compare
    rc, out = compare("--all", "--top", tmp_path / "empty")
    assert rc != 0
