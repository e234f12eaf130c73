"""A small strict Liberty reader for the Liberty gates (Library specification, §8).

It reads groups `name (args) { ... }`, simple attributes `name : value ;` and complex
attributes `name (args) ;` (index_1, values, capacitive_load_unit, define, ...), with
/* */ comments and backslash-newline continuations. Anything else is an error: an
unknown token, a missing `;`, an unbalanced brace, a file that ends inside a group, text
after the library group, an empty file. A gate that cannot read its input fails, so every
error raises LibertyError with the file and line.
"""
import re


class LibertyError(Exception):
    pass


class Attr:
    """A simple attribute (kind 'simple', one value) or a complex one (kind 'complex', args)."""

    def __init__(self, name, kind, values, quoted, line):
        self.name = name
        self.kind = kind
        self.values = values      # list of str (the raw text of each value)
        self.quoted = quoted      # list of bool, one per value
        self.line = line

    @property
    def value(self):
        return self.values[0]

    def __repr__(self):
        return f"Attr({self.name}, {self.values})"


class Group:
    def __init__(self, name, args, line):
        self.name = name
        self.args = args          # list of str
        self.line = line
        self.items = []           # Attr and Group, in file order

    @property
    def groups(self):
        return [i for i in self.items if isinstance(i, Group)]

    @property
    def attrs(self):
        return [i for i in self.items if isinstance(i, Attr)]

    def sub(self, name):
        return [g for g in self.groups if g.name == name]

    def attr(self, name):
        """The one simple/complex attribute of that name, or None; two of them is an error."""
        found = [a for a in self.attrs if a.name == name]
        if len(found) > 1:
            raise LibertyError(f"line {found[1].line}: attribute {name} given twice in {self.name}")
        return found[0] if found else None

    def get(self, name, default=None):
        a = self.attr(name)
        return a.value if a is not None else default

    def __repr__(self):
        return f"Group({self.name}, {self.args}, {len(self.items)} items)"


_TOKEN = re.compile(r"""
    (?P<ws>[ \t\r\n]+|\\\r?\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>[A-Za-z0-9_.+\-!&|^*'\[\]<>=~$%@#/?]+)
""", re.S | re.X)


def tokenize(text, fname):
    toks = []
    pos, line = 0, 1
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            snippet = text[pos:pos + 20].splitlines()[0] if text[pos:pos + 20] else ""
            raise LibertyError(f"{fname}:{line}: cannot read text starting {snippet!r}")
        kind = m.lastgroup
        s = m.group(kind)
        if kind == "word" and s.startswith("/*"):
            raise LibertyError(f"{fname}:{line}: unterminated comment")
        if kind == "string":
            toks.append(("string", s[1:-1], line))
        elif kind in ("punct", "word"):
            toks.append((kind if kind == "word" else s, s, line))
        line += s.count("\n")
        pos = m.end()
    return toks


class _Parser:
    def __init__(self, toks, fname):
        self.t = toks
        self.i = 0
        self.fname = fname

    def err(self, msg, line=None):
        if line is None:
            line = self.t[self.i][2] if self.i < len(self.t) else (self.t[-1][2] if self.t else 0)
        raise LibertyError(f"{self.fname}:{line}: {msg}")

    def peek(self, k=0):
        j = self.i + k
        return self.t[j] if j < len(self.t) else None

    def take(self, kind=None):
        tok = self.peek()
        if tok is None:
            self.err("file ends too early (truncated, or a group not closed)")
        if kind is not None and tok[0] != kind:
            self.err(f"expected {kind!r}, found {tok[1]!r}")
        self.i += 1
        return tok

    def value(self):
        tok = self.take()
        if tok[0] == "string":
            return tok[1], True
        if tok[0] == "word":
            return tok[1], False
        self.err(f"expected a value, found {tok[1]!r}")

    def args(self):
        self.take("(")
        vals, quoted = [], []
        if self.peek() and self.peek()[0] == ")":
            self.take(")")
            return vals, quoted
        while True:
            v, q = self.value()
            vals.append(v)
            quoted.append(q)
            tok = self.take()
            if tok[0] == ")":
                return vals, quoted
            if tok[0] != ",":
                self.err(f"expected ',' or ')' in an argument list, found {tok[1]!r}")

    def statement(self, parent):
        name_tok = self.take("word")
        name, line = name_tok[1], name_tok[2]
        nxt = self.peek()
        if nxt is None:
            self.err("file ends too early after " + name)
        if nxt[0] == ":":
            self.take(":")
            v, q = self.value()
            # an unquoted expression value may run over several words (e.g. `A & B`)
            while self.peek() and self.peek()[0] == "word":
                v2, _ = self.value()
                v = v + " " + v2
            self.take(";")
            parent.items.append(Attr(name, "simple", [v], [q], line))
            return
        if nxt[0] == "(":
            vals, quoted = self.args()
            nxt = self.peek()
            if nxt is None:
                self.err(f"file ends too early after {name}(...)")
            if nxt[0] == ";":
                self.take(";")
                parent.items.append(Attr(name, "complex", vals, quoted, line))
                return
            if nxt[0] == "{":
                self.take("{")
                g = Group(name, vals, line)
                while True:
                    tok = self.peek()
                    if tok is None:
                        self.err(f"file ends inside group {name}({', '.join(vals)}) opened at line {line}")
                    if tok[0] == "}":
                        self.take("}")
                        break
                    self.statement(g)
                parent.items.append(g)
                return
            self.err(f"expected ';' or '{{' after {name}(...), found {nxt[1]!r}")
        self.err(f"expected ':' or '(' after {name}, found {nxt[1]!r}")


