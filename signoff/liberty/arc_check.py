#!/usr/bin/env python3
"""Gate: Liberty figures against an independent re-simulation (Library specification, §8).

    arc_check.py --lib LIB --netlist PEX --corner CORNER [--report R]
                 [--save-measured J | --measured J] [--workdir W]

The bench (bench/arc_bench.py, written apart from the characterizer) simulates the extracted
netlist with parasitics at the corner's models, temperature and VDD (§6; the corners are
library.tcl's), exactly at the Liberty's own table points, so no interpolation is needed.
Every timing arc of every output is re-simulated; for a cell with side inputs the bench finds
the state each edge starts from in its own truth table (bench/arc_bench.py). Checked, with
their limits:

  entry                                points                    limit
  cell_rise, cell_fall,                [0][0], [0][6], [6][0],   5 % or 2 ps, whichever is
  rise_transition, fall_transition     [6][6] (the table's four  larger (§8)
                                       corners) and [3][3]
  internal_power rise_power/fall_power the same points           POWER_TOL (10 %) or
                                                                 POWER_FLOOR_PJ
  rise_capacitance, fall_capacitance   slew [2], load [0]        CAP_TOL (0.5 %)
  capacitance                          mean of rise and fall     CAP_TOL
  leakage_power per `when` state       DC operating point        LEAK_TOL (10 %) or
                                                                 LEAK_FLOOR_NW (1 fW)
  cell_leakage_power                   mean of every state       the same
  max_capacitance                      slew [6], loads 0.9/1.0/  MAXCAP_TOL (5 %), against
                                       1.1 x the Liberty value   the least over the output's
                                                                 arcs
  max_transition (every pin)           -                         1.5 ns (§7), within 1 %
  function of each output              every input state from    truth tables equal; the
                                       each held output value,   bench's level within
                                       DC operating point        LEVEL_FRAC (10 %) of VDD of
                                                                 a rail, else undecided (fail)
  statetable and state_function        the same, every input     the next state's outputs
  (a state-holding cell)               state from each internal  equal to the bench's levels
                                       state the outputs show    from the present ones
  timing_sense of each arc             every point, which output the same sense at every
                                       edge follows which input  point, equal to the Liberty's
                                       edge

`when` of a combinational cell names its inputs; of a state-holding cell (a statetable) its
inputs and outputs, so that each held value is a state of its own. The Liberty's states must
be the bench's: every static state the bench finds (for a held value, the bench's copy that
kept it) once, none other.
  input slew applied at the pin        every point, both edges   APPLIED_TOL (1 %) of the
  (20-80 %) and load applied (charge                             table's index value
  into it / output swing)

Each non-§8 limit is chosen to catch a factor of 2, a rise/fall swap and a min taken for a
max (tests/test_liberty_arc.py plants each of them); where the rise and fall values of an
entry lie closer together than twice its limit a swap cannot be told apart, and the test
for that swap fails rather than pass unseen. The applied slew and load show a scaling error
of the ramp or the load that the bench and the characterizer might share: both would then
agree on the figures while neither applied the table's point.

Also checked: the table axes are §7's (seven input slews; seven loads geometric from
0.0005 pF to max_capacitance), the units are the kit's, the library's voltage and temperature
are the corner's, and the Liberty's input and output pins are the netlist's signal ports. An
entry type the bench does not check fails the gate, and so does a statetable symbol it does
not read, a side-input state it cannot decide, and a crash of the gate itself.
The report is written whether the gate passes or fails; its last line is
`RESULT PASS|FAIL <lib> at <corner>`. Exit 0 only when every item passes.
"""
import argparse
import itertools
import json
import os
import pathlib
import sys
import time
import traceback

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "bench"))
import libparse  # noqa: E402
import arc_bench as bench  # noqa: E402  (not "bench": char/bench.py is another module)

