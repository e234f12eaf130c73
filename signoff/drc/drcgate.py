#!/usr/bin/env python3
"""The three DRC gates of the Library specification, §8 (first three rows), and the layouts they check.

  drcgate.py arrays   sandwich NAME OUTDIR --cells DIR... --dut CELL --tap CELL --template T
  drcgate.py arrays   array NAME OUTDIR --cells DIR... --tap CELL --template T [--kitdir DIR --kit CELL...]
  drcgate.py arrays   fixed NAME OUTDIR --cells DIR... --tap CELL --template T --case ROWS [--kitdir DIR --kit CELL...]
  drcgate.py magic    LAYOUT TOP REPORT [--path DIR...]
  drcgate.py klayout  GDS TOP REPORT_BASE [--threads N]      the kit's sky130A_mr.drc
  drcgate.py lydrc    GDS TOP REPORT_BASE                    the kit's sky130A.lydrc

Each subcommand runs its tool through signoff/tool.py's run_tool (a missing tool or one that
does not answer within the limit fails, naming the tool), then reads the tool's output itself:
Magic exits 0 after a script error and KLayout exits 0 on violations, so the exit code of a
tool decides nothing. Exit 0 only on a verdict of PASS read from a complete report; anything
missing, garbled, timed out or unparsed is a failure (exit 1). The KLayout gates write their
report (REPORT_BASE.klayout_drc.rpt, REPORT_BASE.lydrc.rpt) pass or fail, ending in its verdict.
"""
import argparse
import os
import pathlib
import re
import sys
import xml.etree.ElementTree as ET

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from tool import ToolError, run_tool  # noqa: E402  (signoff/tool.py)

TEMPLATES_TCL = HERE.parent.parent / "templates" / "templates.tcl"
TIMEOUT = 1800  # crash guard only; a time-out is a failure

# Categories that show sky130A_mr.drc ran its FEOL, BEOL and off-grid sections (the deck writes
# a category for every rule it runs, with or without items). A report lacking any of them fails.
REQUIRED_CATEGORIES = {
    "FEOL": ["nwell.1", "difftap.3", "poly.1a", "poly.2", "licon.2", "nsdm.1", "psdm.1"],
    "BEOL": ["li.1", "li.3", "ct.1", "m1.1", "m1.2", "via.2", "m2.2"],
    "OFFGRID": ["poly_OFFGRID", "li_OFFGRID", "m1_OFFGRID"],
}


# The same for the kit's second deck, sky130A.lydrc (Library specification, §8, third row): its
# FEOL, BEOL and OFFGRID groups, each with rules the deck writes a category for when the group
# runs; npc.4 (NPC spacing to a gate) is one of the FEOL rules the other two decks lack.
LYDRC_CATEGORIES = {
    "FEOL": ["nwell.1", "difftap.3", "poly.1a", "poly.2", "licon.2", "npc.4", "nsdm.1", "psdm.1"],
    "BEOL": ["li.1", "li.3", "ct.1", "m1.1", "m1.2", "via.2", "m2.2"],
    "OFFGRID": ["poly_OFFGRID", "npc_OFFGRID", "li_OFFGRID", "m1_OFFGRID"],
}
# The lydrc deck's rule-group switches, hard-coded near its top; the run-time copy differs from
# the kit's deck in these lines only, each set to true.
LYDRC_SWITCHES = ["FEOL", "BEOL", "OFFGRID"]


class GateError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise GateError("PDK_ROOT not set")
    return pathlib.Path(root)


def run_magic(script, env_extra, log):
    rc = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise GateError(f"Magic rc file missing: {rc}")
    p = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], TIMEOUT,
                 extra_env=env_extra)
    out = p.stdout + "\n--- stderr ---\n" + p.stderr
    if log:
        pathlib.Path(log).write_text(out)
    # Magic reports script errors and unreadable cells on its output and still exits 0.
    for pat in (r"^Error", r"couldn't be read", r"IR_\w+_ERROR"):
        m = re.search(pat, out, re.M)
        if m:
            line = out[m.start():].splitlines()[0]
            raise GateError(f"magic: {line}")
    if p.returncode != 0:
        raise GateError(f"magic exited {p.returncode}")
    return out


