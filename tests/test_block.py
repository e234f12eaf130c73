"""Gates of the routed block (Library specification, §8 row "routed block", §10).

The block is built by `make block` (build/block/); a missing build product
fails these tests. Each gate is also run (block/gate.py, outputs in a tmp
folder) on a removed, garbled or damaged copy of its input and must fail, and
with each of its tools missing from PATH or never answering.
"""
import importlib.util
import json
import pathlib
import re
import shutil
import sys

import pytest

from block_util import (BLOCK, CASES, SPEC_CORNERS, TOP, apply_patch, gate, tree_copy, verdict)
from tool_util import LIMIT_S, hanging, names_tool, path_without

sys.path.insert(0, str(TOP))
import library  # noqa: E402

BUILD = TOP / "build"
OUT = BUILD / "block"
CELLS = library.cells()
CORNERS = list(library.corners())

_spec = importlib.util.spec_from_file_location("block_gate", BLOCK / "gate.py")
G = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(G)


def need(path):
    p = pathlib.Path(path)
    assert p.is_file() and p.stat().st_size > 0, f"build product missing: {p} (run `make block`)"
    return p


def run_gate(tmp_path, step, *args, **kw):
    out = tmp_path / "out"
    rc, text = gate("--out", out, step, *args, **kw)
    name = {"drc-magic": "drc_magic", "drc-klayout": "drc_klayout",
            "drc-lydrc": "drc_lydrc"}.get(step, step)
    if step == "sta":
        name = f"sta_{args[0]}"
    rpt = out / f"{name}.rpt"
    v = verdict(rpt) if rpt.exists() else ""
    return rc, v, text


def assert_fails(tmp_path, step, *args):
    rc, v, text = run_gate(tmp_path, step, *args)
    assert rc != 0, f"{step} passed on a damaged input: {text}"
    assert v.startswith("verdict: FAIL"), v
    return v


# ------------------------------------------------ the block as built
# (each step's verdict is read by tests/test_verdicts.py with every other verdict of the main job)

def test_block_cells_are_the_library_cells_by_kind():
    logic, tap, fills = G.block_cells()
    assert sorted(logic + [tap] + fills) == sorted(CELLS)
    assert [library.kind(c) for c in [tap] + fills] == ["tap"] + ["fill"] * len(fills)
    assert all(library.kind(c) == "logic" for c in logic)


def test_block_uses_every_cell():
    text = need(OUT / "pnr.rpt").read_text()
    for c in CELLS:
        n = [int(l.split()[2]) for l in text.splitlines() if l.startswith(f"instances {c} ")]
        assert n and n[0] > 0, f"{c} not placed in the block"


@pytest.mark.parametrize("corner", sorted(SPEC_CORNERS))
def test_sta_ran_with_the_corner_rc_rules(corner):
    # Library specification, §6: each corner with its own Liberty and RC rules.
    suffix, rules = SPEC_CORNERS[corner]["suffix"], SPEC_CORNERS[corner]["rc"]
    text = need(OUT / f"sta_{corner}.rpt").read_text()
    assert f"corner {corner} liberty irsc_t272__{suffix}.lib rc {rules}" in text
    assert re.search(rf"^liberty irsc_t272__{suffix} vdd \S+ temperature \S+$", text, re.M), text
    assert f"rcx.tcl: {corner} with {rules}" in need(OUT / f"rcx_{corner}.log").read_text()


def test_block_runs_every_corner_of_the_list():
    assert sorted(CORNERS) == sorted(SPEC_CORNERS)
    text = need(OUT / "block.rpt").read_text()
    for c in CORNERS:
        assert f"sta_{c}: PASS" in text, text


# ------------------------------------------------ removed or garbled inputs

def _truncated(src, dst, frac=0.5):
    data = need(src).read_bytes()
    pathlib.Path(dst).write_bytes(data[: int(len(data) * frac)])
    return dst


def test_synth_fails_on_garbled_verilog(tmp_path):
    v = tmp_path / "bad.v"
    v.write_text((BLOCK / "block_inv.v").read_text().replace("endmodule", "endmodul", 1))
    assert_fails(tmp_path, "synth", "--verilog", v)


