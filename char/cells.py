"""The characterizer's view of each cell: kind, signal pins with their Liberty function, arcs.

Nothing here lists cells. The cells are the one list's (library.tcl, read by library.py); each
cell's pins and kind come from its description (cells/<cell>/<cell>.tcl), and a logic cell's
output functions and timed arcs from cells/<cell>/<cell>.arcs.tcl, beside its other views:
    function OUTPUT "LIBERTY FUNCTION"                  (a combinational output)
    statetable "INPUTS" "NODES" "TABLE"                  (a state-holding cell: Liberty's
    state_function OUTPUT "EXPRESSION OF INPUTS, NODES"   statetable and the outputs it drives)
    arc RELATED OUTPUT ?SIDE_PIN VALUE ...? ?-rise SIDE_PIN VALUE ...? ?-fall SIDE_PIN VALUE ...?
The side pins before -rise/-fall hold for both edges of the related input; those after -rise
(-fall) hold while it rises (falls), already at that value before the edge. The direction of
each output edge and the timing_sense follow from the function or the statetable.

kinds:
  comb      combinational: every arc is timed over the spec's slew x load tables, every
            input state gets a leakage figure, every input a pin capacitance.
  state     state-holding, described by a statetable (Liberty's `statetable` group, rows
            of L, H, - for the inputs and the present state, L, H, N for the next state; N
            holds): the arcs are timed as for comb; a point starts in its rise edge's held
            state (the operating point guided to the held value) and reaches the fall edge's
            through preset steps of the other inputs (one at a time, outputs unchanged);
            leakage in every stable state (every input state with every value the cell can
            hold there), its `when` naming inputs and outputs.
  physical  no signal pins (the description's kinds tap and fill): area, leakage and power
            pins only.
Latches and flops (clock arcs, setup, hold) need their own benches and are not read here yet.

An arc is (related input, output, side): `side` fixes the other inputs so that the output
follows the related input (for ir_inv_1 there is no other input).
"""
import pathlib
import shlex
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import library  # noqa: E402

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")   # Library specification, §2: as sky130_fd_sc_hd


class CellTableError(Exception):
    pass


def read_arcs(path):
    """{functions, state_functions, statetable, arcs} of a cell's arcs file; a line it cannot
    read fails."""
    functions, state_functions, tables, arcs = {}, {}, [], []
    for n, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("#"):
            continue
        try:
            f = shlex.split(s)
        except ValueError as e:
            raise CellTableError(f"{path}:{n}: {e}")
        where = f"{path}:{n}"
        if f[0] == "function" and len(f) == 3:
            if f[1] in functions or f[1] in state_functions:
                raise CellTableError(f"{where}: output {f[1]} given twice")
            functions[f[1]] = f[2]
        elif f[0] == "state_function" and len(f) == 3:
            if f[1] in functions or f[1] in state_functions:
                raise CellTableError(f"{where}: output {f[1]} given twice")
            state_functions[f[1]] = f[2]
        elif f[0] == "statetable" and len(f) == 4:
            tables.append(parse_statetable(f[1], f[2], f[3], where))
        elif f[0] == "arc" and len(f) >= 3:
            arcs.append(_read_arc(f, where))
        else:
            raise CellTableError(f"{where}: cannot read {s!r}")
    if len(tables) > 1:
        raise CellTableError(f"{path}: {len(tables)} statetables, a cell has one")
    if state_functions and not tables:
        raise CellTableError(f"{path}: state_function without a statetable")
    if tables and not state_functions:
        raise CellTableError(f"{path}: a statetable that drives no output (no state_function)")
    return {"functions": functions, "state_functions": state_functions,
            "statetable": tables[0] if tables else None, "arcs": arcs}


