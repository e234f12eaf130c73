"""Tests of the two DRC gates (Library specification, §8, first two rows) on small layouts the
tests write themselves, and on missing or garbled inputs. Rule values come from the kit's deck."""
import pathlib
import shutil
import subprocess
import sys

import pytest

import drc_util as u
from drc_util import drcgate

DECKS = ["magic", "klayout"]
AT_RULE = {g: u.deck_spacing(v["klayout"]) for g, v in u.GROUPS.items()}
STEP = 0.005  # the kit's grid: one step below a rule is the smallest violation


def run_deck(deck, gds, top, tmp):
    if deck == "magic":
        return u.gate("magic", gds, top, tmp / f"{top}.magic_drc.rpt")
    return u.gate("klayout", gds, top, tmp / top)


def test_rule_values_from_deck():
    # The values the cases below are built on; the kit's periphery rules.
    assert AT_RULE == {"poly": 0.21, "li1": 0.17, "met1": 0.14}


@pytest.mark.parametrize("deck", DECKS)
def test_all_groups_at_rule_pass(deck, tmp_path):
    gds = u.write_pairs_gds(tmp_path / "at.gds", AT_RULE)
    r = run_deck(deck, gds, "drctop", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "total 0: PASS" in r.stdout


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("group", sorted(u.GROUPS))
def test_one_group_one_step_below_rule_fails(deck, group, tmp_path):
    # One layer group 0.005 um below its rule, the others at their rule: only that rule fires.
    gaps = dict(AT_RULE)
    gaps[group] = round(AT_RULE[group] - STEP, 3)
    gds = u.write_pairs_gds(tmp_path / "below.gds", gaps)
    r = run_deck(deck, gds, "drctop", tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    fired = [rule for _, rule in u.rule_counts(r.stdout)]
    tag = u.GROUPS[group][deck]
    assert fired and all(tag in f for f in fired), fired


@pytest.mark.parametrize("deck", DECKS)
def test_li1_at_rule_passes_one_step_below_fails(deck, tmp_path):
    ok = run_deck(deck, u.write_pairs_gds(tmp_path / "ok.gds", {"li1": 0.17}), "drctop", tmp_path)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    bad = run_deck(deck, u.write_pairs_gds(tmp_path / "bad.gds", {"li1": 0.165}), "drctop", tmp_path)
    assert bad.returncode == 1 and u.GROUPS["li1"][deck] in bad.stdout, bad.stdout + bad.stderr


# ------------------------------------------------------------ missing and garbled inputs

@pytest.mark.parametrize("deck", DECKS)
def test_missing_layout_fails(deck, tmp_path):
    r = run_deck(deck, tmp_path / "nothing.gds", "drctop", tmp_path)
    assert r.returncode == 1 and "FAIL" in r.stderr


@pytest.mark.parametrize("deck", DECKS)
def test_wrong_top_cell_fails(deck, tmp_path):
    gds = u.write_pairs_gds(tmp_path / "at.gds", AT_RULE)
    r = run_deck(deck, gds, "no_such_cell", tmp_path)
    assert r.returncode == 1 and "FAIL" in r.stderr, r.stdout + r.stderr


def test_magic_mag_with_wrong_cell_name_fails(tmp_path):
    # Magic creates an empty cell for a name it cannot read and exits 0: the gate must fail.
    mag = tmp_path / "empty_ref.mag"
    mag.write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
                   "use no_such_cell u0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< end >>\n")
    r = u.gate("magic", mag, "empty_ref", tmp_path / "empty_ref.magic_drc.rpt")
    assert r.returncode == 1 and "FAIL" in r.stderr, r.stdout + r.stderr


def test_magic_script_error_fails(tmp_path, monkeypatch):
    # A copy of the Magic script with a command that does not exist: Magic stops the script,
    # prints the error and exits 0; the gate must fail (no completion marker, error on output).
    gate_dir = tmp_path / "drc"
    shutil.copytree(u.GATE.parent, gate_dir)
    tcl = gate_dir / "drc_magic.tcl"
    tcl.write_text(tcl.read_text().replace("drc check\n", "drc check\nno_such_magic_command\n", 1))
    gds = u.write_pairs_gds(tmp_path / "at.gds", AT_RULE)
    r = subprocess.run([sys.executable, str(gate_dir / "drcgate.py"), "magic", str(gds), "drctop",
                        str(tmp_path / "x.magic_drc.rpt")], capture_output=True, text=True, timeout=600)
    assert r.returncode == 1 and "FAIL" in r.stderr, r.stdout + r.stderr


@pytest.fixture(scope="module")
def clean_reports(tmp_path_factory):
    """One real report of each deck on the at-rule layout."""
    d = tmp_path_factory.mktemp("clean")
    gds = u.write_pairs_gds(d / "at.gds", AT_RULE)
    for deck in DECKS:
        r = run_deck(deck, gds, "drctop", d)
        assert r.returncode == 0, r.stdout + r.stderr
    return {"magic": d / "drctop.magic_drc.rpt", "klayout": d / "drctop.klayout_drc.lyrdb", "gds": gds}


def test_clean_reports_parse(clean_reports):
    assert drcgate.read_magic_report(clean_reports["magic"], "drctop") == (0, {})
    counts, cats = drcgate.read_lyrdb(clean_reports["klayout"], "drctop")
    assert counts == {} and len(cats) > 100


@pytest.mark.parametrize("cut", [0.0, 0.5, 0.9])
def test_truncated_lyrdb_fails(clean_reports, tmp_path, cut):
    text = clean_reports["klayout"].read_text()
    bad = tmp_path / "t.lyrdb"
    bad.write_text(text[: int(len(text) * cut)])
    with pytest.raises(drcgate.GateError):
        drcgate.read_lyrdb(bad, "drctop")


def test_garbled_lyrdb_fails(clean_reports, tmp_path):
    bad = tmp_path / "g.lyrdb"
    bad.write_text(clean_reports["klayout"].read_text().replace("<categories>", "<categ%ries>", 1))
    with pytest.raises(drcgate.GateError):
        drcgate.read_lyrdb(bad, "drctop")


def test_lyrdb_item_of_unknown_category_fails(clean_reports, tmp_path):
    bad = tmp_path / "u.lyrdb"
    text = clean_reports["klayout"].read_text()
    item = "<items>\n  <item><category>'no.such.rule'</category><cell>drctop</cell></item>\n"
    bad.write_text(text.replace("<items>", item, 1) if "<items>" in text
                   else text.replace("<items/>", item + " </items>", 1))
    with pytest.raises(drcgate.GateError):
        drcgate.read_lyrdb(bad, "drctop")


def test_lyrdb_for_other_top_fails(clean_reports):
    with pytest.raises(drcgate.GateError):
        drcgate.read_lyrdb(clean_reports["klayout"], "another_top")


@pytest.mark.parametrize("switches", [
    {},                                           # the deck's defaults: nothing checked
    {"beol": "true", "offgrid": "true"},          # FEOL off
    {"feol": "true", "offgrid": "true"},          # BEOL off
    {"feol": "true", "beol": "true"},             # off-grid off
])
def test_report_without_rule_categories_fails(clean_reports, tmp_path, switches):
    # The deck run with a section off writes a valid report with 0 items: it must not pass.
    rep = tmp_path / "part.lyrdb"
    cmd = ["klayout", "-b", "-r", str(u.DECK), "-rd", f"input={clean_reports['gds']}",
           "-rd", "top_cell=drctop", "-rd", f"report={rep}", "-rd", "thr=1"]
    for k, v in switches.items():
        cmd += ["-rd", f"{k}={v}"]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0 and rep.is_file(), p.stdout + p.stderr
    with pytest.raises(drcgate.GateError, match="rule categories not run"):
        drcgate.read_lyrdb(rep, "drctop")


@pytest.mark.parametrize("edit", [
    ("complete\n", ""),                           # truncated: no completion line
    ("total 0\n", "total 1\n"),                   # total disagrees with the rule lines
    ("verdict PASS\n", "verdict FAIL\n"),         # verdict does not follow from the total
    ("limit 0\n", "limit 5\n"),                   # a loosened limit
    ("total 0\n", "total 0\nsomething else\n"),   # an unparsed line
    ("top drctop ", "top other "),                # a report of another cell
])
def test_garbled_magic_report_fails(clean_reports, tmp_path, edit):
    text = clean_reports["magic"].read_text()
    assert edit[0] in text
    bad = tmp_path / "drctop.magic_drc.rpt"
    bad.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(drcgate.GateError):
        drcgate.read_magic_report(bad, "drctop")


def test_missing_magic_report_fails(tmp_path):
    with pytest.raises(drcgate.GateError):
        drcgate.read_magic_report(tmp_path / "none.magic_drc.rpt", "drctop")


def test_magic_report_rule_counts_add_up(clean_reports, tmp_path):
    text = clean_reports["magic"].read_text().replace(
        "total 0\n", "rule 2 Metal1 spacing < 0.14um (met1.2)\nrule 1 Local interconnect spacing < 0.17um (li.3)\ntotal 3\n")
    text = text.replace("verdict PASS", "verdict FAIL")
    f = tmp_path / "drctop.magic_drc.rpt"
    f.write_text(text)
    assert drcgate.read_magic_report(f, "drctop") == (3, {"Metal1 spacing < 0.14um (met1.2)": 2,
                                                         "Local interconnect spacing < 0.17um (li.3)": 1})
