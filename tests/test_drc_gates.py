"""Tests of the three DRC gates (Library specification, §8, first three rows) on small layouts the
tests write themselves, and on missing, garbled or unrunnable inputs. Rule values come from the
kit's deck."""
import pathlib
import shutil
import subprocess

import pytest

import drc_util as u
import tool_util
from drc_util import drcgate

DECKS = ["magic", "klayout", "lydrc"]
KLAYOUT_DECKS = {"klayout": drcgate.DECK_MR, "lydrc": drcgate.DECK_LYDRC}
AT_RULE = {g: u.deck_spacing(v["klayout"]) for g, v in u.GROUPS.items()}
STEP = 0.005  # the kit's grid: one step below a rule is the smallest violation
run_deck = u.run_deck


def test_rule_values_from_deck():
    # The values the cases below are built on; the kit's periphery rules.
    assert AT_RULE == {"poly": 0.21, "li1": 0.17, "met1": 0.14}
    # The second deck holds the same values.
    text = u.LYDRC.read_text()
    for g, v in u.GROUPS.items():
        assert f'.space({AT_RULE[g]}, euclidian).output("{v["lydrc"]}"' in text or \
            f'.isolated({AT_RULE[g]}, euclidian).output("{v["lydrc"]}"' in text, g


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
    # The report is written on a miss too, and ends in its verdict.
    rpt, _ = u.report_paths(deck, tmp_path, "drctop")
    assert rpt.read_text().splitlines()[-1] == "verdict FAIL"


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
    # The failure is written to the report, which ends in its verdict.
    rpt, _ = u.report_paths(deck, tmp_path, "drctop")
    lines = rpt.read_text().splitlines()
    assert lines[-1] == "verdict FAIL" and any(l.startswith("error ") for l in lines), lines


@pytest.mark.parametrize("deck", DECKS)
def test_garbled_layout_fails(deck, tmp_path):
    gds = u.write_pairs_gds(tmp_path / "at.gds", AT_RULE)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    r = run_deck(deck, gds, "drctop", tmp_path)
    assert r.returncode == 1 and "FAIL" in r.stderr, r.stdout + r.stderr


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


def copy_gate(tmp_path):
    """A copy of the gate's folder (and of signoff/tool.py, which it imports) under tmp_path."""
    root = tmp_path / "signoff"
    shutil.copytree(u.GATE.parent, root / "drc")
    shutil.copy(u.GATE.parent.parent / "tool.py", root / "tool.py")
    return root / "drc"


