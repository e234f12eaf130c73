#!/usr/bin/env python3
"""LEF gate (Library specification, §8): the committed LEF equals the one regenerated from
source, and every LEF pin shape lies on the layout's shapes of that pin's net.

1. identity: committed `cells/<cell>/<t>/<cell>.lef` and regenerated `build/<t>/<cell>/<cell>.lef`
   must be byte-identical. Magic's `lef write` puts no date or path in the file, so nothing is
   normalized.
2. pins on shapes: the cell's GDS is read with klayout.db; nets are traced on nwell, tap, licon,
   li1, mcon, met1, via and met2 (diffusion and poly are not traced: diffusion runs under the
   gate, and licon only joins li1 to tap here) and
   named by the labels on 64/5, 67/5, 68/5, 69/5. For every PIN of the LEF, each RECT or POLYGON
   on a layer must lie inside the shapes of the net of that name on that layer. LEF layer
   `pwell` has no drawn GDS layer: its shapes must lie outside nwell (the substrate, one net
   that reaches past the cell edge).
   The LEF's pins must be the layout's port labels, no more and no fewer. A pin with no net of
   its name in the layout, a layer that is not known here, or a LEF line
   the parser does not understand, fails.
Usage: lef.py --cell C --committed cells/C/t/C.lef --regenerated build/t/C/C.lef --gds build/t/C/C.gds
       --report lef.rpt
Exit status 0 only on PASS; the report ends with "VERDICT: PASS" or "VERDICT: FAIL".
"""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from verdict import close_report  # noqa: E402

