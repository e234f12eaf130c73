"""Write the synthesised netlist of the routed block as SPICE for netgen LVS.

Usage: v2spice.py NETLIST.v OUT.spice --cdl CELL.cdl [CELL.cdl ...]

The netlist is Yosys's structural Verilog (write_verilog -noattr -noexpr):
one module, its ports, wires and library-cell instances with named pin
connections. Each instance becomes an X line whose nets follow the cell's CDL
`.subckt` port order; the supply pins, absent from the Verilog netlist, go to
the block's supply nets (VPWR and VPB to VPWR, VGND and VNB to VGND, as
pnr.tcl's global connections). The cells' CDL subcircuits are copied in, so
the output stands alone. Any line it cannot parse, an instance of a cell with
no CDL, a pin not in the CDL or a CDL pin left open stops it with an error.
"""
import argparse
import re
import sys

SUPPLY = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
TOP_SUPPLY = ["VPWR", "VGND"]


def fail(msg):
    print(f"v2spice: ERROR: {msg}", file=sys.stderr)
    sys.exit(1)


def read_cdl(path):
    text = open(path).read()
    subckts = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)$", text, re.M | re.I):
        subckts[m.group(1)] = m.group(2).split()
    if not subckts:
        fail(f"no .subckt in {path}")
    return text, subckts


def expand(decl):
    """'[7:0] a' -> ['a[7]', ..., 'a[0]']; 'n1' -> ['n1']."""
    m = re.fullmatch(r"\[(\d+):(\d+)\]\s*(\S+)", decl.strip())
    if m:
        hi, lo, name = int(m.group(1)), int(m.group(2)), m.group(3)
        step = -1 if hi >= lo else 1
        return [f"{name}[{i}]" for i in range(hi, lo + step, step)]
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", decl.strip()):
        return [decl.strip()]
    raise ValueError(decl)


def net_name(s):
    s = s.strip()
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?", s):
        return s
    if s.startswith("\\"):
        return s[1:].strip()
    raise ValueError(s)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("netlist")
    ap.add_argument("out")
    ap.add_argument("--cdl", nargs="+", required=True)
    a = ap.parse_args()
    cdl_text, ports_of = [], {}
    for c in a.cdl:
        t, s = read_cdl(c)
        # A CDL's own `.end` would end the whole deck early.
        cdl_text.append("\n".join(l for l in t.splitlines() if l.strip().lower() != ".end"))
        ports_of.update(s)
    try:
        src = open(a.netlist).read()
    except OSError as e:
        fail(f"cannot read {a.netlist}: {e}")
    src = re.sub(r"/\*.*?\*/", "", src, flags=re.S)
    src = re.sub(r"//[^\n]*", "", src)
    stmts = [s.strip() for s in src.split(";")]
    module, ports, inputs, outputs, wires, insts = None, [], [], [], set(), []
    ended = False
    for st in stmts:
        if not st:
            continue
        if st == "endmodule" or (st.startswith("endmodule") and not st[9:].strip()):
            ended = True
            continue
        if st.startswith("endmodule"):
            ended = True
            st = st[len("endmodule"):].strip()
            if not st:
                continue
        if ended:
            fail(f"text after endmodule: {st[:60]!r}")
        m = re.fullmatch(r"module\s+(\S+)\s*\(([^)]*)\)", st, re.S)
        if m:
            if module:
                fail("more than one module")
            module = m.group(1)
            ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
            continue
        m = re.fullmatch(r"(input|output|wire)\s+(.*)", st, re.S)
        if m:
            try:
                bits = expand(m.group(2))
            except ValueError:
                fail(f"cannot parse declaration {st!r}")
            {"input": inputs, "output": outputs}.get(m.group(1), []).extend(bits)
            wires.update(bits)
            continue
        m = re.fullmatch(r"(\S+)\s+(\\?\S+)\s*\((.*)\)", st, re.S)
        if m and m.group(1) not in ("assign",):
            cell, inst, body = m.group(1), m.group(2).lstrip("\\"), m.group(3)
            conns = {}
            for pm in re.finditer(r"\.(\w+)\s*\(([^()]*)\)", body):
                try:
                    conns[pm.group(1)] = net_name(pm.group(2))
                except ValueError:
                    fail(f"instance {inst}: cannot parse net {pm.group(2)!r}")
            rest = re.sub(r"\.(\w+)\s*\(([^()]*)\)", "", body).replace(",", "").strip()
            if rest:
                fail(f"instance {inst}: cannot parse {rest!r}")
            insts.append((cell, inst, conns))
            continue
        fail(f"cannot parse statement {st[:80]!r}")
    if not module or not ended:
        fail(f"no complete module in {a.netlist}")
    if not insts:
        fail(f"no instance in {a.netlist}")
    top_ports = inputs + outputs
    if sorted(set(p.split('[')[0] for p in top_ports)) != sorted(set(ports)):
        fail(f"port list {ports} does not match the declarations")
    lines = [f"* {module}: written by block/v2spice.py from {a.netlist.split('/')[-1]}", ""]
    lines += cdl_text
    lines.append(f".subckt {module} {' '.join(top_ports + TOP_SUPPLY)}")
    for cell, inst, conns in insts:
        if cell not in ports_of:
            fail(f"instance {inst}: cell {cell} has no CDL")
        order = ports_of[cell]
        for p in conns:
            if p not in order:
                fail(f"instance {inst}: pin {p} not in {cell}'s CDL ports {order}")
        nets = []
        for p in order:
            if p in conns:
                if conns[p] not in wires:
                    fail(f"instance {inst}: net {conns[p]} not declared")
                nets.append(conns[p])
            elif p in SUPPLY:
                nets.append(SUPPLY[p])
            else:
                fail(f"instance {inst}: pin {p} of {cell} left open")
        lines.append(f"X{inst} {' '.join(nets)} {cell}")
    lines.append(f".ends {module}")
    lines.append(".end")
    open(a.out, "w").write("\n".join(lines) + "\n")
    print(f"v2spice: {a.out}: {module}, {len(insts)} instances")


if __name__ == "__main__":
    main()
