#!/usr/bin/env python3
"""Writes the delays of a cell's Verilog `specify` block from its Liberty (spec, §7, §8).

    verilog_delays.py CELL [--lib LIB] [--verilog V] [--check]

Defaults: the committed T272 tt Liberty cells/<cell>/t272/<cell>__tt_025C_1v80.lib and the
model cells/<cell>/<cell>.v. Each path `(A => Y) = (rise, fall);` of the specify block gets
cell_rise and cell_fall of the timing arc from A in pin Y, both taken at ONE stated table
point: input slew index 0 (0.01 ns) and load index 0 (0.0005 pF), the first entry of each
table. The numbers are the Liberty's own text, so the gate can compare them for equality.
Every arc of the Liberty must have exactly one path line and every path line an arc.
A comment line just after `specify` says where the numbers come from; it is rewritten too.

--check changes nothing and exits 1 when the model's delays differ from the Liberty's.
"""
import argparse
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import libread  # noqa: E402

TOP = HERE.parent
sys.path.insert(0, str(TOP))
import library  # noqa: E402  (the one list: the tt corner's Liberty suffix)
SLEW_INDEX = 0   # input slew 0.01 ns
LOAD_INDEX = 0   # load 0.0005 pF
NOTE = "// delays: cell_rise, cell_fall at input slew index 0 (0.01 ns), load index 0 (0.0005 pF) of "
PATH = re.compile(r"^(\s*)\(\s*(\w+)\s*([+-]?=>|[+-]?\*>)\s*(\w+)\s*\)\s*=\s*\(([^)]*)\)\s*;(.*)$")


class DelayError(Exception):
    pass


def trim(text):
    """Liberty number text without trailing zeros (0.0228467000 -> 0.0228467)."""
    if "." in text and "e" not in text.lower():
        text = text.rstrip("0")
        if text.endswith("."):
            text += "0"
    return text


def liberty_delays(lib_path, cell):
    lib = libread.parse(pathlib.Path(lib_path).read_text())
    cs = lib.find("cell", cell)
    if len(cs) != 1:
        raise DelayError(f"{lib_path}: {len(cs)} cells named {cell}")
    arcs = {}
    for pin in cs[0].find("pin"):
        for t in pin.find("timing"):
            rel = t.attrs.get("related_pin")
            if not rel:
                raise DelayError(f"{lib_path}: a timing of pin {pin.args[0]} has no related_pin")
            vals = []
            for k in ("cell_rise", "cell_fall"):
                g = t.find(k)
                if len(g) != 1:
                    raise DelayError(f"{lib_path}: arc {rel}->{pin.args[0]} has {len(g)} {k} tables")
                rows = libread.table_value_texts(g[0])
                try:
                    txt = rows[SLEW_INDEX][LOAD_INDEX]
                    float(txt)
                except (IndexError, ValueError):
                    raise DelayError(f"{lib_path}: arc {rel}->{pin.args[0]} {k} has no number at "
                                     f"[{SLEW_INDEX}][{LOAD_INDEX}]")
                vals.append(trim(txt))
            key = (rel, pin.args[0])
            if key in arcs:
                raise DelayError(f"{lib_path}: two arcs {rel}->{pin.args[0]}")
            arcs[key] = tuple(vals)
    if not arcs:
        raise DelayError(f"{lib_path}: cell {cell} has no timing arc")
    return lib.args[0] if lib.args else "?", arcs


def rewrite(vtext, libname, arcs, libfile):
    lines = vtext.split("\n")
    starts = [i for i, l in enumerate(lines) if l.strip() == "specify"]
    ends = [i for i, l in enumerate(lines) if l.strip() == "endspecify"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DelayError("the model needs exactly one specify ... endspecify block")
    s, e = starts[0], ends[0]
    body = [l for l in lines[s + 1:e] if not l.strip().startswith(NOTE.strip()[:20])]
    ind = re.match(r"\s*", lines[s]).group(0) + "    "
    seen = set()
    out = []
    for l in body:
        m = PATH.match(l)
        if not m:
            if l.strip() and not l.strip().startswith("//"):
                raise DelayError(f"specify line not understood: {l.strip()!r}")
            out.append(l)
            continue
        key = (m.group(2), m.group(4))
        if key not in arcs:
            raise DelayError(f"specify path {key[0]} -> {key[1]} has no arc in the Liberty")
        if key in seen:
            raise DelayError(f"specify path {key[0]} -> {key[1]} given twice")
        seen.add(key)
        r, f = arcs[key]
        out.append(f"{m.group(1)}({key[0]} {m.group(3)} {key[1]}) = ({r}, {f});{m.group(6)}")
    missing = sorted(set(arcs) - seen)
    if missing:
        raise DelayError(f"the Liberty arcs {missing} have no specify path")
    note = f"{ind}{NOTE}{libfile} ({libname})"
    return "\n".join(lines[:s + 1] + [note] + out + lines[e:])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--lib")
    ap.add_argument("--verilog")
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    lib = pathlib.Path(a.lib) if a.lib else TOP / "cells" / a.cell / "t272" / f"{a.cell}__{library.suffix('tt')}.lib"
    vfile = pathlib.Path(a.verilog) if a.verilog else TOP / "cells" / a.cell / f"{a.cell}.v"
    try:
        libname, arcs = liberty_delays(lib, a.cell)
        old = vfile.read_text()
        new = rewrite(old, libname, arcs, lib.name)
    except (DelayError, libread.LibertyReadError, OSError, ValueError) as e:
        print(f"verilog_delays.py {a.cell}: FAIL: {e}", file=sys.stderr)
        return 1
    if a.check:
        if new != old:
            print(f"verilog_delays.py {a.cell}: FAIL: {vfile} delays differ from {lib}", file=sys.stderr)
            return 1
        print(f"verilog_delays.py {a.cell}: {vfile.name} delays equal {lib.name}")
        return 0
    if new != old:
        vfile.write_text(new)
    print(f"verilog_delays.py {a.cell}: {vfile.name} delays from {lib.name}: "
          + ", ".join(f"{k[0]}->{k[1]} {v}" for k, v in sorted(arcs.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
