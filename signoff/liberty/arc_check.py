#!/usr/bin/env python3
"""Gate: Liberty figures against an independent re-simulation (Library specification, §8).

    arc_check.py --lib LIB --netlist PEX --corner tt|ss|ff [--report R]
                 [--save-measured J | --measured J]

The bench (bench/arc_bench.py, written apart from the characterizer) simulates the extracted
netlist with parasitics at the corner's models, temperature and VDD (§6), exactly at the
Liberty's own table points, so no interpolation is needed. Checked, with their limits:

  entry                                points                    limit
  cell_rise, cell_fall,                [0][0], [3][3], [6][6]    5 % or 2 ps, whichever is
  rise_transition, fall_transition                               larger (§8)
  rise_capacitance, fall_capacitance   slew [2], load [0]        CAP_TOL (1.5 %)
  capacitance                          mean of rise and fall     CAP_TOL
  internal_power rise_power/fall_power [0][0], [3][3], [6][6]    POWER_TOL (10 %) or
                                                                 POWER_FLOOR_PJ
  leakage_power per `when` state       DC operating point        LEAK_TOL (10 %) or
                                                                 LEAK_FLOOR_NW (1 fW)
  cell_leakage_power                   mean of the states        the same
  max_capacitance                      slew [6], loads 0.9/1.0/  MAXCAP_TOL (5 %)
                                       1.1 x the Liberty value
  max_transition (output)              -                         1.5 ns (§7), within 1 %

Each non-§8 limit is chosen to catch a factor of 2, a rise/fall swap and a min taken for a
max (tests/test_liberty_arc.py plants each of them); where the rise and fall values of an
entry lie closer together than twice its limit a swap cannot be told apart, and the test
for that swap fails rather than pass unseen.

Also checked: the table axes are §7's (seven input slews; seven loads geometric from
0.0005 pF to max_capacitance), the units are the kit's, and the library's voltage and
temperature are the corner's. An entry type the bench does not check fails the gate.
Exit 0 only when every item passes.
"""
import argparse
import json
import math
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "bench"))
import libparse  # noqa: E402
import arc_bench as bench  # noqa: E402  (not "bench": char/bench.py is another module)

# Library specification, §8: the re-simulated arc.
ARC_REL, ARC_ABS_NS = 0.05, 0.002
# Bench limits for the other entry types (see the docstring).
CAP_TOL = 0.015
POWER_TOL, POWER_FLOOR_PJ = 0.10, 0.0002
LEAK_TOL = 0.10
# a cell with no VPWR-VGND path (tap, fill) leaks zero: 1 fW, 1 % of the smallest state
# leakage of an extracted inverter at tt, keeps numerical noise of a zero from failing
LEAK_FLOOR_NW = 1e-6
MAXCAP_TOL = 0.05
# Library specification, §7.
SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOAD_MIN_PF = 0.0005
MAX_TRANSITION_NS = 1.5
CHECK_POINTS = [(0, 0), (3, 3), (6, 6)]
MID = (3, 3)
# Input pin capacitance is defined at one table point (Library specification, §7, and the
# characterizer's Liberty header): input slew index 2 (0.0531329 ns), load index 0 (0.0005 pF).
PINCAP_POINT = (2, 0)
MAXCAP_FACTORS = (0.9, 1.0, 1.1)
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
         "leakage_power_unit": "1nW"}

# Attributes that carry no figure the bench could check (names, directions, functions).
PLAIN_PIN_ATTRS = {"direction", "function", "related_power_pin", "related_ground_pin",
                   "clock", "power_down_function"}
PLAIN_CELL_ATTRS = {"area", "cell_footprint", "driver_waveform_rise", "driver_waveform_fall",
                    "dont_touch", "dont_use", "is_filler_cell", "is_tap_cell",
                    "is_decap_cell", "cell_description"}


class Report:
    def __init__(self):
        self.lines = []
        self.failed = False

    def item(self, ok, what, detail):
        self.lines.append(f"{'PASS' if ok else 'FAIL'} {what}: {detail}")
        if not ok:
            self.failed = True

    def fail(self, what, detail):
        self.item(False, what, detail)


