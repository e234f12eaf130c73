"""Helpers of the DRC gate tests: run the gate, read the kit deck's rule values, write small layouts."""
import os
import pathlib
import re
import subprocess
import sys

TOP = pathlib.Path(__file__).resolve().parent.parent
GATE = TOP / "signoff" / "drc" / "drcgate.py"
CASES = TOP / "tests" / "cases" / "drc"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", ""))
DECK = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
LYDRC = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
KIT_MAG = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag"

sys.path.insert(0, str(GATE.parent))
sys.path.insert(0, str(TOP))
import drcgate  # noqa: E402  (the gate's own parsers, tested directly on garbled reports)
import library  # noqa: E402  (the one list of cells and templates)

CELLS = library.cells()
TEMPLATES = library.templates()
TAP = [c for c in CELLS if library.kind(c) == "tap"]
assert len(TAP) == 1, f"need one cell of kind tap, found {TAP}"
TAP = TAP[0]

# Layer groups: GDS layer, each KLayout deck's spacing rule, Magic's rule tag in its "why" text.
GROUPS = {
    "poly": {"gds": (66, 20), "klayout": "poly.2", "lydrc": "poly.2", "magic": "(poly.2)"},
    "li1": {"gds": (67, 20), "klayout": "li.3", "lydrc": "li.3", "magic": "(li.3)"},
    "met1": {"gds": (68, 20), "klayout": "m1.2", "lydrc": "m1.2", "magic": "(met1.2)"},
}


def deck_spacing(rule):
    """The spacing value (um) of a rule, read from the kit's deck, e.g. li.3 -> 0.17."""
    text = DECK.read_text()
    m = re.search(r"\.space\(([\d.]+),[^)]*\)\.output\(\"" + re.escape(rule) + r"\"", text)
    assert m, f"rule {rule} not found in {DECK}"
    return float(m.group(1))


def gate(*args, timeout=1800, env=None, script=GATE):
    """Run drcgate.py (or a copy of it, `script`); return CompletedProcess (never raises on exit
    code). `env`: the whole environment (tests/tool_util.py's PATH without a tool, or hanging)."""
    return subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True,
                          text=True, timeout=timeout, env=env)


def run_deck(deck, gds, top, folder, env=None):
    """One DRC gate (magic, klayout, lydrc) on a layout; reports under folder."""
    folder = pathlib.Path(folder)
    if deck == "magic":
        return gate("magic", gds, top, folder / f"{top}.magic_drc.rpt", env=env)
    return gate(deck, gds, top, folder / top, env=env)


def report_paths(deck, folder, top):
    """(report, lyrdb or None) a gate writes for top under folder."""
    folder = pathlib.Path(folder)
    if deck == "magic":
        return folder / f"{top}.magic_drc.rpt", None
    suffix = {"klayout": "klayout_drc", "lydrc": "lydrc"}[deck]
    return folder / f"{top}.{suffix}.rpt", folder / f"{top}.{suffix}.lyrdb"


def write_pairs_gds(path, gaps, top="drctop"):
    """A small hierarchical layout: for each layer group, two 0.5 x 0.5 um squares `gaps[group]`
    um apart, in a child cell placed once in the top cell (so an error lies inside a subcell)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    child = ly.create_cell(top + "_pairs")
    for i, (g, gap) in enumerate(sorted(gaps.items())):
        layer = ly.layer(*GROUPS[g]["gds"])
        y = 3000 * i
        d = int(round(gap * 1000))
        child.shapes(layer).insert(kdb.Box(0, y, 500, y + 500))
        child.shapes(layer).insert(kdb.Box(500 + d, y, 1000 + d, y + 500))
    t = ly.create_cell(top)
    t.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(kdb.Point(1000, 1000))))
    ly.write(str(path))
    return pathlib.Path(path)


def magic_report(path):
    return drcgate.read_magic_report(path, pathlib.Path(path).name.split(".")[0])


def rule_counts(out):
    """Rule tags and counts printed by a gate run ('N x rule text' lines)."""
    return re.findall(r": (\d+) x (.+)$", out, re.M)


def lydrc_value(rule):
    """The value (um) of a rule of the kit's sky130A.lydrc, e.g. npc.4 -> 0.09."""
    m = re.search(r"\(\w*,? ?([\d.]+), euclidian\)\.output\(\"" + re.escape(rule) + r"\"",
                  LYDRC.read_text())
    assert m, f"rule {rule} not found in {LYDRC}"
    return float(m.group(1))


