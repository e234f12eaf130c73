"""The routed block's build steps and gates (Library specification, §8 row
"routed block", §10, §6).

Usage: gate.py [--build DIR] [--cells-src DIR] STEP [ARGS]

Steps, in order (block.mk runs them):
  synth           Yosys: block_inv.v -> build/block/block_inv.v          (synth.rpt)
  pnr             OpenROAD: place and route -> block.def, block.odb     (pnr.rpt)
  gds             KLayout: DEF + cells' GDS -> block.gds                (gds.rpt)
  drc-magic       Magic DRC drc(full) on block.gds: 0 errors            (drc_magic.rpt)
  drc-klayout     the kit's sky130A_mr.drc, FEOL/BEOL/off-grid: 0 errors (drc_klayout.rpt)
  lvs             Magic extraction of block.gds vs the synthesised netlist (lvs.rpt)
  sta CORNER      extract_parasitics with the corner's RC rules, then OpenSTA (sta_CORNER.rpt)
  summary         every report's verdict and the worst slacks over corners (block.rpt)

Each step writes its report with a last line `verdict: PASS` or `verdict: FAIL
(reasons)` and exits 1 on FAIL. A missing tool, input or output, a crash, a
time-out or a line it cannot read is a FAIL. The gates' input files can be
given explicitly (--gds, --def, ...) so that tests run them on damaged copies.
"""
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ET

HERE = pathlib.Path(__file__).resolve().parent
TOP = HERE.parent
DESIGN = "block_inv"
TEMPLATE = "t272"
# Cells of the release placed in the block: the logic cell by synthesis, the
# tap and filler by place and route (Library specification, §8: "using every
# row cell").
LOGIC_CELLS = ["ir_inv_1"]
TAP_CELL = "ir_tap"
FILL_CELL = "ir_fill_1"
CELLS = LOGIC_CELLS + [TAP_CELL, FILL_CELL]
TIMEOUT = 900  # a crash guard only; a time-out is a FAIL
# OpenSTA writes an unconstrained slack as about 1e30.
SLACK_UNCONSTRAINED = 1e6


class Fail(Exception):
    pass


def env(name):
    v = os.environ.get(name, "")
    if not v:
        raise Fail(f"environment variable {name} not set")
    return v


def need_file(path, what):
    p = pathlib.Path(path)
    if not p.is_file() or p.stat().st_size == 0:
        raise Fail(f"{what} missing or empty: {p}")
    return p


def need_tool(name):
    if shutil.which(name) is None:
        raise Fail(f"tool {name} not found")