def within(lib_v, sim_v, rel, floor=0.0):
    lim = max(rel * abs(sim_v), floor)
    return abs(lib_v - sim_v) <= lim * (1 + 1e-9), lim


def parse_when(expr, inputs):
    """State {pin: 0/1} of a `when` made of pins, !pins and & (every input named once)."""
    st = {}
    for term in expr.replace(" ", "").split("&"):
        neg = term.startswith("!")
        name = term[1:] if neg else term
        if name not in inputs or name in st:
            raise ValueError(f"unreadable when {expr!r}")
        st[name] = 0 if neg else 1
    if set(st) != set(inputs):
        raise ValueError(f"when {expr!r} does not set every input {inputs}")
    return st


def check_corner(lib, corner, rep):
    _, temp, vdd = bench.CORNERS[corner]
    for k, want in UNITS.items():
        if lib.get(k) != want:
            rep.fail(k, f"{lib.get(k)!r}, the project writes {want!r} (§7)")
    try:
        if libparse.cap_unit_pf(lib) != 1.0:
            rep.fail("capacitive_load_unit", "not 1 pf (§7)")
    except libparse.LibertyError as e:
        rep.fail("capacitive_load_unit", str(e))
    nv, nt = lib.get("nom_voltage"), lib.get("nom_temperature")
    if nv is None or nt is None:
        rep.fail("corner", "nom_voltage or nom_temperature missing")
        return
    ok = abs(float(nv) - vdd) < 1e-6 and abs(float(nt) - temp) < 1e-6
    rep.item(ok, "corner", f"library at {nv} V {nt} C, corner {corner} is {vdd} V {temp} C")


def load_axis_ok(idx2, maxcap):
    n = len(idx2)
    if n != 7 or maxcap is None or maxcap <= LOAD_MIN_PF:
        return False
    r = (maxcap / LOAD_MIN_PF) ** (1 / (n - 1))
    want = [LOAD_MIN_PF * r ** i for i in range(n)]
    return all(abs(a - b) <= 1e-3 * b for a, b in zip(idx2, want))


def gather(cell, rep):
    """What the bench must simulate for this cell, and the Liberty figures to compare."""
    pins = {p.args[0]: p for p in cell.sub("pin")}
    for g in cell.groups:
        if g.name not in ("pin", "pg_pin", "leakage_power"):
            rep.fail(f"{g.name}", "entry type not checked by the bench")
    for a in cell.attrs:
        if a.name not in PLAIN_CELL_ATTRS | {"cell_leakage_power"}:
            rep.fail(f"cell attribute {a.name}", "not checked by the bench")
    inputs = [n for n, p in pins.items() if p.get("direction") == "input"]
    outputs = [n for n, p in pins.items() if p.get("direction") == "output"]
    job = {"inputs": inputs, "outputs": outputs, "arc": None}
    arcs = []
    for o in outputs:
        for t in pins[o].sub("timing"):
            arcs.append((o, t))
    if arcs:
        o, t = arcs[0]  # one arc per cell (§8)
        rp = t.get("related_pin")
        tt = t.get("timing_type", "combinational")
        if tt != "combinational" or rp not in inputs:
            rep.fail(f"arc {rp}->{o}", f"timing_type {tt} not checked by the bench")
            return None
        job["arc"] = (rp, o, t)
    if outputs and not arcs:
        rep.fail("outputs", f"output pins {outputs} without a timing arc")
    return job, pins


