"""The characterizer's view of each cell: kind, signal pins with their Liberty function, arcs.

Nothing here lists cells. The cells are the one list's (library.tcl, read by library.py); each
cell's pins and kind come from its description (cells/<cell>/<cell>.tcl), and a logic cell's
output functions and timed arcs from cells/<cell>/<cell>.arcs.tcl, beside its other views:
    function OUTPUT "LIBERTY FUNCTION"
    arc RELATED OUTPUT ?SIDE_PIN VALUE ...?
The direction of each output edge and the timing_sense follow from the function, evaluated by
`evaluate`.

kinds:
  comb      combinational: every arc is timed over the spec's slew x load tables, every
            input state gets a leakage figure, every input a pin capacitance.
  physical  no signal pins (the description's kinds tap and fill): area, leakage and power
            pins only.
Sequential kinds (latches, flops, the C-element's holding state) need their own benches
(setup, hold, clock arcs, initial state) and are not read here yet.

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
    """(functions {output: expr}, arcs [...]) of a cell's arcs file; a line it cannot read fails."""
    functions, arcs = {}, []
    for n, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("#"):
            continue
        try:
            f = shlex.split(s)
        except ValueError as e:
            raise CellTableError(f"{path}:{n}: {e}")
        if f[0] == "function" and len(f) == 3:
            functions[f[1]] = f[2]
        elif f[0] == "arc" and len(f) >= 3 and len(f) % 2 == 1:
            side = {f[i]: int(f[i + 1]) for i in range(3, len(f), 2)}
            arcs.append({"related": f[1], "output": f[2], "side": side})
        else:
            raise CellTableError(f"{path}:{n}: cannot read {s!r}")
    return functions, arcs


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
    functions, arcs = read_arcs(arcs_file)
    if sorted(functions) != sorted(outputs):
        raise CellTableError(f"{arcs_file.name}: functions for {sorted(functions)}, "
                             f"the description's outputs are {sorted(outputs)}")
    for a in arcs:
        if a["related"] not in inputs or a["output"] not in outputs:
            raise CellTableError(f"{arcs_file.name}: arc {a['related']}->{a['output']} names no "
                                 f"input/output of the description")
    return {"kind": "comb", "inputs": inputs, "outputs": {o: functions[o] for o in outputs},
            "arcs": arcs, "supplies": supplies}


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
    """Every static input state of a combinational cell, as a list of dicts pin->0/1."""
    ins = CELLS[cell]["inputs"]
    return [{p: (n >> (len(ins) - 1 - k)) & 1 for k, p in enumerate(ins)} for n in range(2 ** len(ins))]


def when_string(state):
    """Liberty `when` for a static input state, e.g. {'A': 0} -> '!A'."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def arc_edges(cell, arc):
    """For an arc: (output value with related input at 0, at 1) and the timing_sense.

    Raises FunctionError when the side inputs do not make the output follow the related input.
    """
    c = CELLS[cell]
    fn = c["outputs"][arc["output"]]
    vals = dict(arc["side"])
    missing = set(c["inputs"]) - set(vals) - {arc["related"]}
    if missing:
        raise FunctionError(f"{cell}: arc {arc['related']}->{arc['output']} leaves {sorted(missing)} unset")
    y0 = evaluate(fn, {**vals, arc["related"]: 0})
    y1 = evaluate(fn, {**vals, arc["related"]: 1})
    if y0 == y1:
        raise FunctionError(f"{cell}: arc {arc['related']}->{arc['output']} is not sensitized by {arc['side']}")
    return y0, y1, ("positive_unate" if y1 == 1 else "negative_unate")
