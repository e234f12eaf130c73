#!/usr/bin/env python3
"""Gate: the Verilog model's delays equal the Liberty values they were taken from
(Library specification, §7 and §8).

    verilog_delays_check.py [--top DIR] [--report R] [CELL ...]   (default: every cell of
                                                                    library.tcl)
    verilog_delays_check.py --verilog V --lib LIB      (one pair; tests)

The delays are taken at T272, tt (tt_025C_1v80), input-slew index 0, load index 0: each
specify path `(IN => OUT) = (RISE, FALL);` (or `*>`, with an optional `min:typ:max` triple
whose three numbers must then be equal) must carry cell_rise[0][0] and cell_fall[0][0] of the
Liberty arc IN -> OUT of the committed cells/<cell>/t272/<cell>__tt_025C_1v80.lib, in the
unit of the file's `timescale`; a cell with several arcs (ir_c2_1: A->Y and B->Y) has one path
per arc. "Equal" means the same number (the Liberty's own text, or
that text with trailing zeros dropped; a ps timescale scales it by 1000, compared to 1e-12
relative for the float product). A rounded figure is not equal. Every Liberty arc
needs its path and every path its arc; a cell without arcs has no specify path.
"""
import argparse
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import libparse  # noqa: E402
sys.path.insert(0, str(HERE.parents[1]))
import library  # noqa: E402  (the one list: the tt corner's Liberty suffix)

TEMPLATE, SUFFIX = "t272", library.suffix("tt")
UNIT_NS = {"1ns": 1.0, "1ps": 1e-3, "10ps": 1e-2, "100ps": 1e-1, "10ns": 10.0, "100ns": 100.0}

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def half_ulp(s):
    """Half a unit of the last printed digit of the number text s."""
    m = re.match(r"^[-+]?(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?$", s)
    if not m:
        raise ValueError(s)
    dec = len(m.group(2) or "")
    exp = int(m.group(3) or 0)
    return 0.5 * 10.0 ** (exp - dec)


def parse_delay(s, where):
    """(value, half ulp) of RISE or FALL text, plain or min:typ:max with equal parts."""
    parts = [p.strip() for p in s.split(":")]
    if len(parts) not in (1, 3) or not all(re.fullmatch(NUM, p) for p in parts):
        raise ValueError(f"{where}: unreadable delay {s!r}")
    vals = [float(p) for p in parts]
    if len(set(vals)) != 1:
        raise ValueError(f"{where}: min:typ:max differ in {s!r}")
    return vals[0], max(half_ulp(p) for p in parts)


def read_verilog(path):
    """(timescale unit in ns, {(in, out): (rise text, fall text)}) of the one module."""
    text = strip_comments(pathlib.Path(path).read_text())
    ts = re.findall(r"`timescale\s+(\d+\s*[munp]?s)\s*/\s*(\d+\s*[munp]?s)", text)
    if len(ts) != 1:
        raise ValueError(f"{path}: needs exactly one `timescale")
    unit = ts[0][0].replace(" ", "")
    if unit not in UNIT_NS:
        raise ValueError(f"{path}: timescale unit {unit} not handled")
    blocks = re.findall(r"\bspecify\b(.*?)\bendspecify\b", text, re.S)
    if len(re.findall(r"\bspecify\b", text)) != len(blocks) or \
            len(re.findall(r"\bendspecify\b", text)) != len(blocks):
        raise ValueError(f"{path}: unbalanced specify/endspecify")
    paths = {}
    for b in blocks:
        for stmt in b.split(";"):
            stmt = stmt.strip()
            if not stmt or stmt.startswith("specparam"):
                if stmt:
                    raise ValueError(f"{path}: specparam not handled: {stmt!r}")
                continue
            m = re.fullmatch(r"\(\s*(\w+)\s*([=*])>\s*(\w+)\s*\)\s*=\s*\(([^,()]+),([^,()]+)\)", stmt, re.S)
            if not m:
                raise ValueError(f"{path}: unreadable specify statement {stmt!r}")
            key = (m.group(1), m.group(3))
            if key in paths:
                raise ValueError(f"{path}: path {key} given twice")
            paths[key] = (m.group(4).strip(), m.group(5).strip())
    return UNIT_NS[unit], paths