def check_cell(name, cell, lib, corner, netlist, rep, measured, workdir):
    got = gather(cell, rep)
    if got is None:
        return None
    job, pins = got
    inputs = job["inputs"]
    # leakage states
    states, leak_lib = [], []
    for lp in cell.sub("leakage_power"):
        w = lp.get("when")
        try:
            st = parse_when(w, inputs) if inputs else ({} if w is None else None)
            if st is None:
                raise ValueError(f"when {w!r} on a cell without inputs")
        except (ValueError, AttributeError) as e:
            rep.fail(f"{name} leakage_power", str(e))
            continue
        if st in states:
            rep.fail(f"{name} leakage_power", f"state {st} given twice")
            continue
        for a in lp.attrs:
            if a.name not in ("when", "value", "related_pg_pin"):
                rep.fail(f"{name} leakage_power/{a.name}", "not checked by the bench")
        states.append(st)
        leak_lib.append(float(lp.get("value")))
    if not inputs and not states and cell.get("cell_leakage_power") is not None:
        # A cell without inputs (tap, filler) has one static state; its cell_leakage_power is
        # that state's leakage.
        states.append({})
        leak_lib.append(float(cell.get("cell_leakage_power")))
    if inputs and cell.sub("leakage_power") and len(states) != 2 ** len(inputs):
        rep.fail(f"{name} leakage_power", f"{len(states)} states given, {2 ** len(inputs)} exist")

    points, axes = [], None
    if job["arc"]:
        rp, o, t = job["arc"]
        opin = pins[o]
        maxcap = opin.get("max_capacitance")
        maxcap = float(maxcap) if maxcap is not None else None
        if maxcap is None:
            rep.fail(f"{name}/{o} max_capacitance", "missing")
            return None
        tabs = {}
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            g = t.sub(kind)
            if len(g) != 1:
                rep.fail(f"{name} {rp}->{o} {kind}", f"{len(g)} tables")
                return None
            tabs[kind] = libparse.table(g[0], f"{name}/{o}/{kind}")
        for g in t.groups:
            if g.name not in tabs:
                rep.fail(f"{name} {rp}->{o} {g.name}", "entry type not checked by the bench")
        ips = opin.sub("internal_power")
        for ip in ips:
            if ip.get("related_pin") != rp:
                rep.fail(f"{name}/{o} internal_power", f"related_pin {ip.get('related_pin')}")
                continue
            for kind in ("rise_power", "fall_power"):
                g = ip.sub(kind)
                if len(g) != 1:
                    rep.fail(f"{name}/{o} internal_power {kind}", f"{len(g)} tables")
                    continue
                tabs[kind] = libparse.table(g[0], f"{name}/{o}/{kind}")
            for g in ip.groups:
                if g.name not in ("rise_power", "fall_power"):
                    rep.fail(f"{name}/{o} internal_power {g.name}", "not checked by the bench")
        if not ips:
            rep.fail(f"{name}/{o} internal_power", "missing")
        for p, pg in pins.items():
            for g in pg.groups:
                if g.name not in ("timing", "internal_power"):
                    rep.fail(f"{name}/{p} {g.name}", "entry type not checked by the bench")
            if p in inputs and pg.sub("internal_power"):
                rep.fail(f"{name}/{p} internal_power", "input pin power not checked by the bench")
        # axes (§7): every table on the same slew and load points
        idx1, idx2 = tabs["cell_rise"][0].get("index_1"), tabs["cell_rise"][0].get("index_2")
        for kind, (ix, rows) in tabs.items():
            same = close_list(ix.get("index_1"), idx1) and close_list(ix.get("index_2"), idx2)
            shape = idx1 and idx2 and len(rows) == len(idx1) and all(len(r) == len(idx2) for r in rows)
            if not same or not shape:
                rep.fail(f"{name} {kind} axes", "differ from cell_rise's or do not fit the values")
                return None
        ok1 = idx1 is not None and len(idx1) == 7 and all(
            abs(a - b) <= 1e-4 * b for a, b in zip(idx1, SLEWS))
        rep.item(ok1, f"{name} input slew axis", f"{idx1} (§7: {SLEWS})")
        ok2 = idx2 is not None and load_axis_ok(idx2, maxcap)
        rep.item(ok2, f"{name} load axis", f"{idx2}, geometric from {LOAD_MIN_PF} to "
                                            f"max_capacitance {maxcap} (§7)")
        if not (ok1 and ok2):
            return None
        axes = (idx1, idx2, tabs)
        points = [(idx1[i], idx2[j]) for i, j in CHECK_POINTS]
        points += [(idx1[-1], maxcap * f) for f in MAXCAP_FACTORS]
        points += [(idx1[PINCAP_POINT[0]], idx2[PINCAP_POINT[1]])]

    # the bench runs the states in one fixed order, whatever the Liberty's order
    sim_states = sorted(states, key=lambda d: sorted(d.items()))
    req = {"cell": name, "corner": corner, "arc": list(job["arc"][:2]) if job["arc"] else None,
           "points": [list(p) for p in points], "states": sim_states}
    if measured is not None:
        m = measured.get(name)
        if m is None or m["request"] != json.loads(json.dumps(req)):
            rep.fail(f"{name} measurements", "the saved bench run is for other points; run the bench")
            return None
        res = m["result"]
    else:
        try:
            res = bench.simulate(netlist, name, corner,
                                 job["arc"][0] if job["arc"] else None,
                                 job["arc"][1] if job["arc"] else (job["outputs"] or [None])[0],
                                 points, sim_states, workdir=workdir)
        except bench.BenchError as e:
            rep.fail(f"{name} bench", str(e))
            return None
    ran = {"request": json.loads(json.dumps(req)), "result": res}

    # leakage
    by_state = {tuple(sorted(r["state"].items())): r["power_nw"] for r in res["leakage"]}
    for st, v_lib in zip(states, leak_lib):
        sim = by_state.get(tuple(sorted(st.items())))
        if sim is None:
            rep.fail(f"{name} leakage_power when {st}", "no bench result for this state")
            continue
        ok, lim = within(v_lib, sim, LEAK_TOL, LEAK_FLOOR_NW)
        rep.item(ok, f"{name} leakage_power when {st}",
                 f"Liberty {v_lib:.6g} nW, bench {sim:.6g} nW, limit {lim:.3g}")
    clp = cell.get("cell_leakage_power")
    if states:
        mean = sum(r["power_nw"] for r in res["leakage"]) / len(states)
        if clp is None:
            rep.fail(f"{name} cell_leakage_power", "missing")
        else:
            ok, lim = within(float(clp), mean, LEAK_TOL, LEAK_FLOOR_NW)
            rep.item(ok, f"{name} cell_leakage_power",
                     f"Liberty {float(clp):.6g} nW, bench mean of states {mean:.6g} nW, limit {lim:.3g}")
    elif clp is not None:
        rep.fail(f"{name} cell_leakage_power", "given without leakage_power states")

    if not job["arc"]:
        return ran
    rp, o, _ = job["arc"]
    idx1, idx2, tabs = axes
    pts = res["points"]
    for n, (i, j) in enumerate(CHECK_POINTS):
        p = pts[n]
        where = f"[{i}][{j}] slew {idx1[i]} ns load {idx2[j]} pF"
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = tabs[kind][1][i][j]
            ok, lim = within(v, p[kind], ARC_REL, ARC_ABS_NS)
            rep.item(ok, f"{name} {rp}->{o} {kind} {where}",
                     f"Liberty {v:.6g} ns, bench {p[kind]:.6g} ns, limit {lim:.3g}")
        for kind in ("rise_power", "fall_power"):
            if kind not in tabs:
                rep.fail(f"{name} {rp}->{o} {kind}", "missing")
                continue
            v = tabs[kind][1][i][j]
            ok, lim = within(v, p[kind], POWER_TOL, POWER_FLOOR_PJ)
            rep.item(ok, f"{name} {rp}->{o} internal_power {kind} {where}",
                     f"Liberty {v:.6g} pJ, bench {p[kind]:.6g} pJ, limit {lim:.3g}")
    # pin capacitance at its defined point (the last point asked)
    mid = pts[-1]
    ipin = [pg for p, pg in pin_groups(cell) if p == rp][0]
    caps = {}
    for kind in ("rise_capacitance", "fall_capacitance"):
        v = ipin.get(kind)
        if v is None:
            rep.fail(f"{name}/{rp} {kind}", "missing")
            continue
        caps[kind] = mid[kind]
        ok, lim = within(float(v), mid[kind], CAP_TOL)
        rep.item(ok, f"{name}/{rp} {kind}",
                 f"Liberty {float(v):.6g} pF, bench {mid[kind]:.6g} pF, limit {lim:.3g}")
    v = ipin.get("capacitance")
    if v is None:
        rep.fail(f"{name}/{rp} capacitance", "missing")
    elif len(caps) == 2:
        m = (caps["rise_capacitance"] + caps["fall_capacitance"]) / 2
        ok, lim = within(float(v), m, CAP_TOL)
        rep.item(ok, f"{name}/{rp} capacitance",
                 f"Liberty {float(v):.6g} pF, bench mean of rise and fall {m:.6g} pF, limit {lim:.3g}")
    # max_capacitance: load where the slower output transition at the largest slew is 1.5 ns
    mc = pts[len(CHECK_POINTS):len(CHECK_POINTS) + len(MAXCAP_FACTORS)]
    loads = [p["load"] for p in mc]
    slow = [max(p["rise_transition"], p["fall_transition"]) for p in mc]
    c_cross = crossing(loads, slow, MAX_TRANSITION_NS)
    maxcap = float(pins[o].get("max_capacitance"))
    ok = c_cross is not None and abs(maxcap - c_cross) <= MAXCAP_TOL * c_cross * (1 + 1e-9)
    rep.item(ok, f"{name}/{o} max_capacitance",
             f"Liberty {maxcap:.6g} pF, bench {c_cross if c_cross is None else round(c_cross, 6)} pF "
             f"(slower transition {['%.4g' % s for s in slow]} ns at {['%.4g' % c for c in loads]} pF), "
             f"limit {MAXCAP_TOL * 100:.0f} %")
    mt = pins[o].get("max_transition")
    if mt is not None:
        ok = abs(float(mt) - MAX_TRANSITION_NS) <= 0.01 * MAX_TRANSITION_NS
        rep.item(ok, f"{name}/{o} max_transition", f"{mt} ns, §7: {MAX_TRANSITION_NS} ns")
    return ran