# ---------------------------------------------------------------- arrays

def cmd_arrays(a):
    outdir = pathlib.Path(a.outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    written = [outdir / f"{a.name}.{ext}" for ext in ("mag", "gds", "sequence")]
    for f in written:
        f.unlink(missing_ok=True)
    # Every layout follows the template's row rule and tap distance, so each needs the template.
    if not (a.tap and a.template):
        raise GateError(f"a {a.kind} needs --tap and --template")
    if a.kind == "sandwich" and not a.dut:
        raise GateError("a sandwich needs --dut")
    if (a.kind == "fixed") != bool(a.case):
        raise GateError("a fixed array, and only it, needs --case")
    if bool(a.kitdir) != bool(a.kit) or (a.kit and a.kind == "sandwich"):
        raise GateError("kit cells need both --kitdir and --kit, and go into an array only")
    if not TEMPLATES_TCL.is_file():
        raise GateError(f"missing template file {TEMPLATES_TCL}")
    env = {
        "IR_ARR_KIND": a.kind,
        "IR_ARR_NAME": a.name,
        "IR_ARR_OUTDIR": str(outdir),
        "IR_ARR_CELLDIRS": " ".join(str(pathlib.Path(d).resolve()) for d in a.cells),
        "IR_ARR_DUT": a.dut or "",
        "IR_ARR_TAP": a.tap or "",
        "IR_ARR_TEMPLATE": a.template or "",
        "IR_ARR_TEMPLATE_FILE": str(TEMPLATES_TCL),
        "IR_ARR_KITDIR": str(pathlib.Path(a.kitdir).resolve()) if a.kitdir else "",
        "IR_ARR_KITCELLS": " ".join(a.kit or []),
        "IR_ARR_CASE": str(pathlib.Path(a.case).resolve()) if a.case else "",
    }
    for d in a.cells:
        c = pathlib.Path(d).name
        if not (pathlib.Path(d) / f"{c}.mag").is_file():
            raise GateError(f"missing cell layout {pathlib.Path(d) / (c + '.mag')}")
    out = run_magic(HERE / "arrays.tcl", env, outdir / f"{a.name}.arrays.log")
    if not re.search(rf"^IR_ARRAYS_COMPLETE {re.escape(a.name)}$", out, re.M):
        raise GateError("arrays.tcl did not complete")
    for f in written[:2] + (written[2:] if a.kind == "array" else []):
        if not f.is_file() or f.stat().st_size == 0:
            raise GateError(f"not written: {f}")
    print(f"arrays: {a.name} written to {outdir}")
    return 0


def read_sequence(path):
    """Read an array's <name>.sequence (written by arrays.tcl): the one sequence of cell
    variants, the indices where its row is split by a tap, the sequence row and the facing row
    as placed, the plan of the rows and the check of their cell edges.
    Returns {"sequence": [(cell, variant)], "splits": [i], "row": [(cell, variant)],
    "facing": [(cell, variant)], "plan": [(index, orientation, content)], "edges": n,
    "shared": [x], "tap": cell, "distance_um": float}. Raises GateError on anything off."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GateError(f"no sequence file {path}")
    out = {"sequence": [], "splits": None, "row": [], "facing": [], "plan": [], "edges": None,
           "shared": None, "tap": None, "distance_um": None}
    part = None
    want = {}
    for ln in path.read_text().splitlines():
        f = ln.split()
        if not f:
            raise GateError(f"{path}: empty line")
        if f[0] == "tap" and len(f) == 4 and f[2] == "distance_um":
            out["tap"], out["distance_um"] = f[1], float(f[3])
        elif f[0] in ("sequence", "row", "facing") and len(f) == 2 and f[1].isdigit():
            part = f[0]
            want[part] = int(f[1])
        elif f[0] == "splits":
            out["splits"] = [int(x) for x in f[1:]]
        elif f[0] == "cell" and len(f) == 3 and f[2] in ("N", "MY") and part:
            out[part].append((f[1], f[2]))
        elif f[0] == "rowplan" and len(f) == 4 and re.fullmatch(r"-?\d+", f[1]) \
                and f[2] in ("N", "MX") and f[3] in ("sequence", "facing"):
            out["plan"].append((int(f[1]), f[2], f[3]))
        elif f[0] == "edges" and len(f) >= 4 and f[2] == "shared" and f[1].isdigit() \
                and f[3].isdigit() and int(f[3]) == len(f) - 4 \
                and all(x.isdigit() for x in f[4:]):
            out["edges"], out["shared"] = int(f[1]), [int(x) for x in f[4:]]
        elif f[0] == "end" and len(f) == 1:
            break
        else:
            raise GateError(f"{path}: unparsed line {ln!r}")
    else:
        raise GateError(f"{path}: no end line")
    for k in ("sequence", "row", "facing"):
        if want.get(k) != len(out[k]):
            raise GateError(f"{path}: {k} holds {len(out[k])} cells, its header says {want.get(k)}")
    if out["tap"] is None or out["splits"] is None:
        raise GateError(f"{path}: no tap or splits line")
    if not out["plan"] or out["edges"] is None:
        raise GateError(f"{path}: no rowplan or edges line")
    return out


# ---------------------------------------------------------------- Magic DRC

RPT_LINE = [
    ("head", re.compile(r"^magic_drc style drc\(full\) top (\S+) layout (.+)$")),
    ("rule", re.compile(r"^rule (\d+) (.+)$")),
    ("total", re.compile(r"^total (\d+)$")),
    ("limit", re.compile(r"^limit (\d+)$")),
    ("complete", re.compile(r"^complete$")),
    ("error", re.compile(r"^error (.*)$")),
    ("verdict", re.compile(r"^verdict (PASS|FAIL)$")),
]


def read_report(path, line_kinds, order, head_ok):
    """Parse a DRC gate's report (Magic's or a KLayout deck's): every line one of line_kinds,
    the non-rule lines in `order`, rule counts adding to the total, the specification's limit
    0 (§8), the verdict following from the total. head_ok(match) names what is wrong with the
    head line, or None. Return (total, {rule: count}); raise GateError on anything off."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GateError(f"no report {path}")
    kinds, rules = [], {}
    total = verdict = limit = None
    for ln in path.read_text().splitlines():
        for kind, rx in line_kinds:
            m = rx.match(ln)
            if m:
                break
        else:
            raise GateError(f"{path}: unparsed line: {ln!r}")
        kinds.append(kind)
        if kind == "head" and head_ok(m):
            raise GateError(f"{path}: {head_ok(m)}")
        if kind == "error":
            raise GateError(f"{path}: the gate could not run: {m.group(1)}")
        if kind == "rule":
            rules[m.group(2)] = rules.get(m.group(2), 0) + int(m.group(1))
        elif kind == "total":
            total = int(m.group(1))
        elif kind == "limit":
            limit = int(m.group(1))
        elif kind == "verdict":
            verdict = m.group(1)
    got = [k for k in kinds if k != "rule"]
    if got != order:
        raise GateError(f"{path}: incomplete or out-of-order report ({got})")
    if sum(rules.values()) != total:
        raise GateError(f"{path}: rule counts add to {sum(rules.values())}, total says {total}")
    # Library specification, §8: every DRC deck, 0 errors.
    if limit != 0:
        raise GateError(f"{path}: limit {limit}, the specification's is 0")
    if (verdict == "PASS") != (total == 0):
        raise GateError(f"{path}: verdict {verdict} does not follow from total {total}")
    return total, rules


def read_magic_report(path, top):
    """Parse a Magic DRC report; return (total, {rule: count}). Raise on anything off."""
    return read_report(path, RPT_LINE, ["head", "total", "limit", "complete", "verdict"],
                       lambda m: None if m.group(1) == top else
                       f"report is for top {m.group(1)}, not {top}")


def cmd_magic(a):
    report = pathlib.Path(a.report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    layout = pathlib.Path(a.layout).resolve()
    try:
        if not layout.is_file():
            raise GateError(f"missing layout {layout}")
        env = {"IR_DRC_LAYOUT": str(layout), "IR_DRC_TOP": a.top, "IR_DRC_REPORT": str(report),
               "IR_DRC_PATHS": " ".join(str(pathlib.Path(p).resolve()) for p in (a.path or []))}
        out = run_magic(HERE / "drc_magic.tcl", env, report.with_suffix(".log"))
        if not re.search(rf"^IR_DRC_COMPLETE {re.escape(a.top)} \d+$", out, re.M):
            raise GateError("drc_magic.tcl did not complete")
        total, rules = read_magic_report(report, a.top)
    except (GateError, ToolError) as e:
        # The report is written on a failure too: it names the failure and ends in its verdict.
        report.write_text(f"magic_drc style drc(full) top {a.top} layout {layout}\n"
                          f"error {one_line(e)}\nverdict FAIL\n")
        raise GateError(str(e))
    for r, n in sorted(rules.items()):
        print(f"magic drc {a.top}: {n} x {r}")
    print(f"magic drc {a.top}: total {total}: {'PASS' if total == 0 else 'FAIL'}")
    return 0 if total == 0 else 1


def one_line(e):
    return " ".join(str(e).split())


# ---------------------------------------------------------------- KLayout DRC (both kit decks)

DECK_MR = "sky130A_mr.drc"
DECK_LYDRC = "sky130A.lydrc"
DECK_CATEGORIES = {DECK_MR: REQUIRED_CATEGORIES, DECK_LYDRC: LYDRC_CATEGORIES}


def kit_deck(name):
    deck = pdk_root() / "sky130A" / "libs.tech" / "klayout" / "drc" / name
    if not deck.is_file():
        raise GateError(f"missing deck {deck}")
    return deck


def read_lyrdb(path, top, deck=DECK_MR):
    """Parse a kit deck's lyrdb; return ({category: items}, set of categories). Raise on anything
    off, and when a rule group of the deck (DECK_CATEGORIES) did not run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GateError(f"no report {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise GateError(f"{path}: not a readable lyrdb: {e}")
    if root.tag != "report-database":
        raise GateError(f"{path}: root is {root.tag}, not report-database")
    gen = root.findtext("generator") or ""
    # sky130A_mr.drc names itself; a KLayout macro (.lydrc) is named by its script path.
    if deck not in gen or any(d in gen for d in DECK_CATEGORIES if d != deck):
        raise GateError(f"{path}: not written by {deck} ({gen!r})")
    if (root.findtext("top-cell") or "") != top:
        raise GateError(f"{path}: top cell {root.findtext('top-cell')!r}, not {top}")
    cats_el = root.find("categories")
    items_el = root.find("items")
    if cats_el is None or items_el is None:
        raise GateError(f"{path}: no categories or items section")
    cats = set()

    def walk(el, prefix):
        for c in el.findall("category"):
            n = c.findtext("name")
            if not n:
                raise GateError(f"{path}: category without a name")
            full = prefix + n
            cats.add(full)
            sub = c.find("categories")
            if sub is not None:
                walk(sub, full + ".")
    walk(cats_el, "")
    missing = {sec: [c for c in need if c not in cats] for sec, need in DECK_CATEGORIES[deck].items()}
    missing = {k: v for k, v in missing.items() if v}
    if missing:
        raise GateError(f"{path}: rule categories not run: {missing}")
    counts = {}
    for it in items_el.findall("item"):
        c = (it.findtext("category") or "").strip().strip("'")
        if c not in cats:
            raise GateError(f"{path}: item of unknown category {c!r}")
        counts[c] = counts.get(c, 0) + 1
    if len(list(items_el)) != sum(counts.values()):
        raise GateError(f"{path}: items section holds elements other than items")
    return counts, cats


def write_klayout_report(rpt, head, counts=None, cats=None, error=None):
    """The KLayout gates' report, pass or fail: the counts per rule, or the failure, then the
    verdict as the last line."""
    lines = [head]
    if error is not None:
        lines += [f"error {one_line(error)}", "verdict FAIL"]
    else:
        total = sum(counts.values())
        lines.append(f"categories {len(cats)}")
        lines += [f"rule {counts[c]} {c}" for c in sorted(counts)]
        lines += [f"total {total}", "limit 0", "complete", f"verdict {'PASS' if total == 0 else 'FAIL'}"]
    pathlib.Path(rpt).write_text("\n".join(lines) + "\n")


KRPT_LINE = [
    ("head", re.compile(r"^(klayout_drc|lydrc) deck (\S+) .* top (\S+) layout (.+)$")),
    ("categories", re.compile(r"^categories (\d+)$")),
    ("rule", re.compile(r"^rule (\d+) (\S+)$")),
    ("total", re.compile(r"^total (\d+)$")),
    ("limit", re.compile(r"^limit (\d+)$")),
    ("complete", re.compile(r"^complete$")),
    ("error", re.compile(r"^error (.*)$")),
    ("verdict", re.compile(r"^verdict (PASS|FAIL)$")),
]


def read_klayout_report(path, top, deck=DECK_MR):
    """Parse a KLayout gate's .rpt (write_klayout_report); return (total, {rule: count}).
    Raise on anything off, and on a report of a gate that could not run."""
    return read_report(path, KRPT_LINE, ["head", "categories", "total", "limit", "complete", "verdict"],
                       lambda m: None if (m.group(2), m.group(3)) == (deck, top) else
                       f"report of deck {m.group(2)} top {m.group(3)}, not {deck} {top}")


def run_klayout_deck(deck, cmd, gds, top, base, suffix, head):
    """Run a kit deck (cmd: the klayout command line, whose report is <base>.<suffix>.lyrdb),
    read its lyrdb, write <base>.<suffix>.rpt pass or fail; return the exit status."""
    lyrdb = base.with_name(f"{base.name}.{suffix}.lyrdb")
    rpt = base.with_name(f"{base.name}.{suffix}.rpt")
    log = base.with_name(f"{base.name}.{suffix}.log")
    try:
        p = run_tool(cmd, TIMEOUT)
        log.write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
        if p.returncode != 0:
            raise GateError(f"klayout exited {p.returncode}: {p.stderr.strip()[-300:]}")
        counts, cats = read_lyrdb(lyrdb, top, deck)
    except (GateError, ToolError) as e:
        write_klayout_report(rpt, head, error=e)
        raise GateError(str(e))
    write_klayout_report(rpt, head, counts, cats)
    total = sum(counts.values())
    tag = "klayout drc" if deck == DECK_MR else "lydrc"
    for c in sorted(counts):
        print(f"{tag} {top}: {counts[c]} x {c}")
    print(f"{tag} {top}: {len(cats)} categories run, total {total}: {'PASS' if total == 0 else 'FAIL'}")
    # Library specification, §8: the kit's KLayout decks, 0 errors.
    return 0 if total == 0 else 1


def klayout_paths(a, suffix):
    gds = pathlib.Path(a.gds).resolve()
    base = pathlib.Path(a.report_base).resolve()
    base.parent.mkdir(parents=True, exist_ok=True)
    for ext in ("lyrdb", "rpt"):
        base.with_name(f"{base.name}.{suffix}.{ext}").unlink(missing_ok=True)
    return gds, base


def cmd_klayout(a):
    gds, base = klayout_paths(a, "klayout_drc")
    head = f"klayout_drc deck {DECK_MR} feol beol offgrid top {a.top} layout {gds}"
    lyrdb = base.with_name(base.name + ".klayout_drc.lyrdb")
    try:
        if not gds.is_file():
            raise GateError(f"missing GDS {gds}")
        deck = kit_deck(DECK_MR)
    except GateError as e:
        write_klayout_report(base.with_name(base.name + ".klayout_drc.rpt"), head, error=e)
        raise
    # The deck checks nothing unless feol/beol are set; its top cell variable is top_cell; a
    # relative report path would resolve against the GDS folder, so it gets an absolute one.
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={a.top}",
           "-rd", f"report={lyrdb}", "-rd", "feol=true", "-rd", "beol=true",
           "-rd", "offgrid=true", "-rd", f"thr={a.threads}"]
    return run_klayout_deck(DECK_MR, cmd, gds, a.top, base, "klayout_drc", head)


def lydrc_switched_copy(kit, dest):
    """Write dest, a run-time copy of the kit's sky130A.lydrc in which only the three rule-group
    switch lines (FEOL, BEOL, OFFGRID) differ, each set to true; check that it differs from the
    kit's deck in exactly those lines. The deck's rules are never changed."""
    src = pathlib.Path(kit).read_text().splitlines(keepends=True)
    new = list(src)
    at = {}
    for i, ln in enumerate(src):
        m = re.match(r"^(\w+)\s*=\s*(true|false)\b", ln)
        if m and m.group(1) in LYDRC_SWITCHES:
            if m.group(1) in at:
                raise GateError(f"{kit}: switch {m.group(1)} set twice (lines {at[m.group(1)] + 1}, {i + 1})")
            at[m.group(1)] = i
            new[i] = f"{m.group(1)} = true # switched on at run time (signoff/drc/drcgate.py)\n"
    missing = [s for s in LYDRC_SWITCHES if s not in at]
    if missing:
        raise GateError(f"{kit}: no switch line for {missing}")
    dest = pathlib.Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("".join(new))
    check_switched_copy(kit, dest)
    return dest


def check_switched_copy(kit, copy):
    """The copy differs from the kit's deck in exactly its three switch lines, each now true."""
    a = pathlib.Path(kit).read_text().splitlines()
    b = pathlib.Path(copy).read_text().splitlines()
    if len(a) != len(b):
        raise GateError(f"{copy}: {len(b)} lines, the kit's deck has {len(a)}")
    diff = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
    names = []
    for i in diff:
        m = re.match(r"^(FEOL|BEOL|OFFGRID) = true\b", b[i])
        if not m or not re.match(rf"^{m.group(1)}\s*=\s*(true|false)\b", a[i]):
            names = None
            break
        names.append(m.group(1))
    if names is None or sorted(names) != sorted(LYDRC_SWITCHES):
        raise GateError(f"{copy}: differs from {kit} in lines {[i + 1 for i in diff]}, "
                        f"not in exactly its switch lines {LYDRC_SWITCHES} set to true")


def cmd_lydrc(a):
    gds, base = klayout_paths(a, "lydrc")
    head = f"lydrc deck {DECK_LYDRC} FEOL BEOL OFFGRID top {a.top} layout {gds}"
    lyrdb = base.with_name(base.name + ".lydrc.lyrdb")
    try:
        if not gds.is_file():
            raise GateError(f"missing GDS {gds}")
        # A scratch copy beside the report (under build/), named as the kit's deck.
        deck = lydrc_switched_copy(kit_deck(DECK_LYDRC),
                                   base.with_name(base.name + ".lydrc.deck") / DECK_LYDRC)
    except GateError as e:
        write_klayout_report(base.with_name(base.name + ".lydrc.rpt"), head, error=e)
        raise
    # The deck reads $input and $report, checks the layout's only top cell, and writes the
    # report path it is given (an absolute one).
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={lyrdb}"]
    return run_klayout_deck(DECK_LYDRC, cmd, gds, a.top, base, "lydrc", head)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("arrays")
    s.add_argument("kind", choices=["sandwich", "array", "fixed"])
    s.add_argument("name")
    s.add_argument("outdir")
    s.add_argument("--cells", nargs="+", required=True)
    s.add_argument("--dut")
    s.add_argument("--tap")
    s.add_argument("--template")
    s.add_argument("--kitdir")
    s.add_argument("--kit", nargs="+")
    s.add_argument("--case")
    s = sub.add_parser("magic")
    s.add_argument("layout")
    s.add_argument("top")
    s.add_argument("report")
    s.add_argument("--path", nargs="+")
    for name in ("klayout", "lydrc"):
        s = sub.add_parser(name)
        s.add_argument("gds")
        s.add_argument("top")
        s.add_argument("report_base")
        if name == "klayout":
            s.add_argument("--threads", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        return {"arrays": cmd_arrays, "magic": cmd_magic, "klayout": cmd_klayout,
                "lydrc": cmd_lydrc}[a.cmd](a)
    except (GateError, ToolError) as e:
        print(f"drcgate {a.cmd}: FAIL: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