def test_synth_fails_on_missing_liberty(tmp_path):
    assert_fails(tmp_path, "synth", "--lib", tmp_path / "none.lib")


def test_pnr_fails_on_missing_netlist(tmp_path):
    assert_fails(tmp_path, "pnr", "--netlist", tmp_path / "none.v")


def test_pnr_fails_on_garbled_netlist(tmp_path):
    assert_fails(tmp_path, "pnr", "--netlist", _truncated(OUT / "block_inv.v", tmp_path / "bad.v"))


def test_gds_fails_on_missing_def(tmp_path):
    assert_fails(tmp_path, "gds", "--def-file", tmp_path / "none.def")


def test_gds_fails_on_garbled_def(tmp_path):
    assert_fails(tmp_path, "gds", "--def-file", _truncated(OUT / "block.def", tmp_path / "bad.def"))


@pytest.mark.parametrize("step", ["drc-magic", "drc-klayout", "drc-lydrc", "lvs"])
def test_gds_gates_fail_on_missing_gds(tmp_path, step):
    assert_fails(tmp_path, step, "--gds", tmp_path / "none.gds")


@pytest.mark.parametrize("step", ["drc-magic", "drc-klayout", "drc-lydrc", "lvs"])
def test_gds_gates_fail_on_garbled_gds(tmp_path, step):
    assert_fails(tmp_path, step, "--gds", _truncated(OUT / "block.gds", tmp_path / "bad.gds", 0.3))


def test_lvs_fails_on_empty_netlist(tmp_path):
    (tmp_path / "empty.v").write_text("")
    assert_fails(tmp_path, "lvs", "--netlist", tmp_path / "empty.v")


def test_sta_fails_on_missing_spef(tmp_path):
    assert_fails(tmp_path, "sta", "tt", "--spef", tmp_path / "none.spef")


def test_sta_fails_on_truncated_liberty(tmp_path):
    lib = BUILD / "t272" / "char" / f"irsc_t272__{SPEC_CORNERS['tt']['suffix']}.lib"
    assert_fails(tmp_path, "sta", "tt", "--spef", need(OUT / "block_tt.spef"),
                 "--lib", _truncated(lib, tmp_path / "bad.lib"))


# ------------------------------------------------ planted damage

def _patched_netlist(tmp_path, patch):
    (tmp_path / "build" / "block").mkdir(parents=True)
    shutil.copy(need(OUT / "block_inv.v"), tmp_path / "build" / "block" / "block_inv.v")
    apply_patch(CASES / patch, tmp_path)
    return tmp_path / "build" / "block" / "block_inv.v"


def test_lvs_fails_on_netlist_with_a_swapped_net(tmp_path):
    net = _patched_netlist(tmp_path, "netlist_swap_net.patch")
    assert_fails(tmp_path, "lvs", "--netlist", net, "--gds", need(OUT / "block.gds"))


def test_lvs_passes_on_an_undamaged_copy(tmp_path):
    shutil.copy(need(OUT / "block_inv.v"), tmp_path / "copy.v")
    rc, v, text = run_gate(tmp_path, "lvs", "--netlist", tmp_path / "copy.v", "--gds", OUT / "block.gds")
    assert rc == 0 and v == "verdict: PASS", text


def test_sta_fails_on_a_black_box(tmp_path):
    net = _patched_netlist(tmp_path, "netlist_black_box.patch")
    v = assert_fails(tmp_path, "sta", "tt", "--netlist", net, "--spef", need(OUT / "block_tt.spef"))
    assert "ir_inv_9" in v


def _sta_warnings(log):
    return [l for l in need(log).read_text().splitlines() if re.match(r"\s*(Warning|Error)\b", l)]


def test_sta_fails_on_a_black_box_opensta_links_silently(tmp_path):
    # An empty module for a cell no Liberty holds: OpenSTA says nothing, the gate's own
    # black-box listing (block/sta.tcl) must catch it and name it.
    net = _patched_netlist(tmp_path, "netlist_black_box_silent.patch")
    v = assert_fails(tmp_path, "sta", "tt", "--netlist", net, "--spef", need(OUT / "block_tt.spef"))
    assert _sta_warnings(tmp_path / "out" / "sta_tt.log") == []
    assert "black box u_bb ir_bb_load" in v, v