# Library specification, §8: the re-simulated arc.
ARC_REL, ARC_ABS_NS = 0.05, 0.002
# Bench limits for the other entry types (see the docstring). CAP_TOL: at ff the inverter's
# rise and fall pin capacitances lie 1.3 % apart, so 1.5 % could not tell them swapped; the
# bench meets the characterizer within 0.1 % at every template and corner.
CAP_TOL = 0.005
POWER_TOL, POWER_FLOOR_PJ = 0.10, 0.0002
LEAK_TOL = 0.10
# a cell with no VPWR-VGND path (tap, fill) leaks zero: 1 fW, 1 % of the smallest state
# leakage of an extracted inverter at tt, keeps numerical noise of a zero from failing
LEAK_FLOOR_NW = 1e-6
MAXCAP_TOL = 0.05
# The applied input slew and load against the table's index: a ramp written as slew/0.8
# instead of slew/0.6 is 25 % off, a load in the wrong unit far more.
APPLIED_TOL = 0.01
# A static output level counts as 0 or 1 within 10 % of VDD of a rail (the §8 simulation
# gate's level); between them it is undecided, and fails.
LEVEL_FRAC = 0.10
# Library specification, §7.
SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOAD_MIN_PF = 0.0005
MAX_TRANSITION_NS = 1.5
# The table's four corners and one inside point.
CHECK_POINTS = [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]
MID = (3, 3)
# Input pin capacitance is defined at one table point (Library specification, §7, and the
# characterizer's Liberty header): input slew index 2 (0.0531329 ns), load index 0 (0.0005 pF).
PINCAP_POINT = (2, 0)
MAXCAP_FACTORS = (0.9, 1.0, 1.1)
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
         "leakage_power_unit": "1nW"}
SENSES = {("fall", "rise"): "negative_unate", ("rise", "fall"): "positive_unate"}

# Attributes that carry no figure the bench could check (names of pins and supplies).
PLAIN_PIN_ATTRS = {"direction", "related_power_pin", "related_ground_pin", "clock",
                   "power_down_function"}
# Pin attributes the bench checks (the input ones on an arc's input pin).
CHECKED_INPUT_ATTRS = {"capacitance", "rise_capacitance", "fall_capacitance", "max_transition"}
CHECKED_OUTPUT_ATTRS = {"function", "state_function", "max_capacitance", "max_transition"}
# An internal pin names a statetable node (checked), nothing else.
CHECKED_INTERNAL_ATTRS = {"internal_node"}
PLAIN_CELL_ATTRS = {"area", "cell_footprint", "driver_waveform_rise", "driver_waveform_fall",
                    "dont_touch", "dont_use", "is_filler_cell", "is_tap_cell",
                    "is_decap_cell", "cell_description"}
TIMING_ATTRS = {"related_pin", "timing_type", "timing_sense"}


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

    def info(self, what, detail):
        self.lines.append(f"INFO {what}: {detail}")


def within(lib_v, sim_v, rel, floor=0.0):
    lim = max(rel * abs(sim_v), floor)
    return abs(lib_v - sim_v) <= lim * (1 + 1e-9), lim


def parse_when(expr, pins):
    """State {pin: 0/1} of a `when` made of pins, !pins and & (every one of `pins` named once,
    no other)."""
    st = {}
    for term in expr.replace(" ", "").split("&"):
        neg = term.startswith("!")
        name = term[1:] if neg else term
        if name not in pins or name in st:
            raise ValueError(f"unreadable when {expr!r}")
        st[name] = 0 if neg else 1
    if set(st) != set(pins):
        raise ValueError(f"when {expr!r} does not set every pin of {pins}")
    return st


def state_key(st):
    return tuple(sorted(st.items()))


def check_corner(lib, corner, rep):
    _, temp, vdd = bench.corner(corner)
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


