"""The routed block's build steps and gates (Library specification, §8 row
"routed block", §10, §6).

Usage: gate.py [--build DIR] [--cells-src DIR] STEP [ARGS]

Steps, in order (block.mk runs them):
  synth           Yosys: block_inv.v -> build/block/block_inv.v          (synth.rpt)
  pnr             OpenROAD: place and route -> block.def, block.odb     (pnr.rpt)
  gds             KLayout: DEF + cells' GDS -> block.gds                (gds.rpt)
  drc-magic       Magic DRC drc(full) on block.gds: 0 errors            (drc_magic.rpt)
  drc-klayout     the kit's sky130A_mr.drc, FEOL/BEOL/off-grid: 0 errors (drc_klayout.rpt)
  drc-lydrc       the kit's sky130A.lydrc, FEOL/BEOL/OFFGRID on: 0 errors (drc_lydrc.rpt)
  lvs             Magic extraction of block.gds vs the synthesised netlist (lvs.rpt)
  sta CORNER      extract_parasitics with the corner's RC rules, then OpenSTA, which writes
                  back the constraints it holds, judged against §10 (sta_CORNER.rpt)
  summary         every report's verdict and the worst slacks over corners (block.rpt)

The cells and corners come from the one list (library.tcl, read by library.py); the tools run
through signoff/tool.py's run_tool. Each step writes its report with a last line
`verdict: PASS` or `verdict: FAIL (reasons)` and exits 1 on FAIL. A missing tool, input or
output, a crash, a time-out or a line it cannot read is a FAIL. The gates' input files can be
given explicitly (--gds, --def, ...) so that tests run them on damaged copies.
"""
import argparse
import contextlib
import io
import math
import os
import pathlib
import re
import shutil
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
TOP = HERE.parent
sys.path.insert(0, str(TOP))
sys.path.insert(0, str(TOP / "signoff"))
import library  # noqa: E402  the one list of cells and corners (library.tcl)
import tool  # noqa: E402  signoff/tool.py: every tool runs through run_tool

DESIGN = "block_inv"
TEMPLATE = "t272"
TIMEOUT = 900  # a crash guard only; a time-out is a FAIL
# OpenSTA writes an unconstrained slack as about 1e30.
SLACK_UNCONSTRAINED = 1e6


def block_cells(top=TOP):
    """The cells of the release placed in the block, from the one list (library.tcl) and each
    cell's kind: the logic cells by synthesis, the tap and the fillers by place and route
    (Library specification, §8: "using every row cell")."""
    try:
        kinds = {c: library.kind(c, top) for c in library.cells(pathlib.Path(top) / "library.tcl")}
    except (library.ListError, OSError) as e:
        raise Fail(f"library.tcl: {e}")
    taps = [c for c, k in kinds.items() if k == "tap"]
    if len(taps) != 1:
        raise Fail(f"library.tcl: the block needs one cell of kind tap, found {taps}")
    fills = [c for c, k in kinds.items() if k == "fill"]
    if not fills:
        raise Fail("library.tcl: the block needs a cell of kind fill, found none")
    logic = [c for c, k in kinds.items() if k == "logic"]
    other = sorted(set(kinds) - set(logic) - set(taps) - set(fills))
    if other:
        raise Fail(f"cells of a kind the block does not place: {other}")
    return logic, taps[0], fills


def corners():
    """library.tcl's corners: {name: {section, temp, vdd, suffix, rc}}."""
    try:
        return library.corners()
    except (library.ListError, OSError) as e:
        raise Fail(f"library.tcl: {e}")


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
    """The step's tools are looked up before it starts, so that a missing one fails at once,
    named ("TOOL: not found on PATH")."""
    try:
        tool.which(name)
    except tool.ToolError as e:
        raise Fail(str(e))


def run(cmd, log, cwd=None, extra_env=None):
    """Run a tool through signoff/tool.py's run_tool; a missing tool or one that gives no
    answer within TIMEOUT (or IR_TOOL_LIMIT_S) fails the step, named."""
    try:
        r = tool.run_tool(cmd, TIMEOUT, cwd=cwd, extra_env=extra_env)
    except tool.ToolError as e:
        pathlib.Path(log).write_text(f"$ {' '.join(map(str, cmd))}\n{e}\n")
        raise Fail(str(e))
    pathlib.Path(log).write_text(f"$ {' '.join(map(str, cmd))}\n{r.stdout}\n--- stderr ---\n{r.stderr}")
    return r