def test_silent_black_box_passes_without_the_black_box_listing(tmp_path):
    # The dependence: on a copy of sta.tcl without the listing the same netlist passes, so
    # nothing else in the step would catch that black box.
    net = _patched_netlist(tmp_path, "netlist_black_box_silent.patch")
    tree = tree_copy(tmp_path / "tree")
    apply_patch(CASES / "sta_no_black_box_check.patch", tree)
    rc, v, text = run_gate(tmp_path, "sta", "tt", "--build", BUILD, "--netlist", net,
                           "--spef", need(OUT / "block_tt.spef"), gate_py=tree / "block" / "gate.py")
    assert rc == 0 and v == "verdict: PASS", text


def test_sta_passes_on_an_undamaged_copy_of_the_tree(tmp_path):
    # The copied tree (tree_copy) runs the step as the product does.
    tree = tree_copy(tmp_path / "tree")
    rc, v, text = run_gate(tmp_path, "sta", "tt", "--build", BUILD, "--spef", need(OUT / "block_tt.spef"),
                           gate_py=tree / "block" / "gate.py")
    assert rc == 0 and v == "verdict: PASS", text


def test_sta_fails_on_unconstrained_outputs(tmp_path):
    shutil.copytree(BLOCK, tmp_path / "block")
    apply_patch(CASES / "sdc_output_delay_missing.patch", tmp_path)
    v = assert_fails(tmp_path, "sta", "tt", "--sdc", tmp_path / "block" / "block.sdc",
                     "--spef", need(OUT / "block_tt.spef"))
    assert "output" in v


def _gds_with_met1_pair(tmp_path, gap_um):
    """The block's GDS with two 0.3 x 0.3 um met1 squares gap_um apart, outside
    the core (tests/cases/block/met1_pair.json); met1 spacing is 0.14 um."""
    import klayout.db as db
    case = json.loads((CASES / "met1_pair.json").read_text())
    ly = db.Layout()
    ly.read(str(need(OUT / "block.gds")))
    top = ly.cell("block_inv")
    li = ly.layer(*case["layer"])
    x, y, s = case["x"], case["y"], case["size"]
    for x0 in (x, x + s + gap_um):
        top.shapes(li).insert(db.DBox(x0, y, x0 + s, y + s))
    out = tmp_path / f"pair_{gap_um}.gds"
    ly.write(str(out))
    return out


@pytest.mark.parametrize("step,rule", [("drc-magic", "(met1.2)"), ("drc-klayout", "m1.2"),
                                       ("drc-lydrc", "m1.2")])
def test_drc_fails_on_spacing_just_below_the_rule(tmp_path, step, rule):
    assert_fails(tmp_path, step, "--gds", _gds_with_met1_pair(tmp_path, 0.135))
    rpt = (tmp_path / "out" / f"{step.replace('-', '_')}.rpt").read_text()
    assert any(l.startswith("rule ") and l.endswith(rule) for l in rpt.splitlines()), rpt


@pytest.mark.parametrize("step", ["drc-magic", "drc-klayout", "drc-lydrc"])
def test_drc_passes_with_spacing_at_the_rule(tmp_path, step):
    rc, v, text = run_gate(tmp_path, step, "--gds", _gds_with_met1_pair(tmp_path, 0.14))
    assert rc == 0 and v == "verdict: PASS", text


# ------------------------------------------------ the judges on written cases

def _rows(n, first="N"):
    """n ROW lines of a DEF, 2.72 um apart, alternating from `first`."""
    other = {"N": "FS", "FS": "N"}
    return "".join(f"ROW ROW_{k} unithd 5520 {5440 + 2720 * k} {first if k % 2 == 0 else other[first]} "
                   f"DO 60 BY 1 STEP 460 0 ;\n" for k in range(n))