def gather(name, cell, rep):
    """What the bench must simulate for this cell, and the Liberty's claims to compare."""
    pins = {p.args[0]: p for p in cell.sub("pin")}
    for g in cell.groups:
        if g.name not in ("pin", "pg_pin", "leakage_power", "statetable"):
            rep.fail(f"{g.name}", "entry type not checked by the bench")
    for a in cell.attrs:
        if a.name not in PLAIN_CELL_ATTRS | {"cell_leakage_power"}:
            rep.fail(f"cell attribute {a.name}", "not checked by the bench")
    inputs = [n for n, p in pins.items() if p.get("direction") == "input"]
    outputs = [n for n, p in pins.items() if p.get("direction") == "output"]
    internals = [n for n, p in pins.items() if p.get("direction") == "internal"]
    for n, p in pins.items():
        d = p.get("direction")
        if d not in ("input", "output", "internal"):
            rep.fail(f"{name}/{n} direction", f"{d!r} not checked by the bench")
    # the statetable of a state-holding cell
    st = None
    sts = cell.sub("statetable")
    if len(sts) > 1:
        rep.fail(f"{name} statetable", f"{len(sts)} statetables, the bench reads one")
        return None
    if sts:
        try:
            st = libparse.statetable(sts[0])
        except libparse.LibertyError as e:
            rep.fail(f"{name} statetable", str(e))
            return None
        if sorted(st["inputs"]) != sorted(inputs):
            rep.fail(f"{name} statetable", f"inputs {st['inputs']}, the cell's are {inputs}")
            return None
        clash = set(st["nodes"]) & (set(inputs) | set(outputs))
        if clash:
            rep.fail(f"{name} statetable", f"internal node(s) {sorted(clash)} named as pins")
            return None
    for n in internals:
        node = pins[n].get("internal_node")
        if st is None or node not in st["nodes"]:
            rep.fail(f"{name}/{n} internal_node", f"{node!r} names no statetable node")
    # each output's function or state_function, read now (checked against the bench later)
    functions = {}
    for o in outputs:
        f, sf = pins[o].get("function"), pins[o].get("state_function")
        if (f is None) == (sf is None):
            rep.fail(f"{name}/{o} function", "missing" if f is None else
                     "both function and state_function given")
            continue
        kind, text = ("function", f) if sf is None else ("state_function", sf)
        try:
            tree = libparse.parse_function(text)
        except libparse.LibertyError as e:
            rep.fail(f"{name}/{o} {kind}", str(e))
            continue
        known = set(inputs) | (set(st["nodes"]) if kind == "state_function" and st else set())
        extra = libparse.function_pins(tree) - known
        if kind == "state_function" and st is None:
            rep.fail(f"{name}/{o} state_function", f"{text!r} without a statetable")
            continue
        if extra:
            rep.fail(f"{name}/{o} {kind}", f"{text!r} names {sorted(extra)}, not input pins"
                     + (" or statetable nodes" if kind == "state_function" else ""))
            continue
        functions[o] = (kind, text, tree)
    if st is not None and not any(k == "state_function" for k, _, _ in functions.values()):
        rep.fail(f"{name} statetable", "drives no output (no state_function)")
    job = {"inputs": inputs, "outputs": outputs, "functions": functions, "statetable": st,
           "arcs": []}
    for o in outputs:
        for t in pins[o].sub("timing"):
            rp = t.get("related_pin")
            tt = t.get("timing_type", "combinational")
            if tt != "combinational" or rp not in inputs:
                rep.fail(f"arc {rp}->{o}", f"timing_type {tt} not checked by the bench")
                return None
            if (rp, o) in [(a[0], a[1]) for a in job["arcs"]]:
                rep.fail(f"arc {rp}->{o}", "two timing groups; the bench cannot tell them apart")
                return None
            for a in t.attrs:
                if a.name not in TIMING_ATTRS:
                    rep.fail(f"{name} {rp}->{o} {a.name}", "not checked by the bench")
            job["arcs"].append((rp, o, t))
    for o in outputs:
        if not [a for a in job["arcs"] if a[1] == o]:
            rep.fail("outputs", f"output pin {o} without a timing arc")
    related = {a[0] for a in job["arcs"]}
    for n, p in pins.items():
        checked = (CHECKED_OUTPUT_ATTRS if n in outputs else
                   CHECKED_INTERNAL_ATTRS if n in internals else
                   CHECKED_INPUT_ATTRS if n in related else set())
        for a in p.attrs:
            if a.name not in PLAIN_PIN_ATTRS | checked:
                rep.fail(f"{name}/{n} {a.name}", "not checked by the bench")
    return job, pins


def level(v, vdd):
    if v <= LEVEL_FRAC * vdd:
        return 0
    if v >= (1 - LEVEL_FRAC) * vdd:
        return 1
    return None


def bench_levels(res):
    """[(input state, held outputs, {output: level or None}, copy)] of the bench's static
    copies."""
    vdd = res["vdd"]
    out = []
    for s in res["states"]:
        lv = {o: (None if v is None else level(v, vdd)) for o, v in
              ((o, s["outputs_v"].get(o)) for o in res["outputs"])}
        out.append((s["state"], s.get("held", {}), lv, s))
    return out