def mk_list(name):
    """A list variable of signoff/drc.mk (`NAME := a b \\ c`), as the make rules use it."""
    text = (TOP / "signoff" / "drc.mk").read_text()
    m = re.search(r"^" + re.escape(name) + r"\s*:=((?:.*\\\n)*.*)$", text, re.M)
    assert m, f"{name} not in signoff/drc.mk"
    return m.group(1).replace("\\\n", " ").split()


def fixed_bbox(mag):
    """A cell's abutment box (FIXED_BBOX, Magic units) from its .mag."""
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$",
                  pathlib.Path(mag).read_text(), re.M)
    assert m, f"no FIXED_BBOX in {mag}"
    return tuple(int(v) for v in m.groups())


# ---- the rows of the DRC layouts (signoff/drc/rows.tcl), called through tclsh

ROWS_TCL = GATE.parent / "rows.tcl"
TEMPLATES_TCL = TOP / "templates" / "templates.tcl"


def tcl_word(x):
    """A Python value as one Tcl word: a list or tuple as a braced Tcl list, a dict as its
    key-value list, anything else as its text (names and numbers, no spaces or braces)."""
    if isinstance(x, dict):
        x = [v for kv in x.items() for v in kv]
    if isinstance(x, (list, tuple)):
        return "{" + " ".join(tcl_word(e) for e in x) + "}"
    assert re.fullmatch(r"[^\s{}\\\"\[\]$;]+", str(x)), f"not a plain Tcl word: {x!r}"
    return str(x)


def tcl_list(text):
    """A Tcl list (braces nested, no backslashes or quotes) as Python lists of strings."""
    stack, word, depth = [[]], "", 0
    for ch in text.strip() + " ":
        if ch == "{":
            stack.append([])
        elif ch == "}":
            if word:
                stack[-1].append(word)
                word = ""
            done = stack.pop()
            stack[-1].append(done)
        elif ch.isspace():
            if word:
                stack[-1].append(word)
                word = ""
        else:
            word += ch
    assert len(stack) == 1, f"unbalanced Tcl list {text!r}"
    return stack[0]


def rows_proc(proc, *args):
    """Call a proc of signoff/drc/rows.tcl in tclsh; return (ok, result text or error message)."""
    script = (f"source {{{ROWS_TCL}}}\n"
              f"if {{[catch {{{proc} {' '.join(tcl_word(a) for a in args)}}} r]}} "
              f"{{ puts \"ERROR $r\" }} else {{ puts \"OK $r\" }}\n")
    p = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0 and p.stdout.startswith(("OK", "ERROR")), p.stdout + p.stderr
    ok = p.stdout.startswith("OK")
    return ok, p.stdout.split(" ", 1)[1].strip() if " " in p.stdout else ""


def block_rows(t):
    """Template t's block_rows (templates/templates.tcl), read through Tcl as the builder reads it."""
    script = (f"source {{{TEMPLATES_TCL}}}\n"
              f"puts [dict get [ir::templates::get {t}] block_rows]\n")
    p = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout.split()


def tap_distance_um(t):
    """Template t's tap distance (um), its tap_policy's `distance`."""
    script = (f"source {{{TEMPLATES_TCL}}}\n"
              f"puts [dict get [dict get [ir::templates::get {t}] tap_policy] distance]\n")
    p = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    return float(p.stdout)


def read_case_rows(path):
    """A fixed array's case file (tests/cases/drc/mixed_<t>.rows): [(orientation N|FS,
    [(cell, flip)])] from the bottom row up."""
    rows = []
    for ln in pathlib.Path(path).read_text().splitlines():
        f = ln.split()
        if not f or f[0].startswith("#"):
            continue
        assert f[0] in ("N", "FS"), ln
        cells = [tuple(w.split(":")) for w in f[1:]]
        assert cells and all(len(c) == 2 and c[1] in ("N", "MY") for c in cells), ln
        rows.append((f[0], cells))
    return rows