def magic_cmd(script):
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


# The corner whose Liberty synthesis and place and route read.
SYNTH_CORNER = "tt"


def corner_lib(p, corner, given=None):
    """The corner's Liberty (or the one given) of the built library."""
    cs = corners()
    if corner not in cs:
        raise Fail(f"corner {corner} not in library.tcl")
    return need_file(given or p.lib(cs[corner]["suffix"]), f"Liberty at {corner}")


# ---------------------------------------------------------------- steps

def step_synth(p, a, rep):
    need_tool("yosys")
    logic, _, _ = block_cells()
    lib = corner_lib(p, SYNTH_CORNER, a.lib)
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
    missing = sorted(set(logic) - set(cells))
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
    logic, tap, fills = block_cells()
    cells = logic + [tap] + fills
    flow = env("FLOW_HOME")
    tlef = need_file(f"{flow}/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef", "sky130hd tech LEF")
    tracks = need_file(f"{flow}/platforms/sky130hd/make_tracks.tcl", "sky130hd tracks")
    lefs = [str(need_file(p.cell(c, "lef"), f"LEF of {c}")) for c in cells]
    lib = corner_lib(p, SYNTH_CORNER)
    netlist = need_file(a.netlist or p.blk / f"{DESIGN}.v", "synthesised netlist")
    for f in ("block.def", "block.odb", "pnr_checks.rpt", "route_drc.rpt"):
        (p.out / f).unlink(missing_ok=True)
    r = run(["openroad", "-no_init", "-exit", str(HERE / "pnr.tcl")], p.out / "pnr.log",
            extra_env={"OMP_WAIT_POLICY": "passive", "TECH_LEF": str(tlef), "TRACKS": str(tracks),
                       "BLOCK_LEFS": " ".join(lefs), "BLOCK_LIB": str(lib),
                       "BLOCK_NETLIST": str(netlist), "BLOCK_TOP": DESIGN,
                       "BLOCK_TAP": tap, "BLOCK_FILLS": " ".join(fills),
                       "BLOCK_OUT": str(p.out)})
    if r.returncode != 0:
        err = [l for l in (r.stdout + r.stderr).splitlines() if "ERROR" in l or "Error" in l]
        raise Fail(f"openroad exited {r.returncode}: {err[-3:]}")
    judge_pnr(p.out / "pnr_checks.rpt", p.out / "route_drc.rpt", p.out / "block.def", rep, cells)


def template_block_rows(template=TEMPLATE, templates=TOP / "templates" / "templates.tcl"):
    """The template's rule for a block's rows (templates.tcl `block_rows`, §4): a list of words,
    `even first N` or `any`; read through tclsh, never retyped here."""
    script = (f"source {{{templates}}}; puts [dict get [ir::templates::get {template}] block_rows]")
    try:
        r = tool.run_tool(["tclsh"], 60, input=script + "\n")
    except tool.ToolError as err:
        raise Fail(f"reading block_rows of {template}: {err}")
    words = r.stdout.split()
    if r.returncode != 0 or words not in (["even", "first", "N"], ["any"]):
        raise Fail(f"block_rows of {template} not read: {(r.stderr or r.stdout).strip()!r}")
    return words


def judge_rows(def_text, rule):
    """The DEF's rows against the template's rule: their count, and the orientation of the
    lowest; rows alternate N and FS from it so that each pair shares a rail. With `even first
    N` (T272: the HVTP band at a VPWR edge needs the row across that rail), the outer edges are
    VGND rails. Returns the errors."""
    rows = re.findall(r"^ROW\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(N|FS)\s+DO\s+\d+\s+BY\s+1\b",
                      def_text, re.M)
    if len(rows) != len(re.findall(r"^ROW\b", def_text, re.M)):
        return ["a ROW line of the DEF not read"]
    if not rows:
        return ["no ROW in the DEF"]
    ys = sorted({int(y) for _, y, _ in rows})
    orient = {}
    for _, y, o in rows:
        if orient.setdefault(int(y), o) != o:
            return [f"rows at y {y} of both orientations"]
    errs = []
    for k, y in enumerate(ys):
        want = ("N", "FS")[k % 2] if orient[ys[0]] == "N" else ("FS", "N")[k % 2]
        if orient[y] != want:
            errs.append(f"row {k} at y {y} is {orient[y]}: rows do not alternate")
    if rule == ["even", "first", "N"]:
        if len(ys) % 2:
            errs.append(f"{len(ys)} rows: the template asks for an even number")
        if orient[ys[0]] != "N":
            errs.append(f"the first row is {orient[ys[0]]}: the template asks for N")
    return errs