def check_function(name, job, res, rep):
    """Each combinational output's function against the bench's levels in every input state,
    from every held value (a cell that keeps a held value somewhere has no function)."""
    copies = bench_levels(res)
    n = len({state_key(st) for st, _, _, _ in copies})
    for o in job["outputs"]:
        if o not in job["functions"] or job["functions"][o][0] != "function":
            continue
        _, f, tree = job["functions"][o]
        wrong, undecided = {}, []
        for st, held, lv, s in copies:
            got = lv[o]
            if got is None:
                v = s["outputs_v"].get(o)
                undecided.append(f"{st}{' from ' + str(held) if held else ''}: "
                                 f"{v if v is None else round(v, 4)} V")
                continue
            want = libparse.evaluate_function(tree, st)
            if want != got:
                wrong.setdefault(state_key(st), []).append(
                    f"{st}{' from ' + str(held) if held else ''}: Liberty {want}, bench {got} "
                    f"({s['outputs_v'][o]:.4g} V)")
        if undecided:
            rep.fail(f"{name}/{o} function {f!r}",
                     f"bench level undecided (not within {LEVEL_FRAC:.0%} of VDD of a rail) in "
                     + "; ".join(undecided))
        if wrong:
            rep.fail(f"{name}/{o} function {f!r}",
                     f"truth table differs from the bench's in {len(wrong)} of {n} input "
                     f"states: " + "; ".join(x for v in wrong.values() for x in v))
        if not wrong and not undecided:
            rep.item(True, f"{name}/{o} function {f!r}",
                     f"equals the bench's truth table in all {n} input states")


def _vectors(names):
    return [dict(zip(names, v)) for v in itertools.product((0, 1), repeat=len(names))]


def check_statetable(name, job, res, rep):
    """The statetable and the state_function outputs against the bench: in every input state,
    from every internal state, the bench's copy that starts from the outputs that state shows
    must settle at the outputs of the statetable's next state."""
    st = job["statetable"]
    if st is None:
        return
    souts = [o for o in job["outputs"] if job["functions"].get(o, ("",))[0] == "state_function"]
    if len(souts) != len([o for o in job["outputs"] if o in job["functions"]]):
        rep.fail(f"{name} statetable", "outputs with a function beside a statetable are not "
                                       "checked by the bench")
        return
    by = {(state_key(s), state_key(h)): (lv, c) for s, h, lv, c in bench_levels(res)}
    what = f"{name} statetable and state_function of {souts}"
    wrong, undecided, told = [], [], {}
    pairs = 0
    for vals in _vectors(job["inputs"]):
        for q in _vectors(st["nodes"]):
            pairs += 1
            try:
                q2 = libparse.state_next(st, vals, q)
                y_pre = {o: libparse.evaluate_function(job["functions"][o][2], {**vals, **q}) for o in souts}
                y_post = {o: libparse.evaluate_function(job["functions"][o][2], {**vals, **q2}) for o in souts}
            except libparse.LibertyError as e:
                rep.fail(what, str(e))
                return
            k = (state_key(vals), state_key(y_pre))
            if told.setdefault(k, y_post) != y_post:
                undecided.append(f"{vals}: two internal states show outputs {y_pre} and lead to "
                                 f"{told[k]} and {y_post}")
                continue
            if k not in by:
                undecided.append(f"{vals} from {y_pre}: no bench copy")
                continue
            lv, c = by[k]
            got = {o: lv[o] for o in souts}
            if None in got.values():
                undecided.append(f"{vals} from {y_pre}: bench level undecided "
                                 f"({ {o: round(c['outputs_v'][o], 4) for o in souts} } V)")
            elif got != y_post:
                wrong.append(f"{vals} from state {q} (outputs {y_pre}): Liberty {y_post}, "
                             f"bench {got}")
    if undecided:
        rep.fail(what, "undecided in " + "; ".join(undecided))
    if wrong:
        rep.fail(what, f"differ from the bench in {len(wrong)} of {pairs} (input state, "
                       f"internal state) pairs: " + "; ".join(wrong))
    if not wrong and not undecided:
        rep.item(True, what, f"equal the bench in all {pairs} (input state, internal state) pairs")


def bench_states(job, res):
    """The bench's distinct static states {key: (pins state, power)}: from each copy whose
    outputs kept the value they started from (a held value, or the one the inputs force), keyed
    by the inputs for a combinational cell and by inputs and outputs for a state-holding one;
    and the input states where a combinational cell shows more than one state (it holds)."""
    state_cell = job["statetable"] is not None
    out, seen = {}, {}
    for st, held, lv, s in bench_levels(res):
        if None in lv.values() or (held and lv != held):
            continue
        seen.setdefault(state_key(st), set()).add(state_key(lv))
        pins_state = {**st, **lv} if state_cell else dict(st)
        out.setdefault(state_key(pins_state), (pins_state, s["power_nw"]))
    many = set() if state_cell else {k for k, v in seen.items() if len(v) > 1}
    return out, many