# LEF layer -> GDS (layer, datatype) of the drawn shapes (sky130A).
DRAWN = {"nwell": (64, 20), "tap": (65, 44), "licon": (66, 44), "li1": (67, 20),
         "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20)}
LABELS = [(64, 5), (67, 5), (68, 5), (69, 5), (67, 16), (68, 16), (69, 16)]
# Port labels with no traced layer: pwell label and pin (the substrate), nwell pin.
LABELS_ONLY = [(64, 59), (122, 16), (64, 16)]


class LefError(Exception):
    pass


def parse_lef(text, cell):
    """{pin: [(layer, [(x, y) ...] polygon points in um)]} of MACRO cell."""
    toks = re.findall(r"[^\s;]+|;", re.sub(r"#[^\n]*", "", text))
    i, n = 0, len(toks)
    pins, found = {}, False

    def stmt():
        nonlocal i
        out = []
        while i < n and toks[i] != ";":
            out.append(toks[i])
            i += 1
        if i >= n:
            raise LefError("statement without ';': %s" % " ".join(out[:8]))
        i += 1
        return out

    while i < n:
        t = toks[i]
        if t == "MACRO":
            name = toks[i + 1]
            i += 2
            if name != cell:
                raise LefError("LEF MACRO %s, expected %s" % (name, cell))
            found = True
            while i < n and not (toks[i] == "END" and i + 1 < n and toks[i + 1] == cell):
                if toks[i] == "PIN":
                    pname = toks[i + 1]
                    i += 2
                    shapes = pins.setdefault(pname, [])
                    layer = None
                    while i < n and not (toks[i] == "END" and toks[i + 1] == pname):
                        if toks[i] == "PORT":
                            i += 1
                            while toks[i] != "END":
                                s = stmt()
                                if s[0] == "LAYER":
                                    layer = s[1]
                                elif s[0] == "RECT":
                                    v = [float(x) for x in s[1:]]
                                    if len(v) != 4 or layer is None:
                                        raise LefError("bad RECT in pin %s" % pname)
                                    x1, y1, x2, y2 = v
                                    shapes.append((layer, [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]))
                                elif s[0] == "POLYGON":
                                    v = [float(x) for x in s[1:]]
                                    if len(v) < 6 or len(v) % 2 or layer is None:
                                        raise LefError("bad POLYGON in pin %s" % pname)
                                    shapes.append((layer, list(zip(v[0::2], v[1::2]))))
                                else:
                                    raise LefError("unknown statement in PORT of %s: %s"
                                                   % (pname, " ".join(s)))
                            i += 1  # END of PORT
                        else:
                            s = stmt()
                            if s[0] not in ("DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA",
                                            "ANTENNADIFFAREA", "ANTENNAPARTIALMETALAREA",
                                            "ANTENNAMODEL"):
                                raise LefError("unknown statement in PIN %s: %s"
                                               % (pname, " ".join(s)))
                    i += 2
                elif toks[i] == "OBS":
                    while toks[i] != "END":
                        stmt()
                    i += 1
                else:
                    stmt()
            i += 2
        else:
            i += 1
    if not found:
        raise LefError("no MACRO %s in LEF" % cell)
    if not re.search(r"\bEND\s+%s\s+END\s+LIBRARY\s*$" % re.escape(cell), text):
        raise LefError("LEF does not end with END %s / END LIBRARY (truncated?)" % cell)
    if not pins:
        raise LefError("MACRO %s has no PIN" % cell)
    for p, sh in pins.items():
        if not sh:
            raise LefError("PIN %s has no shape" % p)
    return pins


def net_regions(gds, cell):
    """{net name: {LEF layer: Region}} traced in the cell's GDS, plus the pwell region."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise LefError("no cell %s in %s" % (cell, gds))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lay = {}
    for name, (ln, dt) in DRAWN.items():
        lay[name] = l2n.make_layer(ly.layer(ln, dt), name)
    for name, r in lay.items():
        l2n.connect(r)
    # nwell - n tap - licon - li1 ties a well to its supply; a p tap lies outside nwell.
    for a, v, b in (("nwell", "tap", "licon"), ("licon", "li1", "mcon"), ("li1", "mcon", "met1"),
                    ("met1", "via", "met2")):
        l2n.connect(lay[a], lay[v])
        l2n.connect(lay[v], lay[b])
    for (ln, dt) in LABELS:
        t = l2n.make_text_layer(ly.layer(ln, dt), "t%d_%d" % (ln, dt))
        target = {64: "nwell", 67: "li1", 68: "met1", 69: "met2"}[ln]
        l2n.connect(lay[target], t)
    l2n.extract_netlist()
    labels = set()
    for (ln, dt) in LABELS + LABELS_ONLY:
        li = ly.find_layer(ln, dt)
        if li is not None:
            for sh in top.shapes(li).each():
                if sh.is_text():
                    labels.add(sh.text_string)
    circ = l2n.netlist().circuit_by_name(cell)
    if circ is None:
        raise LefError("no circuit %s after tracing" % cell)
    nets = {}
    for net in circ.each_net():
        for name in (net.name or "").split(","):
            if not name:
                continue
            d = nets.setdefault(name, {})
            for lname, r in lay.items():
                reg = l2n.shapes_of_net(net, r, True)
                d[lname] = d[lname] + reg if lname in d else reg
    nwell = kdb.Region(top.begin_shapes_rec(ly.layer(*DRAWN["nwell"])))
    return nets, nwell, ly.dbu, labels


def check_pins(lef_text, gds, cell):
    """[(pin, layer, ok, detail)] for every pin shape."""
    import klayout.db as kdb
    pins = parse_lef(lef_text, cell)
    nets, nwell, dbu, labels = net_regions(gds, cell)
    rows = []
    # every labelled port of the layout has a LEF pin, and every LEF pin a label
    if set(pins) != labels:
        rows.append(("*", "*", False, "LEF pins %s, layout labels %s"
                     % (" ".join(sorted(pins)), " ".join(sorted(labels)))))
    for pin, shapes in sorted(pins.items()):
        for layer, pts in shapes:
            poly = kdb.Polygon([kdb.Point(int(round(x / dbu)), int(round(y / dbu))) for x, y in pts])
            shape = kdb.Region(poly)
            if layer == "pwell":
                target = None
            elif layer not in DRAWN:
                rows.append((pin, layer, False, "layer not known to the gate"))
                continue
            elif pin not in nets:
                rows.append((pin, layer, False, "no net %s in the layout" % pin))
                continue
            else:
                target = nets[pin].get(layer, kdb.Region())
            outside = (shape & nwell) if target is None else (shape - target)
            ok = outside.is_empty()
            rows.append((pin, layer, ok, "%s on layout net" % poly.bbox() if ok else
                         "%s: %s outside the net's %s shapes" % (poly.bbox(), outside.bbox(), layer)))
    return rows


def check_identity(committed, regenerated):
    for what, p in (("committed", committed), ("regenerated", regenerated)):
        if not p.is_file():
            return False, "%s LEF missing: %s" % (what, p)
        if p.stat().st_size == 0:
            return False, "%s LEF empty: %s" % (what, p)
    a, b = committed.read_bytes(), regenerated.read_bytes()
    if a == b:
        return True, "identical (%d bytes)" % len(a)
    la, lb = a.decode(errors="replace").splitlines(), b.decode(errors="replace").splitlines()
    for k in range(max(len(la), len(lb))):
        x = la[k] if k < len(la) else "<end of file>"
        y = lb[k] if k < len(lb) else "<end of file>"
        if x != y:
            return False, "differ at line %d: committed %r, regenerated %r" % (k + 1, x, y)
    return False, "differ (line endings or final newline)"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--committed", required=True)
    ap.add_argument("--regenerated", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--report", required=True)
    a = ap.parse_args(argv)
    lines = ["LEF %s" % a.cell, "committed: %s" % a.committed, "regenerated: %s" % a.regenerated]
    ok_id, det = check_identity(pathlib.Path(a.committed), pathlib.Path(a.regenerated))
    lines.append("identity %s  %s" % ("PASS" if ok_id else "FAIL", det))
    ok_pins = False
    try:
        p = pathlib.Path(a.committed)
        if not p.is_file() or not p.read_text().strip():
            raise LefError("committed LEF missing or empty")
        if not pathlib.Path(a.gds).is_file():
            raise LefError("GDS missing: %s" % a.gds)
        rows = check_pins(p.read_text(), a.gds, a.cell)
        for pin, layer, ok, d in rows:
            lines.append("pin %s %s %s  %s" % (pin, layer, "ok" if ok else "FAIL", d))
        ok_pins = bool(rows) and all(r[2] for r in rows)
    except LefError as e:
        lines.append("ERROR %s" % e)
    except (ValueError, IndexError, OSError, RuntimeError) as e:
        lines.append("ERROR cannot read LEF or GDS: %s" % e)
    lines.append("pins     %s" % ("PASS" if ok_pins else "FAIL"))
    v = ok_id and ok_pins
    return close_report(a.report, lines, v)


if __name__ == "__main__":
    sys.exit(main())
