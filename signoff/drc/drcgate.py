#!/usr/bin/env python3
"""The two DRC gates of the Library specification, §8 (first two rows), and the layouts they check.

  drcgate.py arrays   KIND NAME OUTDIR --cells DIR... [--dut CELL --tap CELL] [--kitdir DIR --kit CELL...]
  drcgate.py magic    LAYOUT TOP REPORT [--path DIR...]
  drcgate.py klayout  GDS TOP REPORT_BASE [--threads N]

Each subcommand runs its tool, then reads the tool's output itself: Magic exits 0 after a
script error and KLayout exits 0 on violations, so the exit code of a tool decides nothing.
Exit 0 only on a verdict of PASS read from a complete report; anything missing, garbled,
timed out or unparsed is a failure (exit 1).
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

HERE = pathlib.Path(__file__).resolve().parent
TIMEOUT = 1800  # crash guard only; a time-out is a failure

# Categories that show the deck ran its FEOL, BEOL and off-grid sections (the deck writes a
# category for every rule it runs, with or without items). A report lacking any of them fails.
REQUIRED_CATEGORIES = {
    "FEOL": ["nwell.1", "difftap.3", "poly.1a", "poly.2", "licon.2", "nsdm.1", "psdm.1"],
    "BEOL": ["li.1", "li.3", "ct.1", "m1.1", "m1.2", "via.2", "m2.2"],
    "OFFGRID": ["poly_OFFGRID", "li_OFFGRID", "m1_OFFGRID"],
}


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
    env = dict(os.environ)
    env.update(env_extra)
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                           stdin=subprocess.DEVNULL, capture_output=True, text=True,
                           timeout=TIMEOUT, env=env)
    except FileNotFoundError:
        raise GateError("magic not found")
    except subprocess.TimeoutExpired:
        raise GateError(f"magic timed out after {TIMEOUT} s")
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
    for f in (outdir / f"{a.name}.mag", outdir / f"{a.name}.gds"):
        f.unlink(missing_ok=True)
    env = {
        "IR_ARR_KIND": a.kind,
        "IR_ARR_NAME": a.name,
        "IR_ARR_OUTDIR": str(outdir),
        "IR_ARR_CELLDIRS": " ".join(str(pathlib.Path(d).resolve()) for d in a.cells),
        "IR_ARR_DUT": a.dut or "",
        "IR_ARR_TAP": a.tap or "",
        "IR_ARR_KITDIR": str(pathlib.Path(a.kitdir).resolve()) if a.kitdir else "",
        "IR_ARR_KITCELLS": " ".join(a.kit or []),
    }
    for d in a.cells:
        c = pathlib.Path(d).name
        if not (pathlib.Path(d) / f"{c}.mag").is_file():
            raise GateError(f"missing cell layout {pathlib.Path(d) / (c + '.mag')}")
    out = run_magic(HERE / "arrays.tcl", env, outdir / f"{a.name}.arrays.log")
    if not re.search(rf"^IR_ARRAYS_COMPLETE {re.escape(a.name)}$", out, re.M):
        raise GateError("arrays.tcl did not complete")
    for f in (outdir / f"{a.name}.mag", outdir / f"{a.name}.gds"):
        if not f.is_file() or f.stat().st_size == 0:
            raise GateError(f"not written: {f}")
    print(f"arrays: {a.name} written to {outdir}")
    return 0


# ---------------------------------------------------------------- Magic DRC

RPT_LINE = [
    ("head", re.compile(r"^magic_drc style drc\(full\) top (\S+) layout (.+)$")),
    ("rule", re.compile(r"^rule (\d+) (.+)$")),
    ("total", re.compile(r"^total (\d+)$")),
    ("limit", re.compile(r"^limit (\d+)$")),
    ("verdict", re.compile(r"^verdict (PASS|FAIL)$")),
    ("complete", re.compile(r"^complete$")),
]


def read_magic_report(path, top):
    """Parse a Magic DRC report; return (total, {rule: count}). Raise on anything off."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GateError(f"no report {path}")
    lines = path.read_text().splitlines()
    kinds = []
    rules = {}
    total = verdict = limit = None
    for ln in lines:
        for kind, rx in RPT_LINE:
            m = rx.match(ln)
            if m:
                break
        else:
            raise GateError(f"{path}: unparsed line: {ln!r}")
        kinds.append(kind)
        if kind == "head" and m.group(1) != top:
            raise GateError(f"{path}: report is for top {m.group(1)}, not {top}")
        if kind == "rule":
            rules[m.group(2)] = rules.get(m.group(2), 0) + int(m.group(1))
        elif kind == "total":
            total = int(m.group(1))
        elif kind == "limit":
            limit = int(m.group(1))
        elif kind == "verdict":
            verdict = m.group(1)
    order = [k for k in kinds if k != "rule"]
    if order != ["head", "total", "limit", "verdict", "complete"]:
        raise GateError(f"{path}: incomplete or out-of-order report ({order})")
    if sum(rules.values()) != total:
        raise GateError(f"{path}: rule counts add to {sum(rules.values())}, total says {total}")
    # Library specification, §8: Magic DRC, drc(full): 0 errors.
    if limit != 0:
        raise GateError(f"{path}: limit {limit}, the specification's is 0")
    if (verdict == "PASS") != (total == 0):
        raise GateError(f"{path}: verdict {verdict} does not follow from total {total}")
    return total, rules


