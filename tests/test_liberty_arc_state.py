"""Tests of signoff/liberty/arc_check.py on a cell with two inputs that holds state (Library
specification, §7, §8): a synthetic two-input C-element Liberty (statetable, state_function, two
positive-unate arcs, six leakage states naming the held output), fed a made-up bench result
equal to its figures (no simulation), and the bench's own choice of side inputs
(arc_bench.plan_arc) from fabricated truth tables.

Each entry type is judged against the bench: both arcs' tables at the points checked, just past
5 % / 2 ps on either side; the statetable (a wrong row of each kind), the state_function, the
leakage of each held state, the least max_capacitance and the largest pin capacitance over the
arcs (unequal inputs in both orders), and garbled input.
"""
import json
import pathlib
import shutil
import sys

import pytest

from liberty_util import CASES, LIBGATE, _rows, _values_span, gate, get_attr, set_attr, scale_leakage

sys.path.insert(0, str(LIBGATE))
sys.path.insert(0, str(LIBGATE / "bench"))
import arc_bench  # noqa: E402
import arc_check  # noqa: E402
import libparse  # noqa: E402

SYN = CASES / "syn_c2__tt_025C_1v80.lib"
VDD = 1.8
N_PER_ARC = len(arc_check.CHECK_POINTS) + len(arc_check.MAXCAP_FACTORS) + 1
# B's crossing of 1.5 ns lies past A's by this factor in the made-up bench (A sets max_capacitance)
B_CROSSING = 1.2


def c_element(a, b, held):
    return held if a != b else a


def fake_measured(lib_path, path, b_crossing=B_CROSSING):
    """The bench result the gate would get from a perfect bench: every figure the Liberty's,
    a copy per input state and held value with the C-element's level, each output edge
    following its input edge, the applied slew and load the points asked."""
    lib = libparse.parse_file(lib_path)
    cell = libparse.cells(lib)["syn_c2"]
    pins = {p.args[0]: p for p in cell.sub("pin")}
    maxcap = float(pins["Y"].get("max_capacitance"))
    points, req_points, req_arcs = [], [], []
    for t in pins["Y"].sub("timing"):
        rp = t.get("related_pin")
        req_arcs.append([rp, "Y"])
        tabs = {k: libparse.table(t.sub(k)[0]) for k in
                ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        ip = [g for g in pins["Y"].sub("internal_power") if g.get("related_pin") == rp][0]
        tabs.update({k: libparse.table(ip.sub(k)[0]) for k in ("rise_power", "fall_power")})
        idx1, idx2 = tabs["cell_rise"][0]["index_1"], tabs["cell_rise"][0]["index_2"]
        pts = [(idx1[i], idx2[j]) for i, j in arc_check.CHECK_POINTS]
        pts += [(idx1[-1], maxcap * f) for f in arc_check.MAXCAP_FACTORS]
        pts += [(idx1[arc_check.PINCAP_POINT[0]], idx2[arc_check.PINCAP_POINT[1]])]
        cross = maxcap * (1.0 if rp == "A" else b_crossing)
        for n, (s, c) in enumerate(pts):
            if n < len(arc_check.CHECK_POINTS) or n == len(pts) - 1:
                i, j = arc_check.CHECK_POINTS[n] if n < len(arc_check.CHECK_POINTS) else arc_check.PINCAP_POINT
                p = {k: v[1][i][j] for k, v in tabs.items()}
            else:
                p = {k: 0.0 for k in tabs}
                p["rise_transition"] = 1.5 * c / cross
                p["fall_transition"] = 0.6 * c / cross
            p.update({"slew": s, "load": c,
                      "rise_capacitance": float(pins[rp].get("rise_capacitance")),
                      "fall_capacitance": float(pins[rp].get("fall_capacitance")),
                      "input_rise_output": "rise", "input_fall_output": "fall",
                      "applied_slew_rise": s, "applied_slew_fall": s,
                      "applied_load_rise": c, "applied_load_fall": c})
            points.append(p)
        req_points += [list(x) for x in pts]
    leak = {lp.get("when"): float(lp.get("value")) for lp in cell.sub("leakage_power")}
    states = []
    for a in (0, 1):
        for b in (0, 1):
            for h in (0, 1):
                y = c_element(a, b, h)
                w = "&".join(("" if v else "!") + n for n, v in (("A", a), ("B", b), ("Y", y)))
                states.append({"state": {"A": a, "B": b}, "held": {"Y": h}, "power_nw": leak[w],
                               "outputs_v": {"Y": VDD * y}})
    res = {"vdd": VDD, "ports": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], "inputs": ["A", "B"],
           "outputs": ["Y"], "points": points, "states": states,
           "arcs": [{"arc": ["A", "Y"], "side_rise": {"B": 1}, "held_rise": {"Y": 0},
                     "side_fall": {"B": 0}, "held_fall": {"Y": 1}, "steps": [["B", 0]]},
                    {"arc": ["B", "Y"], "side_rise": {"A": 1}, "held_rise": {"Y": 0},
                     "side_fall": {"A": 0}, "held_fall": {"Y": 1}, "steps": [["A", 0]]}]}
    req = {"cell": "syn_c2", "corner": "tt", "arcs": req_arcs, "outputs": ["Y"], "points": req_points}
    pathlib.Path(path).write_text(json.dumps({"syn_c2": {"request": req, "result": res}}))
    return path


