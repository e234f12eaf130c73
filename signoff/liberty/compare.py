#!/usr/bin/env python3
"""Gate: committed Liberty against the one regenerated from source (Library specification, §8).

    compare.py COMMITTED REGENERATED [COMMITTED REGENERATED ...]
    compare.py --all [--top DIR]      every committed cells/<cell>/<t>/*.lib against
                                      build/<t>/char/<same name>

Limits (§8): each time figure within 1 % or 0.5 ps, whichever is larger; each other figure
within 1 %; both relative to the committed value. The structure must be the same: the same
groups (cells, pins, timing arcs, tables), the same attributes, the same table sizes, and
every text value equal. A file that cannot be read (missing, empty, truncated, unbalanced)
fails. Exit 0 only when every pair passes; every miss is printed, one line each.
"""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import libparse  # noqa: E402

REL = 0.01            # §8: 1 %
TIME_FLOOR_NS = 0.0005  # §8: 0.5 ps
EPS = 1e-9            # float rounding only: a figure at the limit passes

# Tables whose values are times.
TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint", "retaining_rise", "retaining_fall",
               "rise_propagation", "fall_propagation", "normalized_driver_waveform"}
# Simple attributes whose values are times.
TIME_ATTRS = {"max_transition", "min_transition", "default_max_transition",
              "min_pulse_width_high", "min_pulse_width_low", "min_period",
              "constraint_high", "constraint_low", "intrinsic_rise", "intrinsic_fall"}
# Table axes that are times.
TIME_VARIABLES = {"input_net_transition", "input_transition_time", "related_pin_transition",
                  "constrained_pin_transition", "related_out_pin_transition"}
# Attributes that tell apart groups of the same name (several timing() or leakage_power()).
KEY_ATTRS = ("related_pin", "related_pg_pin", "timing_type", "timing_sense", "when",
             "pg_type")


class Diff:
    def __init__(self):
        self.misses = []
        self.figures = 0

    def miss(self, where, msg):
        self.misses.append(f"{where}: {msg}")


def templates(lib):
    out = {}
    for g in lib.groups:
        if g.name.endswith("_template") and g.args:
            out[g.args[0]] = g
    return out


def group_key(g):
    extra = []
    for k in KEY_ATTRS:
        a = [x for x in g.attrs if x.name == k]
        if a:
            extra.append(f"{k}={a[0].value}")
    return g.name + "(" + ",".join(g.args) + ")" + ("[" + ",".join(extra) + "]" if extra else "")


def keyed(items, keyfn):
    """Map key -> item; repeated keys get an ordinal so nothing is silently merged."""
    out, count = {}, {}
    for it in items:
        k = keyfn(it)
        n = count.get(k, 0)
        count[k] = n + 1
        out[k if n == 0 else f"{k}#{n + 1}"] = it
    return out


def check_number(d, where, c, r, is_time, floor):
    d.figures += 1
    lim = max(REL * abs(c), floor) if is_time else REL * abs(c)
    if abs(r - c) > lim * (1 + EPS) + 1e-300:
        rel = (r - c) / c * 100 if c != 0 else float("inf")
        kind = "time" if is_time else "figure"
        d.miss(where, f"{kind} committed {c:.10g} regenerated {r:.10g} "
                      f"({rel:+.3f} %), limit {lim:.4g}")


def index_is_time(group, tmpl, k):
    t = tmpl.get(group.args[0]) if group.args else None
    var = t.get(f"variable_{k[-1]}") if t is not None else None
    return var in TIME_VARIABLES


def compare_attr(d, where, a, b, is_time, floor, group, tmpl):
    if a.kind != b.kind or len(a.values) != len(b.values):
        d.miss(where, f"attribute form differs: {a.values} vs {b.values}")
        return
    if a.name in ("values",) or a.name.startswith("index_"):
        if a.name.startswith("index_"):
            t = index_is_time(group, tmpl, a.name)
        else:
            t = is_time
        for i, (sa, sb) in enumerate(zip(a.values, b.values)):
            try:
                na = libparse.numbers(sa, where)
                nb = libparse.numbers(sb, where)
            except libparse.LibertyError as e:
                d.miss(where, str(e))
                continue
            if len(na) != len(nb):
                d.miss(where, f"row {i}: {len(na)} vs {len(nb)} numbers")
                continue
            for j, (x, y) in enumerate(zip(na, nb)):
                pos = f"[{i}][{j}]" if len(a.values) > 1 else f"[{j}]"
                check_number(d, where + pos, x, y, t, floor)
        return
    for i, (va, vb, qa, qb) in enumerate(zip(a.values, b.values, a.quoted, b.quoted)):
        pos = f"[{i}]" if a.kind == "complex" else ""
        if libparse.is_number(va) and libparse.is_number(vb) and not qa and not qb:
            check_number(d, where + pos, float(va), float(vb),
                         is_time or a.name in TIME_ATTRS, floor)
        elif va != vb or qa != qb:
            d.miss(where + pos, f"text differs: {va!r} vs {vb!r}")


