#!/usr/bin/env python3
"""A stand-in for the extracted netlist of a cell that has no layout yet (ir_c2_1 today), so that
the simulation and hold gates and their tests can run: the cell's schematic netlist (CDL) with
each device given the source and drain areas and perimeters of one unshared finger, AD = AS =
W x DIFF_L and PD = PS = 2 (W + DIFF_L), DIFF_L = 0.29 um (the length the kit-generated devices
of the built ir_inv_1 extract with), so that the junctions leak and load as a drawn device's.
It holds no wiring capacitance. It is written under build/ only and is never an extraction:
its first line says STAND-IN, and it is never committed. Once the layout exists, the gates
read Magic's extraction (build/<t>/<cell>/pex/<cell>.spice) instead.

    standin.py CDL OUT
"""
import pathlib
import re
import sys

DIFF_L = 0.29   # um
HEAD = "* STAND-IN, not an extraction: %s with one-finger source/drain areas (tests/standin.py)"


def standin(cdl_text, name="schematic netlist"):
    out = [HEAD % name]
    for raw in cdl_text.splitlines():
        t = raw.split()
        if t and t[0][0] in "Xx" and not t[0].startswith("+"):
            m = re.search(r"\bw=([0-9.eE+-]+)", raw)
            if not m:
                raise ValueError("device line without w=: %r" % raw)
            if re.search(r"\b(ad|as|pd|ps)=", raw):
                raise ValueError("device line already has areas: %r" % raw)
            w = float(m.group(1))
            raw = "%s ad=%.6g as=%.6g pd=%.6g ps=%.6g" % (
                raw.rstrip(), w * DIFF_L, w * DIFF_L, 2 * (w + DIFF_L), 2 * (w + DIFF_L))
        out.append(raw)
    return "\n".join(out) + "\n"


def write(cdl, out):
    cdl, out = pathlib.Path(cdl), pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(standin(cdl.read_text(), cdl.name))
    return out


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    write(sys.argv[1], sys.argv[2])