@pytest.fixture
def syn(tmp_path):
    lib = tmp_path / "syn.lib"
    shutil.copy(SYN, lib)
    return lib, fake_measured(SYN, tmp_path / "m.json")


def arc(lib, meas):
    return gate("arc_check.py", "--lib", lib, "--netlist", "unused.spice", "--corner", "tt",
                "--measured", meas)


def fails_of(out):
    return [l for l in out.splitlines() if l.startswith("FAIL")]


def edit_measured(meas, edit):
    data = json.loads(pathlib.Path(meas).read_text())
    edit(data["syn_c2"]["result"])
    pathlib.Path(meas).write_text(json.dumps(data))


def set_table(lib, group, rp, i, j, value):
    t = lib.read_text()
    a, b = _values_span(t, group, "Y", rp)
    rows = _rows(t[a:b])
    rows[i][j] = value
    lib.write_text(t[:a] + ", ".join('"' + ", ".join("%.10g" % x for x in r) + '"' for r in rows) + t[b:])


def test_synthetic_equal_passes(syn):
    rc, out = arc(*syn)
    assert rc == 0, out
    assert "PASS syn_c2 statetable and state_function of ['Y']: equal the bench in all 8" in out, out
    for rp in ("A", "B"):
        assert f"PASS syn_c2 {rp}->Y timing_sense: Liberty positive_unate, bench positive_unate" in out
        assert f"PASS syn_c2/{rp} rise_capacitance" in out
    assert out.count("PASS syn_c2 leakage_power when") == 6
    assert "PASS syn_c2/Y max_capacitance" in out and "(the least of its arcs)" in out


