"""A small Liberty reader for the characterizer's own scripts (verilog_delays.py, tests).

Groups `name (args) { ... }`, simple attributes `name : value ;`, complex attributes
`name (args) ;`, /* */ comments and backslash-newline continuations. Anything it cannot read
raises LibertyReadError.
"""
import re


class LibertyReadError(Exception):
    pass


class Group:
    def __init__(self, name, args):
        self.name, self.args = name, args
        self.attrs = {}      # name -> value text (simple) or list of args (complex); last wins
        self.groups = []

    def find(self, name, arg=None):
        return [g for g in self.groups if g.name == name and (arg is None or (g.args and g.args[0] == arg))]


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def tokens(text):
    pos = 0
    out = []
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise LibertyReadError(f"cannot read at offset {pos}: {text[pos:pos + 30]!r}")
        t = m.group(0)
        pos = m.end()
        if t.isspace() or t.startswith("/*") or t == "\\\n":
            continue
        out.append(t)
    return out


def unquote(t):
    return t[1:-1] if t.startswith('"') else t


def parse(text):
    toks = tokens(text)
    i = 0

    def args_until_close(i):
        args = []
        while True:
            if i >= len(toks):
                raise LibertyReadError("file ends inside ( )")
            t = toks[i]
            if t == ")":
                return args, i + 1
            if t != ",":
                args.append(unquote(t))
            i += 1

    def body(i, grp):
        while True:
            if i >= len(toks):
                raise LibertyReadError(f"file ends inside group {grp.name}")
            t = toks[i]
            if t == "}":
                return i + 1
            name = t
            if i + 1 >= len(toks):
                raise LibertyReadError(f"file ends after {name}")
            nxt = toks[i + 1]
            if nxt == ":":
                vals = []
                i += 2
                while i < len(toks) and toks[i] != ";":
                    vals.append(unquote(toks[i]))
                    i += 1
                if i >= len(toks):
                    raise LibertyReadError(f"attribute {name} has no ';'")
                grp.attrs[name] = " ".join(vals)
                i += 1
            elif nxt == "(":
                a, i = args_until_close(i + 2)
                if i < len(toks) and toks[i] == "{":
                    g = Group(name, a)
                    grp.groups.append(g)
                    i = body(i + 1, g)
                elif i < len(toks) and toks[i] == ";":
                    grp.attrs[name] = a
                    i += 1
                else:
                    raise LibertyReadError(f"{name}(...) is followed by neither '{{' nor ';'")
            else:
                raise LibertyReadError(f"unexpected {nxt!r} after {name!r}")

    if len(toks) < 4 or toks[0] != "library" or toks[1] != "(":
        raise LibertyReadError("not a Liberty library")
    a, i = args_until_close(2)
    if i >= len(toks) or toks[i] != "{":
        raise LibertyReadError("library has no body")
    lib = Group("library", a)
    i = body(i + 1, lib)
    if i != len(toks):
        raise LibertyReadError("text after the library group")
    return lib


def table_values(group):
    """values(...) of a table group as a list of rows of floats."""
    v = group.attrs.get("values")
    if not isinstance(v, list):
        raise LibertyReadError(f"{group.name}: no values")
    return [[float(x) for x in r.split(",")] for r in v]


def table_value_texts(group):
    v = group.attrs.get("values")
    if not isinstance(v, list):
        raise LibertyReadError(f"{group.name}: no values")
    return [[x.strip() for x in r.split(",")] for r in v]