def parse_text(text, fname="<text>"):
    toks = tokenize(text, fname)
    if not toks:
        raise LibertyError(f"{fname}: empty Liberty file")
    p = _Parser(toks, fname)
    root = Group("<file>", [], 0)
    p.statement(root)
    if p.i != len(toks):
        p.err(f"text after the library group: {toks[p.i][1]!r}")
    lib = root.items[0]
    if not isinstance(lib, Group) or lib.name != "library":
        raise LibertyError(f"{fname}: the file is not one library group")
    return lib


def parse_file(path):
    try:
        with open(path, "r", encoding="ascii") as f:
            text = f.read()
    except FileNotFoundError:
        raise LibertyError(f"{path}: missing Liberty file")
    except UnicodeDecodeError as e:
        raise LibertyError(f"{path}: not ASCII text ({e})")
    return parse_text(text, str(path))


_FLOAT = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def is_number(s):
    return bool(_FLOAT.match(s.strip()))


def numbers(s, where=""):
    """The numbers of a values/index string "a, b, c"; anything else is an error."""
    parts = [p.strip() for p in s.split(",")]
    out = []
    for p in parts:
        if not is_number(p):
            raise LibertyError(f"{where}: not a number: {p!r}")
        out.append(float(p))
    return out


def table(group, where=""):
    """(index lists, values as a list of rows) of a table group such as cell_rise."""
    idx = {}
    for k in ("index_1", "index_2", "index_3"):
        a = group.attr(k)
        if a is not None:
            if len(a.values) != 1:
                raise LibertyError(f"{where}: {k} must have one string")
            idx[k] = numbers(a.values[0], f"{where}/{k}")
    v = group.attr("values")
    if v is None:
        raise LibertyError(f"{where}: table without values")
    rows = [numbers(r, f"{where}/values") for r in v.values]
    return idx, rows


def time_unit_ns(lib):
    """The library's time unit in ns (only the units this project may write)."""
    u = lib.get("time_unit")
    units = {"1ns": 1.0, "1ps": 1e-3, "10ps": 1e-2, "100ps": 1e-1}
    if u not in units:
        raise LibertyError(f"unknown or missing time_unit {u!r}")
    return units[u]


def cap_unit_pf(lib):
    a = lib.attr("capacitive_load_unit")
    if a is None or len(a.values) != 2 or not is_number(a.values[0]):
        raise LibertyError("missing or unreadable capacitive_load_unit")
    scale = {"pf": 1.0, "ff": 1e-3}.get(a.values[1].lower())
    if scale is None:
        raise LibertyError(f"unknown capacitive_load_unit {a.values[1]!r}")
    return float(a.values[0]) * scale


def cells(lib):
    return {c.args[0]: c for c in lib.sub("cell")}


# ---- Liberty boolean functions (`function`, `when`) -------------------------------------
# Written for the gates, apart from the characterizer's evaluator (char/cells.py), so that a
# fault in one is not copied into the other. Operators as the Liberty reference gives them:
# `!` before and `'` after an operand invert it; `^` is XOR; `&`, `*` and a space are AND;
# `|` and `+` are OR; 0 and 1 are constants. Precedence: inversion first, then XOR, then AND,
# then OR, each left to right.

_FTOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])(?![0-9A-Za-z_])"
                     r"|(?P<op>[!'^&*|+()]))")


def _ftokens(expr):
    toks, pos = [], 0
    expr = expr.rstrip()
    while pos < len(expr):
        m = _FTOKEN.match(expr, pos)
        if not m or m.end() == pos:
            raise LibertyError(f"function {expr!r}: cannot read text at {expr[pos:pos + 10]!r}")
        kind = m.lastgroup
        toks.append((kind, m.group(kind)))
        pos = m.end()
    return toks