def judge_pnr(checks, route_drc, def_file, rep, cells=None, rows_rule=None):
    """Routing violations 0, no unrouted net, every cell of the release placed, and the rows as
    the template's block_rows asks (read from the template file unless rows_rule is given)."""
    if cells is None:
        logic, tap, fills = block_cells()
        cells = logic + [tap] + fills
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
    for c in cells:
        if insts.get(c, 0) == 0:
            errs.append(f"cell {c} not placed")
    others = sorted(set(insts) - set(cells))
    if others:
        errs.append(f"cells not of the library: {others}")
    d = need_file(def_file, "DEF").read_text()
    if not re.search(r"^END DESIGN\s*$", d, re.M) or f"DESIGN {DESIGN} ;" not in d:
        errs.append(f"{def_file} is not a complete DEF of {DESIGN}")
    rule = rows_rule if rows_rule is not None else template_block_rows()
    row_errs = judge_rows(d, rule)
    nrows = len(set(re.findall(r"^ROW\s+\S+\s+\S+\s+-?\d+\s+(-?\d+)", d, re.M)))
    rep.append(f"rows {nrows} (template block_rows: {' '.join(rule)})")
    errs += row_errs
    if errs:
        raise Fail("; ".join(errs))


def step_gds(p, a, rep):
    flow = env("FLOW_HOME")
    py = os.environ.get("PYTHON_EXE") or sys.executable
    logic, tap, fills = block_cells()
    cells = logic + [tap] + fills
    out = p.out / "block.gds"
    out.unlink(missing_ok=True)
    def_file = need_file(a.def_file or p.blk / "block.def", "DEF")
    lefs = [str(need_file(f"{flow}/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef", "tech LEF"))]
    lefs += [str(need_file(p.cell(c, "lef"), f"LEF of {c}")) for c in cells]
    gds = [str(need_file(p.cell(c, "gds"), f"GDS of {c}")) for c in cells]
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


def run_drcgate(argv, tool_name):
    """Run the library's DRC gate in this process; what it says on failure (it names the tool
    it could not run) goes into this step's verdict. Any exception it raises is a FAIL."""
    need_tool(tool_name)
    err = io.StringIO()
    try:
        with contextlib.redirect_stderr(err):
            rc = drcgate.main(argv)
    except (Exception, SystemExit) as e:  # noqa: BLE001  a crash of the gate is a FAIL
        raise Fail(f"drcgate {argv[0]}: {type(e).__name__}: {e}")
    if rc not in (0, 1) or (rc == 1 and err.getvalue().strip()):
        raise Fail(" ".join(err.getvalue().split())[-400:] or f"drcgate {argv[0]} returned {rc}")


def step_drc_magic(p, a, rep):
    gds = need_file(a.gds or p.blk / "block.gds", "merged GDS")
    detail = p.out / "drc_magic.magic_drc.rpt"
    detail.unlink(missing_ok=True)
    run_drcgate(["magic", str(gds), DESIGN, str(detail)], "magic")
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
# report shows the rule categories were run"), up to the block's met4 power grid,
# for each of the kit's two KLayout decks (their rule names differ).
KLAYOUT_GROUPS = {
    "FEOL": ["nwell.1", "difftap.1", "poly.1a", "licon.1", "nsdm.1", "psdm.1"],
    "BEOL": ["li.1", "ct.1", "m1.1", "via.1a", "m2.1", "via2.1a", "m3.1", "via3.1", "m4.1"],
    "OFFGRID": ["poly_OFFGRID", "m1_OFFGRID", "m2_OFFGRID", "m4_OFFGRID"],
}
LYDRC_GROUPS = {
    "FEOL": ["nwell.1", "poly.1a", "licon.1", "npc.4"],
    "BEOL": ["li.1", "m1.1", "via.1a", "m2.1", "via2.1a", "m3.1", "via3.1a", "m4.1"],
    "OFFGRID": ["poly_OFFGRID", "m1_OFFGRID", "m2_OFFGRID", "m3_OFFGRID", "m4_OFFGRID"],
}
KLAYOUT_SECTIONS = ["FEOL section", "BEOL section", "OFFGRID-ANGLES section"]