@pytest.mark.parametrize("point", arc_check.CHECK_POINTS)
@pytest.mark.parametrize("group", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_second_arc_five_percent(syn, group, point):
    """One figure of the B->Y arc just past 5 % (or the 2 ps floor where 5 % is less) on either
    side fails alone, A->Y and the rest passing; just inside passes."""
    lib, meas = syn
    base = lib.read_text()
    i, j = point
    a, b = _values_span(base, group, "Y", "B")
    v = _rows(base[a:b])[i][j]
    for pct, passes in ((5.1, False), (-5.1, False), (4.9, True), (-4.9, True)):
        lib.write_text(base)
        if v * 0.05 > 0.002:
            set_table(lib, group, "B", i, j, v * (1 + pct / 100))
        else:
            set_table(lib, group, "B", i, j, v + (2.1 if not passes else 1.9) * 1e-3 * (1 if pct > 0 else -1))
        rc, out = arc(lib, meas)
        assert (rc == 0) == passes, (pct, out)
        if not passes:
            fails = fails_of(out)
            assert len(fails) == 1 and f"FAIL syn_c2 B->Y {group} [{i}][{j}]" in fails[0], out


def test_two_ps_floor_is_reached():
    """The synthetic tables hold figures on both sides of 2 ps / 5 % = 40 ps, so both the
    relative limit and the floor are exercised above."""
    t = SYN.read_text()
    vals = [x for g in ("cell_rise", "fall_transition") for r in _rows(t[slice(*_values_span(t, g, "Y", "B"))]) for x in r]
    assert min(vals) < 0.04 < max(vals)


@pytest.mark.parametrize("old,new,where", [
    ("H H : - : H", "H H : - : N", "{'A': 1, 'B': 1} from state {'IQ': 0}"),   # holds, should follow
    ("L L : - : L", "L L : - : N", "{'A': 0, 'B': 0} from state {'IQ': 1}"),
    ("L H : - : N", "L H : - : H", "{'A': 0, 'B': 1} from state {'IQ': 0}"),   # follows, should hold
    ("H L : - : N", "H L : - : L", "{'A': 1, 'B': 0} from state {'IQ': 1}"),
])
def test_statetable_wrong_row_fails(syn, old, new, where):
    lib, meas = syn
    t = lib.read_text()
    assert t.count(old) == 1
    lib.write_text(t.replace(old, new))
    rc, out = arc(lib, meas)
    fails = fails_of(out)
    assert rc != 0 and len(fails) == 1, out
    assert "statetable and state_function" in fails[0] and "in 1 of 8" in fails[0] and where in fails[0], out


@pytest.mark.parametrize("old,new,word", [
    ("H H : - : H", "R H : - : H", "not read by the gate"),          # an edge symbol
    ("H H : - : H", "H H : - : X", "not read by the gate"),
    ("H H : - : H", "H H : H", "not `inputs : state : next`"),
    (", H L : - : N", "", "no row"),                                    # incomplete
    ("H H : - : H", "H H : - : H, H - : - : L", "disagree"),            # conflicting rows
    ('statetable ("A B", "IQ")', 'statetable ("A B")', "needs"),
    ('statetable ("A B", "IQ")', 'statetable ("A C", "IQ")', "inputs"),
    ('table : "', 'tabel : "', "without a table"),
])
def test_statetable_unreadable_fails(syn, old, new, word):
    lib, meas = syn
    t = lib.read_text()
    assert old in t
    lib.write_text(t.replace(old, new, 1))
    rc, out = arc(lib, meas)
    assert rc != 0 and any("statetable" in l and word in l for l in fails_of(out)), out


@pytest.mark.parametrize("old,new,word", [
    ('state_function : "IQ";', 'state_function : "!IQ";', "in 4 of 8"),   # wrong where forced
    ('state_function : "IQ";', 'state_function : "IQX";', "names ['IQX']"),
    ('state_function : "IQ";', 'state_function : "IQ";\n            function : "IQ";', "both"),
    ('internal_node : "IQ";', 'internal_node : "QQ";', "names no statetable node"),
    ('state_function : "IQ";', 'function : "(A&B)";', "in 2 of 4 input states"),
])
def test_state_function_wrong_fails(syn, old, new, word):
    lib, meas = syn
    t = lib.read_text()
    assert old in t
    lib.write_text(t.replace(old, new))
    rc, out = arc(lib, meas)
    assert rc != 0 and any(word in l for l in fails_of(out)), out


def test_state_function_without_statetable_fails(syn):
    lib, meas = syn
    t = lib.read_text()
    a = t.index("        statetable (")
    b = t.index("}", a) + 2
    lib.write_text(t[:a] + t[b:])
    rc, out = arc(lib, meas)
    assert rc != 0 and "without a statetable" in out, out


def held_copy(r, a, b, h):
    return [s for s in r["states"] if s["state"] == {"A": a, "B": b} and s["held"] == {"Y": h}][0]


@pytest.mark.parametrize("a,b,h,kept", [(0, 1, 1, 1), (1, 0, 0, 0), (0, 0, 1, 0), (1, 1, 0, 1)])
def test_bench_copy_disagrees_fails(syn, a, b, h, kept):
    """The bench's copy from one held value settles where the statetable says it does not: a
    held state lost (0,1 from 1 falls) or a forced state kept (0,0 from 1 stays): one item."""
    lib, meas = syn
    edit_measured(meas, lambda r: held_copy(r, a, b, h)["outputs_v"].__setitem__("Y", VDD * (1 - kept)))
    rc, out = arc(lib, meas)
    fails = fails_of(out)
    assert rc != 0 and any("statetable and state_function" in l and "in 1 of 8" in l for l in fails), out


def test_bench_level_undecided_fails(syn):
    lib, meas = syn
    edit_measured(meas, lambda r: held_copy(r, 0, 1, 1)["outputs_v"].__setitem__("Y", VDD / 2))
    rc, out = arc(lib, meas)
    assert rc != 0 and any("statetable" in l and "undecided" in l for l in fails_of(out)), out


# -- leakage of the held states --------------------------------------------------------------

@pytest.mark.parametrize("when", ["!A&B&Y", "A&!B&!Y", "A&B&Y"])
def test_held_state_leakage_limit(syn, when):
    lib, meas = syn
    base = lib.read_text()
    for k, passes in ((1.102, False), (0.898, False), (1.098, True), (0.902, True)):
        lib.write_text(scale_leakage(base, when, k))
        rc, out = arc(lib, meas)
        assert (rc == 0) == passes, (k, out)
        if not passes:
            fails = fails_of(out)
            assert len(fails) == 1 and "leakage_power when" in fails[0] and "'Y'" in fails[0], out


@pytest.mark.parametrize("old,new,word", [
    ('when : "!A&B&Y";', 'when : "!A&B";', "does not set every pin"),      # the held value left out
    ('when : "!A&B&Y";', 'when : "!A&!B&Y";', "no bench state is this one"),  # a state that cannot be
    ('when : "!A&B&Y";', 'when : "!A&B&!Y";', "given twice"),
    ('when : "!A&B&Y";', 'when : "!A&B&Y&Z";', "unreadable when"),
])
def test_leakage_states_wrong_fail(syn, old, new, word):
    lib, meas = syn
    t = lib.read_text()
    assert old in t
    lib.write_text(t.replace(old, new))
    rc, out = arc(lib, meas)
    fails = fails_of(out)
    assert rc != 0 and any(word in l for l in fails), out
    assert any("5 states given, the bench finds 6" in l for l in fails) or word == "no bench state is this one", out


def test_leakage_state_missing_fails(syn):
    lib, meas = syn
    t = lib.read_text()
    a = t.index("        leakage_power () {")
    b = t.index("}", a) + 2
    lib.write_text(t[:a] + t[b:])
    rc, out = arc(lib, meas)
    assert rc != 0 and "5 states given, the bench finds 6" in out and "'Y': 0" in out, out


@pytest.mark.parametrize("side", [1, -1])
def test_cell_leakage_power_mean_of_six(syn, side):
    lib, meas = syn
    base = lib.read_text()
    m = get_attr(base, "cell_leakage_power")
    for k, passes in ((1.02, False), (0.98, True)):
        lib.write_text(set_attr(base, "cell_leakage_power", m * (1 + side * arc_check.LEAK_TOL * k)))
        rc, out = arc(lib, meas)
        assert (rc == 0) == passes, out
        if not passes:
            assert "mean of 6 states" in fails_of(out)[0]


# -- sense, least max_capacitance, largest pin capacitance -----------------------------------

def test_second_arc_negative_unate_fails(syn):
    lib, meas = syn
    t = lib.read_text()
    i = t.rindex('timing_sense : "positive_unate";')   # the B->Y arc's
    lib.write_text(t[:i] + 'timing_sense : "negative_unate";' + t[i + len('timing_sense : "positive_unate";'):])
    rc, out = arc(lib, meas)
    fails = fails_of(out)
    assert rc != 0 and len(fails) == 1 and "B->Y timing_sense" in fails[0], out


@pytest.mark.parametrize("b_cross", [B_CROSSING, 1 / B_CROSSING])
def test_max_capacitance_least_over_arcs(tmp_path, b_cross):
    """Unequal crossings in both orders: the Liberty's max_capacitance must be the smaller one;
    at the larger one (20 % past it) it fails."""
    lib = tmp_path / "syn.lib"
    shutil.copy(SYN, lib)
    meas = fake_measured(SYN, tmp_path / "m.json", b_crossing=b_cross)
    rc, out = arc(lib, meas)
    assert (rc == 0) == (b_cross > 1), out
    if b_cross < 1:
        assert "FAIL syn_c2/Y max_capacitance" in out, out
    assert arc_check.least_crossing([1.0, 1.2]) == arc_check.least_crossing([1.2, 1.0]) == 1.0
    assert arc_check.least_crossing([1.0, None]) is None and arc_check.least_crossing([]) is None


def test_largest_pin_capacitance_over_arcs():
    pts = [{"rise_capacitance": 0.002, "fall_capacitance": 0.005},
           {"rise_capacitance": 0.004, "fall_capacitance": 0.001}]
    for order in (pts, pts[::-1]):
        assert arc_check.largest(order, "rise_capacitance") == 0.004
        assert arc_check.largest(order, "fall_capacitance") == 0.005


@pytest.mark.parametrize("pin,what", [("A", "rise_capacitance"), ("B", "fall_capacitance"), ("B", "capacitance")])
@pytest.mark.parametrize("side", [1, -1])
def test_second_input_capacitance_limit(syn, pin, what, side):
    lib, meas = syn
    base = lib.read_text()
    m = get_attr(base, what, pin)
    for k, passes in ((1.02, False), (0.98, True)):
        lib.write_text(set_attr(base, what, m * (1 + side * arc_check.CAP_TOL * k), pin))
        rc, out = arc(lib, meas)
        assert (rc == 0) == passes, (k, out)
        if not passes:
            fails = fails_of(out)
            assert len(fails) == 1 and f"syn_c2/{pin} {what}" in fails[0], out


# -- garbled or unchecked entries ------------------------------------------------------------

@pytest.mark.parametrize("garble,word", [
    (lambda t: t.replace('related_pin : "B";\n            }', 'related_pin : "C";\n            }', 1),
     "internal_power"),                                                       # power of no arc
    (lambda t: t.replace('pin ("IQ") {', 'pin ("IQ") {\n            capacitance : 0.001;'), "IQ capacitance"),
    (lambda t: t.replace('direction : "internal";', 'direction : "inout";'), "direction"),
    (lambda t: t.replace('        statetable ("A B", "IQ") {',
                         '        statetable ("A B", "IQ") {\n            table : "L L : - : L";\n        }\n'
                         '        statetable ("A B", "IQ") {'), "2 statetables"),
    (lambda t: t[: len(t) // 2], "Liberty"),
])
def test_garbled_or_unchecked_fails(syn, garble, word):
    lib, meas = syn
    lib.write_text(garble(lib.read_text()))
    rc, out = arc(lib, meas)
    assert rc != 0 and word in out, out


def test_two_timing_groups_for_one_arc_fail(syn):
    lib, meas = syn
    t = lib.read_text()
    lib.write_text(t.replace('related_pin : "B";\n                rise_transition',
                             'related_pin : "A";\n                rise_transition'))
    rc, out = arc(lib, meas)
    assert rc != 0 and "two timing groups" in out, out


def test_saved_run_for_other_arcs_fails(syn):
    lib, meas = syn
    data = json.loads(pathlib.Path(meas).read_text())
    data["syn_c2"]["request"]["arcs"] = data["syn_c2"]["request"]["arcs"][::-1]
    pathlib.Path(meas).write_text(json.dumps(data))
    rc, out = arc(lib, meas)
    assert rc != 0 and "for other points" in out, out


# -- the bench's own choice of side inputs and held values -----------------------------------

def table_of(f, inputs=("A", "B")):
    """A truth table as the bench keys it, from f(state, held) -> output level."""
    import itertools
    t = {}
    for v in itertools.product((0, 1), repeat=len(inputs)):
        st = dict(zip(inputs, v))
        for h in (0, 1):
            t[(arc_bench._key(st), arc_bench._key({"Y": h}))] = {"Y": f(st, h)}
    return t


def test_plan_c_element():
    t = table_of(lambda s, h: c_element(s["A"], s["B"], h))
    for rel, side in (("A", "B"), ("B", "A")):
        pl = arc_bench.plan_arc(rel, "Y", ["A", "B"], ["Y"], t)
        assert pl == {"side_rise": {side: 1}, "held_rise": {"Y": 0}, "side_fall": {side: 0},
                      "held_fall": {"Y": 1}, "steps": [(side, 0)]}


def test_plan_nand():
    t = table_of(lambda s, h: 1 - (s["A"] & s["B"]))
    pl = arc_bench.plan_arc("A", "Y", ["A", "B"], ["Y"], t)
    assert pl["side_rise"] == pl["side_fall"] == {"B": 1} and pl["steps"] == []
    assert pl["held_rise"] == {"Y": 1} and pl["held_fall"] == {"Y": 0}


@pytest.mark.parametrize("f,word", [
    (lambda s, h: s["A"] ^ s["B"], "cannot decide the rise edge's side inputs: 2"),   # either B works
    (lambda s, h: s["B"], "cannot decide the rise edge's side inputs: 0"),           # A moves nothing
    (lambda s, h: h, "cannot decide"),                                               # holds always
])
def test_plan_undecided_fails(f, word):
    with pytest.raises(arc_bench.BenchError, match=word.replace("(", r"\(")):
        arc_bench.plan_arc("A", "Y", ["A", "B"], ["Y"], table_of(f))


def test_truth_table_undecided_level_fails():
    states = [{"state": {"A": 0}, "held": {"Y": 0}, "outputs_v": {"Y": 0.9}}]
    with pytest.raises(arc_bench.BenchError, match="undecided"):
        arc_bench.truth_table(states, VDD)
    states[0]["outputs_v"]["Y"] = 0.1 * VDD * 0.99
    assert arc_bench.truth_table(states, VDD) == {((("A", 0),), (("Y", 0),)): {"Y": 0}}
