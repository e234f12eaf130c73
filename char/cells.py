"""The cell-function table: what the characterizer needs to know about each cell.

A new cell is added here, not in the machinery. Each entry gives the cell kind, its
signal pins with their Liberty function, and the arcs to characterize. The direction of
each output edge and the timing_sense follow from the function, evaluated by `evaluate`.

kinds:
  comb      combinational: every arc is timed over the spec's slew x load tables, every
            input state gets a leakage figure, every input a pin capacitance.
  physical  no signal pins (taps, fillers): area, leakage and power pins only.
Sequential kinds (latches, flops, the C-element's holding state) need their own benches
(setup, hold, clock arcs, initial state) and are not in this table yet.

An arc is (related input, output, side): `side` fixes the other inputs so that the output
follows the related input (for ir_inv_1 there is no other input).
"""

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")   # Library specification, §2: as sky130_fd_sc_hd

CELLS = {
    "ir_inv_1": {
        "kind": "comb",
        "inputs": ["A"],
        "outputs": {"Y": "(!A)"},
        "arcs": [{"related": "A", "output": "Y", "side": {}}],
    },
    # The tap ties its wells to the rails inside, so it has no VPB or VNB pin.
    "ir_tap": {"kind": "physical", "inputs": [], "outputs": {}, "arcs": [], "supplies": ("VGND", "VPWR")},
    "ir_fill_1": {"kind": "physical", "inputs": [], "outputs": {}, "arcs": []},
}


def supplies(cell):
    """The cell's supply pins: sky130_fd_sc_hd's four unless the table names fewer."""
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