def step_drc_klayout(p, a, rep):
    gds = need_file(a.gds or p.blk / "block.gds", "merged GDS").resolve()
    base = (p.out / "drc_klayout").resolve()
    run_drcgate(["klayout", str(gds), DESIGN, str(base), "--threads", "1"], "klayout")
    judge_drc_klayout(base.with_name("drc_klayout.klayout_drc.lyrdb"),
                      base.with_name("drc_klayout.klayout_drc.log"), rep)


def step_drc_lydrc(p, a, rep):
    """The kit's second deck, sky130A.lydrc, with FEOL, BEOL and OFFGRID on (the library's
    gate switches them on in a run-time copy)."""
    gds = need_file(a.gds or p.blk / "block.gds", "merged GDS").resolve()
    base = (p.out / "drc_lydrc").resolve()
    run_drcgate(["lydrc", str(gds), DESIGN, str(base)], "klayout")
    judge_drc_klayout(base.with_name("drc_lydrc.lydrc.lyrdb"), base.with_name("drc_lydrc.lydrc.log"),
                      rep, deck=drcgate.DECK_LYDRC, groups=LYDRC_GROUPS)


def judge_drc_klayout(db, log, rep, deck=drcgate.DECK_MR, groups=KLAYOUT_GROUPS):
    """Read a kit deck's report with the library gate's reader, then the block's own groups."""
    try:
        items, cats = drcgate.read_lyrdb(db, DESIGN, deck=deck)
    except drcgate.GateError as e:
        raise Fail(f"KLayout DRC ({deck}): {e}")
    if not pathlib.Path(log).exists():
        raise Fail(f"no KLayout log {log}")
    logtext = pathlib.Path(log).read_text()
    errs = []
    for g, names in groups.items():
        miss = [n for n in names if n not in cats]
        if miss:
            errs.append(f"{g} categories not run: {miss}")
    for sec in KLAYOUT_SECTIONS:
        if sec not in logtext:
            errs.append(f"log has no {sec!r}")
    rep.append(f"deck {deck}")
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
    need_tool("magic")
    need_tool("netgen")
    py = os.environ.get("PYTHON_EXE") or sys.executable
    logic, tap, fills = block_cells()
    gds = need_file(a.gds or p.blk / "block.gds", "merged GDS")
    netlist = need_file(a.netlist or p.blk / f"{DESIGN}.v", "synthesised netlist")
    cdl = [str(need_file(p.cdl(c), f"CDL of {c}")) for c in logic + [tap] + fills]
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
    cs = corners()
    if a.corner not in cs:
        raise Fail(f"corner {a.corner} not in library.tcl")
    c = cs[a.corner]
    spef = p.out / f"block_{a.corner}.spef"
    if a.spef:
        spef = need_file(a.spef, "SPEF")
    else:
        need_tool("openroad")
        spef.unlink(missing_ok=True)
        odb = need_file(p.blk / "block.odb", "routed block database")
        r = run(["openroad", "-no_init", "-exit", str(HERE / "rcx.tcl")], p.out / f"rcx_{a.corner}.log",
                extra_env={"OMP_WAIT_POLICY": "passive", "BLOCK_ODB": str(odb),
                           "BLOCK_CORNER": a.corner, "BLOCK_SPEF": str(spef)})
        if r.returncode != 0:
            raise Fail(f"extract_parasitics exited {r.returncode}")
        need_file(spef, "SPEF")
    lib = need_file(a.lib or p.lib(c["suffix"]), f"Liberty {c['suffix']}")
    sdc = need_file(a.sdc or HERE / "block.sdc", "SDC")
    netlist = need_file(a.netlist or p.blk / f"{DESIGN}.v", "synthesised netlist")
    log = p.out / f"sta_{a.corner}.log"
    written = p.out / f"sta_{a.corner}.sdc"
    written.unlink(missing_ok=True)
    r = run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "sta.tcl")], log,
            extra_env={"BLOCK_NETLIST": str(netlist), "BLOCK_TOP": DESIGN, "BLOCK_LIB": str(lib),
                       "BLOCK_SDC": str(sdc), "BLOCK_SPEF": str(spef), "BLOCK_CORNER": a.corner,
                       "BLOCK_SDC_OUT": str(written)})
    rep.append(f"corner {a.corner} liberty {lib.name} rc {c['rc']}")
    judge_sta(r.returncode, r.stdout + r.stderr, a.corner, rep, written)