def check_sense(name, rp, o, t, pts, rep):
    """The arc's timing_sense: which output edge follows each input edge, at every point."""
    seen = [(p.get("input_rise_output"), p.get("input_fall_output")) for p in pts]
    senses = {SENSES.get(e) for e in seen}
    lib_sense = t.get("timing_sense")
    if len(senses) != 1 or None in senses:
        rep.fail(f"{name} {rp}->{o} timing_sense",
                 f"bench undecided: (output edge after input rise, after input fall) at the "
                 f"points is {seen}")
        return
    sim = senses.pop()
    if lib_sense is None:
        rep.fail(f"{name} {rp}->{o} timing_sense", f"missing, bench {sim}")
        return
    rep.item(lib_sense == sim, f"{name} {rp}->{o} timing_sense",
             f"Liberty {lib_sense}, bench {sim} (input rise -> output {seen[0][0]}, input fall "
             f"-> output {seen[0][1]} at all {len(pts)} points)")


def check_applied(name, arc, points, where, pts, rep):
    """The slew and load the bench applied, measured in its simulation, against the points
    asked (the table's index values)."""
    for (slew, load), w, p in zip(points, where, pts):
        for what, want, unit, keys in (
                ("input slew applied (20-80 % at the pin)", slew, "ns",
                 ("applied_slew_rise", "applied_slew_fall")),
                ("load applied (charge / output swing)", load, "pF",
                 ("applied_load_rise", "applied_load_fall"))):
            got = [p.get(k) for k in keys]
            if None in got:
                rep.fail(f"{name} {arc} {what} {w}", "not measured by the bench")
                continue
            off = [abs(g - want) / want for g in got]
            ok = all(x <= APPLIED_TOL * (1 + 1e-9) for x in off)
            rep.item(ok, f"{name} {arc} {what} {w}",
                     f"table {want:.6g} {unit}, bench {got[0]:.6g} at the input rise, "
                     f"{got[1]:.6g} at the input fall (off {max(off):.3%}), limit "
                     f"{APPLIED_TOL:.0%}")


def arc_tables(name, rp, o, t, opin, rep):
    """The tables {kind: (index, rows)} of one arc (timing and internal_power), or None after a
    failure."""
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
    ips = [ip for ip in opin.sub("internal_power") if ip.get("related_pin") == rp]
    if len(ips) != 1:
        rep.fail(f"{name}/{o} internal_power", f"{len(ips)} groups related to {rp}, want one")
    for ip in ips[:1]:
        for a in ip.attrs:
            if a.name != "related_pin":
                rep.fail(f"{name}/{o} internal_power {a.name}", "not checked by the bench")
        for kind in ("rise_power", "fall_power"):
            g = ip.sub(kind)
            if len(g) != 1:
                rep.fail(f"{name}/{o} internal_power {kind}", f"{len(g)} tables")
                continue
            tabs[kind] = libparse.table(g[0], f"{name}/{o}/{kind}")
        for g in ip.groups:
            if g.name not in ("rise_power", "fall_power"):
                rep.fail(f"{name}/{o} internal_power {g.name}", "not checked by the bench")
    return tabs