def run(cmd, log, cwd=None, extra_env=None):
    e = dict(os.environ)
    e.update(extra_env or {})
    try:
        r = subprocess.run(cmd, cwd=cwd, env=e, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pathlib.Path(log).write_text(f"time-out after {TIMEOUT} s: {cmd}\n")
        raise Fail(f"{cmd[0]} timed out after {TIMEOUT} s")
    pathlib.Path(log).write_text(f"$ {' '.join(map(str, cmd))}\n{r.stdout}\n--- stderr ---\n{r.stderr}")
    return r


def magic_cmd(script):
    need_tool("magic")
    rc = f"{env('PDK_ROOT')}/sky130A/libs.tech/magic/sky130A.magicrc"
    need_file(rc, "Magic rc file")
    return ["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script)]


class Paths:
    def __init__(self, build, cells_src):
        self.build = pathlib.Path(build).resolve()
        self.cells_src = pathlib.Path(cells_src).resolve()
        self.out = self.build / "block"
        # Inputs made by an earlier step; --out moves only the outputs.
        self.blk = self.build / "block"
        self.char = self.build / TEMPLATE / "char"

    def cell(self, c, ext):
        return self.build / TEMPLATE / c / f"{c}.{ext}"

    def cdl(self, c):
        return self.cells_src / c / f"{c}.cdl"

    def lib(self, suffix):
        return self.char / f"irsc_{TEMPLATE}__{suffix}.lib"


def read_corners(path=HERE / "corners.tcl"):
    """corner NAME SUFFIX RCRULES lines -> {name: (suffix, rules)}; any other
    non-comment line is an error."""
    corners = {}
    for n, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.fullmatch(r"corner\s+(\w+)\s+(\S+)\s+(\S+)", s)
        if not m:
            raise Fail(f"{path}:{n}: cannot parse {s!r}")
        corners[m.group(1)] = (m.group(2), m.group(3))
    if not corners:
        raise Fail(f"{path}: no corner")
    return corners


# ---------------------------------------------------------------- steps

def step_synth(p, a, rep):
    need_tool("yosys")
    lib = need_file(a.lib or p.lib(read_corners()["tt"][0]), "Liberty at tt")
    src = need_file(a.verilog or HERE / f"{DESIGN}.v", "block Verilog")
    netlist = p.out / f"{DESIGN}.v"
    netlist.unlink(missing_ok=True)
    tmp = tempfile.mkdtemp()  # ABC's scratch folders (TMPDIR)
    try:
        r = run(["yosys", "-q", "-l", str(p.out / "synth.log"), "-c", str(HERE / "synth.tcl")],
                p.out / "synth.run.log",
                extra_env={"TMPDIR": tmp, "BLOCK_V": str(src), "BLOCK_TOP": DESIGN,
                           "BLOCK_LIB": str(lib), "BLOCK_MAP": str(HERE / "inv_map.v"),
                           "BLOCK_NETLIST": str(netlist)})
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    if r.returncode != 0:
        raise Fail(f"yosys exited {r.returncode}: {(r.stderr or r.stdout).strip()[-300:]}")
    cells = netlist_cells(need_file(netlist, "synthesised netlist"))
    libcells = liberty_cells(lib)
    rep.append(f"netlist {netlist}")
    for c, n in sorted(cells.items()):
        rep.append(f"cells {c} {n}")
    bad = sorted(set(cells) - set(libcells))
    if bad:
        raise Fail(f"cells not in the Liberty: {bad}")
    missing = sorted(set(LOGIC_CELLS) - set(cells))
    if missing:
        raise Fail(f"logic cells not used: {missing}")


def netlist_cells(path):
    """Library-cell instance counts of a Yosys structural netlist."""
    cells = {}
    for m in re.finditer(r"^\s*(\w+)\s+\\?\S+\s*\(", path.read_text(), re.M):
        if m.group(1) in ("module",):
            continue
        cells[m.group(1)] = cells.get(m.group(1), 0) + 1
    return cells


def liberty_cells(path):
    return re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', pathlib.Path(path).read_text(), re.M)


def step_pnr(p, a, rep):
    need_tool("openroad")
    flow = env("FLOW_HOME")
    tlef = need_file(f"{flow}/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef", "sky130hd tech LEF")
    tracks = need_file(f"{flow}/platforms/sky130hd/make_tracks.tcl", "sky130hd tracks")
    lefs = [str(need_file(p.cell(c, "lef"), f"LEF of {c}")) for c in CELLS]
    lib = need_file(p.lib(read_corners()["tt"][0]), "Liberty at tt")
    netlist = need_file(a.netlist or p.blk / f"{DESIGN}.v", "synthesised netlist")
    for f in ("block.def", "block.odb", "pnr_checks.rpt", "route_drc.rpt"):
        (p.out / f).unlink(missing_ok=True)
    r = run(["openroad", "-no_init", "-exit", str(HERE / "pnr.tcl")], p.out / "pnr.log",
            extra_env={"OMP_WAIT_POLICY": "passive", "TECH_LEF": str(tlef), "TRACKS": str(tracks),
                       "BLOCK_LEFS": " ".join(lefs), "BLOCK_LIB": str(lib),
                       "BLOCK_NETLIST": str(netlist), "BLOCK_TOP": DESIGN,
                       "BLOCK_OUT": str(p.out)})
    if r.returncode != 0:
        err = [l for l in (r.stdout + r.stderr).splitlines() if "ERROR" in l or "Error" in l]
        raise Fail(f"openroad exited {r.returncode}: {err[-3:]}")
    judge_pnr(p.out / "pnr_checks.rpt", p.out / "route_drc.rpt", p.out / "block.def", rep)


def judge_pnr(checks, route_drc, def_file, rep):
    """Routing violations 0, no unrouted net, every cell of the release placed."""
    text = need_file(checks, "place-and-route checks").read_text()
    vals, insts, unrouted = {}, {}, []
    for line in text.splitlines():
        f = line.split()
        if len(f) == 2 and f[0] in ("route_violations", "signal_nets", "unrouted_nets"):
            vals[f[0]] = int(f[1])
        elif len(f) == 3 and f[0] == "instances":
            insts[f[1]] = int(f[2])
        elif len(f) == 2 and f[0] == "unrouted_net":
            unrouted.append(f[1])
        else:
            raise Fail(f"{checks}: cannot parse {line!r}")
    for k in ("route_violations", "signal_nets", "unrouted_nets"):
        if k not in vals:
            raise Fail(f"{checks}: no {k} line")
    rep += [f"{k} {v}" for k, v in vals.items()] + [f"instances {c} {n}" for c, n in sorted(insts.items())]
    errs = []
    if vals["route_violations"] != 0:
        errs.append(f"{vals['route_violations']} routing violations")
    if vals["unrouted_nets"] != 0 or unrouted:
        errs.append(f"unrouted nets {unrouted}")
    if vals["signal_nets"] == 0:
        errs.append("no signal net")
    if route_drc.exists() and route_drc.read_text().strip():
        errs.append(f"detailed-route DRC report {route_drc.name} not empty")
    for c in CELLS:
        if insts.get(c, 0) == 0:
            errs.append(f"cell {c} not placed")
    others = sorted(set(insts) - set(CELLS))
    if others:
        errs.append(f"cells not of the library: {others}")
    d = need_file(def_file, "DEF").read_text()
    if not re.search(r"^END DESIGN\s*$", d, re.M) or f"DESIGN {DESIGN} ;" not in d:
        errs.append(f"{def_file} is not a complete DEF of {DESIGN}")
    if errs:
        raise Fail("; ".join(errs))


def step_gds(p, a, rep):
    flow = env("FLOW_HOME")
    py = os.environ.get("PYTHON_EXE") or sys.executable
    out = p.out / "block.gds"
    out.unlink(missing_ok=True)
    def_file = need_file(a.def_file or p.blk / "block.def", "DEF")
    lefs = [str(need_file(f"{flow}/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef", "tech LEF"))]
    lefs += [str(need_file(p.cell(c, "lef"), f"LEF of {c}")) for c in CELLS]
    gds = [str(need_file(p.cell(c, "gds"), f"GDS of {c}")) for c in CELLS]
    lyt = need_file(f"{flow}/platforms/sky130hd/sky130hd.lyt", "sky130hd KLayout technology")
    r = run([py, str(HERE / "def2gds.py"), str(lyt), str(def_file), DESIGN, str(out),
             "--lef", *lefs, "--gds", *gds], p.out / "gds.log")
    if r.returncode != 0:
        raise Fail(f"def2gds failed: {r.stderr.strip()[-400:]}")
    need_file(out, "merged GDS")
    rep.append(r.stdout.strip())


# The block's DRC runs the library's DRC gate (signoff/drc/drcgate.py) on the merged GDS; this
# file only adds what is the block's own: the upper metal categories it must see run.
sys.path.insert(0, str(TOP / "signoff" / "drc"))
import drcgate  # noqa: E402


def step_drc_magic(p, a, rep):
    gds = need_file(a.gds or p.blk / "block.gds", "merged GDS")
    detail = p.out / "drc_magic.magic_drc.rpt"
    detail.unlink(missing_ok=True)
    drcgate.main(["magic", str(gds), DESIGN, str(detail)])
    judge_drc_magic(detail, rep)


def judge_drc_magic(detail, rep):
    """Read the library gate's Magic report (drc(full), counted with `drc listall why`)."""
    try:
        total, rules = drcgate.read_magic_report(detail, DESIGN)
    except drcgate.GateError as e:
        raise Fail(f"Magic DRC: {e}")
    rep += [f"rule {n} {w}" for w, n in sorted(rules.items())]
    rep.append(f"errors {total}")
    if total != 0:
        raise Fail(f"{total} Magic DRC errors")


# Categories that show each rule group ran (Library specification, §8: "the
# report shows the rule categories were run"), up to the block's met4 power grid.
KLAYOUT_GROUPS = {
    "FEOL": ["nwell.1", "difftap.1", "poly.1a", "licon.1", "nsdm.1", "psdm.1"],
    "BEOL": ["li.1", "ct.1", "m1.1", "via.1a", "m2.1", "via2.1a", "m3.1", "via3.1", "m4.1"],
    "OFFGRID": ["poly_OFFGRID", "m1_OFFGRID", "m2_OFFGRID", "m4_OFFGRID"],
}
KLAYOUT_SECTIONS = ["FEOL section", "BEOL section", "OFFGRID-ANGLES section"]


def step_drc_klayout(p, a, rep):
    gds = need_file(a.gds or p.blk / "block.gds", "merged GDS").resolve()
    base = (p.out / "drc_klayout").resolve()
    drcgate.main(["klayout", str(gds), DESIGN, str(base), "--threads", "1"])
    judge_drc_klayout(base.with_name("drc_klayout.klayout_drc.lyrdb"),
                      base.with_name("drc_klayout.klayout_drc.log"), rep)


def judge_drc_klayout(db, log, rep):
    """Read the kit deck's report with the library gate's reader, then the block's own groups."""
    try:
        items, cats = drcgate.read_lyrdb(db, DESIGN)
    except drcgate.GateError as e:
        raise Fail(f"KLayout DRC: {e}")
    if not pathlib.Path(log).exists():
        raise Fail(f"no KLayout log {log}")
    logtext = pathlib.Path(log).read_text()
    errs = []
    for g, names in KLAYOUT_GROUPS.items():
        miss = [n for n in names if n not in cats]
        if miss:
            errs.append(f"{g} categories not run: {miss}")
    for sec in KLAYOUT_SECTIONS:
        if sec not in logtext:
            errs.append(f"log has no {sec!r}")
    rep.append(f"categories {len(cats)}")
    rep += [f"rule {n} {c}" for c, n in sorted(items.items())]
    total = sum(items.values())
    rep.append(f"errors {total}")
    if total:
        errs.append(f"{total} KLayout DRC errors")
    if errs:
        raise Fail("; ".join(errs))


LVS_FAIL_MARKS = ["Property errors", "property error", "do not match", "Mismatch",
                  "failed pin matching", "no matching pin", "Circuits match with", "(no pin",
                  "Netlists do not match", "have no equivalent"]


def step_lvs(p, a, rep):
    need_tool("netgen")
    py = os.environ.get("PYTHON_EXE") or sys.executable
    gds = need_file(a.gds or p.blk / "block.gds", "merged GDS")
    netlist = need_file(a.netlist or p.blk / f"{DESIGN}.v", "synthesised netlist")
    cdl = [str(need_file(p.cdl(c), f"CDL of {c}")) for c in CELLS]
    sch = p.out / f"{DESIGN}.sch.spice"
    lay = p.out / f"{DESIGN}.ext.spice"
    for f in (sch, lay, p.out / "lvs.out", p.out / "lvs.json"):
        f.unlink(missing_ok=True)
    r = run([py, str(HERE / "v2spice.py"), str(netlist), str(sch), "--cdl", *cdl], p.out / "v2spice.log")
    if r.returncode != 0:
        raise Fail(f"v2spice failed: {r.stderr.strip()[-300:]}")
    with tempfile.TemporaryDirectory() as ext_dir:  # Magic's .ext files
        r = run(magic_cmd(HERE / "extract.tcl"), p.out / "extract.log", cwd=ext_dir,
                extra_env={"BLOCK_GDS": str(gds.resolve()), "BLOCK_TOP": DESIGN, "BLOCK_SPICE": str(lay)})
    if r.returncode != 0 or "extract.tcl: done" not in r.stdout:
        raise Fail(f"Magic extraction did not finish (exit {r.returncode})")
    need_file(lay, "extracted netlist")
    r = run(["netgen", "-batch", "lvs", f"{lay} {DESIGN}", f"{sch} {DESIGN}", str(TOP / "signoff" / "lvs" / "setup.tcl"),
             str(p.out / "lvs.out"), "-json"], p.out / "lvs.log", cwd=p.out)
    if r.returncode != 0:
        raise Fail(f"netgen exited {r.returncode}")
    judge_lvs(p.out / "lvs.out", p.out / "lvs.json", rep)


def judge_lvs(out, js, rep):
    """Unique match of the top cell and of every subcircuit, no property
    error, equal devices, nets and pins. Details go to the report, a short
    reason to the verdict."""
    import json
    text = need_file(out, "netgen report").read_text()
    try:
        data = json.loads(need_file(js, "netgen JSON report").read_text())
    except json.JSONDecodeError as e:
        raise Fail(f"{js}: cannot parse: {e}")
    errs = [f"report says {m!r}" for m in LVS_FAIL_MARKS if m in text]
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if not finals or finals[-1].strip() != "Circuits match uniquely.":
        errs.append(f"final result {finals[-1:] or 'missing'}")
    tops = [c for c in data if c.get("name") == [DESIGN, DESIGN]]
    if len(tops) != 1:
        errs.append(f"no comparison of {DESIGN} in the JSON report")
    for c in data:
        name = c.get("name", ["?", "?"])
        for k in ("badnets", "badelements"):
            if c.get(k):
                errs.append(f"{name[0]}: {k} {c[k]}")
        if c.get("properties"):
            errs.append(f"{name[0]}: property errors {c['properties']}")
        if "devices" in c and c["devices"][0] != c["devices"][1]:
            errs.append(f"{name[0]}: devices {c['devices'][0]} vs {c['devices'][1]}")
        if "nets" in c and c["nets"][0] != c["nets"][1]:
            errs.append(f"{name[0]}: nets {c['nets'][0]} vs {c['nets'][1]}")
        pins = c.get("pins")
        if pins and "name" in c and sorted(pins[0]) != sorted(pins[1]):
            errs.append(f"{name[0]}: pins differ {pins[0]} vs {pins[1]}")
    if tops:
        t = tops[0]
        rep.append(f"devices {t['devices'][0]} vs {t['devices'][1]}")
        rep.append(f"nets {t['nets'][0]} vs {t['nets'][1]}")
        rep.append(f"pins {len(t['pins'][0])}")
    rep.append(f"final {finals[-1] if finals else 'missing'}")
    if errs:
        rep += [f"error {e[:2000]}" for e in errs]
        raise Fail("; ".join(e[:160] for e in errs[:4]))


def step_sta(p, a, rep):
    need_tool("sta")
    need_tool("openroad")
    corners = read_corners()
    if a.corner not in corners:
        raise Fail(f"unknown corner {a.corner}")
    suffix, rules = corners[a.corner]
    spef = p.out / f"block_{a.corner}.spef"
    if a.spef:
        spef = need_file(a.spef, "SPEF")
    else:
        spef.unlink(missing_ok=True)
        odb = need_file(p.blk / "block.odb", "routed block database")
        r = run(["openroad", "-no_init", "-exit", str(HERE / "rcx.tcl")], p.out / f"rcx_{a.corner}.log",
                extra_env={"OMP_WAIT_POLICY": "passive", "BLOCK_ODB": str(odb),
                           "BLOCK_CORNER": a.corner, "BLOCK_SPEF": str(spef)})
        if r.returncode != 0:
            raise Fail(f"extract_parasitics exited {r.returncode}")
        need_file(spef, "SPEF")
    lib = need_file(a.lib or p.lib(suffix), f"Liberty {suffix}")
    sdc = need_file(a.sdc or HERE / "block.sdc", "SDC")
    netlist = need_file(a.netlist or p.blk / f"{DESIGN}.v", "synthesised netlist")
    log = p.out / f"sta_{a.corner}.log"
    r = run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "sta.tcl")], log,
            extra_env={"BLOCK_NETLIST": str(netlist), "BLOCK_TOP": DESIGN, "BLOCK_LIB": str(lib),
                       "BLOCK_SDC": str(sdc), "BLOCK_SPEF": str(spef), "BLOCK_CORNER": a.corner})
    rep.append(f"corner {a.corner} liberty {lib.name} rc {rules}")
    judge_sta(r.returncode, r.stdout + r.stderr, a.corner, rep)


