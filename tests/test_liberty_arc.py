"""Tests of signoff/liberty/arc_check.py and its bench (Library specification, §8: one arc per
cell re-simulated by a bench written apart from the characterizer, within 5 % or 2 ps; every
other entry type compared tightly enough to catch a factor of 2, a rise/fall swap and a min
taken for a max).

The first part feeds the gate a saved bench result made up from the synthetic Liberty (no
simulation): it tests the limits on each side. The second part runs the real bench on the
built ir_inv_1 (T272, tt) and plants each damage of tests/cases/liberty/bench/ in a copy of
the committed Liberty; it fails when the library is not built.
"""
import json
import pathlib
import shutil
import sys

import pytest

from liberty_util import CASES, TOP, LIBGATE, apply_libedit, gate, _rows, _values_span, \
    get_attr, set_attr, leakage_values

sys.path.insert(0, str(LIBGATE))
import arc_check  # noqa: E402
import libparse  # noqa: E402

SYN = CASES / "syn_inv__tt_025C_1v80.lib"


# ---- part 1: the gate's limits, on a made-up bench result ------------------------------

def fake_measured(lib_path, path, scale=None):
    """A bench result equal to the Liberty's own figures at the points the gate asks for."""
    lib = libparse.parse_file(lib_path)
    cell = libparse.cells(lib)["syn_inv"]
    pins = {p.args[0]: p for p in cell.sub("pin")}
    t = pins["Y"].sub("timing")[0]
    tabs = {k: libparse.table(t.sub(k)[0]) for k in
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    ip = pins["Y"].sub("internal_power")[0]
    tabs.update({k: libparse.table(ip.sub(k)[0]) for k in ("rise_power", "fall_power")})
    idx1, idx2 = tabs["cell_rise"][0]["index_1"], tabs["cell_rise"][0]["index_2"]
    maxcap = float(pins["Y"].get("max_capacitance"))
    points = [(idx1[i], idx2[j]) for i, j in arc_check.CHECK_POINTS]
    points += [(idx1[-1], maxcap * f) for f in arc_check.MAXCAP_FACTORS]
    points += [(idx1[arc_check.PINCAP_POINT[0]], idx2[arc_check.PINCAP_POINT[1]])]
    states = [{"A": 0}, {"A": 1}]  # the gate asks in sorted order
    res_points = []
    for n, (s, c) in enumerate(points):
        if n < len(arc_check.CHECK_POINTS) or n == len(points) - 1:
            i, j = arc_check.CHECK_POINTS[n] if n < len(arc_check.CHECK_POINTS) else arc_check.PINCAP_POINT
            p = {k: v[1][i][j] for k, v in tabs.items()}
        else:
            # slower (rise) transition reaches 1.5 ns exactly at max_capacitance
            p = {k: 0.0 for k in tabs}
            p["rise_transition"] = 1.5 * c / maxcap
            p["fall_transition"] = 0.75 * c / maxcap
        p.update({"slew": s, "load": c,
                  "rise_capacitance": float(pins["A"].get("rise_capacitance")),
                  "fall_capacitance": float(pins["A"].get("fall_capacitance"))})
        res_points.append(p)
    leak = {lp.get("when"): float(lp.get("value")) for lp in cell.sub("leakage_power")}
    res = {"points": res_points,
           "leakage": [{"state": {"A": 0}, "power_nw": leak["!A"]},
                       {"state": {"A": 1}, "power_nw": leak["A"]}]}
    req = {"cell": "syn_inv", "corner": "tt", "arc": ["A", "Y"],
           "points": [list(p) for p in points], "states": states}
    pathlib.Path(path).write_text(json.dumps({"syn_inv": {"request": req, "result": res}}))
    return path


@pytest.fixture
def syn(tmp_path):
    lib = tmp_path / "syn.lib"
    shutil.copy(SYN, lib)
    meas = fake_measured(SYN, tmp_path / "m.json")
    return lib, meas


def arc(lib, meas, corner="tt", netlist="unused.spice"):
    return gate("arc_check.py", "--lib", lib, "--netlist", netlist, "--corner", corner,
                "--measured", meas)


def set_table(lib, group, i, j, value):
    t = lib.read_text()
    a, b = _values_span(t, group, "Y")
    rows = _rows(t[a:b])
    rows[i][j] = value
    lib.write_text(t[:a] + ", ".join('"' + ", ".join("%.10g" % x for x in r) + '"'
                                     for r in rows) + t[b:])
    return rows


def test_synthetic_equal_passes(syn):
    rc, out = arc(*syn)
    assert rc == 0, out


@pytest.mark.parametrize("group", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("pct,passes", [(5.1, False), (-5.1, False), (4.9, True), (-4.9, True)])
def test_arc_five_percent(syn, group, pct, passes):
    lib, meas = syn
    t = lib.read_text()
    a, b = _values_span(t, group, "Y")
    v = _rows(t[a:b])[6][6]  # about 1 ns: 5 % is above the 2 ps floor
    assert v * 0.05 > 0.002
    set_table(lib, group, 6, 6, v * (1 + pct / 100))
    rc, out = arc(lib, meas)
    assert (rc == 0) == passes, out
    if not passes:
        assert f"FAIL syn_inv A->Y {group} [6][6]" in out


@pytest.mark.parametrize("dps,passes", [(2.1, False), (-2.1, False), (1.9, True), (-1.9, True)])
def test_arc_two_ps_floor(syn, dps, passes):
    lib, meas = syn
    t = lib.read_text()
    a, b = _values_span(t, "cell_fall", "Y")
    v = _rows(t[a:b])[0][0]  # about 15 ps: 5 % is below the 2 ps floor
    assert v * 0.05 < 0.002
    set_table(lib, "cell_fall", 0, 0, v + dps * 1e-3)
    rc, out = arc(lib, meas)
    assert (rc == 0) == passes, out


@pytest.mark.parametrize("what,pin,tol", [
    ("rise_capacitance", "A", arc_check.CAP_TOL), ("fall_capacitance", "A", arc_check.CAP_TOL),
    ("capacitance", "A", arc_check.CAP_TOL), ("cell_leakage_power", None, arc_check.LEAK_TOL)])
@pytest.mark.parametrize("side", [1, -1])
def test_other_entry_limits(syn, what, pin, tol, side):
    """The Liberty figure just past its limit off the bench fails; just inside passes.
    (The made-up bench equals the synthetic Liberty: capacitance is the mean of rise and
    fall there, cell_leakage_power the mean of the states.)"""
    lib, meas = syn
    base = lib.read_text()
    m = get_attr(base, what, pin)
    for k, passes in ((1.02, False), (0.98, True)):
        lib.write_text(set_attr(base, what, m * (1 + side * tol * k), pin))
        rc, out = arc(lib, meas)
        assert (rc == 0) == passes, (k, out)
        if not passes:
            fails = [l for l in out.splitlines() if l.startswith("FAIL")]
            assert len(fails) == 1 and f" {what}:" in fails[0], out


@pytest.mark.parametrize("side", [1, -1])
def test_max_capacitance_limit(syn, side):
    """The bench's crossing just past 5 % off the Liberty's max_capacitance fails."""
    lib, meas = syn
    keep = pathlib.Path(meas).read_text()
    maxcap = get_attr(lib.read_text(), "max_capacitance", "Y")
    for k, passes in ((1.02, False), (0.98, True)):
        # Liberty v passes while |v - c| <= tol * c; put the bench crossing c there
        c = maxcap / (1 + side * arc_check.MAXCAP_TOL * k)
        data = json.loads(keep)
        for p in data["syn_inv"]["result"]["points"][len(arc_check.CHECK_POINTS):-1]:
            p["rise_transition"] = 1.5 * p["load"] / c
        pathlib.Path(meas).write_text(json.dumps(data))
        rc, out = arc(lib, meas)
        assert (rc == 0) == passes, (k, out)
        if not passes:
            assert "FAIL syn_inv/Y max_capacitance" in out


@pytest.mark.parametrize("group", ["rise_power", "fall_power"])
@pytest.mark.parametrize("pct,passes", [(10.2, False), (-10.2, False), (9.8, True), (-9.8, True)])
def test_power_limit(syn, group, pct, passes):
    lib, meas = syn
    t = lib.read_text()
    a, b = _values_span(t, group, "Y")
    v = _rows(t[a:b])[6][6]  # large: 10 % is above the floor
    assert abs(v) * 0.1 > arc_check.POWER_FLOOR_PJ
    # Liberty v against bench v: move the bench so the Liberty is pct off it
    data = json.loads(pathlib.Path(meas).read_text())
    data["syn_inv"]["result"]["points"][2][group] = v / (1 + pct / 100)
    pathlib.Path(meas).write_text(json.dumps(data))
    rc, out = arc(lib, meas)
    assert (rc == 0) == passes, out


@pytest.mark.parametrize("state", [0, 1])
def test_leakage_state_limit(syn, state):
    lib, meas = syn
    data = json.loads(pathlib.Path(meas).read_text())
    keep = json.dumps(data)
    v = data["syn_inv"]["result"]["leakage"][state]["power_nw"]
    for k, passes in ((1.102, False), (0.898, False), (1.098, True), (0.902, True)):
        d = json.loads(keep)
        d["syn_inv"]["result"]["leakage"][state]["power_nw"] = v / k
        pathlib.Path(meas).write_text(json.dumps(d))
        rc, out = arc(lib, meas)
        assert (rc == 0) == passes, (k, out)
        if not passes:
            fails = [l for l in out.splitlines() if l.startswith("FAIL")]
            assert len(fails) == 1 and "leakage_power when" in fails[0], out


def test_max_capacitance_takes_the_slower_transition(syn, tmp_path):
    """Unequal rise and fall transitions in both orders: the slower one decides."""
    lib, meas = syn
    data = json.loads(pathlib.Path(meas).read_text())
    pts = data["syn_inv"]["result"]["points"][len(arc_check.CHECK_POINTS):-1]
    for p in pts:  # swap: now fall is the slower one, still reaching 1.5 ns at max_capacitance
        p["rise_transition"], p["fall_transition"] = p["fall_transition"], p["rise_transition"]
    pathlib.Path(meas).write_text(json.dumps(data))
    rc, out = arc(lib, meas)
    assert rc == 0, out
    for p in pts:  # the faster one at 1.5 ns instead: the slower one is past it
        p["rise_transition"] = p["fall_transition"] * 2
    pathlib.Path(meas).write_text(json.dumps(data))
    rc, out = arc(lib, meas)
    assert rc != 0 and "max_capacitance" in out


def test_wrong_corner_fails(syn):
    rc, out = arc(*syn, corner="ss")
    assert rc != 0 and "FAIL corner" in out


def test_saved_result_for_other_points_fails(syn):
    lib, meas = syn
    t = lib.read_text()
    lib.write_text(t.replace("0.1224740", "0.1224800"))  # a slew axis point moved
    rc, out = arc(lib, meas)
    assert rc != 0


@pytest.mark.parametrize("garble,word", [
    (lambda t: t[: len(t) // 2], "Liberty"),
    (lambda t: "", "empty"),
    (lambda t: t.replace("0.0100000, 0.0230506", "0.0100000, 0.0240506"), "slew axis"),
    (lambda t: t.replace('time_unit : "1ns";', 'time_unit : "1ps";'), "time_unit"),
    (lambda t: t.replace("            timing () {", "            min_pulse_width () { constraint_high : 1.0; }\n            timing () {", 1), "not checked"),
    (lambda t: t.replace('when : "!A";', 'when : "!A&B";'), "when"),
])
def test_garbled_or_unchecked_fails(syn, garble, word):
    lib, meas = syn
    lib.write_text(garble(lib.read_text()))
    rc, out = arc(lib, meas)
    assert rc != 0 and word in out, out


def test_missing_netlist_fails(tmp_path):
    rc, out = gate("arc_check.py", "--lib", SYN, "--netlist", tmp_path / "none.spice",
                   "--corner", "tt")
    assert rc != 0 and "missing" in out, out


# ---- part 2: the real bench on the built ir_inv_1 -----------------------------------------

CELL, T, CORNER, SUFFIX = "ir_inv_1", "t272", "tt", "tt_025C_1v80"
COMMITTED = TOP / "cells" / CELL / T / f"{CELL}__{SUFFIX}.lib"
REGENERATED = TOP / "build" / T / "char" / f"{CELL}__{SUFFIX}.lib"
PEX = TOP / "build" / T / CELL / "pex" / f"{CELL}.spice"
BENCH_CASES = CASES / "bench"


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    for f in (COMMITTED, REGENERATED, PEX):
        assert f.is_file(), f"{f} missing: build the library first (make library)"
    d = tmp_path_factory.mktemp("arc")
    meas = d / "measured.json"
    rc, out = gate("arc_check.py", "--lib", COMMITTED, "--netlist", PEX, "--corner", CORNER,
                   "--save-measured", meas)
    return {"rc": rc, "out": out, "meas": meas, "dir": d}


def damaged(real, case, **subst):
    out = real["dir"] / (pathlib.Path(case).stem + ".lib")
    return apply_libedit(COMMITTED, case, out, **subst)


def test_real_arc_passes(real):
    assert real["rc"] == 0, real["out"]


def test_real_delay_halved_caught_by_both(real):
    lib = damaged(real, CASES / "delay_halved.libedit")
    rc, out = gate("arc_check.py", "--lib", lib, "--netlist", PEX, "--corner", CORNER,
                   "--measured", real["meas"])
    assert rc != 0 and "FAIL ir_inv_1 A->Y cell_fall" in out, out
    rc, out = gate("compare.py", lib, REGENERATED)
    assert rc != 0 and "cell_fall" in out, out


# (case, word that must appear in a FAIL line)
REUSE_CASES = [
    ("x2_cell_rise", "cell_rise"), ("x2_cell_fall", "cell_fall"),
    ("x2_rise_transition", "rise_transition"), ("x2_fall_transition", "fall_transition"),
    ("x2_rise_power", "rise_power"), ("x2_fall_power", "fall_power"),
    ("x2_rise_capacitance", "rise_capacitance"), ("x2_fall_capacitance", "fall_capacitance"),
    ("x2_capacitance", "A capacitance"), ("x2_cell_leakage_power", "cell_leakage_power"),
    ("x2_leakage_A", "leakage_power when {'A': 1}"), ("x2_leakage_notA", "leakage_power when {'A': 0}"),
    ("swap_cell", "cell_rise"), ("swap_transition", "rise_transition"),
    ("swap_power", "rise_power"), ("swap_capacitance", "rise_capacitance"),
    ("swap_leakage", "leakage_power when"),
]


@pytest.mark.parametrize("case,word", REUSE_CASES)
def test_real_entry_damage_caught(real, case, word):
    assert real["rc"] == 0, real["out"]
    lib = damaged(real, BENCH_CASES / f"{case}.libedit")
    rc, out = gate("arc_check.py", "--lib", lib, "--netlist", PEX, "--corner", CORNER,
                   "--measured", real["meas"])
    fails = [l for l in out.splitlines() if l.startswith("FAIL")]
    assert rc != 0 and any(word in l for l in fails), out


def test_real_max_for_mean_leakage_caught(real):
    assert real["rc"] == 0, real["out"]
    leak = leakage_values(COMMITTED.read_text())
    lib = damaged(real, BENCH_CASES / "max_for_mean_leakage.libedit", maxstate=max(leak.values()))
    rc, out = gate("arc_check.py", "--lib", lib, "--netlist", PEX, "--corner", CORNER,
                   "--measured", real["meas"])
    assert rc != 0 and "FAIL ir_inv_1 cell_leakage_power" in out, out


def _transitions_at_maxcap(real):
    data = json.loads(real["meas"].read_text())[CELL]["result"]["points"]
    return data[len(arc_check.CHECK_POINTS):-1]


def test_real_rise_fall_differ_enough(real):
    """A swap is caught only where rise and fall differ by more than twice the limit."""
    assert real["rc"] == 0, real["out"]
    data = json.loads(real["meas"].read_text())[CELL]["result"]
    mid = data["points"][arc_check.CHECK_POINTS.index(arc_check.MID)]
    pincap = data["points"][-1]
    pairs = [("cell_rise", "cell_fall", arc_check.ARC_REL, mid),
             ("rise_transition", "fall_transition", arc_check.ARC_REL, mid),
             ("rise_capacitance", "fall_capacitance", arc_check.CAP_TOL, pincap),
             ("rise_power", "fall_power", arc_check.POWER_TOL, mid)]
    for a, b, tol, pt in pairs:
        ra, rb = pt[a], pt[b]
        assert abs(ra - rb) > 2.2 * tol * max(abs(ra), abs(rb)), (a, ra, b, rb)
    l0, l1 = (x["power_nw"] for x in data["leakage"])
    assert abs(l0 - l1) > 2.2 * arc_check.LEAK_TOL * max(l0, l1), (l0, l1)
    pts = _transitions_at_maxcap(real)
    for p in pts:
        hi, lo = max(p["rise_transition"], p["fall_transition"]), min(p["rise_transition"], p["fall_transition"])
        assert hi > lo * (1 + 2.2 * arc_check.MAXCAP_TOL)


def test_real_max_capacitance_damage_caught(real):
    """Factor 2 and min-for-max on max_capacitance: these move the bench's load points, so
    the bench runs again on the damaged copy."""
    assert real["rc"] == 0, real["out"]
    pts = _transitions_at_maxcap(real)
    loads = [p["load"] for p in pts]
    fast = [min(p["rise_transition"], p["fall_transition"]) for p in pts]
    faster = arc_check.crossing(loads, fast, arc_check.MAX_TRANSITION_NS)
    assert faster is not None
    for case, subst in (("x2_max_capacitance", {}), ("min_for_max_capacitance", {"faster": faster})):
        lib = damaged(real, BENCH_CASES / f"{case}.libedit", **subst)
        rc, out = gate("arc_check.py", "--lib", lib, "--netlist", PEX, "--corner", CORNER,
                       "--workdir", real["dir"] / case)
        fails = [l for l in out.splitlines() if l.startswith("FAIL")]
        assert rc != 0 and any("max_capacitance" in l for l in fails), out


def test_real_bench_fails_on_model_error(real, tmp_path):
    """A device outside the models' bins (W 0.05 um) makes ngspice report a model error."""
    text = PEX.read_text()
    bad = tmp_path / f"{CELL}.spice"
    import re
    new, n = re.subn(r"\bw=[0-9.]+", "w=0.05", text, count=1)
    assert n == 1
    bad.write_text(new)
    rc, out = gate("arc_check.py", "--lib", COMMITTED, "--netlist", bad, "--corner", CORNER,
                   "--workdir", tmp_path / "wk")
    assert rc != 0 and "FAIL ir_inv_1 bench" in out, out


def test_real_empty_netlist_fails(tmp_path):
    e = tmp_path / f"{CELL}.spice"
    e.write_text("")
    rc, out = gate("arc_check.py", "--lib", COMMITTED if COMMITTED.is_file() else SYN,
                   "--netlist", e, "--corner", CORNER)
    assert rc != 0