def _checks(tmp_path, text, rows=None):
    f = tmp_path / "pnr_checks.rpt"
    f.write_text(text)
    d = tmp_path / "block.def"
    d.write_text("VERSION 5.8 ;\nDESIGN block_inv ;\n" + (_rows(10) if rows is None else rows) + "END DESIGN\n")
    return f, tmp_path / "route_drc.rpt", d


GOOD_CHECKS = ("route_violations 0\ninstances ir_inv_1 36\ninstances ir_c2_1 1\ninstances ir_dly4_1 1\n"
               "instances ir_tap 6\ninstances ir_fill_1 400\nsignal_nets 45\nunrouted_nets 0\n")


def test_pnr_judge_passes_a_clean_case(tmp_path):
    G.judge_pnr(*_checks(tmp_path, GOOD_CHECKS), [])


@pytest.mark.parametrize("bad", [
    GOOD_CHECKS.replace("route_violations 0", "route_violations 1"),
    GOOD_CHECKS.replace("unrouted_nets 0", "unrouted_nets 1"),
    GOOD_CHECKS + "unrouted_net n3\n",
    GOOD_CHECKS.replace("instances ir_tap 6\n", ""),
    GOOD_CHECKS.replace("instances ir_fill_1 400\n", ""),
    GOOD_CHECKS.replace("instances ir_inv_1 36\n", ""),
    GOOD_CHECKS.replace("instances ir_c2_1 1\n", ""),
    GOOD_CHECKS.replace("instances ir_dly4_1 1\n", ""),
    GOOD_CHECKS + "instances sky130_fd_sc_hd__buf_1 1\n",
    GOOD_CHECKS.replace("signal_nets 45", "signal_nets 0"),
    GOOD_CHECKS.replace("route_violations 0\n", ""),
    GOOD_CHECKS + "garbage\n",
], ids=["violation", "unrouted-count", "unrouted-net", "no-tap", "no-fill", "no-inv", "no-c2", "no-dly4", "foreign-cell",
        "no-net", "no-violation-line", "garbage"])
def test_pnr_judge_fails(tmp_path, bad):
    with pytest.raises(G.Fail):
        G.judge_pnr(*_checks(tmp_path, bad), [])


def test_pnr_judge_fails_on_route_drc_entries(tmp_path):
    f, drc, d = _checks(tmp_path, GOOD_CHECKS)
    drc.write_text("violation type: Short\n")
    with pytest.raises(G.Fail):
        G.judge_pnr(f, drc, d, [])