def _read_arc(f, where):
    """`arc RELATED OUTPUT ?PIN VALUE ...? ?-rise PIN VALUE ...? ?-fall PIN VALUE ...?`"""
    arc = {"related": f[1], "output": f[2], "side": {}, "rise": {}, "fall": {}}
    part = "side"
    i = 3
    while i < len(f):
        if f[i] in ("-rise", "-fall"):
            part = f[i][1:]
            if arc[part]:
                raise CellTableError(f"{where}: {f[i]} given twice")
            i += 1
            continue
        if i + 1 >= len(f) or f[i + 1] not in ("0", "1"):
            raise CellTableError(f"{where}: side pin {f[i]} needs a value 0 or 1")
        # a pin is set once: either for both edges or for one edge each
        if f[i] in arc[part] or (f[i] in arc["side"] if part != "side" else
                                 f[i] in arc["rise"] or f[i] in arc["fall"]):
            raise CellTableError(f"{where}: side pin {f[i]} given twice")
        if f[i] == arc["related"]:
            raise CellTableError(f"{where}: the related pin {f[i]} given as a side pin")
        arc[part][f[i]] = int(f[i + 1])
        i += 2
    return arc


# Liberty statetable symbols this reader takes (Liberty reference, statetable group): inputs
# and present state L, H or - (either); next state L, H or N (no change). Edge symbols
# (R, F, ...) and X belong to flops and latches, which are not read here yet.
IN_SYMBOLS = {"L": 0, "H": 1, "-": None}
NEXT_SYMBOLS = {"L": 0, "H": 1, "N": "hold"}