def judge_sta(rc, text, corner, rep):
    errs = []
    if rc != 0:
        errs.append(f"sta exited {rc}")
    for line in text.splitlines():
        if re.match(r"\s*(Warning|Error)\b", line):
            errs.append(line.strip())
    m = re.search(r"^check_setup_begin\n(.*?)^check_setup_end$", text, re.S | re.M)
    if not m:
        errs.append("no check_setup section")
    elif m.group(1).strip():
        errs.append(f"check_setup: {m.group(1).strip().splitlines()[0]}")
    vals = dict(re.findall(r"^(instances|black_boxes|worst_setup_slack|worst_hold_slack|"
                           r"max_slew_violations|corner) (\S+)$", text, re.M))
    for k in ("instances", "black_boxes", "worst_setup_slack", "worst_hold_slack",
              "max_slew_violations", "corner"):
        if k not in vals:
            errs.append(f"no {k} line")
    if "sta_done" not in text.split():
        errs.append("sta did not finish")
    m = re.search(r"Found (\d+) unannotated drivers", text)
    if not m or int(m.group(1)) != 0:
        errs.append("parasitics not annotated on every driver")
    if vals.get("corner", corner) != corner:
        errs.append(f"report of corner {vals['corner']}, expected {corner}")
    for b in re.findall(r"^black_box (.*)$", text, re.M):
        errs.append(f"black box {b}")
    try:
        if int(vals.get("black_boxes", "1")) != 0:
            errs.append(f"{vals.get('black_boxes')} black boxes")
        if int(vals.get("instances", "0")) == 0:
            errs.append("no instance")
        if int(vals.get("max_slew_violations", "1")) != 0:
            errs.append("max transition violated")
        for k in ("worst_setup_slack", "worst_hold_slack"):
            if k in vals:
                s = float(vals[k])
                rep.append(f"{k} {s:.4f} ns")
                if not math.isfinite(s) or abs(s) >= SLACK_UNCONSTRAINED:
                    errs.append(f"{k} {vals[k]}: path unconstrained")
                elif s < 0:
                    errs.append(f"{k} {s:.4f} ns negative")
    except ValueError as e:
        errs.append(f"cannot parse a value: {e}")
    if errs:
        raise Fail("; ".join(errs[:8]))