def test_built_block_has_an_even_number_of_rows_the_first_n():
    """Library specification, §4 (T272, HVTP row): where the arrangement needs a partner across
    every VPWR rail, a T272 block has an even number of rows; the first is N, so that both
    outer edges are VGND rails. Read from the routed block's DEF, apart from the template file."""
    d = need(BUILD / "block" / "block.def").read_text()
    rows = sorted((int(y), o) for y, o in
                  re.findall(r"^ROW\s+\S+\s+\S+\s+-?\d+\s+(-?\d+)\s+(\S+)", d, re.M))
    assert rows and len(rows) % 2 == 0, rows
    assert [o for _, o in rows] == ["N", "FS"] * (len(rows) // 2), rows


def test_template_asks_t272_blocks_for_even_rows_first_n():
    # The template file's rule is §4's: T272 even rows, the first N; T238 (no band) any count.
    assert G.template_block_rows("t272") == ["even", "first", "N"]
    assert G.template_block_rows("t238") == ["any"]


@pytest.mark.parametrize("rows, why", [
    (_rows(9), "9 rows"),
    (_rows(11), "11 rows"),
    (_rows(10, first="FS"), "first row FS"),
    (_rows(10).replace("5440 FS", "5440 N").replace("8160 FS", "8160 N"), "two N rows in turn"),
    ("", "no row"),
    (_rows(10).replace("DO 60 BY 1", "DO 60 BY"), "garbled ROW line"),
], ids=["nine", "eleven", "first-fs", "not-alternating", "none", "garbled"])
def test_pnr_judge_fails_on_rows_the_template_does_not_allow(tmp_path, rows, why):
    with pytest.raises(G.Fail):
        G.judge_pnr(*_checks(tmp_path, GOOD_CHECKS, rows=rows), [], rows_rule=["even", "first", "N"])


def test_pnr_judge_rows_at_the_limit(tmp_path):
    # 10 and 2 rows from N pass; 9 rows pass only under a template that allows any count.
    for n in (10, 2):
        G.judge_pnr(*_checks(tmp_path, GOOD_CHECKS, rows=_rows(n)), [], rows_rule=["even", "first", "N"])
    G.judge_pnr(*_checks(tmp_path, GOOD_CHECKS, rows=_rows(9)), [], rows_rule=["any"])
    assert G.judge_rows(_rows(9, first="FS"), ["any"]) == []
    assert G.judge_rows(_rows(10), ["even", "first", "N"]) == []


def test_pnr_judge_fails_on_truncated_def(tmp_path):
    f, drc, d = _checks(tmp_path, GOOD_CHECKS)
    d.write_text("VERSION 5.8 ;\nDESIGN block_inv ;\n")
    with pytest.raises(G.Fail):
        G.judge_pnr(f, drc, d, [])


PORTS = ("".join(f"port a[{i}] input\n" for i in range(8)) + "".join(f"port y[{i}] output\n" for i in range(8))
         + "port c output\n")
STA_OK = ("liberty irsc_t272__tt_025C_1v80 {vdd} {temp}\nunits_begin\n time 1ns\n capacitance 1pF\n"
          " resistance 1kohm\nunits_end\n" + PORTS + """instances 36
black_boxes 0
check_setup_begin
check_setup_end
Found 0 unannotated drivers.
corner tt
worst_setup_slack {setup}
worst_hold_slack {hold}
max_slew_violations 0
sta_done
""")


def sta_ok(setup="5.0", hold="3.0", vdd="1.7999999523162842", temp="25.0"):
    return STA_OK.format(setup=setup, hold=hold, vdd=vdd, temp=temp)


def written():
    """The constraints OpenSTA wrote back in the built block's tt run."""
    return need(OUT / "sta_tt.sdc")


@pytest.mark.parametrize("setup,hold", [("0.0000", "3.0"), ("5.0", "0.0000")])
def test_sta_judge_passes_slack_at_zero(setup, hold):
    G.judge_sta(0, sta_ok(setup, hold), "tt", [], written())


@pytest.mark.parametrize("setup,hold", [("-0.0001", "3.0"), ("5.0", "-0.0001"),
                                        ("1000000043329398871556523614962693701632.0000", "3.0"),
                                        ("5.0", "1000000043329398871556523614962693701632.0000")])
def test_sta_judge_fails_negative_or_unconstrained_slack(setup, hold):
    with pytest.raises(G.Fail):
        G.judge_sta(0, sta_ok(setup, hold), "tt", [], written())


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("black_boxes 0", "black_box u5 ir_inv_9\nblack_boxes 1"),
    lambda t: t.replace("check_setup_end", "Warning: There are 8 output ports missing set_output_delay.\n"
                                           "check_setup_end"),
    lambda t: t.replace("sta_done", ""),
    lambda t: t.replace("max_slew_violations 0", "max_slew_violations 2"),
    lambda t: t.replace("Found 0 unannotated", "Found 3 unannotated"),
    lambda t: "Warning: irsc_t272__tt_025C_1v80.lib line 12, unknown attribute.\n" + t,
    lambda t: t.replace("corner tt", "corner ss"),
    lambda t: t.replace("worst_hold_slack 3.0\n", ""),
    lambda t: t.replace("irsc_t272__tt_025C_1v80", "irsc_t272__ss_100C_1v60"),
    lambda t: t.replace("liberty irsc", "liberty_x irsc"),
    lambda t: t.replace(" time 1ns", " time 1ps"),
    lambda t: t.replace(" capacitance 1pF", " capacitance 1fF"),
    lambda t: t.replace("units_end\n", ""),
    lambda t: t.replace(PORTS, ""),
    lambda t: t.replace("port y[3] output\n", "port y[3] inout\n"),
], ids=["black-box", "unconstrained", "unfinished", "max-transition", "unannotated", "liberty-warning",
        "wrong-corner", "no-hold", "other-liberty", "no-liberty-line", "time-unit", "cap-unit",
        "no-units", "no-ports", "inout-port"])