def parse_statetable(inputs, nodes, table, where="statetable"):
    """{"inputs", "nodes", "rows", "table"} of a statetable; every state must match exactly one
    row's next value (rows may overlap only where they agree); anything else fails."""
    ins, nds = inputs.split(), nodes.split()
    if not ins or not nds:
        raise CellTableError(f"{where}: statetable needs input and internal node names")
    if len(set(ins + nds)) != len(ins) + len(nds):
        raise CellTableError(f"{where}: a name given twice in the statetable ({ins}, {nds})")
    rows = []
    for k, r in enumerate(table.split(",")):
        parts = [x.split() for x in r.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(ins) or len(parts[1]) != len(nds) \
                or len(parts[2]) != len(nds):
            raise CellTableError(f"{where}: statetable row {k + 1} {r.strip()!r} does not have "
                                 f"{len(ins)} input, {len(nds)} present and {len(nds)} next "
                                 f"values")
        for x in parts[0] + parts[1]:
            if x not in IN_SYMBOLS:
                raise CellTableError(f"{where}: statetable row {k + 1}: symbol {x!r} not read "
                                     f"here (L, H, -)")
        for x in parts[2]:
            if x not in NEXT_SYMBOLS:
                raise CellTableError(f"{where}: statetable row {k + 1}: next-state symbol "
                                     f"{x!r} not read here (L, H, N)")
        rows.append(([IN_SYMBOLS[x] for x in parts[0]], [IN_SYMBOLS[x] for x in parts[1]],
                     [NEXT_SYMBOLS[x] for x in parts[2]]))
    st = {"inputs": ins, "nodes": nds, "rows": rows, "table": table}
    for vals in _vectors(ins):
        for q in _vectors(nds):
            next_state(st, vals, q, where)   # complete and free of conflicts, or it raises
    return st


def _vectors(names):
    """Every assignment of 0/1 to names, the first name slowest."""
    return [{p: (n >> (len(names) - 1 - k)) & 1 for k, p in enumerate(names)}
            for n in range(2 ** len(names))]


def next_state(st, vals, q, where="statetable"):
    """The internal nodes' next values {node: 0/1} in input state vals from present state q."""
    got = None
    for k, (ri, rq, rn) in enumerate(st["rows"]):
        if any(v is not None and v != vals[p] for p, v in zip(st["inputs"], ri)):
            continue
        if any(v is not None and v != q[n] for n, v in zip(st["nodes"], rq)):
            continue
        nxt = {n: (q[n] if v == "hold" else v) for n, v in zip(st["nodes"], rn)}
        if got is not None and nxt != got:
            raise CellTableError(f"{where}: statetable rows disagree at inputs {vals}, state {q}")
        got = nxt
    if got is None:
        raise CellTableError(f"{where}: no statetable row for inputs {vals}, state {q}")
    return got


def entry(cell, top=library.TOP):
    """The characterizer's entry for one listed cell."""
    pins = library.pins(cell, top)
    kind = library.kind(cell, top)
    supplies = tuple(sorted(p for p, (_, use) in pins.items() if use in ("power", "ground")))
    inputs = [p for p, (d, use) in pins.items() if d == "input" and use in ("signal", "clock")]
    outputs = [p for p, (d, _) in pins.items() if d == "output"]
    if kind in ("tap", "fill"):
        if inputs or outputs:
            raise CellTableError(f"{cell}: a {kind} cell with signal pins")
        return {"kind": "physical", "inputs": [], "outputs": {}, "arcs": [], "supplies": supplies}
    arcs_file = pathlib.Path(top) / "cells" / cell / f"{cell}.arcs.tcl"
    if not arcs_file.is_file():
        raise CellTableError(f"{cell}: no {arcs_file.relative_to(top)} (output functions and arcs)")
    a = read_arcs(arcs_file)
    exprs = {**a["functions"], **a["state_functions"]}
    if sorted(exprs) != sorted(outputs):
        raise CellTableError(f"{arcs_file.name}: functions for {sorted(exprs)}, "
                             f"the description's outputs are {sorted(outputs)}")
    if a["functions"] and a["state_functions"]:
        raise CellTableError(f"{arcs_file.name}: outputs with a function and outputs with a "
                             f"state_function in one cell are not read here yet")
    for arc in a["arcs"]:
        if arc["related"] not in inputs or arc["output"] not in outputs:
            raise CellTableError(f"{arcs_file.name}: arc {arc['related']}->{arc['output']} names no "
                                 f"input/output of the description")
        for p in list(arc["side"]) + list(arc["rise"]) + list(arc["fall"]):
            if p not in inputs:
                raise CellTableError(f"{arcs_file.name}: arc {arc['related']}->{arc['output']}: "
                                     f"side pin {p} is no input of the description")
    out = {"kind": "comb", "inputs": inputs, "outputs": {o: exprs[o] for o in outputs},
           "arcs": a["arcs"], "supplies": supplies}
    st = a["statetable"]
    if st is not None:
        if sorted(st["inputs"]) != sorted(inputs):
            raise CellTableError(f"{arcs_file.name}: statetable inputs {st['inputs']}, the "
                                 f"description's inputs are {inputs}")
        clash = set(st["nodes"]) & set(pins)
        if clash:
            raise CellTableError(f"{arcs_file.name}: internal node {sorted(clash)} is also a pin")
        out.update(kind="state", statetable=st, nodes=list(st["nodes"]))
    return out


# Every cell of the one list, in its order.
CELLS = {c: entry(c) for c in library.cells()}


def supplies(cell):
    """The cell's supply pins, as its description names them."""
    return tuple(CELLS[cell].get("supplies", SUPPLY_PINS))


class FunctionError(Exception):
    pass


def evaluate(expr, values):
    """Evaluate a Liberty boolean function (! ' & * | + ^, parentheses, 0/1) on a dict pin->0/1."""
    toks = []
    i = 0
    while i < len(expr):
        ch = expr[i]
        if ch.isspace():
            i += 1
        elif ch in "!&*|+^()'":
            toks.append(ch)
            i += 1
        elif ch.isalnum() or ch == "_":
            j = i
            while j < len(expr) and (expr[j].isalnum() or expr[j] == "_"):
                j += 1
            toks.append(expr[i:j])
            i = j
        else:
            raise FunctionError(f"bad character {ch!r} in function {expr!r}")
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        t = peek()
        pos[0] += 1
        return t

    def p_or():
        v = p_xor()
        while peek() in ("|", "+"):
            take()
            v = v | p_xor()
        return v

    def p_xor():
        v = p_and()
        while peek() == "^":
            take()
            v = v ^ p_and()
        return v

    def p_and():
        v = p_not()
        while peek() in ("&", "*") or (peek() not in (None, ")", "|", "+", "^", "'")):
            if peek() in ("&", "*"):
                take()
            v = v & p_not()
        return v

    def p_not():
        if peek() == "!":
            take()
            return 1 - p_not()
        v = p_atom()
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def p_atom():
        t = take()
        if t == "(":
            v = p_or()
            if take() != ")":
                raise FunctionError(f"unbalanced parenthesis in {expr!r}")
            return v
        if t in ("0", "1"):
            return int(t)
        if t is None or t in "!&*|+^)'":
            raise FunctionError(f"unexpected {t!r} in {expr!r}")
        if t not in values:
            raise FunctionError(f"function {expr!r} names pin {t!r} that has no value")
        return 1 if values[t] else 0

    v = p_or()
    if pos[0] != len(toks):
        raise FunctionError(f"trailing text in function {expr!r}")
    return v


def input_states(cell):
    """Every static input state of a cell, as a list of dicts pin->0/1 (the first input slowest)."""
    return _vectors(CELLS[cell]["inputs"])


def when_string(state):
    """Liberty `when` for a static state, e.g. {'A': 0} -> '!A', {'A': 0, 'B': 1, 'Y': 1} ->
    '!A&B&Y'."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def _nodes(cell):
    return CELLS[cell].get("nodes", [])


def _next(cell, vals, q):
    c = CELLS[cell]
    if c["kind"] != "state":
        return {}
    try:
        return next_state(c["statetable"], vals, q, cell)
    except CellTableError as e:
        raise FunctionError(str(e))


def outputs_of(cell, vals, q):
    """Each output's value {output: 0/1} in input state vals with internal nodes q."""
    return {o: evaluate(e, {**vals, **q}) for o, e in CELLS[cell]["outputs"].items()}


def _stable(cell, vals, q):
    return _next(cell, vals, q) == q


def static_states(cell):
    """Every static state the cell can be in, each {"inputs", "nodes", "outputs", "when"}.

    comb: one per input state, `when` naming the inputs. state: every input state with every
    internal node state the statetable keeps there (next state = present state), `when`
    naming the inputs and the outputs (so that a held value is told apart); two states that
    the pins cannot tell apart are an error.
    """
    out, seen = [], set()
    for vals in input_states(cell):
        for q in _vectors(_nodes(cell)):
            if not _stable(cell, vals, q):
                continue
            ys = outputs_of(cell, vals, q)
            w = when_string(vals if CELLS[cell]["kind"] != "state" else {**vals, **ys})
            if w in seen:
                raise FunctionError(f"{cell}: two held states show the same pins {w}")
            seen.add(w)
            out.append({"inputs": vals, "nodes": q, "outputs": ys, "when": w})
    return out


def _ordered(cell, vals):
    return {p: vals[p] for p in CELLS[cell]["inputs"]}


def _path(cell, starts, target, keep, where):
    """(start vals, start q, steps): the shortest list of single-input steps [(pin, value)]
    from one of `starts` [(vals, q)] to target (vals, q), every state on the way stable with
    outputs equal to `keep`; the first found in input order."""
    key = lambda v, q: (tuple(sorted(v.items())), tuple(sorted(q.items())))  # noqa: E731
    goal = key(*target)
    frontier = [(v, q, (v, q), []) for v, q in starts]
    seen = {key(v, q) for v, q in starts}
    while frontier:
        nxt = []
        for v, q, origin, steps in frontier:
            if key(v, q) == goal:
                return origin[0], origin[1], steps
            for p in CELLS[cell]["inputs"]:
                v2 = _ordered(cell, {**v, p: 1 - v[p]})
                q2 = _next(cell, v2, q)
                if not _stable(cell, v2, q2) or outputs_of(cell, v2, q2) != keep:
                    continue
                k = key(v2, q2)
                if k not in seen:
                    seen.add(k)
                    nxt.append((v2, q2, origin, steps + [(p, v2[p])]))
        frontier = nxt
    raise FunctionError(f"{where}: no sequence of single-input steps that keeps the outputs "
                        f"at {keep} reaches inputs {target[0]}, state {target[1]}")


def _edge(cell, arc, pre, post, name, want=None):
    """(q before, q after) of the one held state from which the related input's edge pre ->
    post moves the arc's output (from want[0] to want[1] when given)."""
    out = arc["output"]
    found = []
    for q in _vectors(_nodes(cell)):
        if not _stable(cell, pre, q):
            continue
        q2 = _next(cell, post, q)
        if not _stable(cell, post, q2):
            raise FunctionError(f"{cell}: arc {arc['related']}->{out}: the {name} edge from "
                                f"state {q} does not settle in one step")
        y0, y1 = outputs_of(cell, pre, q)[out], outputs_of(cell, post, q2)[out]
        if y0 != y1 and (want is None or (y0, y1) == want):
            found.append((q, q2))
    side = {p: v for p, v in pre.items() if p != arc["related"]}
    if not found:
        raise FunctionError(f"{cell}: arc {arc['related']}->{out} is not sensitized by {side} "
                            f"on the {name} edge" + (f" (from {out}={want[0]} to {want[1]})" if want else ""))
    if len(found) > 1:
        raise FunctionError(f"{cell}: arc {arc['related']}->{out}: the {name} edge with {side} "
                            f"moves the output from {len(found)} held states; which to time is "
                            f"undecided")
    return found[0]


def arc_sequence(cell, arc):
    """The input sequence of one table point of an arc, and its output edges.

    Edge 1: the related input rises with the -rise side values (and the common ones) in place
    since the start; edge 2: it falls with the -fall ones, reached by preset steps of the side
    inputs between the edges. Returns {"start": input state at t=0 (edge 1's), "start_nodes"
    (the internal state held there), "events": [{"pin", "to", "edge": None (a preset step) |
    1 | 2}], "y": (output before edge 1, after it), "sense", "hold": {output: value} at t=0}.
    Raises FunctionError when a side input is unset, an edge is not sensitized (or from more
    than one held state) or no preset sequence reaches the fall edge's state.
    """
    c = CELLS[cell]
    rel, out = arc["related"], arc["output"]
    name = f"{cell}: arc {rel}->{out}"
    sides = {}
    for e in ("rise", "fall"):
        s = {**arc["side"], **arc.get(e, {})}
        missing = set(c["inputs"]) - set(s) - {rel}
        if missing:
            raise FunctionError(f"{name} leaves {sorted(missing)} unset on the {e} edge")
        sides[e] = s
    pre_r = _ordered(cell, {**sides["rise"], rel: 0})
    post_r = _ordered(cell, {**sides["rise"], rel: 1})
    q_r, q_r2 = _edge(cell, arc, pre_r, post_r, "rise")
    y0, y1 = outputs_of(cell, pre_r, q_r)[out], outputs_of(cell, post_r, q_r2)[out]
    pre_f = _ordered(cell, {**sides["fall"], rel: 1})
    post_f = _ordered(cell, {**sides["fall"], rel: 0})
    q_f, _ = _edge(cell, arc, pre_f, post_f, "fall", want=(y1, y0))
    # The point starts in the rise edge's own state, its DC operating point (for a held value
    # guided there by the outputs' nodeset, bench.hold_alters): the side inputs have been at
    # their values since long before the edge. Between the edges the side inputs step to the
    # fall edge's values one at a time, the outputs kept.
    _, _, steps = _path(cell, [(post_r, q_r2)], (pre_f, q_f), outputs_of(cell, post_r, q_r2),
                        f"{name}, between the rise and the fall edge")
    events = [{"pin": rel, "to": 1, "edge": 1}]
    events += [{"pin": p, "to": v, "edge": None} for p, v in steps]
    events.append({"pin": rel, "to": 0, "edge": 2})
    return {"start": pre_r, "start_nodes": q_r, "events": events, "y": (y0, y1),
            "sense": "positive_unate" if y1 > y0 else "negative_unate",
            "hold": outputs_of(cell, pre_r, q_r)}


def arc_edges(cell, arc):
    """For an arc: (output value before the related input rises, after it) and the
    timing_sense. Raises FunctionError when the side inputs do not make the output follow the
    related input."""
    s = arc_sequence(cell, arc)
    return s["y"][0], s["y"][1], s["sense"]