def judge_sta(rc, text, corner, rep, written_sdc):
    """OpenSTA's run at one corner: no warning or error, the corner's Liberty, complete
    constraints (check_setup), §10's constraints as OpenSTA holds them (written_sdc, from
    write_sdc), no black box, parasitics on every driver, slacks met and constrained."""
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
    errs += judge_liberty_read(text, corner, rep)
    ports = re.findall(r"^port (\S+) (\S+)$", text, re.M)
    w = pathlib.Path(written_sdc)
    if not w.is_file() or w.stat().st_size == 0:
        errs.append(f"sdc read: OpenSTA wrote back no constraints ({w.name})")
    else:
        errs += judge_sdc(w.read_text(), ports, rep)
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
        rep += [f"error {e[:2000]}" for e in errs]
        raise Fail("; ".join(e[:300] for e in errs[:8]))


# The Liberty OpenSTA read: its name, and the operating conditions it analyses at, against the
# corner's line of library.tcl (Library specification, §6); the SDC's figures are in its units.
LIB_UNITS = {"time": "1ns", "capacitance": "1pF"}


def judge_liberty_read(text, corner, rep):
    errs = []
    c = corners().get(corner)
    if c is None:
        return [f"corner {corner} not in library.tcl"]
    m = re.findall(r"^liberty (\S+) (\S+) (\S+)$", text, re.M)
    if len(m) != 1:
        return [f"liberty: {len(m)} liberty lines, expected one"]
    name, vdd, temp = m[0]
    rep.append(f"liberty {name} vdd {vdd} temperature {temp}")
    if name != f"irsc_{TEMPLATE}__{c['suffix']}":
        errs.append(f"liberty: read {name}, corner {corner} is irsc_{TEMPLATE}__{c['suffix']}")
    try:
        for what, got, want in (("VDD", float(vdd), c["vdd"]), ("temperature", float(temp), c["temp"])):
            # OpenSTA holds them as single-precision floats.
            if not math.isclose(got, want, rel_tol=1e-6, abs_tol=1e-6):
                errs.append(f"liberty: {what} {got:g}, corner {corner} says {want:g}")
    except ValueError:
        errs.append(f"liberty: cannot read {m[0]}")
    u = re.search(r"^units_begin\n(.*?)^units_end$", text, re.S | re.M)
    if not u:
        return errs + ["liberty: no units section"]
    units = dict(l.split() for l in u.group(1).splitlines() if len(l.split()) == 2)
    for k, v in LIB_UNITS.items():
        if units.get(k) != v:
            errs.append(f"liberty: {k} unit {units.get(k)}, the SDC's figures are in {v}")
    return errs