def test_sta_judge_fails(edit):
    with pytest.raises(G.Fail):
        G.judge_sta(0, edit(sta_ok()), "tt", [], written())


# Just past the corner's VDD (1.80 V) and temperature (25 °C) on each side; OpenSTA holds them
# as single-precision floats, which pass.
@pytest.mark.parametrize("vdd,temp", [("1.80001", "25.0"), ("1.79999", "25.0"),
                                      ("1.7999999523162842", "25.0001"),
                                      ("1.7999999523162842", "24.9999")])
def test_sta_judge_fails_operating_conditions_just_past_the_corner(vdd, temp):
    with pytest.raises(G.Fail, match="liberty: "):
        G.judge_sta(0, sta_ok(vdd=vdd, temp=temp), "tt", [], written())


def test_sta_judge_fails_on_nonzero_exit():
    with pytest.raises(G.Fail):
        G.judge_sta(1, sta_ok(), "tt", [], written())


def test_worst_slack_is_the_least_in_either_order():
    assert G.worst({"tt": 1.0, "ss": 2.0}) == ("tt", 1.0)
    assert G.worst({"tt": 2.0, "ss": 1.0}) == ("ss", 1.0)


def test_magic_judge(tmp_path):
    raw = tmp_path / "raw"
    head = "magic_drc style drc(full) top block_inv layout block.gds\n"
    tail = "limit 0\ncomplete\nverdict PASS\n"
    raw.write_text(head + "total 0\n" + tail)
    G.judge_drc_magic(raw, [])
    for bad in [head + "total 0\nlimit 0\nverdict PASS\n",                       # unfinished
                head + "rule 1 Metal1 spacing < 0.14um (met1.2)\ntotal 1\nlimit 0\ncomplete\nverdict FAIL\n",
                head + "rule 1 Metal1 spacing\ntotal 0\n" + tail,                # total disagrees
                "magic_drc style drc(full) top other layout block.gds\ntotal 0\n" + tail,
                head + "total 0\nsomething else\n" + tail]:
        raw.write_text(bad)
        with pytest.raises(G.Fail):
            G.judge_drc_magic(raw, [])
    raw.unlink()
    with pytest.raises(G.Fail):
        G.judge_drc_magic(raw, [])


# Each KLayout deck's report, the block's rule groups for it, and how the judge is told the deck.
KLAYOUT_STEPS = {
    "drc_klayout": ("klayout_drc", lambda: G.KLAYOUT_GROUPS, lambda: {}),
    "drc_lydrc": ("lydrc", lambda: G.LYDRC_GROUPS,
                  lambda: dict(deck=G.drcgate.DECK_LYDRC, groups=G.LYDRC_GROUPS)),
}


@pytest.mark.parametrize("step", sorted(KLAYOUT_STEPS))
def test_klayout_judge_fails_when_a_rule_group_is_off(tmp_path, step):
    # A deck run with a group off reports none of its categories (sky130A.lydrc as the kit
    # ships it runs no FEOL rule): that run checked nothing of it.
    suffix, groups, kw = KLAYOUT_STEPS[step]
    db = need(OUT / f"{step}.{suffix}.lyrdb")
    log = need(OUT / f"{step}.{suffix}.log")
    G.judge_drc_klayout(db, log, [], **kw())
    for group, names in groups().items():
        text = db.read_text()
        for n in names:
            text = text.replace(f"<name>{n}</name>", f"<name>{n}_off</name>")
        bad = tmp_path / f"{group}.lyrdb"
        bad.write_text(text)
        with pytest.raises(G.Fail):
            G.judge_drc_klayout(bad, log, [], **kw())


def test_klayout_judge_fails_on_garbled_report(tmp_path):
    bad = _truncated(OUT / "drc_klayout.klayout_drc.lyrdb", tmp_path / "bad.lyrdb")
    with pytest.raises(G.Fail):
        G.judge_drc_klayout(bad, need(OUT / "drc_klayout.klayout_drc.log"), [])