def cmd_magic(a):
    report = pathlib.Path(a.report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    layout = pathlib.Path(a.layout).resolve()
    if not layout.is_file():
        raise GateError(f"missing layout {layout}")
    env = {"IR_DRC_LAYOUT": str(layout), "IR_DRC_TOP": a.top, "IR_DRC_REPORT": str(report),
           "IR_DRC_PATHS": " ".join(str(pathlib.Path(p).resolve()) for p in (a.path or []))}
    out = run_magic(HERE / "drc_magic.tcl", env, report.with_suffix(".log"))
    if not re.search(rf"^IR_DRC_COMPLETE {re.escape(a.top)} \d+$", out, re.M):
        raise GateError("drc_magic.tcl did not complete")
    total, rules = read_magic_report(report, a.top)
    for r, n in sorted(rules.items()):
        print(f"magic drc {a.top}: {n} x {r}")
    print(f"magic drc {a.top}: total {total}: {'PASS' if total == 0 else 'FAIL'}")
    return 0 if total == 0 else 1


# ---------------------------------------------------------------- KLayout DRC

def read_lyrdb(path, top):
    """Parse the deck's lyrdb; return ({category: items}, set of categories). Raise on anything off."""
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
    if "sky130A_mr.drc" not in gen:
        raise GateError(f"{path}: not written by sky130A_mr.drc ({gen!r})")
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
    missing = {sec: [c for c in need if c not in cats] for sec, need in REQUIRED_CATEGORIES.items()}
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


def cmd_klayout(a):
    gds = pathlib.Path(a.gds).resolve()
    base = pathlib.Path(a.report_base).resolve()
    lyrdb = base.with_name(base.name + ".klayout_drc.lyrdb")
    rpt = base.with_name(base.name + ".klayout_drc.rpt")
    log = base.with_name(base.name + ".klayout_drc.log")
    for f in (lyrdb, rpt):
        f.unlink(missing_ok=True)
    lyrdb.parent.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise GateError(f"missing GDS {gds}")
    deck = pdk_root() / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if not deck.is_file():
        raise GateError(f"missing deck {deck}")
    # The deck checks nothing unless feol/beol are set; its top cell variable is top_cell; a
    # relative report path would resolve against the GDS folder, so it gets an absolute one.
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={a.top}",
           "-rd", f"report={lyrdb}", "-rd", "feol=true", "-rd", "beol=true",
           "-rd", "offgrid=true", "-rd", f"thr={a.threads}"]
    try:
        p = subprocess.run(cmd, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                           timeout=TIMEOUT)
    except FileNotFoundError:
        raise GateError("klayout not found")
    except subprocess.TimeoutExpired:
        raise GateError(f"klayout timed out after {TIMEOUT} s")
    log.write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0:
        raise GateError(f"klayout exited {p.returncode}: {p.stderr.strip()[-300:]}")
    counts, cats = read_lyrdb(lyrdb, a.top)
    total = sum(counts.values())
    with open(rpt, "w") as fh:
        fh.write(f"klayout_drc deck sky130A_mr.drc feol beol offgrid top {a.top} layout {gds}\n")
        fh.write(f"categories {len(cats)}\n")
        for c in sorted(counts):
            fh.write(f"rule {counts[c]} {c}\n")
        fh.write(f"total {total}\nlimit 0\nverdict {'PASS' if total == 0 else 'FAIL'}\ncomplete\n")
    for c in sorted(counts):
        print(f"klayout drc {a.top}: {counts[c]} x {c}")
    print(f"klayout drc {a.top}: {len(cats)} categories run, total {total}: "
          f"{'PASS' if total == 0 else 'FAIL'}")
    # Library specification, §8: the kit's KLayout deck, 0 errors.
    return 0 if total == 0 else 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("arrays")
    s.add_argument("kind", choices=["sandwich", "array", "kit"])
    s.add_argument("name")
    s.add_argument("outdir")
    s.add_argument("--cells", nargs="+", required=True)
    s.add_argument("--dut")
    s.add_argument("--tap")
    s.add_argument("--kitdir")
    s.add_argument("--kit", nargs="+")
    s = sub.add_parser("magic")
    s.add_argument("layout")
    s.add_argument("top")
    s.add_argument("report")
    s.add_argument("--path", nargs="+")
    s = sub.add_parser("klayout")
    s.add_argument("gds")
    s.add_argument("top")
    s.add_argument("report_base")
    s.add_argument("--threads", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        return {"arrays": cmd_arrays, "magic": cmd_magic, "klayout": cmd_klayout}[a.cmd](a)
    except GateError as e:
        print(f"drcgate {a.cmd}: FAIL: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