def close_list(a, b, rel=1e-4):
    return a is not None and b is not None and len(a) == len(b) and all(
        abs(x - y) <= rel * abs(y) for x, y in zip(a, b))


def pin_groups(cell):
    return [(p.args[0], p) for p in cell.sub("pin")]


def crossing(xs, ys, target):
    """x where the least-squares line through (xs, ys) reaches target."""
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        return None
    k = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    if k <= 0:
        return None
    return mx + (target - my) / k


def run(lib_path, netlist, corner, measured=None, workdir=None):
    rep = Report()
    try:
        lib = libparse.parse_file(lib_path)
    except libparse.LibertyError as e:
        rep.fail("Liberty", str(e))
        return rep, {}
    if corner not in bench.CORNERS:
        rep.fail("corner", f"unknown corner {corner!r}")
        return rep, {}
    check_corner(lib, corner, rep)
    cs = libparse.cells(lib)
    if not cs:
        rep.fail("Liberty", "no cell")
    saved = {}
    for name, cell in cs.items():
        before = len(rep.lines)
        try:
            res = check_cell(name, cell, lib, corner, netlist, rep, measured, workdir)
        except libparse.LibertyError as e:
            rep.fail(name, str(e))
            res = None
        if len(rep.lines) == before:
            # no figure the bench could compare: undecided is not a pass
            rep.fail(name, "nothing in this cell was checked against the bench")
        if res is not None and measured is None:
            saved[name] = res
    return rep, saved


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--report")
    ap.add_argument("--save-measured")
    ap.add_argument("--measured", help="reuse a bench run saved by --save-measured (tests)")
    ap.add_argument("--workdir")
    a = ap.parse_args(argv)
    measured = None
    if a.measured:
        with open(a.measured) as f:
            measured = json.load(f)
    # The request each cell made is stored beside its result so a reuse can be verified.
    rep, saved = run(a.lib, a.netlist, a.corner, measured, a.workdir)
    if a.save_measured:
        if not saved:
            rep.fail("bench", "nothing measured to save")
        else:
            pathlib.Path(a.save_measured).write_text(json.dumps(saved, indent=1))
    text = "\n".join(rep.lines + [f"RESULT {'FAIL' if rep.failed else 'PASS'} {a.lib} at {a.corner}"]) + "\n"
    sys.stdout.write(text)
    if a.report:
        os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
        pathlib.Path(a.report).write_text(text)
    return 1 if rep.failed else 0


if __name__ == "__main__":
    sys.exit(main())