def test_lvs_judge_fails_on_property_errors(tmp_path):
    out, js = need(OUT / "lvs.out"), need(OUT / "lvs.json")
    G.judge_lvs(out, js, [])
    bad = tmp_path / "lvs.out"
    bad.write_text(out.read_text() + "\nThere were property errors.\nProperty errors were found.\n")
    with pytest.raises(G.Fail):
        G.judge_lvs(bad, js, [])
    data = json.loads(js.read_text())
    data[-1]["badnets"] = [["n1"]]
    badjs = tmp_path / "lvs.json"
    badjs.write_text(json.dumps(data))
    with pytest.raises(G.Fail):
        G.judge_lvs(out, badjs, [])


def test_summary_fails_on_one_failed_or_missing_report(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    names = G.STEP_REPORTS + [f"sta_{c}" for c in CORNERS]
    for n in names:
        (out / f"{n}.rpt").write_text("x\nverdict: PASS\n")
    rc, _ = gate("--out", out, "summary")
    assert rc == 0
    for n in names:
        (out / f"{n}.rpt").write_text("x\nverdict: FAIL (planted)\n")
        rc, _ = gate("--out", out, "summary")
        assert rc != 0, n
        (out / f"{n}.rpt").unlink()
        rc, _ = gate("--out", out, "summary")
        assert rc != 0, n
        (out / f"{n}.rpt").write_text("x\nverdict: PASS\n")


def _spef_total_cap(path):
    caps = [float(l.split()[2]) for l in need(path).read_text().splitlines() if l.startswith("*D_NET")]
    assert caps, f"no *D_NET in {path}"
    return sum(caps)


def test_spef_follows_the_corner_rc_rules():
    # Library specification, §6: ss with the max rules, ff with the min rules,
    # so the block's wire capacitance orders ss > tt > ff.
    c = {k: _spef_total_cap(OUT / f"block_{k}.spef") for k in CORNERS}
    assert c["ss"] > c["tt"] > c["ff"], c


# ------------------------------------------------ the steps' tools (signoff/tool.py)

def _spef_args():
    return ("--spef", need(OUT / "block_tt.spef"))


# Each step with a tool, the tool, the step's arguments. The sta step runs openroad (the
# parasitic extraction) without --spef and OpenSTA with the built SPEF. The DRC steps run the
# library's DRC gate (signoff/drc/drcgate.py), which runs magic and klayout.
STEP_TOOLS = [
    ("synth", "yosys", lambda: ()),
    ("pnr", "openroad", lambda: ()),
    ("sta", "openroad", lambda: ("tt",)),
    ("sta", "sta", lambda: ("tt",) + _spef_args()),
    ("lvs", "magic", lambda: ()),
    ("lvs", "netgen", lambda: ()),
    ("drc-magic", "magic", lambda: ()),
    ("drc-klayout", "klayout", lambda: ()),
    ("drc-lydrc", "klayout", lambda: ()),
]
TOOL_IDS = [f"{s}-{t}" for s, t, _ in STEP_TOOLS]


@pytest.mark.parametrize("step,tool,args", STEP_TOOLS, ids=TOOL_IDS)
def test_step_fails_naming_a_missing_tool(tmp_path, step, tool, args):
    env = path_without(tool, tmp_path)
    rc, v, text = run_gate(tmp_path, step, *args(), env=env)
    assert rc != 0 and v.startswith("verdict: FAIL"), text
    assert names_tool(v, tool), v


@pytest.mark.parametrize("step,tool,args", STEP_TOOLS, ids=TOOL_IDS)
def test_step_fails_naming_a_hanging_tool(tmp_path, step, tool, args):
    env = hanging(tool, tmp_path)
    # The step's own limit (LIMIT_S through IR_TOOL_LIMIT_S) ends it; the other tools a step
    # runs first (magic before netgen) take their usual time.
    rc, v, text = run_gate(tmp_path, step, *args(), env=env, timeout=float(LIMIT_S) + 120)
    assert rc != 0 and v.startswith("verdict: FAIL"), text
    assert names_tool(v, tool), v