STEP_REPORTS = ["synth", "pnr", "gds", "drc_magic", "drc_klayout", "lvs"]


def worst(values):
    """The least slack of a {corner: slack} map, with its corner."""
    if not values:
        raise Fail("no slack to judge")
    c = min(values, key=lambda k: values[k])
    return c, values[c]


def step_summary(p, a, rep):
    names = STEP_REPORTS + [f"sta_{c}" for c in read_corners()]
    errs, setup, hold = [], {}, {}
    for n in names:
        f = p.out / f"{n}.rpt"
        v = verdict_of(f)
        rep.append(f"{n}: {v}")
        if v != "PASS":
            errs.append(f"{n} {v}")
        if n.startswith("sta_") and f.exists():
            t = f.read_text()
            for k, d in (("worst_setup_slack", setup), ("worst_hold_slack", hold)):
                m = re.search(rf"^{k} (\S+) ns$", t, re.M)
                if m:
                    d[n[4:]] = float(m.group(1))
    if setup and hold:
        c, s = worst(setup)
        rep.append(f"worst setup slack {s:.4f} ns at {c}")
        c, s = worst(hold)
        rep.append(f"worst hold slack {s:.4f} ns at {c}")
    if errs:
        raise Fail("; ".join(errs))


def verdict_of(path):
    p = pathlib.Path(path)
    if not p.exists():
        return "MISSING"
    lines = p.read_text().strip().splitlines()
    if not lines:
        return "EMPTY"
    m = re.fullmatch(r"verdict: (PASS|FAIL)\b.*", lines[-1])
    return m.group(1) if m else "UNREADABLE"