def check_cell(name, cell, lib, corner, netlist, rep, measured, workdir):
    got = gather(name, cell, rep)
    if got is None:
        return None
    job, pins = got
    inputs, outputs = job["inputs"], job["outputs"]
    state_cell = job["statetable"] is not None
    # leakage states given in the Liberty: inputs, and for a state-holding cell the outputs
    when_pins = inputs + (outputs if state_cell else [])
    leak_lib = []
    for lp in cell.sub("leakage_power"):
        w = lp.get("when")
        try:
            if not inputs:
                raise ValueError(f"when {w!r} on a cell without inputs")
            st = parse_when(w, when_pins)
        except (ValueError, AttributeError) as e:
            rep.fail(f"{name} leakage_power", str(e))
            continue
        if st in [s for s, _ in leak_lib]:
            rep.fail(f"{name} leakage_power", f"state {st} given twice")
            continue
        for a in lp.attrs:
            if a.name not in ("when", "value", "related_pg_pin"):
                rep.fail(f"{name} leakage_power/{a.name}", "not checked by the bench")
        leak_lib.append((st, float(lp.get("value"))))

    # every output's arcs: tables, axes (§7), the points to simulate
    jobs_arcs, req_arcs, req_points = [], [], []
    for o in outputs:
        opin = pins[o]
        maxcap = opin.get("max_capacitance")
        if maxcap is None:
            rep.fail(f"{name}/{o} max_capacitance", "missing")
            return None
        maxcap = float(maxcap)
        rps = [a[0] for a in job["arcs"] if a[1] == o]
        for ip in opin.sub("internal_power"):
            if ip.get("related_pin") not in rps:
                rep.fail(f"{name}/{o} internal_power", f"related_pin {ip.get('related_pin')} "
                                                        f"is no arc of {o}")
        for rp, _, t in [a for a in job["arcs"] if a[1] == o]:
            tabs = arc_tables(name, rp, o, t, opin, rep)
            if tabs is None:
                return None
            idx1, idx2 = tabs["cell_rise"][0].get("index_1"), tabs["cell_rise"][0].get("index_2")
            for kind, (ix, rows) in tabs.items():
                same = close_list(ix.get("index_1"), idx1) and close_list(ix.get("index_2"), idx2)
                shape = idx1 and idx2 and len(rows) == len(idx1) and all(len(r) == len(idx2) for r in rows)
                if not same or not shape:
                    rep.fail(f"{name} {rp}->{o} {kind} axes", "differ from cell_rise's or do not fit the values")
                    return None
            ok1 = idx1 is not None and len(idx1) == 7 and all(
                abs(a - b) <= 1e-4 * b for a, b in zip(idx1, SLEWS))
            rep.item(ok1, f"{name} {rp}->{o} input slew axis", f"{idx1} (§7: {SLEWS})")
            ok2 = idx2 is not None and load_axis_ok(idx2, maxcap)
            rep.item(ok2, f"{name} {rp}->{o} load axis", f"{idx2}, geometric from {LOAD_MIN_PF} "
                                                          f"to max_capacitance {maxcap} (§7)")
            if not (ok1 and ok2):
                return None
            points = [(idx1[i], idx2[j]) for i, j in CHECK_POINTS]
            where = [f"[{i}][{j}] slew {idx1[i]} ns load {idx2[j]} pF" for i, j in CHECK_POINTS]
            points += [(idx1[-1], maxcap * f) for f in MAXCAP_FACTORS]
            where += [f"slew {idx1[-1]} ns load {f} x max_capacitance" for f in MAXCAP_FACTORS]
            points += [(idx1[PINCAP_POINT[0]], idx2[PINCAP_POINT[1]])]
            where += ["[%d][%d] slew %s ns load %s pF (pin capacitance)"
                      % (PINCAP_POINT + (idx1[PINCAP_POINT[0]], idx2[PINCAP_POINT[1]]))]
            jobs_arcs.append({"rp": rp, "o": o, "t": t, "tabs": tabs, "points": points,
                              "where": where, "maxcap": maxcap})
            req_arcs.append([rp, o])
            req_points += [list(p) for p in points]
    for p, pg in pins.items():
        for g in pg.groups:
            if g.name not in ("timing", "internal_power"):
                rep.fail(f"{name}/{p} {g.name}", "entry type not checked by the bench")
        if p not in outputs and pg.sub("internal_power"):
            rep.fail(f"{name}/{p} internal_power", "input pin power not checked by the bench")

    req = {"cell": name, "corner": corner, "arcs": req_arcs, "outputs": outputs,
           "points": req_points}
    if measured is not None:
        m = measured.get(name)
        if m is None or m["request"] != json.loads(json.dumps(req)):
            rep.fail(f"{name} measurements", "the saved bench run is for other points; run the bench")
            return None
        res = m["result"]
    else:
        t_start = time.monotonic()
        try:
            res = bench.simulate(netlist, name, corner, outputs,
                                 [((a["rp"], a["o"]), a["points"]) for a in jobs_arcs],
                                 workdir=workdir)
        except bench.BenchError as e:
            rep.fail(f"{name} bench", str(e))
            return None
        rep.info(f"{name} bench run time", f"{time.monotonic() - t_start:.1f} s "
                                           f"({len(req_points)} points, {len(res['states'])} states)")
    ran = {"request": json.loads(json.dumps(req)), "result": res}
    for a in res.get("arcs", []):
        if a.get("side_rise") or a.get("side_fall"):
            rep.info(f"{name} {a['arc'][0]}->{a['arc'][1]} side inputs (the bench's own choice)",
                     f"rise with {a['side_rise']} from outputs {a['held_rise']}, fall with "
                     f"{a['side_fall']} from {a['held_fall']}, steps between {a['steps']}")

    # pins: the Liberty's signal pins are the netlist's signal ports
    ok = sorted(res["inputs"]) == sorted(inputs) and sorted(res["outputs"]) == sorted(outputs)
    rep.item(ok, f"{name} pins", f"Liberty inputs {inputs} outputs {outputs}; netlist "
                                 f"ports {res['ports']} give inputs {res['inputs']}")
    if not ok:
        return ran

    # function (a truth table over every input state from every held value) and statetable
    check_function(name, job, res, rep)
    check_statetable(name, job, res, rep)

    # leakage: the Liberty's states are the bench's distinct states
    states, many = bench_states(job, res)
    for k in sorted(many):
        rep.fail(f"{name} leakage_power when {dict(k)}",
                 "the bench finds the cell holding a value here; a `when` of the inputs alone "
                 "cannot tell its states apart")
    for st, v_lib in leak_lib:
        got_state = states.get(state_key(st))
        if got_state is None:
            rep.fail(f"{name} leakage_power when {st}", "no bench state is this one")
            continue
        sim = got_state[1]
        ok, lim = within(v_lib, sim, LEAK_TOL, LEAK_FLOOR_NW)
        rep.item(ok, f"{name} leakage_power when {st}",
                 f"Liberty {v_lib:.6g} nW, bench {sim:.6g} nW, limit {lim:.3g}")
    if inputs:
        lib_keys = {state_key(s) for s, _ in leak_lib}
        missing = [dict(k) for k in states if k not in lib_keys]
        if missing or len(leak_lib) != len(states):
            rep.fail(f"{name} leakage_power", f"{len(leak_lib)} states given, the bench finds "
                                              f"{len(states)} (§7: one per state); not given: {missing}")
    clp = cell.get("cell_leakage_power")
    if not states:
        rep.fail(f"{name} cell_leakage_power", "the bench gave no state")
    elif clp is None:
        rep.fail(f"{name} cell_leakage_power", "missing")
    else:
        mean = sum(v for _, v in states.values()) / len(states)
        ok, lim = within(float(clp), mean, LEAK_TOL, LEAK_FLOOR_NW)
        rep.item(ok, f"{name} cell_leakage_power",
                 f"Liberty {float(clp):.6g} nW, bench mean of {len(states)} states "
                 f"{mean:.6g} nW, limit {lim:.3g}")

    for p, pg in pins.items():
        mt = pg.get("max_transition")
        if mt is not None:
            ok = abs(float(mt) - MAX_TRANSITION_NS) <= 0.01 * MAX_TRANSITION_NS
            rep.item(ok, f"{name}/{p} max_transition", f"{mt} ns, §7: {MAX_TRANSITION_NS} ns")

    if not jobs_arcs:
        return ran
    pts_all = res["points"]
    if len(pts_all) != len(req_points):
        rep.fail(f"{name} bench", f"{len(pts_all)} points measured, {len(req_points)} asked")
        return ran
    n_per = len(CHECK_POINTS) + len(MAXCAP_FACTORS) + 1
    caps, crossings = {}, {}
    for a_i, a in enumerate(jobs_arcs):
        rp, o, t, tabs = a["rp"], a["o"], a["t"], a["tabs"]
        pts = pts_all[a_i * n_per:(a_i + 1) * n_per]
        arc = f"{rp}->{o}"
        check_sense(name, rp, o, t, pts, rep)
        check_applied(name, arc, a["points"], a["where"], pts, rep)
        for n, (i, j) in enumerate(CHECK_POINTS):
            p = pts[n]
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                         "rise_power", "fall_power"):
                if kind not in tabs:
                    rep.fail(f"{name} {arc} {kind}", "missing")
                    continue
                if kind not in p:
                    rep.fail(f"{name} {arc} {kind} {a['where'][n]}", "no such output edge in the bench")
                    continue
                v = tabs[kind][1][i][j]
                if kind.endswith("_power"):
                    ok, lim = within(v, p[kind], POWER_TOL, POWER_FLOOR_PJ)
                    rep.item(ok, f"{name} {arc} internal_power {kind} {a['where'][n]}",
                             f"Liberty {v:.6g} pJ, bench {p[kind]:.6g} pJ, limit {lim:.3g}")
                else:
                    ok, lim = within(v, p[kind], ARC_REL, ARC_ABS_NS)
                    rep.item(ok, f"{name} {arc} {kind} {a['where'][n]}",
                             f"Liberty {v:.6g} ns, bench {p[kind]:.6g} ns, limit {lim:.3g}")
        # pin capacitance at its defined point (the arc's last point)
        caps.setdefault(rp, []).append(pts[-1])
        # max_capacitance: load where the slower output transition at the largest slew is 1.5 ns
        mc = pts[len(CHECK_POINTS):len(CHECK_POINTS) + len(MAXCAP_FACTORS)]
        loads = [p["load"] for p in mc]
        slow = [max(p.get("rise_transition", 0.0), p.get("fall_transition", 0.0)) for p in mc]
        crossings.setdefault(o, []).append((arc, crossing(loads, slow, MAX_TRANSITION_NS), slow, loads))
    # an input's capacitance: the largest over the arcs it is the related pin of
    for rp, pcs in caps.items():
        ipin = pins[rp]
        got = {}
        for kind in ("rise_capacitance", "fall_capacitance"):
            v = ipin.get(kind)
            if v is None:
                rep.fail(f"{name}/{rp} {kind}", "missing")
                continue
            sim = largest(pcs, kind)
            got[kind] = sim
            ok, lim = within(float(v), sim, CAP_TOL)
            rep.item(ok, f"{name}/{rp} {kind}",
                     f"Liberty {float(v):.6g} pF, bench {sim:.6g} pF"
                     + (f" (largest of {len(pcs)} arcs)" if len(pcs) > 1 else "") + f", limit {lim:.3g}")
        v = ipin.get("capacitance")
        if v is None:
            rep.fail(f"{name}/{rp} capacitance", "missing")
        elif len(got) == 2:
            m = (got["rise_capacitance"] + got["fall_capacitance"]) / 2
            ok, lim = within(float(v), m, CAP_TOL)
            rep.item(ok, f"{name}/{rp} capacitance",
                     f"Liberty {float(v):.6g} pF, bench mean of rise and fall {m:.6g} pF, limit {lim:.3g}")
    # an output's max_capacitance: the least crossing over its arcs
    for o, cr in crossings.items():
        maxcap = float(pins[o].get("max_capacitance"))
        c_cross = least_crossing([c for _, c, _, _ in cr])
        ok = c_cross is not None and abs(maxcap - c_cross) <= MAXCAP_TOL * c_cross * (1 + 1e-9)
        per = "; ".join(f"{arc}: {c if c is None else round(c, 6)} pF (slower transition "
                        f"{['%.4g' % s for s in slow]} ns at {['%.4g' % c2 for c2 in loads]} pF)"
                        for arc, c, slow, loads in cr)
        rep.item(ok, f"{name}/{o} max_capacitance",
                 f"Liberty {maxcap:.6g} pF, bench {c_cross if c_cross is None else round(c_cross, 6)} pF"
                 + (" (the least of its arcs)" if len(cr) > 1 else "") + f", limit "
                 f"{MAXCAP_TOL * 100:.0f} %; {per}")
    return ran