def test_magic_script_error_fails(tmp_path):
    # The deliberate test bug tests/cases/drc/drc_magic_script_error.patch, applied to a copy of
    # the Magic script, adds a command that does not exist: Magic stops the script, prints the
    # error and exits 0; the gate must fail (no completion marker, error on output).
    gate_dir = copy_gate(tmp_path)
    p = subprocess.run(["patch", "--batch", "--no-backup-if-mismatch", "-F", "0", "-p1", "-d",
                        str(gate_dir), "-i", str(u.CASES / "drc_magic_script_error.patch")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "no_such_magic_command" in (gate_dir / "drc_magic.tcl").read_text()
    gds = u.write_pairs_gds(tmp_path / "at.gds", AT_RULE)
    r = u.gate("magic", gds, "drctop", tmp_path / "x.magic_drc.rpt", script=gate_dir / "drcgate.py")
    assert r.returncode == 1 and "FAIL" in r.stderr, r.stdout + r.stderr
    # The same layout passes the gate as it is, so the patch is what fails it.
    r = u.gate("magic", gds, "drctop", tmp_path / "y.magic_drc.rpt")
    assert r.returncode == 0, r.stdout + r.stderr


# ------------------------------------------------------------ the tools: missing or hanging

TOOL_OF = {"magic": "magic", "klayout": "klayout", "lydrc": "klayout", "arrays": "magic"}


def gate_args(gate, tmp_path):
    """Arguments of one run of each DRC gate on inputs that pass with the tools present."""
    if gate == "arrays":
        # The tap cell alone as its own sandwich: the template names it as its tap cell.
        d = tmp_path / u.TAP
        d.mkdir()
        (d / f"{u.TAP}.mag").write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\n"
                                        "rect 0 -48 92 48\n<< properties >>\nstring FIXED_BBOX 0 0 92 544\n<< end >>\n")
        return ["arrays", "sandwich", "sw", tmp_path / "out", "--cells", d, "--dut", u.TAP, "--tap", u.TAP,
                "--template", "t238"]
    gds = u.write_pairs_gds(tmp_path / "at.gds", AT_RULE)
    if gate == "magic":
        return ["magic", gds, "drctop", tmp_path / "drctop.magic_drc.rpt"]
    return [gate, gds, "drctop", tmp_path / "drctop"]


@pytest.mark.parametrize("gate", sorted(TOOL_OF))
def test_gate_passes_with_its_tool(gate, tmp_path):
    # The runs below differ from this one only in the tool.
    r = u.gate(*gate_args(gate, tmp_path))
    assert r.returncode == 0, r.stdout + r.stderr


@pytest.mark.parametrize("gate", sorted(TOOL_OF))
def test_gate_without_its_tool_fails_naming_it(gate, tmp_path):
    tool = TOOL_OF[gate]
    r = u.gate(*gate_args(gate, tmp_path), env=tool_util.path_without(tool, tmp_path))
    assert r.returncode == 1, r.stdout + r.stderr
    assert tool_util.names_tool(r.stderr, tool), r.stderr


@pytest.mark.parametrize("gate", sorted(TOOL_OF))
def test_gate_with_hanging_tool_fails_naming_it(gate, tmp_path):
    tool = TOOL_OF[gate]
    r = u.gate(*gate_args(gate, tmp_path), env=tool_util.hanging(tool, tmp_path), timeout=300)
    assert r.returncode == 1, r.stdout + r.stderr
    assert tool_util.names_tool(r.stderr, tool), r.stderr
    assert "no answer within" in r.stderr


@pytest.mark.parametrize("deck", sorted(KLAYOUT_DECKS))
def test_klayout_writing_no_report_fails(deck, tmp_path):
    # A klayout that exits 0 and writes nothing: the missing report fails the gate.
    farm = tool_util.path_without("klayout", tmp_path)
    stand_in = pathlib.Path(farm["PATH"]) / "klayout"
    stand_in.write_text("#!/bin/sh\n# A stand-in that exits 0 and writes no report.\nexit 0\n")
    stand_in.chmod(0o755)
    gds = u.write_pairs_gds(tmp_path / "at.gds", AT_RULE)
    r = u.gate(deck, gds, "drctop", tmp_path / "drctop", env=farm)
    assert r.returncode == 1 and "no report" in r.stderr, r.stdout + r.stderr
    rpt, _ = u.report_paths(deck, tmp_path, "drctop")
    assert rpt.read_text().splitlines()[-1] == "verdict FAIL"


# ------------------------------------------------------------ the reports

@pytest.fixture(scope="module")
def clean_reports(tmp_path_factory):
    """One real report of each deck on the at-rule layout."""
    d = tmp_path_factory.mktemp("clean")
    gds = u.write_pairs_gds(d / "at.gds", AT_RULE)
    for deck in DECKS:
        r = run_deck(deck, gds, "drctop", d)
        assert r.returncode == 0, r.stdout + r.stderr
    return {"magic": d / "drctop.magic_drc.rpt", "klayout": d / "drctop.klayout_drc.lyrdb",
            "lydrc": d / "drctop.lydrc.lyrdb", "klayout_rpt": d / "drctop.klayout_drc.rpt",
            "lydrc_rpt": d / "drctop.lydrc.rpt", "gds": gds, "dir": d}


def test_clean_reports_parse(clean_reports):
    assert drcgate.read_magic_report(clean_reports["magic"], "drctop") == (0, {})
    counts, cats = drcgate.read_lyrdb(clean_reports["klayout"], "drctop")
    assert counts == {} and len(cats) > 100
    counts, cats = drcgate.read_lyrdb(clean_reports["lydrc"], "drctop", drcgate.DECK_LYDRC)
    assert counts == {} and len(cats) > 100 and "npc.4" in cats
    for deck in KLAYOUT_DECKS:
        assert drcgate.read_klayout_report(clean_reports[deck + "_rpt"], "drctop",
                                           KLAYOUT_DECKS[deck]) == (0, {})
        assert clean_reports[deck + "_rpt"].read_text().splitlines()[-1] == "verdict PASS"


@pytest.mark.parametrize("deck", sorted(KLAYOUT_DECKS))
@pytest.mark.parametrize("cut", [0.0, 0.5, 0.9])
def test_truncated_lyrdb_fails(clean_reports, tmp_path, cut, deck):
    text = clean_reports[deck].read_text()
    bad = tmp_path / "t.lyrdb"
    bad.write_text(text[: int(len(text) * cut)])
    with pytest.raises(drcgate.GateError):
        drcgate.read_lyrdb(bad, "drctop", KLAYOUT_DECKS[deck])


@pytest.mark.parametrize("deck", sorted(KLAYOUT_DECKS))
def test_missing_lyrdb_fails(tmp_path, deck):
    with pytest.raises(drcgate.GateError, match="no report"):
        drcgate.read_lyrdb(tmp_path / "none.lyrdb", "drctop", KLAYOUT_DECKS[deck])


@pytest.mark.parametrize("deck", sorted(KLAYOUT_DECKS))
def test_garbled_lyrdb_fails(clean_reports, tmp_path, deck):
    bad = tmp_path / "g.lyrdb"
    bad.write_text(clean_reports[deck].read_text().replace("<categories>", "<categ%ries>", 1))
    with pytest.raises(drcgate.GateError):
        drcgate.read_lyrdb(bad, "drctop", KLAYOUT_DECKS[deck])


@pytest.mark.parametrize("deck", sorted(KLAYOUT_DECKS))
def test_lyrdb_item_of_unknown_category_fails(clean_reports, tmp_path, deck):
    bad = tmp_path / "u.lyrdb"
    text = clean_reports[deck].read_text()
    item = "<items>\n  <item><category>'no.such.rule'</category><cell>drctop</cell></item>\n"
    bad.write_text(text.replace("<items>", item, 1) if "<items>" in text
                   else text.replace("<items/>", item + " </items>", 1))
    with pytest.raises(drcgate.GateError):
        drcgate.read_lyrdb(bad, "drctop", KLAYOUT_DECKS[deck])


@pytest.mark.parametrize("deck", sorted(KLAYOUT_DECKS))
def test_lyrdb_for_other_top_fails(clean_reports, deck):
    with pytest.raises(drcgate.GateError):
        drcgate.read_lyrdb(clean_reports[deck], "another_top", KLAYOUT_DECKS[deck])


@pytest.mark.parametrize("deck", sorted(KLAYOUT_DECKS))
def test_lyrdb_of_the_other_deck_fails(clean_reports, deck):
    # Each deck's report is read as that deck's only: the other deck's report fails.
    other = [d for d in KLAYOUT_DECKS if d != deck][0]
    with pytest.raises(drcgate.GateError, match="not written by"):
        drcgate.read_lyrdb(clean_reports[other], "drctop", KLAYOUT_DECKS[deck])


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


def lydrc_variant(tmp_path, off):
    """A scratch copy of the kit's sky130A.lydrc (in a test folder, never in the project) with
    its switch `off` set false and the other two true; None: the kit's deck as shipped."""
    if off is None:
        return u.LYDRC
    lines = u.LYDRC.read_text().splitlines(keepends=True)
    for i, ln in enumerate(lines):
        for s in drcgate.LYDRC_SWITCHES:
            if ln.startswith(s + " ") or ln.startswith(s + "="):
                lines[i] = f"{s} = {'false' if s == off else 'true'}\n"
    d = tmp_path / f"off_{off}"
    d.mkdir()
    (d / "sky130A.lydrc").write_text("".join(lines))
    return d / "sky130A.lydrc"


@pytest.mark.parametrize("off", [None, "FEOL", "BEOL", "OFFGRID"])
def test_lydrc_report_without_a_rule_group_fails(clean_reports, tmp_path, off):
    # None: the kit's deck as it ships (FEOL = false), run as it is.
    deck = lydrc_variant(tmp_path, off)
    if off is None:
        assert "FEOL    = false" in deck.read_text()
    rep = tmp_path / "part.lyrdb"
    p = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={clean_reports['gds']}",
                        "-rd", f"report={rep}"], capture_output=True, text=True, timeout=600)
    assert p.returncode == 0 and rep.is_file(), p.stdout + p.stderr
    with pytest.raises(drcgate.GateError, match="rule categories not run") as e:
        drcgate.read_lyrdb(rep, "drctop", drcgate.DECK_LYDRC)
    assert f"'{off or 'FEOL'}'" in str(e.value)