def liberty_arcs(lib_path, cell):
    lib = libparse.parse_file(lib_path)
    if libparse.time_unit_ns(lib) != 1.0:
        raise libparse.LibertyError(f"{lib_path}: time_unit is not 1ns")
    cs = libparse.cells(lib)
    if cell not in cs:
        raise libparse.LibertyError(f"{lib_path}: no cell {cell}")
    arcs = {}
    for pin in cs[cell].sub("pin"):
        for t in pin.sub("timing"):
            if t.get("timing_type", "combinational") != "combinational":
                continue
            key = (t.get("related_pin"), pin.args[0])
            vals = {}
            for kind in ("cell_rise", "cell_fall"):
                g = t.sub(kind)
                if len(g) != 1:
                    raise libparse.LibertyError(f"{lib_path}: {key} has {len(g)} {kind} tables")
                _, rows = libparse.table(g[0], f"{cell}/{key}/{kind}")
                vals[kind] = rows[0][0]  # input-slew index 0, load index 0
            arcs[key] = (vals["cell_rise"], vals["cell_fall"])
    return arcs


def check_pair(verilog, lib_path, cell):
    """List of (ok, line)."""
    out = []
    try:
        unit, paths = read_verilog(verilog)
        arcs = liberty_arcs(lib_path, cell)
    except FileNotFoundError as e:
        return [(False, f"{cell}: missing file {e.filename}")]
    except (ValueError, libparse.LibertyError) as e:
        return [(False, f"{cell}: {e}")]
    for key in sorted(set(paths) | set(arcs)):
        if key not in paths:
            out.append((False, f"{cell} {key[0]}->{key[1]}: Liberty arc without a specify path"))
            continue
        if key not in arcs:
            out.append((False, f"{cell} {key[0]}->{key[1]}: specify path without a Liberty arc"))
            continue
        for name, text, lib_v in (("rise", paths[key][0], arcs[key][0]),
                                  ("fall", paths[key][1], arcs[key][1])):
            try:
                v, h = parse_delay(text, f"{cell} {key}")
            except ValueError as e:
                out.append((False, str(e)))
                continue
            ok = abs(v * unit - lib_v) <= 1e-12 * abs(lib_v)
            out.append((ok, f"{cell} {key[0]}->{key[1]} {name}: Verilog {text} "
                            f"(x {unit} ns), Liberty cell_{name}[0][0] {lib_v:.10g} ns"))
    if not paths and not arcs:
        out.append((True, f"{cell}: no arc and no specify path"))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--top", default=str(HERE.parents[1]))
    ap.add_argument("--verilog")
    ap.add_argument("--lib")
    ap.add_argument("--cell")
    ap.add_argument("--report")
    a = ap.parse_args(argv)
    top = pathlib.Path(a.top)
    results = []
    if a.verilog or a.lib:
        if not (a.verilog and a.lib):
            ap.error("--verilog and --lib go together")
        cell = a.cell or pathlib.Path(a.verilog).stem
        results += check_pair(a.verilog, a.lib, cell)
    else:
        # the one list of the tree checked: a cell not listed yet is not checked
        cells = a.cells or library.cells(top / "library.tcl")
        for c in cells:
            results += check_pair(top / "cells" / c / f"{c}.v",
                                  top / "cells" / c / TEMPLATE / f"{c}__{SUFFIX}.lib", c)
    if not results:
        results.append((False, "nothing checked"))
    failed = not all(ok for ok, _ in results)
    lines = [("PASS " if ok else "FAIL ") + l for ok, l in results]
    lines.append("RESULT " + ("FAIL" if failed else "PASS"))
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if a.report:
        os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
        pathlib.Path(a.report).write_text(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