def largest(points, kind):
    """An input's pin capacitance of one kind: the largest over its arcs' points (the worst
    load it presents to its driver, as the characterizer takes it)."""
    return max(p[kind] for p in points)


def least_crossing(crossings):
    """An output's max_capacitance from its arcs' crossings: the least (the first arc to reach
    1.5 ns); None when any arc's crossing is unknown."""
    if not crossings or any(c is None for c in crossings):
        return None
    return min(crossings)


def close_list(a, b, rel=1e-4):
    return a is not None and b is not None and len(a) == len(b) and all(
        abs(x - y) <= rel * abs(y) for x, y in zip(a, b))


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
    try:
        check_corner(lib, corner, rep)
    except bench.BenchError as e:
        rep.fail("corner", str(e))
        return rep, {}
    cs = libparse.cells(lib)
    if not cs:
        rep.fail("Liberty", "no cell")
    saved = {}
    for name, cell in cs.items():
        before = len([l for l in rep.lines if not l.startswith("INFO")])
        try:
            res = check_cell(name, cell, lib, corner, netlist, rep, measured, workdir)
        except (libparse.LibertyError, ValueError, KeyError, TypeError) as e:
            rep.fail(name, f"{type(e).__name__}: {e}")
            res = None
        if len([l for l in rep.lines if not l.startswith("INFO")]) == before:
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
    rep = Report()
    try:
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
    except Exception as e:  # a crash of the gate is a failure, and its report is still written
        rep.fail("gate", f"crashed: {type(e).__name__}: {e}\n"
                         + "".join(traceback.format_exc(limit=5)))
    text = "\n".join(rep.lines + [f"RESULT {'FAIL' if rep.failed else 'PASS'} {a.lib} at {a.corner}"]) + "\n"
    sys.stdout.write(text)
    if a.report:
        os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
        pathlib.Path(a.report).write_text(text)
    return 1 if rep.failed else 0


if __name__ == "__main__":
    sys.exit(main())