# Library specification, §10: the block's timing constraints. The sta step has OpenSTA write
# back the constraints it holds after reading the SDC (write_sdc: one line per port, in the
# Liberty's units, ns and pF, checked above); judge_sdc judges those against these values, so
# that a constraint OpenSTA did not take, or took otherwise than written, is judged as taken.
SDC_CLOCK = "clk"               # §10: the clock
SDC_CLOCK_VIRTUAL = True        # §10: a virtual clock, the block has no clock port
SDC_PERIOD_NS = 10.0            # §10: its period
SDC_INPUT_DELAY_NS = 2.0        # §10: against SDC_CLOCK, on every data input
SDC_OUTPUT_DELAY_NS = 2.0       # §10: against SDC_CLOCK, on every data output
SDC_UNCERTAINTY_NS = 0.10       # §10: clock uncertainty, of SDC_CLOCK
SDC_DERATE_LATE = 1.05          # §10: derates
SDC_DERATE_EARLY = 0.95
SDC_MAX_TRANSITION_NS = 1.5     # §10: max transition, on the design
SDC_LOAD_PF = 0.005             # §10: output load, on every data output
SDC_DRIVING_CELL = "ir_inv_1"   # §10: driving cell, on every data input (from its output pin)
# Digits write_sdc writes after the point: a figure equals §10's when it prints alike.
SDC_DIGITS = 6
# The items by the names the tests' table (tests/block_util.py) gives them; "all_inputs" and
# "all_outputs" stand for every data input and every data output.
SDC_SPEC = {
    "clock": SDC_CLOCK, "clock_virtual": SDC_CLOCK_VIRTUAL, "period": SDC_PERIOD_NS,
    "input_delay": SDC_INPUT_DELAY_NS, "input_delay_clock": SDC_CLOCK,
    "input_delay_ports": "all_inputs",
    "output_delay": SDC_OUTPUT_DELAY_NS, "output_delay_clock": SDC_CLOCK,
    "output_delay_ports": "all_outputs",
    "uncertainty": SDC_UNCERTAINTY_NS, "uncertainty_clock": SDC_CLOCK,
    "derate_late": SDC_DERATE_LATE, "derate_early": SDC_DERATE_EARLY,
    "max_transition": SDC_MAX_TRANSITION_NS,
    "load": SDC_LOAD_PF, "load_ports": "all_outputs",
    "driving_cell": SDC_DRIVING_CELL, "driving_ports": "all_inputs",
}

_NUM = r"(\S+)"
_NAME = r"\{?([^\s{}\[\]]+)\}?"
_PORTS = r"\[get_ports (\{[^{}]*\}|\S+)\]"
SDC_LINES = {
    "design": rf"current_design {_NAME}",
    "clock": rf"create_clock -name {_NAME} -period {_NUM}(?: {_PORTS})?",
    "uncertainty": rf"set_clock_uncertainty {_NUM} {_NAME}",
    "delay": rf"set_(input|output)_delay {_NUM} -clock \[get_clocks {_NAME}\](?: -add_delay)? {_PORTS}",
    "load": rf"set_load -pin_load {_NUM} {_PORTS}",
    "driving": (rf"set_driving_cell -lib_cell {_NAME} -pin {_NAME} -input_transition_rise {_NUM} "
                rf"-input_transition_fall {_NUM} {_PORTS}"),
    "derate": rf"set_timing_derate -(early|late) {_NUM}",
    "max_transition": rf"set_max_transition {_NUM} \[current_design\]",
}


def _port_list(obj):
    return obj[1:-1].split() if obj.startswith("{") else [obj]


def output_pins(cell, top=TOP):
    """A cell's output pins, from its description's `pin NAME output ...` lines."""
    return re.findall(r"^\s*pin\s+(\S+)\s+output\b", library.description(cell, top).read_text(), re.M)


