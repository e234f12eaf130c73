#!/usr/bin/env python3
"""LVS gate (Library specification, §8): netgen, with the kit's set-up file, of Magic's
extraction (no parasitics) against the cell's schematic netlist (CDL).

The cell passes only if all three checks pass:
  1. ports:    the `.subckt` port lists of both netlists are the same names in the same order
               (text check);
  2. cell:     netgen compares the two cells: circuits match uniquely and no property errors
               (netgen still prints "Circuits match uniquely" when properties differ, so the
               property-error lines are read too);
  3. position: each netlist is wrapped in a top subcircuit that uses the cell as an instance by
               position, on nets n1..nk, and netgen compares the two wrappers. netgen matches a
               top cell's pins by name, so a swapped port order passes check 2 and fails here.
netgen exits 0 on a mismatch, so the verdict is read from its report; a missing report, a
missing "Final result", a Tcl error or a time-out is a failure.

Usage: lvs.py --cell C --layout ext/C.spice --schematic C.cdl --report lvs.rpt [--work DIR]
Exit status 0 only on PASS. The report ends with the line "VERDICT: PASS" or "VERDICT: FAIL".
"""
import argparse
import pathlib
import re
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from verdict import close_report  # noqa: E402
from tool import ToolError, run_tool  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
SETUP = HERE / "setup.tcl"
WRAP = "ir_lvs_wrap"
TIMEOUT = 600  # crash guard only; a time-out is a failure


class LvsError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise LvsError("continuation line with nothing before it: %r" % raw)
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line)
    return out


def subckt_ports(text, cell):
    """Port names of `.subckt cell ...` in text, in order. Raises if absent, duplicated or empty."""
    found = []
    for line in logical_lines(text):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) >= 2 and tok[1] == cell:
            ports = [t for t in tok[2:] if "=" not in t]
            found.append(ports)
    if not found:
        raise LvsError("no .subckt %s in netlist" % cell)
    if len(found) > 1:
        raise LvsError(".subckt %s defined %d times" % (cell, len(found)))
    if not found[0]:
        raise LvsError(".subckt %s has no ports" % cell)
    return found[0]


def subckt_elements(text, cell):
    """Element lines (devices, instances) inside `.subckt cell` ... `.ends`."""
    inside, elems = False, []
    for line in logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt" and len(tok) >= 2 and tok[1] == cell:
            inside = True
        elif key == ".ends" and inside:
            return elems
        elif inside:
            elems.append(line)
    raise LvsError("no complete .subckt %s ... .ends in netlist" % cell)


EMPTY = "has no elements and/or nodes.  Not checked."


def parse_netgen(report_text, stdout_text=""):
    """Read netgen's verdict. Returns (ok, reason).

    ok only when the last "Final result:" says "Circuits match uniquely." and nothing in the
    report or output says property errors, a mismatch or a pin-matching failure."""
    if "while executing" in stdout_text or "invoked from within" in stdout_text:
        return False, "netgen script error"
    if not report_text.strip():
        return False, "netgen report missing or empty"
    idx = report_text.rfind("Final result:")
    if idx < 0:
        return False, "no 'Final result:' in netgen report"
    final = report_text[idx:]
    low = report_text.lower()
    bad = [
        ("property error", "property errors"),
        ("do not match", "netlists do not match"),
        ("failed pin matching", "top level cell failed pin matching"),
        ("mismatch", "mismatch reported"),
        ("cell pin lists altered", "pin lists altered"),
    ]
    for key, why in bad:
        if key in low:
            return False, why
    if "Circuits match uniquely." not in final:
        return False, "final result is not 'Circuits match uniquely.': %r" % final[:200].strip()
    if stdout_text and "Property errors were found" in stdout_text:
        return False, "property errors"
    return True, "circuits match uniquely, no property errors"