STEPS = {"synth": step_synth, "pnr": step_pnr, "gds": step_gds, "drc-magic": step_drc_magic,
         "drc-klayout": step_drc_klayout, "lvs": step_lvs, "sta": step_sta, "summary": step_summary}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", default=str(TOP / "build"))
    ap.add_argument("--cells-src", default=str(TOP / "cells"))
    ap.add_argument("--out", help="folder for outputs and reports (default BUILD/block)")
    ap.add_argument("--rpt", help="report file (default OUT/<step>.rpt)")
    ap.add_argument("step", choices=sorted(STEPS))
    ap.add_argument("corner", nargs="?")
    for opt in ("gds", "def-file", "netlist", "lib", "sdc", "spef", "verilog"):
        ap.add_argument(f"--{opt}")
    a = ap.parse_args(argv)
    p = Paths(a.build, a.cells_src)
    if a.out:
        p.out = pathlib.Path(a.out).resolve()
    p.out.mkdir(parents=True, exist_ok=True)
    name = {"drc-magic": "drc_magic", "drc-klayout": "drc_klayout"}.get(a.step, a.step)
    if a.step == "sta":
        name = f"sta_{a.corner}"
    if a.step == "summary":
        name = "block"
    rpt = pathlib.Path(a.rpt) if a.rpt else p.out / f"{name}.rpt"
    rep = [f"# {name}: routed block {DESIGN} on {TEMPLATE} (Library specification, §8, §10)",
           f"# command: {' '.join(sys.argv)}"]
    try:
        if a.step == "sta" and not a.corner:
            raise Fail("sta needs a corner")
        STEPS[a.step](p, a, rep)
        rep.append("verdict: PASS")
        code = 0
    except Fail as e:
        reason = " | ".join(l.strip() for l in str(e).splitlines() if l.strip())
        rep.append(f"verdict: FAIL ({reason})")
        code = 1
    rpt.write_text("\n".join(rep) + "\n")
    print(f"{rpt}: {rep[-1]}")
    return code


if __name__ == "__main__":
    sys.exit(main())