def judge_sdc(text, ports, rep):
    """Errors ("sdc ITEM: ...") of the constraints OpenSTA wrote back (text) against §10,
    given the design's ports [(name, direction)]. Every line must be read; a line of another
    form is an error, never skipped."""
    errs = []

    def err(item, msg):
        errs.append(f"sdc {item}: {msg}")

    def fmt(v):
        return f"{v:.{SDC_DIGITS}f}"

    def same(tok, spec):
        try:
            return fmt(float(tok)) == fmt(spec)
        except ValueError:
            return False

    ins = [n for n, d in ports if d == "input"]
    outs = [n for n, d in ports if d == "output"]
    odd = [f"{n} ({d})" for n, d in ports if d not in ("input", "output")]
    if odd:
        err("ports", f"ports neither input nor output: {odd}")
    if not ins or not outs:
        err("ports", f"the design's ports were not listed (inputs {ins}, outputs {outs})")
    clocks, uncert, loads, drives, maxtr, designs = {}, {}, {}, {}, [], []
    delays = {"input": {}, "output": {}}
    derates = {"early": [], "late": []}
    # write_sdc breaks a long command with a backslash at the line's end.
    for line in re.sub(r"\\\n", " ", text).splitlines():
        s = " ".join(line.split())
        if not s or s.startswith("#"):
            continue
        for kind, rx in SDC_LINES.items():
            m = re.fullmatch(rx, s)
            if m:
                break
        else:
            err("read", f"cannot read {s!r}")
            continue
        g = m.groups()
        if kind == "design":
            designs.append(g[0])
        elif kind == "clock":
            if g[0] in clocks:
                err("clock", f"{g[0]} created twice")
            clocks[g[0]] = (g[1], _port_list(g[2]) if g[2] else [])
        elif kind == "uncertainty":
            uncert.setdefault(g[1], []).append(g[0])
        elif kind == "delay":
            for pn in _port_list(g[3]):
                delays[g[0]].setdefault(pn, []).append((g[1], g[2]))
        elif kind == "load":
            for pn in _port_list(g[1]):
                loads.setdefault(pn, []).append(g[0])
        elif kind == "driving":
            for pn in _port_list(g[4]):
                drives.setdefault(pn, []).append(g[:4])
        elif kind == "derate":
            derates[g[0]].append(g[1])
        elif kind == "max_transition":
            maxtr.append(g[0])

    if designs != [DESIGN]:
        err("read", f"constraints of designs {designs}, not of {DESIGN} alone")
    # A port a clock is defined on is no data port (its driving cell is judged all the same).
    clock_ports = {pn for _, cps in clocks.values() for pn in cps}
    data_ins = [pn for pn in ins if pn not in clock_ports]

    def by_value(item, entries, spec, ports_word):
        """entries {port: [tok]}: one error per figure that differs from spec."""
        bad = {}
        for pn, toks in entries.items():
            for tok in toks:
                if not same(tok, spec):
                    bad.setdefault(tok, []).append(pn)
        for tok, pns in sorted(bad.items()):
            err(item, f"got {tok}, §10: {fmt(spec)} on {ports_word} {' '.join(sorted(pns))}")

    def cover(item, entries, want, what):
        missing = [pn for pn in want if pn not in entries]
        extra = sorted(set(entries) - set(want))
        twice = sorted(pn for pn, v in entries.items() if len(v) > 1)
        if missing:
            err(item, f"none on {' '.join(missing)}, §10: on every {what}")
        if extra:
            err(item, f"on {' '.join(extra)}, not a {what}")
        if twice:
            err(item, f"given more than once on {' '.join(twice)}")

    # Clock: clk alone, virtual, its period.
    if sorted(clocks) != [SDC_CLOCK]:
        err("clock", f"clocks {sorted(clocks)}, §10: {SDC_CLOCK} alone")
    if SDC_CLOCK in clocks:
        per, cports = clocks[SDC_CLOCK]
        rep.append(f"sdc clock {SDC_CLOCK} period {per} ports {' '.join(cports) or '-'}")
        if SDC_CLOCK_VIRTUAL and cports:
            err("clock_virtual", f"{SDC_CLOCK} on ports {' '.join(cports)}, §10: virtual")
        if not same(per, SDC_PERIOD_NS):
            err("period", f"got {per}, §10: {fmt(SDC_PERIOD_NS)}")
    # Uncertainty of clk.
    rep.append("sdc uncertainty " + (" ".join(f"{c} {' '.join(v)}" for c, v in sorted(uncert.items())) or "-"))
    others = sorted(set(uncert) - {SDC_CLOCK})
    if others:
        err("uncertainty_clock", f"uncertainty of {' '.join(others)}, §10: of {SDC_CLOCK}")
    if SDC_CLOCK not in uncert:
        if not others:
            err("uncertainty", f"none on {SDC_CLOCK}, §10: {fmt(SDC_UNCERTAINTY_NS)}")
    else:
        if len(uncert[SDC_CLOCK]) > 1:
            err("uncertainty", f"given {len(uncert[SDC_CLOCK])} times on {SDC_CLOCK}")
        for tok in uncert[SDC_CLOCK]:
            if not same(tok, SDC_UNCERTAINTY_NS):
                err("uncertainty", f"got {tok}, §10: {fmt(SDC_UNCERTAINTY_NS)}")
    # Input and output delays: against clk, on every data port of the direction.
    for d, want, spec in (("input", data_ins, SDC_INPUT_DELAY_NS), ("output", outs, SDC_OUTPUT_DELAY_NS)):
        item, got = f"{d}_delay", delays[d]
        rep.append(f"sdc {item} " + " ".join(sorted({f"{t}@{c}" for v in got.values() for t, c in v}))
                   + f" on {len(got)} ports")
        cover(f"{item}_ports", {pn: [c for _, c in v] for pn, v in got.items()}, want, f"data {d}")
        wrong = sorted({c for v in got.values() for _, c in v} - {SDC_CLOCK})
        for c in wrong:
            pns = sorted(pn for pn, v in got.items() if any(cc == c for _, cc in v))
            err(f"{item}_clock", f"against {c} on {' '.join(pns)}, §10: against {SDC_CLOCK}")
        by_value(item, {pn: [t for t, _ in v] for pn, v in got.items()}, spec, "ports")
    # Output load on every data output.
    rep.append("sdc load " + " ".join(sorted({t for v in loads.values() for t in v})) + f" on {len(loads)} ports")
    cover("load_ports", loads, outs, "data output")
    by_value("load", loads, SDC_LOAD_PF, "ports")
    # Driving cell on every data input, from the cell's output pin.
    rep.append("sdc driving_cell " + " ".join(sorted({f"{e[0]}/{e[1]}" for v in drives.values() for e in v}))
               + f" on {len(drives)} ports")
    cover("driving_ports", drives, ins, "input")
    pins = output_pins(SDC_DRIVING_CELL)
    if len(pins) != 1:
        err("driving_cell", f"{SDC_DRIVING_CELL} has output pins {pins}, expected one")
    for cell, pin, rise, fall in sorted({e for v in drives.values() for e in v}):
        pns = " ".join(sorted(pn for pn, v in drives.items() if (cell, pin, rise, fall) in v))
        if cell != SDC_DRIVING_CELL:
            err("driving_cell", f"{cell} on {pns}, §10: {SDC_DRIVING_CELL}")
        elif pin not in pins:
            err("driving_cell", f"{cell} from pin {pin} on {pns}, §10: from its output {pins}")
        if not (same(rise, 0.0) and same(fall, 0.0)):
            # §10 gives no input transition for the driving cell: OpenSTA's default, 0.
            err("driving_cell", f"input transition {rise}/{fall} on {pns}, §10 gives none")
    # Derates, max transition.
    for side, spec in (("late", SDC_DERATE_LATE), ("early", SDC_DERATE_EARLY)):
        toks = derates[side]
        rep.append(f"sdc derate_{side} {' '.join(toks) or '-'}")
        if len(toks) != 1:
            err(f"derate_{side}", f"given {len(toks)} times, §10: {fmt(spec)} once")
        for tok in toks:
            if not same(tok, spec):
                err(f"derate_{side}", f"got {tok}, §10: {fmt(spec)}")
    rep.append(f"sdc max_transition {' '.join(maxtr) or '-'}")
    if len(maxtr) != 1:
        err("max_transition", f"given {len(maxtr)} times on the design, §10: {fmt(SDC_MAX_TRANSITION_NS)} once")
    for tok in maxtr:
        if not same(tok, SDC_MAX_TRANSITION_NS):
            err("max_transition", f"got {tok}, §10: {fmt(SDC_MAX_TRANSITION_NS)}")
    return errs


STEP_REPORTS = ["synth", "pnr", "gds", "drc_magic", "drc_klayout", "drc_lydrc", "lvs"]


def worst(values):
    """The least slack of a {corner: slack} map, with its corner."""
    if not values:
        raise Fail("no slack to judge")
    c = min(values, key=lambda k: values[k])
    return c, values[c]


def step_summary(p, a, rep):
    names = STEP_REPORTS + [f"sta_{c}" for c in corners()]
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
         "drc-klayout": step_drc_klayout, "drc-lydrc": step_drc_lydrc, "lvs": step_lvs, "sta": step_sta, "summary": step_summary}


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
    name = {"drc-magic": "drc_magic", "drc-klayout": "drc_klayout",
            "drc-lydrc": "drc_lydrc"}.get(a.step, a.step)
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
    except Exception as e:  # noqa: BLE001  a crash is a FAIL, and the report is written
        rep.append(f"verdict: FAIL (crash: {type(e).__name__}: {' '.join(str(e).split())[:400]})")
        code = 1
    rpt.write_text("\n".join(rep) + "\n")
    print(f"{rpt}: {rep[-1]}")
    return code


if __name__ == "__main__":
    sys.exit(main())