def test_lydrc_copy_differs_in_the_switch_lines_only(tmp_path):
    copy = drcgate.lydrc_switched_copy(u.LYDRC, tmp_path / "run" / "sky130A.lydrc")
    a, b = u.LYDRC.read_text().splitlines(), copy.read_text().splitlines()
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(a) == len(b) and len(diff) == 3, diff
    assert sorted(y.split()[0] for _, y in diff) == sorted(drcgate.LYDRC_SWITCHES)
    assert all(y.split()[1:3] == ["=", "true"] for _, y in diff)


@pytest.mark.parametrize("edit", [
    ('npc.separation(gate, 0.09,', 'npc.separation(gate, 0.08,'),     # a rule loosened
    ('output("npc.4"', 'output("npc.4x"'),                             # a rule renamed
    ("end #OFFGRID", "end #OFFGRID\n# one more line"),                  # a line added
])
def test_lydrc_copy_with_any_other_change_fails(tmp_path, edit):
    copy = drcgate.lydrc_switched_copy(u.LYDRC, tmp_path / "sky130A.lydrc")
    text = copy.read_text()
    assert edit[0] in text
    copy.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(drcgate.GateError, match="differs from|lines"):
        drcgate.check_switched_copy(u.LYDRC, copy)


@pytest.mark.parametrize("switch", ["FEOL", "BEOL", "OFFGRID"])
def test_lydrc_deck_without_a_switch_line_fails(tmp_path, switch):
    # A deck whose switch line is missing cannot be switched on: the gate fails.
    kit = tmp_path / "kit.lydrc"
    kit.write_text("".join(l for l in u.LYDRC.read_text().splitlines(keepends=True)
                           if not l.startswith(switch + " ")))
    with pytest.raises(drcgate.GateError, match="no switch line"):
        drcgate.lydrc_switched_copy(kit, tmp_path / "run" / "sky130A.lydrc")