def compare_group(d, where, ga, gb, floor, tmpl):
    is_time = ga.name in TIME_TABLES
    aa = keyed(ga.attrs, lambda a: a.name)
    ab = keyed(gb.attrs, lambda a: a.name)
    for k in aa:
        if k not in ab:
            d.miss(f"{where}/{k}", "missing in the regenerated file")
    for k in ab:
        if k not in aa:
            d.miss(f"{where}/{k}", "not in the committed file")
    for k in aa:
        if k in ab:
            compare_attr(d, f"{where}/{k}", aa[k], ab[k], is_time, floor, ga, tmpl)
    sa = keyed(ga.groups, group_key)
    sb = keyed(gb.groups, group_key)
    for k in sa:
        if k not in sb:
            d.miss(f"{where}/{k}", "group missing in the regenerated file")
    for k in sb:
        if k not in sa:
            d.miss(f"{where}/{k}", "group not in the committed file")
    for k in sa:
        if k in sb:
            compare_group(d, f"{where}/{k}", sa[k], sb[k], floor, tmpl)


def compare_files(committed, regenerated):
    """List of misses (empty when the pair passes)."""
    d = Diff()
    try:
        la = libparse.parse_file(committed)
        lb = libparse.parse_file(regenerated)
        floor = TIME_FLOOR_NS / libparse.time_unit_ns(la)
        if libparse.time_unit_ns(la) != libparse.time_unit_ns(lb):
            return [f"{regenerated}: time_unit differs from the committed file"]
    except libparse.LibertyError as e:
        return [f"unreadable: {e}"]
    tmpl = templates(la)
    if la.args != lb.args:
        d.miss("library", f"library name differs: {la.args} vs {lb.args}")
    compare_group(d, f"library({','.join(la.args)})", la, lb, floor, tmpl)
    if d.figures == 0:
        d.miss(str(committed), "no figure compared")
    return d.misses


def pairs_from_tree(top):
    """Each committed cells/<cell>/<t>/<name>.lib with build/<t>/char/<name>.lib, and each
    per-cell regenerated file with its committed copy (a file on one side only fails)."""
    top = pathlib.Path(top)
    pairs, orphans = [], []
    committed = sorted(top.glob("cells/*/*/*.lib"))
    seen = set()
    for c in committed:
        t = c.parent.name
        r = top / "build" / t / "char" / c.name
        pairs.append((c, r))
        seen.add(r.resolve())
    for r in sorted(top.glob("build/*/char/*.lib")):
        if r.name.startswith("irsc_"):
            continue  # the merged library is not committed; sta_read.tcl reads it
        if r.resolve() not in seen:
            orphans.append(r)
    return pairs, orphans


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("files", nargs="*")
    ap.add_argument("--all", action="store_true")
    ap.add_argument("--top", default=str(pathlib.Path(__file__).resolve().parents[2]))
    ap.add_argument("--report")
    a = ap.parse_args(argv)
    lines = []
    failed = False
    if a.all:
        pairs, orphans = pairs_from_tree(a.top)
        for o in orphans:
            lines.append(f"FAIL {o}: regenerated file without a committed copy")
            failed = True
    else:
        if len(a.files) < 2 or len(a.files) % 2:
            ap.error("give COMMITTED REGENERATED pairs")
        pairs = list(zip(a.files[0::2], a.files[1::2]))
    if not pairs:
        lines.append("FAIL no Liberty file to compare")
        failed = True
    for c, r in pairs:
        misses = compare_files(c, r)
        if misses:
            failed = True
            lines.append(f"FAIL {c} vs {r}: {len(misses)} miss(es)")
            lines.extend("  " + m for m in misses)
        else:
            lines.append(f"PASS {c} vs {r}")
    lines.append("RESULT " + ("FAIL" if failed else "PASS") + f" ({len(pairs)} pair(s))")
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if a.report:
        os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
        with open(a.report, "w") as f:
            f.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