def parse_function(expr):
    """The expression tree of a Liberty boolean function: ('pin', name), ('const', 0/1),
    ('not', t), ('xor'|'and'|'or', t1, t2). Anything unreadable raises LibertyError."""
    toks = _ftokens(expr)
    if not toks:
        raise LibertyError(f"function {expr!r}: empty")
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else (None, None)

    def take():
        t = peek()
        if t[0] is None:
            raise LibertyError(f"function {expr!r}: ends too early")
        pos[0] += 1
        return t

    def starts_operand(t):
        return t[0] in ("name", "const") or t[1] in ("!", "(")

    def operand():
        kind, s = take()
        if s == "!":
            return ("not", operand())
        if s == "(":
            t = p_or()
            if take()[1] != ")":
                raise LibertyError(f"function {expr!r}: ')' expected")
            node = t
        elif kind == "name":
            node = ("pin", s)
        elif kind == "const":
            node = ("const", int(s))
        else:
            raise LibertyError(f"function {expr!r}: operand expected, found {s!r}")
        while peek()[1] == "'":
            take()
            node = ("not", node)
        return node

    def p_xor():
        node = operand()
        while peek()[1] == "^":
            take()
            node = ("xor", node, operand())
        return node

    def p_and():
        node = p_xor()
        while True:
            t = peek()
            if t[1] in ("&", "*"):
                take()
            elif not starts_operand(t):   # juxtaposition is AND too
                return node
            node = ("and", node, p_xor())

    def p_or():
        node = p_and()
        while peek()[1] in ("|", "+"):
            take()
            node = ("or", node, p_and())
        return node

    tree = p_or()
    if pos[0] != len(toks):
        raise LibertyError(f"function {expr!r}: text left after the expression: {toks[pos[0]][1]!r}")
    return tree


def function_pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(function_pins(t) for t in tree[1:]))


def evaluate_function(tree, state):
    """0 or 1: the tree (from parse_function) at state {pin: 0/1}; a pin without a value is an
    error."""
    op = tree[0]
    if op == "pin":
        if tree[1] not in state:
            raise LibertyError(f"function names pin {tree[1]!r}, which has no value")
        return 1 if state[tree[1]] else 0
    if op == "const":
        return tree[1]
    if op == "not":
        return 1 - evaluate_function(tree[1], state)
    a, b = evaluate_function(tree[1], state), evaluate_function(tree[2], state)
    return {"xor": a ^ b, "and": a & b, "or": a | b}[op]


# ---- Liberty statetable (state-holding cells) -------------------------------------------
# Written for the gates, apart from the characterizer's reader (char/cells.py). The Liberty
# reference's statetable group: statetable ("INPUT NAMES", "INTERNAL NODE NAMES") { table :
# "ROW, ROW, ..."; }, each row `inputs : present state : next state`. Read here: L, H and -
# (either) for the inputs and the present state, L, H and N (unchanged) for the next state.
# Any other symbol (edges R, F, ..., X, the don't-care next state -) is refused: the gate
# cannot decide what such a row claims.

_ST_IN = {"L": 0, "H": 1, "-": None}
_ST_NEXT = {"L": 0, "H": 1, "N": None}


def statetable(group):
    """{"inputs", "nodes", "rows": [(inputs, present, next)]} of a statetable group; the table
    must give every (input state, present state) exactly one next state."""
    if len(group.args) != 2:
        raise LibertyError(f"line {group.line}: statetable needs (\"INPUTS\", \"NODES\"), got {group.args}")
    ins, nodes = group.args[0].split(), group.args[1].split()
    if not ins or not nodes or len(set(ins + nodes)) != len(ins) + len(nodes):
        raise LibertyError(f"line {group.line}: statetable names {group.args} unreadable")
    a = group.attr("table")
    if a is None or a.kind != "simple":
        raise LibertyError(f"line {group.line}: statetable without a table")
    for x in group.items:
        if x is not a:
            raise LibertyError(f"line {x.line}: {x.name} in a statetable is not read by the gate")
    rows = []
    for n, text in enumerate(a.value.split(","), 1):
        cols = text.split(":")
        if len(cols) != 3:
            raise LibertyError(f"statetable row {n} {text.strip()!r}: not `inputs : state : next`")
        i, p, q = (c.split() for c in cols)
        if len(i) != len(ins) or len(p) != len(nodes) or len(q) != len(nodes):
            raise LibertyError(f"statetable row {n} {text.strip()!r}: wrong number of symbols")
        bad = [s for s in i + p if s not in _ST_IN] + [s for s in q if s not in _ST_NEXT]
        if bad:
            raise LibertyError(f"statetable row {n} {text.strip()!r}: symbol(s) {bad} not read "
                               f"by the gate")
        rows.append(([_ST_IN[s] for s in i], [_ST_IN[s] for s in p], [_ST_NEXT[s] for s in q]))
    st = {"inputs": ins, "nodes": nodes, "rows": rows}
    for v in range(2 ** len(ins)):
        vals = {x: (v >> k) & 1 for k, x in enumerate(reversed(ins))}
        for w in range(2 ** len(nodes)):
            state_next(st, vals, {x: (w >> k) & 1 for k, x in enumerate(reversed(nodes))})
    return st


def state_next(st, vals, present):
    """The next internal state {node: 0/1} at inputs vals {pin: 0/1} from present {node: 0/1}:
    the rows that match must agree, and one must match."""
    found = []
    for i, p, q in st["rows"]:
        if all(s is None or s == vals[x] for s, x in zip(i, st["inputs"])) and \
                all(s is None or s == present[x] for s, x in zip(p, st["nodes"])):
            found.append({x: (present[x] if s is None else s) for s, x in zip(q, st["nodes"])})
    if not found:
        raise LibertyError(f"statetable: no row for inputs {vals}, state {present}")
    if any(f != found[0] for f in found):
        raise LibertyError(f"statetable: rows disagree for inputs {vals}, state {present}")
    return found[0]