def run_netgen(file1, top1, file2, top2, out, work, setup):
    """Run netgen on two SPICE-syntax netlists (CDL read as SPICE); return (report, stdout)."""
    script = work / (out.stem + ".tcl")
    script.write_text(
        "set f1 [readnet spice {%s}]\n"
        "set f2 [readnet spice {%s}]\n"
        "lvs \"$f1 %s\" \"$f2 %s\" {%s} {%s}\n" % (file1, file2, top1, top2, setup, out))
    if out.exists():
        out.unlink()
    try:
        # IR_LVS_KEEP_TAPFILL: the tap or fill cell is the cell under test here
        p = run_tool(["netgen", "-batch", "source", str(script)], TIMEOUT, cwd=work,
                     extra_env={"IR_LVS_KEEP_TAPFILL": "1"})
    except ToolError as e:
        raise LvsError(str(e))
    (work / (out.stem + ".stdout")).write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise LvsError("netgen exited %d" % p.returncode)
    report = out.read_text() if out.exists() else ""
    return report, p.stdout + p.stderr


def wrapper(text, cell, ports):
    """The netlist plus a top cell that uses `cell` by position on nets n1..nk."""
    nets = " ".join("n%d" % (i + 1) for i in range(len(ports)))
    return (text.rstrip() + "\n\n* position check: the cell as an instance by position\n"
            ".subckt %s %s\nXpos %s %s\n.ends %s\n" % (WRAP, nets, nets, cell, WRAP))


def check(cell, layout, schematic, work, setup=SETUP):
    """Run the three checks; return list of (name, ok, detail)."""
    results = []
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    texts = {}
    for side, path in (("layout", layout), ("schematic", schematic)):
        p = pathlib.Path(path).resolve()
        if not p.is_file():
            raise LvsError("%s netlist missing: %s" % (side, p))
        texts[side] = p.read_text(errors="replace")
        if not texts[side].strip():
            raise LvsError("%s netlist empty: %s" % (side, p))
    lp = subckt_ports(texts["layout"], cell)
    sp = subckt_ports(texts["schematic"], cell)
    results.append(("ports", lp == sp,
                    "layout: %s | schematic: %s" % (" ".join(lp), " ".join(sp))))

    lay = work / "layout.spice"
    sch = work / "schematic.spice"
    lay.write_text(texts["layout"])
    sch.write_text(texts["schematic"])
    rep, out = run_netgen(lay, cell, sch, cell, work / "cell.out", work, setup)
    ok, why = parse_netgen(rep, out)
    # netgen declines to compare a cell with no elements (a filler). Two such cells are equal
    # when neither holds any element and their port lists are the same; anything else fails.
    nl = len(subckt_elements(texts["layout"], cell))
    ns = len(subckt_elements(texts["schematic"], cell))
    if not ok and EMPTY in rep[rep.rfind("Final result:"):] and nl == 0 and ns == 0 and lp == sp:
        ok, why = True, "both cells hold no element (netgen does not compare empty cells); ports equal"
    results.append(("cell", ok, why))

    lw = work / "layout_wrap.spice"
    sw = work / "schematic_wrap.spice"
    lw.write_text(wrapper(texts["layout"], cell, lp))
    sw.write_text(wrapper(texts["schematic"], cell, sp))
    rep, out = run_netgen(lw, WRAP, sw, WRAP, work / "position.out", work, setup)
    ok, why = parse_netgen(rep, out)
    results.append(("position", ok, why))
    return results


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--layout", required=True)
    ap.add_argument("--schematic", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--work")
    ap.add_argument("--setup", default=str(SETUP))
    a = ap.parse_args(argv)
    lines = ["LVS %s" % a.cell, "layout: %s" % a.layout, "schematic: %s" % a.schematic,
             "set-up: %s (sources the kit's sky130A_setup.tcl)" % pathlib.Path(a.setup).name]
    tmp = None
    if a.work:
        work = pathlib.Path(a.work)
    else:
        tmp = tempfile.TemporaryDirectory(prefix="lvs_")
        work = pathlib.Path(tmp.name)
    try:
        res = check(a.cell, a.layout, a.schematic, work, a.setup)
        for name, ok, det in res:
            lines.append("%-8s %s  %s" % (name, "PASS" if ok else "FAIL", det))
        verdict = len(res) == 3 and all(ok for _, ok, _ in res)
    except (LvsError, OSError) as e:
        lines.append("ERROR    %s" % e)
        verdict = False
    if tmp:
        tmp.cleanup()
    return close_report(a.report, lines, verdict)


if __name__ == "__main__":
    sys.exit(main())