# Garblings every DRC report must refuse (drcgate.read_report), and one of each report's own.
REPORT_EDITS = [
    ("complete\n", ""),                           # truncated: no completion line
    ("verdict PASS\n", ""),                       # truncated: no verdict
    ("total 0\n", "total 1\n"),                   # total disagrees with the rule lines
    ("verdict PASS\n", "verdict FAIL\n"),         # verdict does not follow from the total
    ("limit 0\n", "limit 5\n"),                   # a loosened limit
    ("total 0\n", "total 0\nsomething else\n"),   # an unparsed line
    ("top drctop ", "top other "),                # a report of another cell
    ("total 0\n", "error the tool did not run\ntotal 0\n"),  # a failure line
]


def _garbled(text, edit, tmp_path):
    assert edit[0] in text
    bad = tmp_path / "bad.rpt"
    bad.write_text(text.replace(edit[0], edit[1], 1))
    return bad


@pytest.mark.parametrize("edit", REPORT_EDITS)
def test_garbled_magic_report_fails(clean_reports, tmp_path, edit):
    bad = _garbled(clean_reports["magic"].read_text(), edit, tmp_path)
    with pytest.raises(drcgate.GateError):
        drcgate.read_magic_report(bad, "drctop")


@pytest.mark.parametrize("deck", sorted(KLAYOUT_DECKS))
@pytest.mark.parametrize("edit", REPORT_EDITS + [("categories ", "categorie ")])  # no categories line
def test_garbled_klayout_report_fails(clean_reports, tmp_path, edit, deck):
    bad = _garbled(clean_reports[deck + "_rpt"].read_text(), edit, tmp_path)
    with pytest.raises(drcgate.GateError):
        drcgate.read_klayout_report(bad, "drctop", KLAYOUT_DECKS[deck])


def test_klayout_report_of_the_other_deck_fails(clean_reports):
    with pytest.raises(drcgate.GateError):
        drcgate.read_klayout_report(clean_reports["lydrc_rpt"], "drctop", drcgate.DECK_MR)
    with pytest.raises(drcgate.GateError):
        drcgate.read_klayout_report(clean_reports["klayout_rpt"], "drctop", drcgate.DECK_LYDRC)


@pytest.mark.parametrize("deck", DECKS)
def test_missing_report_fails(tmp_path, deck):
    with pytest.raises(drcgate.GateError, match="no report"):
        if deck == "magic":
            drcgate.read_magic_report(tmp_path / "none.magic_drc.rpt", "drctop")
        else:
            drcgate.read_klayout_report(tmp_path / "none.rpt", "drctop", KLAYOUT_DECKS[deck])


def test_magic_report_rule_counts_add_up(clean_reports, tmp_path):
    text = clean_reports["magic"].read_text().replace(
        "total 0\n", "rule 2 Metal1 spacing < 0.14um (met1.2)\nrule 1 Local interconnect spacing < 0.17um (li.3)\ntotal 3\n")
    text = text.replace("verdict PASS", "verdict FAIL")
    f = tmp_path / "drctop.magic_drc.rpt"
    f.write_text(text)
    assert drcgate.read_magic_report(f, "drctop") == (3, {"Metal1 spacing < 0.14um (met1.2)": 2,
                                                         "Local interconnect spacing < 0.17um (li.3)": 1})


@pytest.mark.parametrize("deck", sorted(KLAYOUT_DECKS))
def test_klayout_report_rule_counts_add_up(clean_reports, tmp_path, deck):
    text = clean_reports[deck + "_rpt"].read_text().replace(
        "total 0\n", "rule 2 m1.2\nrule 1 li.3\ntotal 3\n").replace("verdict PASS", "verdict FAIL")
    f = tmp_path / "r.rpt"
    f.write_text(text)
    assert drcgate.read_klayout_report(f, "drctop", KLAYOUT_DECKS[deck]) == (3, {"m1.2": 2, "li.3": 1})
