#!/usr/bin/env python3
"""The release report (Library specification, §11): one short Markdown file per release.

    report.py write --release N --out FILE [--build DIR]
    report.py compare COMMITTED REGENERATED

`write` reads what `make report` and the main job saved under BUILD (nothing is simulated
here) and writes the report:
  - every cell of library.tcl in every template beside its nearest kit cell (bench/pairs.txt),
    on the same bench (bench/compare.py: BUILD/report/bench/{<t>,kit}/<cell>/compare.json) at
    REPORT_CORNER: area, the named arc's delay for the output's rise and fall, energy per cycle,
    leakage (its mean over the input states, and per state), with ratios cell / kit cell and
    the kit's own Liberty beside the kit cell;
  - the T238 / T272 area of each cell, with the area goals of AREA_GOALS;
  - the delay cell (DELAY_CELL) at each corner of its pair, with its mismatch sigma
    (BUILD/<t>/<cell>/mismatch_<corner>.json, the kit cell's under BUILD/kit/<cell>/, written by
    char/mismatch.py), delay per um^2 and sigma/mean, beside its kit cell, and its goals;
  - the latch (LATCH_CELL) beside its kit cell (the kit cell alone while the latch is not built);
  - the cost of characterization: core-seconds per cell x template x corner, from
    BUILD/<t>/char/<cell>__<suffix>.cost.json (the characterizer's), with the two-pin goal;
  - the pictures `make report` draws (bench/pictures.py), what was not measured and why, and
    every run: its command, the last commit that changed the sources its figures depend on
    (`git log -1 -- <sources>`, so that the report committed afterwards stays true), its date.
Anything missing is written "not measured" and its reason listed; a run that failed, or a saved
result that cannot be read, also makes `write` exit 1 (the report is still written).

`compare` holds a committed report to a regenerated one, as §8 holds Liberty: each time figure
(ps) within 1 % or 0.5 ps, whichever is larger, each other figure within 1 %; keys, text, prose
and run commands equal; a row missing on either side, a line neither can read, a report cut
short or garbled: each a difference. Core-seconds and the goal judged on them are timings of
the machine that ran them: their form is checked, not their value (the run counts are held
equal). Dates and commits: their form only. Exit 0 only when there is no difference.
"""
import argparse
import datetime
import importlib.util
import json
import math
import pathlib
import re
import statistics
import sys

HERE = pathlib.Path(__file__).resolve().parent
TOP = HERE.parent
sys.path.insert(0, str(TOP))
sys.path.insert(0, str(TOP / "signoff"))
sys.path.insert(0, str(HERE))
import library  # noqa: E402
from tool import ToolError, run_tool  # noqa: E402

_spec = importlib.util.spec_from_file_location("compare_bench", HERE / "compare.py")
compare = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(compare)
import pictures  # noqa: E402  (bench/pictures.py: the hold gate's cells and corners)

PAIRS = HERE / "pairs.txt"
BEFORE_BAND = HERE / "t272_before_band.txt"   # issue 13: T272 figures before its HVTP band
REPORT_CORNER = "tt"
REF_TEMPLATE, DENSE_TEMPLATE = "t272", "t238"   # §4: the area ratio is T238 over T272
DELAY_CELL = "ir_dly4_1"                        # §11, release 1: with its mismatch sigma
LATCH_CELL = "ir_dlat_1"                        # §11, release 1: beside the kit's dlxtp_1
AREA_RATIO_MAX = 0.875
AREA_GOALS = {"ir_c2_1": "issue 6", "ir_dly4_1": "issue 7"}   # T238 at most 0.875 x T272
COST_GOAL_S = 60.0        # issue 7: a two-pin cell's corners in at most 60 core-seconds
COST_GOAL_PINS = 2
TIME_TOL_PS = 0.5         # §8, as Liberty: times within 1 % or 0.5 ps
REL_TOL = 0.01
GIT_LIMIT_S = 60
NA = "—"
NOT_MEASURED = "not measured"
NOT_BUILT = "not built"
MARKER = re.compile(rf"{NA}|{NOT_MEASURED}|{NOT_BUILT}")

# Sources each kind of figure depends on (repo-relative); the run's commit is the last that
# changed any of them.
BENCH_SOURCES = ["bench/compare.py", "bench/compare.sp", "bench/pairs.txt", "library.py",
                 "library.tcl", "char/logcheck.py", "signoff/tool.py", "signoff/liberty/libparse.py"]
EXTRACT_SOURCES = ["signoff/extract.sh", "signoff/extract.tcl", "signoff/tool.sh"]
KIT_SOURCES = BENCH_SOURCES + EXTRACT_SOURCES + ["bench/kit_gds.tcl"]
MISMATCH_SOURCES = ["char/mismatch.py", "char/bench.py", "char/bench"]


def cell_sources(cell):
    return [f"cells/{cell}/{cell}.tcl", "retarget", "templates"] + EXTRACT_SOURCES


class ReportError(Exception):
    pass


# ---- the report's form: sections and tables, shared by the writer and the reader ----------

def sections(corners=None, pairs=None):
    """[(heading, [(column, kind)] or None)] in the report's order. Kinds: key (part of the
    row's name), text, fig (a figure: a time when its column or its row's figure ends in
    ' ps'), states (name: figure; ...), runs, count (an integer, equal), cost (core-seconds:
    form only), outcome (equal), costgoal (form only), command, commit, date."""
    corners = list(corners or library.corners())
    pairs = pairs or read_pairs()
    dly_kit = pairs[DELAY_CELL]["kit"] if DELAY_CELL in pairs else "its kit cell"
    lat_kit = pairs[LATCH_CELL]["kit"] if LATCH_CELL in pairs else "its kit cell"
    ref, dense = REF_TEMPLATE.upper(), DENSE_TEMPLATE.upper()
    return [
        (f"Cells beside the nearest kit cell, at {REPORT_CORNER}",
         [("cell", "key"), ("template", "key"), ("figure", "key"), ("value", "fig"),
          ("kit cell", "text"), ("kit value", "fig"), ("ratio", "fig"), ("kit Liberty", "fig"),
          ("runs", "runs")]),
        (f"Leakage per input state, at {REPORT_CORNER}",
         [("cell", "key"), ("template", "key"), ("nW per input state", "states"),
          ("kit cell", "text"), ("kit nW per input state", "states"),
          ("kit Liberty nW per state", "states"), ("runs", "runs")]),
        (f"Area, {dense} beside {ref}",
         [("cell", "key"), (f"{ref} um^2", "fig"), (f"{dense} um^2", "fig"),
          (f"{dense}/{ref}", "fig"), ("goal", "outcome"), ("runs", "runs")]),
        (f"{DELAY_CELL} beside {dly_kit}",
         [("cell", "key"), ("template", "key"), ("corner", "key"), ("area um^2", "fig"),
          ("rise ps", "fig"), ("fall ps", "fig"), ("ps per um^2", "fig"),
          ("sigma rise ps", "fig"), ("sigma fall ps", "fig"), ("sigma/mean", "fig"),
          ("runs", "runs")]),
        (f"{DELAY_CELL} goals (issue 7)",
         [("goal", "key"), ("corner", "key"), (f"{DELAY_CELL}, {ref}", "fig"), ("bound", "fig"),
          ("result", "outcome"), ("runs", "runs")]),
        (f"{LATCH_CELL} beside {lat_kit}",
         [("cell", "key"), ("arc", "key"), ("corner", "key"), ("area um^2", "fig"),
          ("rise ps", "fig"), ("fall ps", "fig"), ("energy per cycle fJ", "fig"),
          ("nW per input state", "states"), ("kit Liberty rise ps", "fig"),
          ("kit Liberty fall ps", "fig"), ("runs", "runs")]),
        ("Cost of characterization",
         [("cell", "key"), ("template", "key"), ("signal pins", "count")]
         + [(f"{k} core-s", "cost") for k in corners]
         + [("all corners core-s", "cost"), ("ngspice runs", "count"), ("goal", "costgoal"),
            ("runs", "runs")]),
        (f"{ref} before and after its HVTP band (issue 13)",
         [("item", "key"), ("figure", "key"), ("before", "fig"), ("after", "fig"),
          ("after/before", "fig"), ("runs", "runs")]),
        ("Pictures (drawn by make report under build/report/, not committed)", None),
        ("Not measured", None),
        ("Runs", [("run", "key"), ("command", "command"), ("commit", "commit"), ("date", "date")]),
    ]


# ---- inputs -------------------------------------------------------------------------------

def read_pairs(path=PAIRS):
    """{cell: {kit, area_only, arc, side, kit_arc, kit_side, corners, settle_ns, leak_only}}
    from bench/pairs.txt."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    out = {}
    known = library.corners()
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("#"):
            continue
        f = s.split()
        where = f"{path.name}:{n}"
        if f[0] != "pair" or len(f) != 10:
            raise ReportError(f"{where}: cannot read {s!r} (pair CELL ARC SIDE KIT_CELL KIT_ARC "
                              f"KIT_SIDE CORNERS SETTLE_NS LEAK_ONLY)")
        cell, arc, side, kit, karc, kside, corners, settle, leak = f[1:]
        if cell in out:
            raise ReportError(f"{where}: cell {cell} paired twice")
        if not re.fullmatch(rf"{compare.KIT_LIB}__\w+", kit):
            raise ReportError(f"{where}: {kit} is not a {compare.KIT_LIB} cell")
        area = arc == "area"
        if area != (karc == "area"):
            raise ReportError(f"{where}: one cell of the pair is timed, the other is not")
        p = {"kit": kit, "area_only": area}
        if area:
            if (side, kside, corners, settle, leak) != ("-",) * 5:
                raise ReportError(f"{where}: an area-only pair takes `-` for sides, corners, window")
        else:
            try:
                p["arc"], p["kit_arc"] = compare.parse_arc(arc), compare.parse_arc(karc)
                p["side"] = compare.parse_side([side] if side != "-" else [])
                p["kit_side"] = compare.parse_side([kside] if kside != "-" else [])
                p["settle_ns"] = float(settle)
                p["leak_only"] = compare.parse_side([leak] if leak != "-" else [])
            except (compare.BenchError, ValueError) as e:
                raise ReportError(f"{where}: {e}")
            p["corners"] = corners.split(",")
            bad = [k for k in p["corners"] if k not in known]
            if bad or len(set(p["corners"])) != len(p["corners"]):
                raise ReportError(f"{where}: corners {corners}: not corners of library.tcl, "
                                  f"or one given twice")
            if REPORT_CORNER not in p["corners"]:
                raise ReportError(f"{where}: corners {corners} lack {REPORT_CORNER}, the corner "
                                  f"every cell is compared at")
            if not p["settle_ns"] > 0:
                raise ReportError(f"{where}: window {settle} ns is not positive")
        out[cell] = p
    if not out:
        raise ReportError(f"{path}: names no pair")
    return out


def rel(path):
    return compare.shown(path)


def fmt(x):
    """A figure as the report writes it: four significant digits (1 % needs three)."""
    if x is None:
        return NOT_MEASURED
    if not math.isfinite(x):
        raise ReportError(f"figure {x} is not finite")
    return f"{x:.4g}"


def fmt_area(x):
    return NOT_MEASURED if x is None else f"{x:.4f}"


def utc_date(ts):
    return datetime.datetime.fromtimestamp(ts, datetime.timezone.utc).strftime("%Y-%m-%d")


class Inputs:
    """What the report reads, with the runs it names, what it could not measure and what
    failed."""

    def __init__(self, build):
        self.build = pathlib.Path(build)
        self.runs = []          # [(command, commit, date)]
        self.missing = []       # [(what, why)]
        self.failed = []        # reasons make the step fail

    # -- runs --
    def run(self, command, sources, date):
        command = command.replace(str(TOP) + "/", "")
        key = (command, source_commit(sources), date)
        if key not in self.runs:
            self.runs.append(key)
        return f"R{self.runs.index(key) + 1}"

    def not_measured(self, what, why):
        if (what, why) not in self.missing:
            self.missing.append((what, why))

    # -- saved results --
    def bench(self, where, cell, sources):
        """(result, run id) of the report's bench run on the cell, or (None, None)."""
        p = self.build / "report" / "bench" / where / cell / "compare.json"
        what = f"{cell} ({where})" if where != "kit" else cell
        if not p.is_file():
            self.not_measured(what, f"no bench result {rel(p)} (`make report` runs it)")
            self.failed.append(f"{rel(p)}: missing")
            return None, None
        try:
            d = json.loads(p.read_text())
            verdict, fails = d["verdict"], d["failures"]
        except (OSError, ValueError, KeyError, TypeError) as e:
            self.not_measured(what, f"bench result {rel(p)} unreadable")
            self.failed.append(f"{rel(p)}: unreadable: {e}")
            return None, None
        if verdict != "PASS" or fails:
            first = (fails[0] if fails else f"verdict {verdict}").splitlines()[0]
            self.not_measured(what, f"the bench failed ({rel(p.with_suffix('.rpt'))}: {first})")
            self.failed.append(f"{rel(p)}: {first}")
            return None, None
        try:
            rid = self.run(d["run"]["command"], sources, d["run"]["date"][:10])
        except (KeyError, TypeError) as e:
            self.failed.append(f"{rel(p)}: no run named ({e})")
            return None, None
        return d, rid

    def mismatch(self, path, cell, sources):
        """(stats {rise, fall: {mean_ps, sigma_ps}}, run id) of a mismatch run, or (None, None).
        A file not written is not measured; one written by a failed run, or unreadable, fails."""
        path = pathlib.Path(path)
        if not path.is_file():
            self.not_measured(f"mismatch sigma of {cell}",
                              "no mismatch_<corner>.json in its build folder (build/<t>/<cell>/, "
                              "build/kit/<cell>/): `make mismatch` (char/mismatch.py) writes them; "
                              "not run in this build")
            return None, None
        try:
            d = json.loads(path.read_text())
            ok = d["verdict"] == "PASS" and not d["failures"]
            stats = {e: {"mean_ps": float(d["stats"][e]["mean_ps"]),
                         "sigma_ps": float(d["stats"][e]["sigma_ps"])} for e in ("rise", "fall")} if ok else None
            rid = self.run(d["run"]["command"], sources, d["run"]["date"][:10]) if ok else None
        except (OSError, ValueError, KeyError, TypeError) as e:
            self.not_measured(f"mismatch sigma of {cell}", f"{rel(path)} unreadable")
            self.failed.append(f"{rel(path)}: unreadable: {e}")
            return None, None
        if not ok:
            first = (d["failures"] or [f"verdict {d['verdict']}"])[0].splitlines()[0]
            self.not_measured(f"mismatch sigma of {cell}", f"the mismatch run failed ({rel(path)}: {first})")
            self.failed.append(f"{rel(path)}: {first}")
            return None, None
        for e, st in stats.items():
            if not (st["mean_ps"] > 0 and st["sigma_ps"] > 0):
                self.failed.append(f"{rel(path)}: {e}: mean or sigma not positive")
                self.not_measured(f"mismatch sigma of {cell}", f"{rel(path)}: {e}: mean or sigma not positive")
                return None, None
        return stats, rid

    def cost(self, cell, template, corner):
        """The characterizer's cost record of one run, or None."""
        p = self.build / template / "char" / f"{cell}__{library.suffix(corner)}.cost.json"
        if not p.is_file():
            self.not_measured("cost of characterization",
                              f"no {rel(self.build)}/<t>/char/<cell>__<suffix>.cost.json: the "
                              f"characterizer writes none in this build")
            return None
        try:
            d = json.loads(p.read_text())
            if (d["cell"], d["template"], d["corner"]) != (cell, template, corner):
                raise ValueError(f"names {d['cell']} {d['template']} {d['corner']}")
            core, runs = float(d["core_seconds"]), d["ngspice_runs"]
            float(d["wall_seconds"])
            if not (core > 0 and math.isfinite(core)) or not isinstance(runs, int) or runs < 0:
                raise ValueError(f"core_seconds {core}, ngspice_runs {runs!r}")
        except (OSError, ValueError, KeyError, TypeError) as e:
            self.not_measured(f"cost of {cell} ({template}, {corner})", f"{rel(p)} unreadable")
            self.failed.append(f"{rel(p)}: unreadable: {e}")
            return None
        return {"core_s": core, "runs": runs, "mtime": p.stat().st_mtime}


def source_commit(sources):
    """The last commit that changed any of the sources (short hash), with a mark when some of
    them differ from it."""
    paths = [str(s) for s in sources]
    try:
        log = run_tool(["git", "log", "-1", "--format=%h", "--"] + paths, GIT_LIMIT_S, cwd=TOP)
        st = run_tool(["git", "status", "--porcelain", "--"] + paths, GIT_LIMIT_S, cwd=TOP)
    except ToolError as e:
        raise ReportError(str(e))
    if log.returncode != 0 or st.returncode != 0:
        raise ReportError(f"git: cannot name the commit of {paths}: {(log.stderr + st.stderr).strip()}")
    h = log.stdout.strip()
    if not h:
        return "not committed"
    return h + (" with uncommitted changes" if st.stdout.strip() else "")


# ---- figures ------------------------------------------------------------------------------

def ratio(a, b):
    return a / b if a is not None and b not in (None, 0) else None


def leak_by_state(corner_result):
    """[(state name, nW)] in the bench's order; a held state is one entry per held value."""
    return [(compare.state_name(lk["state"], lk["held"]), lk["nw"]) for lk in corner_result["leakage"]]


def leak_mean(corner_result):
    """Mean leakage over the input states, each state counted once (a state that holds either
    output value counts as the mean of the two)."""
    groups = {}
    for lk in corner_result["leakage"]:
        groups.setdefault(tuple(sorted(lk["state"].items())), []).append(lk["nw"])
    return statistics.fmean(statistics.fmean(v) for v in groups.values())


def delay_per_area(rise_ps, fall_ps, area):
    """ps per um^2 of the slower-to-pad edge: the smaller of the two delays over the area."""
    if None in (rise_ps, fall_ps, area):
        return None
    return min(rise_ps, fall_ps) / area


def spread(stats):
    """sigma/mean of the edge that spreads most, or None."""
    if stats is None:
        return None
    return max(stats[e]["sigma_ps"] / stats[e]["mean_ps"] for e in ("rise", "fall"))


def outcome(value, bound, at_most):
    """met / not met / not measured; judged at 9 significant digits, so that a ratio of
    rounded sizes equal to its bound (2.38 / 2.72 = 0.875) is not put past it by round-off."""
    if value is None or bound is None:
        return NOT_MEASURED
    v, b = float(f"{value:.9g}"), float(f"{bound:.9g}")
    return "met" if (v <= b if at_most else v >= b) else "not met"


def states_text(items):
    return "; ".join(f"{n}: {fmt(v)}" for n, v in items) if items else NOT_MEASURED


def arc_text(arc, side):
    s = f"{arc[0]}->{arc[1]}"
    return s + (f" ({compare.state_name(side)})" if side else "")


def runs_text(*ids):
    ids = [i for i in ids if i]
    return ", ".join(dict.fromkeys(ids)) or NA


# ---- the writer ---------------------------------------------------------------------------

def row(cells):
    return "| " + " | ".join(cells) + " |"


def table(cols, rows):
    return [row([c for c, _ in cols]), "|" + "---|" * len(cols)] + [row(r) for r in rows]


def build_report(release, build, pairs_path=PAIRS):
    """(text, failures)."""
    pairs = read_pairs(pairs_path)
    cells, templates, corners = library.cells(), library.templates(), list(library.corners())
    for t in (REF_TEMPLATE, DENSE_TEMPLATE):
        if t not in templates:
            raise ReportError(f"library.tcl has no template {t}: the area ratio needs it")
    unpaired = [c for c in cells if c not in pairs]
    if unpaired:
        raise ReportError(f"cells of library.tcl without a kit cell in bench/pairs.txt: {unpaired}")
    secs = sections(corners, pairs)
    inp = Inputs(build)
    kit, proj = {}, {}
    for c, p in pairs.items():
        kit[c] = inp.bench("kit", p["kit"], KIT_SOURCES)
        if c in cells:
            for t in templates:
                proj[c, t] = inp.bench(t, c, BENCH_SOURCES + cell_sources(c))
    k0 = REPORT_CORNER
    out = {}

    # Cells beside the nearest kit cell
    rows, leak_rows = [], []
    for c in cells:
        p = pairs[c]
        kd, kr = kit[c]
        ktext = p["kit"] if p["area_only"] else f"{p['kit']} {arc_text(p['kit_arc'], p['kit_side'])}"
        for t in templates:
            d, r = proj[c, t]
            runs = runs_text(r, kr)
            kliba = kd["liberty"][k0] if kd and not p["area_only"] else None
            figs = [("area um^2", d and d["area_um2"], kd and kd["area_um2"],
                     NA if p["area_only"] else kliba and kliba.get("area_um2"))]
            if not p["area_only"]:
                a = arc_text(p["arc"], p["side"])
                dc = d["corners"][k0] if d else None
                kc = kd["corners"][k0] if kd else None
                for e in ("rise", "fall"):
                    figs.append((f"delay {a} {e} ps", dc and dc[f"delay_{e}_ps"],
                                 kc and kc[f"delay_{e}_ps"], kliba and kliba[e]["liberty_ps"]))
                figs.append(("energy per cycle fJ", dc and dc["energy_cycle_fj"],
                             kc and kc["energy_cycle_fj"], NA))
                kleak = kliba["leakage_nw"] if kliba else None
                figs.append(("leakage nW, mean of input states", dc and leak_mean(dc),
                             kc and leak_mean(kc),
                             statistics.fmean(kleak.values()) if kleak else None))
                leak_rows.append([c, t, states_text(dc and leak_by_state(dc)), ktext,
                                  states_text(kc and leak_by_state(kc)),
                                  states_text(kleak and [(f"when {w}", v) for w, v in kleak.items()]),
                                  runs])
            for name, v, kv, lv in figs:
                f = fmt_area if name.startswith("area") else fmt
                rows.append([c, t, name, f(v), ktext, f(kv), fmt(ratio(v, kv)),
                             lv if lv == NA else f(lv), runs])
    out[0] = table(secs[0][1], rows) + [
        "",
        "Leakage differs from the kit cells' by orders of magnitude: the kit's hd cells use hvt "
        "pfets, and this library may not (Library specification, §2: nfet_01v8 and pfet_01v8 "
        "only), so its pfets leak more where they are off. The kit's Liberty leakage is given "
        "beside the bench's on the same kit cell; the two were made with different set-ups and "
        "are not reconciled here. The kit Liberty column gives no energy: the kit's Liberty "
        "holds internal power per edge, not energy per cycle."]
    out[1] = table(secs[1][1], leak_rows) + [
        "",
        "A state in which the cell holds either output value (the C-element with its inputs "
        "apart) is written once per held value; the mean above counts each input state once."]

    # Area, T238 beside T272
    rows = []
    for c in cells:
        (dr, rr), (dd, rd) = proj[c, REF_TEMPLATE], proj[c, DENSE_TEMPLATE]
        ar, ad = dr and dr["area_um2"], dd and dd["area_um2"]
        q = ratio(ad, ar)
        goal = NA
        if c in AREA_GOALS:
            goal = (f"at most {AREA_RATIO_MAX} ({AREA_GOALS[c]}): "
                    f"{outcome(q, AREA_RATIO_MAX, at_most=True)}")
        rows.append([c, fmt_area(ar), fmt_area(ad), fmt(q), goal, runs_text(rr, rd)])
    out[2] = table(secs[2][1], rows)

    # The delay cell beside its kit cell, with mismatch
    rows, goals = [], []
    dp = pairs.get(DELAY_CELL)
    if dp is None or dp["area_only"]:
        raise ReportError(f"bench/pairs.txt: no timed pair for {DELAY_CELL}")
    mm_cell, mm_runs = {}, {}
    built = DELAY_CELL in cells
    for t in (templates if built else []):
        d, r = proj[DELAY_CELL, t]
        for k in dp["corners"]:
            st, mr = inp.mismatch(build_path(build, t, DELAY_CELL, k), f"{DELAY_CELL} ({t})",
                                  MISMATCH_SOURCES + BENCH_SOURCES + cell_sources(DELAY_CELL))
            mm_cell[t, k], mm_runs[t, k] = st, mr
            rows.append(dly_row(DELAY_CELL, t, k, d, st, r, mr))
    if not built:
        rows.append([DELAY_CELL, NA, NA] + [NOT_BUILT] * 7 + [NA])
        inp.not_measured(DELAY_CELL, "not built (not on library.tcl)")
    kd, kr = kit[DELAY_CELL]
    mm_kit = {}
    for k in dp["corners"]:
        st, mr = inp.mismatch(build_path(build, "kit", dp["kit"], k), dp["kit"],
                              MISMATCH_SOURCES + KIT_SOURCES)
        mm_kit[k], mm_runs["kit", k] = st, mr
        rows.append(dly_row(dp["kit"], "kit", k, kd, st, kr, mr))
    out[3] = table(secs[3][1], rows) + [
        "",
        f"Delays from the comparison bench (arc {arc_text(dp['arc'], dp['side'])}, window "
        f"{dp['settle_ns']:g} ns after each edge); ps per um^2 is the smaller of the two delays "
        f"over the area; sigma from the 50-sample mismatch run at the corner's mismatch section "
        f"(Library specification, §6), and sigma/mean that of the edge that spreads most, over "
        f"the mismatch run's own mean."]
    if built:
        d, r = proj[DELAY_CELL, REF_TEMPLATE]
        for k in dp["corners"]:
            dc = d["corners"][k] if d else None
            kc = kd["corners"][k] if kd else None
            v = dc and delay_per_area(dc["delay_rise_ps"], dc["delay_fall_ps"], d["area_um2"])
            b = kc and delay_per_area(kc["delay_rise_ps"], kc["delay_fall_ps"], kd["area_um2"])
            goals.append(["delay per um^2, at least the kit cell's", k, fmt(v), fmt(b),
                          outcome(v, b, at_most=False), runs_text(r, kr)])
        for k in dp["corners"]:
            v, b = spread(mm_cell.get((REF_TEMPLATE, k))), spread(mm_kit.get(k))
            goals.append(["sigma/mean, no larger than the kit cell's", k, fmt(v), fmt(b),
                          outcome(v, b, at_most=True),
                          runs_text(mm_runs.get((REF_TEMPLATE, k)), mm_runs.get(("kit", k)))])
        (dr, rr), (dd, rd) = proj[DELAY_CELL, REF_TEMPLATE], proj[DELAY_CELL, DENSE_TEMPLATE]
        q = ratio(dd and dd["area_um2"], dr and dr["area_um2"])
        goals.append([f"{DENSE_TEMPLATE.upper()} area over {REF_TEMPLATE.upper()}, at most "
                      f"{AREA_RATIO_MAX}", NA, fmt(q), fmt(AREA_RATIO_MAX),
                      outcome(q, AREA_RATIO_MAX, at_most=True), runs_text(rr, rd)])
    out[4] = table(secs[4][1], goals) + [
        "",
        f"The goals of issue 7 for {DELAY_CELL} in {REF_TEMPLATE.upper()}, each against its "
        f"kit cell on the same bench at the same corner."]

    # The latch beside its kit cell
    lp = pairs.get(LATCH_CELL)
    if lp is None or lp["area_only"]:
        raise ReportError(f"bench/pairs.txt: no timed pair for {LATCH_CELL}")
    rows = []
    for k in lp["corners"]:
        if LATCH_CELL in cells:
            for t in templates:
                d, r = proj[LATCH_CELL, t]
                rows.append(latch_row(f"{LATCH_CELL} ({t})", lp["arc"], lp["side"], k, d, None, r))
        else:
            rows.append([LATCH_CELL, arc_text(lp["arc"], lp["side"]), k] + [NOT_BUILT] * 7 + [NA])
        kd, kr = kit[LATCH_CELL]
        rows.append(latch_row(lp["kit"], lp["kit_arc"], lp["kit_side"], k, kd,
                              kd["liberty"][k] if kd else None, kr))
    prose = []
    if LATCH_CELL not in cells:
        inp.not_measured(LATCH_CELL, f"not built yet (not on library.tcl; issue 8): "
                                     f"{lp['kit']}'s figures are given alone")
        prose = ["", f"{LATCH_CELL} is not built yet (issue 8): {lp['kit']} is measured alone, on "
                     f"the arc {arc_text(lp['kit_arc'], lp['kit_side'])} (the latch open). The "
                     f"latch's clock arcs and setup are not measured here; they come with "
                     f"{LATCH_CELL} (issue 8)."]
    inp.not_measured(f"clock arcs and setup of {lp['kit']}", f"not measured by this bench yet; "
                     f"they come with {LATCH_CELL} (issue 8)")
    out[5] = table(secs[5][1], rows) + prose

    # Cost of characterization
    rows = []
    for c in cells:
        pins = library.pins(c)
        n_sig = sum(1 for d, u in pins.values() if u == "signal")
        for t in templates:
            recs = [inp.cost(c, t, k) for k in corners]
            have = [x for x in recs if x]
            total = sum(x["core_s"] for x in have) if len(have) == len(recs) else None
            nruns = sum(x["runs"] for x in have) if len(have) == len(recs) else None
            goal = NA
            if n_sig == COST_GOAL_PINS:
                goal = f"at most {COST_GOAL_S:g}: {outcome(total, COST_GOAL_S, at_most=True)}"
            rid = None
            if have and len(have) == len(recs):
                rid = inp.run(f"char/characterize.py {c} {t} {{{','.join(corners)}}}",
                              ["char"] + cell_sources(c) + [f"cells/{c}"],
                              utc_date(max(x["mtime"] for x in have)))
            rows.append([c, t, str(n_sig)]
                        + [f"{x['core_s']:.1f}" if x else NOT_MEASURED for x in recs]
                        + [f"{total:.1f}" if total is not None else NOT_MEASURED,
                           str(nruns) if nruns is not None else NOT_MEASURED, goal,
                           runs_text(rid)])
    out[6] = table(secs[6][1], rows) + [
        "",
        f"Core-seconds of the characterizer's runs (one ngspice session per cell, template and "
        f"corner, make char), as it records them; the goal (issue 7): a cell with "
        f"{COST_GOAL_PINS} signal pins in at most {COST_GOAL_S:g} core-seconds over its "
        f"{len(corners)} corners. They are timings of the machine that ran them: the report "
        f"test holds each row's run count, not its seconds."]

    # T272 before and after its HVTP band
    out[7] = band_cost(inp, secs[7][1], cells, proj) + [
        "",
        f"Before: {rel(BEFORE_BAND)}, the figures of the report committed before the band (its "
        f"runs named there); after: this report's bench runs at {REPORT_CORNER} and the template "
        f"file. The band (2.53 to 2.72 um, Library specification, §4) keeps every pfet gate "
        f"0.18 um below it (hvtp.4), so the pfet row's top and its widest finger come down."]

    # Pictures
    hold_cells = pictures.hold_module().hold_cells(cells)
    out[8] = [f"- build/report/layout/<template>/<cell>.png: each cell's layout in each template "
              f"({', '.join(templates)}), drawn by KLayout with the kit's layer properties "
              f"(bench/pictures.py)."]
    if hold_cells:
        out[8].append(f"- build/report/hold/<template>/<cell>_<corner>.svg: the hold waveform of "
                      f"{', '.join(hold_cells)} (Library specification, §9) at each corner of its "
                      f"hold gate, drawn from the samples the gate judged "
                      f"(signoff/sim/hold.py).")

    # Not measured
    area_only = [f"{c} and {pairs[c]['kit']}" for c in cells if pairs[c]["area_only"]]
    notes = []
    if area_only:
        notes.append(f"- Delay, energy and leakage of {'; '.join(area_only)}: no signal pin, no "
                     f"arc to time; their area alone is given.")
    for c, p in pairs.items():
        if not p["area_only"] and p["leak_only"]:
            who = [p["kit"]] + ([c] if c in cells else [])
            inp.not_measured(f"leakage of {' and '.join(who)} in the states without "
                             f"{compare.state_name(p['leak_only'])}",
                             "closed, a latch holds a value that no static input sets, and the "
                             "bench's DC solution finds none (bench/pairs.txt LEAK_ONLY); the "
                             f"held states come with {LATCH_CELL} (issue 8)")
    whys = {}
    for what, why in inp.missing:
        whys.setdefault(why, []).append(what)
    for why, whats in whys.items():
        notes.append(f"- {', '.join(dict.fromkeys(whats))}: {why}.")
    out[9] = notes or ["- Nothing: every figure above was measured."]

    # Runs
    out[10] = table(secs[10][1], [[f"R{i}", f"`{cmd}`", commit, date]
                                for i, (cmd, commit, date) in enumerate(inp.runs, 1)])

    k = compare
    text = [f"# Release {release} report", "",
            "Made by `make report` (bench/report.mk, bench/report.py) from saved runs: each row "
            "names its runs, and each run under \"Runs\" its command, the last commit that "
            "changed the sources its figures depend on, and its date (Library specification, "
            "§11).",
            "",
            f"Bench (bench/compare.py, §6 and §11): input slew {k.INPUT_SLEW_NS * 1e3:g} ps "
            f"(20-80 %), {k.LOAD_PF * 1e3:g} fF on every output, the kit's discrete ngspice "
            f"models at each corner of library.tcl, on each cell's own Magic extraction with "
            f"parasitics; a kit cell is read from the kit's GDS into build/kit/ and extracted "
            f"there by the project's own script, never copied into the project. Delay: input "
            f"50 % to output 50 %, with every other input held as bench/pairs.txt gives it. "
            f"Energy per cycle: charge drawn from VPWR times VDD over the input's rise and fall. "
            f"Leakage: VPWR current times VDD in each static input state. Area: the LEF's SIZE. "
            f"Ratio: cell over kit cell. Kit Liberty: the kit's own Liberty at the same corner, "
            f"interpolated at the bench's slew and load."]
    for i, (head, _) in enumerate(secs):
        text += ["", f"## {head}", ""] + out[i]
    return "\n".join(text) + "\n", inp.failed


def read_before_band(path=BEFORE_BAND):
    """{(item, figure): value} from bench/t272_before_band.txt: `before ITEM FIGURE VALUE` lines,
    ITEM a cell or `template`."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    out = {}
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        f = raw.split()
        if not f or f[0].startswith("#"):
            continue
        if f[0] != "before" or len(f) != 4:
            raise ReportError(f"{path.name}:{n}: cannot read {raw!r} (before ITEM FIGURE VALUE)")
        try:
            out[f[1], f[2]] = float(f[3])
        except ValueError:
            raise ReportError(f"{path.name}:{n}: {f[3]!r} is not a number")
    return out


def template_pfet(template):
    """The template's pfet row {ytop, wmax} in um, read through tclsh from the template file."""
    script = (f"source {{{TOP / 'templates' / 'templates.tcl'}}}; "
              f"puts [dict get [ir::templates::get {template}] pfet]\n")
    try:
        r = run_tool(["tclsh"], GIT_LIMIT_S, input=script)
    except ToolError as e:
        raise ReportError(f"template {template}: {e}")
    f = r.stdout.split()
    if r.returncode != 0 or len(f) != 4 or set(f[0::2]) != {"ytop", "wmax"}:
        raise ReportError(f"template {template}: pfet row not read: {r.stderr.strip() or r.stdout!r}")
    return {k: float(v) for k, v in zip(f[0::2], f[1::2])}


# The figures set before and after the band: (report figure, before file's figure, bench key).
BAND_FIGURES = [("area um^2", "area_um2", None), ("delay rise ps", "rise_ps", "delay_rise_ps"),
                ("delay fall ps", "fall_ps", "delay_fall_ps"),
                ("energy per cycle fJ", "energy_fj", "energy_cycle_fj")]


def band_cost(inp, cols, cells, proj):
    """Rows of the T272 before-and-after table: the pfet row, then each cell's figures."""
    before = read_before_band()
    pfet = template_pfet(REF_TEMPLATE)
    rows = []
    for fig, key, name in (("pfet row top um", "pfet_ytop_um", "ytop"),
                           ("pfet widest finger um", "pfet_wmax_um", "wmax")):
        b = before.get(("template", key))
        rows.append(["template", fig, fmt(b), fmt(pfet[name]), fmt(ratio(pfet[name], b)), NA])
    for c in cells:
        d, r = proj[c, REF_TEMPLATE]
        for fig, key, bench_key in BAND_FIGURES:
            b = before.get((c, key))
            if b is None:
                continue
            if bench_key is None:
                v = d and d["area_um2"]
            else:
                v = d and d["corners"][REPORT_CORNER][bench_key]
            f = fmt_area if fig.startswith("area") else fmt
            rows.append([c, fig, f(b), f(v), fmt(ratio(v, b)), runs_text(r)])
    return table(cols, rows)


def build_path(build, where, cell, corner):
    return pathlib.Path(build) / where / cell / f"mismatch_{corner}.json"


def dly_row(cell, where, k, d, st, r, mr):
    dc = d["corners"][k] if d else None
    rise, fall = (dc["delay_rise_ps"], dc["delay_fall_ps"]) if dc else (None, None)
    area = d["area_um2"] if d else None
    return [cell, where, k, fmt_area(area), fmt(rise), fmt(fall),
            fmt(delay_per_area(rise, fall, area)),
            fmt(st and st["rise"]["sigma_ps"]), fmt(st and st["fall"]["sigma_ps"]),
            fmt(spread(st)), runs_text(r, mr)]


def latch_row(name, arc, side, k, d, lib, r):
    dc = d["corners"][k] if d else None
    return [name, arc_text(arc, side), k, fmt_area(d and d["area_um2"]),
            fmt(dc and dc["delay_rise_ps"]), fmt(dc and dc["delay_fall_ps"]),
            fmt(dc and dc["energy_cycle_fj"]), states_text(dc and leak_by_state(dc)),
            fmt(lib and lib["rise"]["liberty_ps"]) if lib is not None or d is None else NA,
            fmt(lib and lib["fall"]["liberty_ps"]) if lib is not None or d is None else NA,
            runs_text(r)]


# ---- the reader ---------------------------------------------------------------------------

def split_row(line):
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")) or len(s) < 2:
        return None
    return [c.strip() for c in s[1:-1].split("|")]


def parse_number(s):
    if not re.fullmatch(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?", s):
        raise ValueError(f"{s!r} is not a number")
    return float(s)


def parse_cell(kind, s, is_time):
    """A cell's value for comparison: ('num', x, is_time), ('text', s), ('states', {name:
    x}), ('form', s); ValueError when the cell is not of its kind."""
    if kind in ("key", "text", "outcome", "command"):
        if not s:
            raise ValueError("empty")
        if kind == "command" and not re.fullmatch(r"`[^`]+`", s):
            raise ValueError(f"{s!r} is not a `command`")
        if kind == "outcome" and not re.fullmatch(
                rf"{NA}|(at most [\d.]+ \([^)]*\): )?(met|not met|{NOT_MEASURED})", s):
            raise ValueError(f"{s!r} is not an outcome")
        return ("text", s)
    if kind == "runs":
        if not re.fullmatch(rf"{NA}|R\d+(, R\d+)*", s):
            raise ValueError(f"{s!r} is not a list of runs")
        return ("text", s)
    if kind in ("fig", "cost", "count"):
        if MARKER.fullmatch(s):
            return ("text", s)
        if kind == "count":
            if not re.fullmatch(r"\d+", s):
                raise ValueError(f"{s!r} is not a count")
            return ("text", s)
        x = parse_number(s)
        return ("form", s) if kind == "cost" else ("num", x, is_time)
    if kind == "costgoal":
        if not re.fullmatch(rf"{NA}|at most [\d.]+: (met|not met|{NOT_MEASURED})", s):
            raise ValueError(f"{s!r} is not a goal")
        return ("form", s)
    if kind == "states":
        if MARKER.fullmatch(s):
            return ("text", s)
        out = {}
        for part in s.split("; "):
            name, sep, v = part.rpartition(": ")
            if not sep or not name or name in out:
                raise ValueError(f"{part!r} is not `state: figure`")
            out[name] = parse_number(v)
        return ("states", out)
    if kind == "commit":
        if not re.fullmatch(r"[0-9a-f]{7,40}( with uncommitted changes)?|not committed", s):
            raise ValueError(f"{s!r} is not a commit")
        return ("form", s)
    if kind == "date":
        if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", s):
            raise ValueError(f"{s!r} is not a date")
        return ("form", s)
    raise ValueError(f"unknown kind {kind}")


def parse(text, secs=None):
    """{title, intro, sections: {heading: {prose, rows: {key: {column: value}}}}} of a report;
    ReportError listing every line it cannot read."""
    secs = secs or sections()
    spec = dict(secs)
    order = [h for h, _ in secs]
    doc = {"title": None, "intro": [], "sections": {}}
    errors, cur, seen = [], None, []
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line, n = lines[i], i + 1
        i += 1
        if not line.strip():
            continue
        if line.startswith("# ") and doc["title"] is None and cur is None:
            doc["title"] = line
        elif line.startswith("## "):
            head = line[3:].strip()
            if head not in spec:
                errors.append(f"line {n}: unknown section {head!r}")
                cur = None
                continue
            if head in doc["sections"]:
                errors.append(f"line {n}: section {head!r} twice")
            cur = head
            seen.append(head)
            doc["sections"][head] = {"prose": [], "rows": {}, "table": False}
        elif line.lstrip().startswith("|"):
            cols = spec.get(cur) if cur else None
            if not cols:
                errors.append(f"line {n}: a table row where no table belongs: {line!r}")
                continue
            sec = doc["sections"][cur]
            if sec["table"]:
                errors.append(f"line {n}: a second table in {cur!r}")
                continue
            sec["table"] = True
            if split_row(line) != [c for c, _ in cols]:
                errors.append(f"line {n}: table header of {cur!r} is not {[c for c, _ in cols]}: {line!r}")
            if i >= len(lines) or split_row(lines[i]) != ["---"] * len(cols):
                errors.append(f"line {i + 1}: no separator line under the header of {cur!r}")
            else:
                i += 1
            while i < len(lines) and lines[i].lstrip().startswith("|"):
                line, n = lines[i], i + 1
                i += 1
                cells = split_row(line)
                if cells is None or len(cells) != len(cols):
                    errors.append(f"line {n}: unparsed row in {cur!r} ({len(cells or [])} "
                                  f"cells, {len(cols)} columns): {line!r}")
                    continue
                key = tuple(c for c, (_, kind) in zip(cells, cols) if kind == "key")
                is_time = any(c.endswith(" ps") for c, (_, kind) in zip(cells, cols) if kind == "key")
                vals = {}
                try:
                    for c, (name, kind) in zip(cells, cols):
                        if kind != "key":
                            vals[name] = parse_cell(kind, c, is_time or name.endswith(" ps"))
                        elif not c:
                            raise ValueError(f"empty key column {name}")
                except ValueError as e:
                    errors.append(f"line {n}: unparsed row in {cur!r}: {e}: {line!r}")
                    continue
                if key in sec["rows"]:
                    errors.append(f"line {n}: row {key} twice in {cur!r}")
                sec["rows"][key] = vals
        elif cur is None:
            if doc["title"] is None:
                errors.append(f"line {n}: text before the title: {line!r}")
            else:
                doc["intro"].append(line.strip())
        else:
            doc["sections"][cur]["prose"].append(line.strip())
    if doc["title"] is None or not re.fullmatch(r"# Release \d+ report", doc["title"]):
        errors.append(f"no title `# Release N report` (found {doc['title']!r})")
    if seen != order:
        errors.append(f"sections {seen}, expected {order}")
    for head, cols in secs:
        s = doc["sections"].get(head)
        if s is not None and cols and not s["table"]:
            errors.append(f"section {head!r} has no table")
    if errors:
        raise ReportError("\n".join(errors))
    return doc


def close(a, b, is_time):
    tol = max(REL_TOL * max(abs(a), abs(b)), TIME_TOL_PS if is_time else 0.0)
    return abs(a - b) <= tol


def compare_values(where, a, b):
    """Differences between two parsed cells."""
    if a[0] != b[0]:
        return [f"{where}: {show(a)} against {show(b)}"]
    if a[0] == "num":
        return [] if close(a[1], b[1], a[2] or b[2]) else [
            f"{where}: {a[1]:g} against {b[1]:g}, beyond "
            f"{'1 % or 0.5 ps' if a[2] or b[2] else '1 %'}"]
    if a[0] == "states":
        if list(a[1]) != list(b[1]):
            return [f"{where}: states {list(a[1])} against {list(b[1])}"]
        return [f"{where}, {k}: {a[1][k]:g} against {b[1][k]:g}, beyond 1 %"
                for k in a[1] if not close(a[1][k], b[1][k], False)]
    if a[0] == "text":
        return [] if a[1] == b[1] else [f"{where}: {a[1]!r} against {b[1]!r}"]
    return []   # form only: both read


def show(v):
    return repr(v[1]) if v[0] in ("text", "form") else str(v[1])


def compare_docs(a, b, names=("committed", "regenerated")):
    """Every difference between two parsed reports (a: committed, b: regenerated)."""
    diffs = []
    if a["title"] != b["title"]:
        diffs.append(f"title {a['title']!r} against {b['title']!r}")
    if a["intro"] != b["intro"]:
        diffs.append("the opening text differs")
    for head in a["sections"]:
        sa, sb = a["sections"][head], b["sections"][head]
        if sa["prose"] != sb["prose"]:
            for x in sa["prose"]:
                if x not in sb["prose"]:
                    diffs.append(f"{head}: text only in the {names[0]} report: {x!r}")
            for x in sb["prose"]:
                if x not in sa["prose"]:
                    diffs.append(f"{head}: text only in the {names[1]} report: {x!r}")
            if sorted(sa["prose"]) == sorted(sb["prose"]):
                diffs.append(f"{head}: text in another order")
        for key in sa["rows"]:
            if key not in sb["rows"]:
                diffs.append(f"{head}: row {' | '.join(key)} only in the {names[0]} report")
        for key in sb["rows"]:
            if key not in sa["rows"]:
                diffs.append(f"{head}: row {' | '.join(key)} only in the {names[1]} report")
        for key in sa["rows"]:
            if key in sb["rows"]:
                for col in sa["rows"][key]:
                    diffs += compare_values(f"{head}: {' | '.join(key)}: {col}",
                                            sa["rows"][key][col], sb["rows"][key][col])
    return diffs


def compare_files(committed, regenerated):
    """(differences, committed doc): an unreadable file is itself a difference."""
    docs, diffs = [], []
    for name, p in (("committed", committed), ("regenerated", regenerated)):
        p = pathlib.Path(p)
        if not p.is_file():
            diffs.append(f"the {name} report {rel(p)} is missing")
            continue
        try:
            docs.append(parse(p.read_text()))
        except ReportError as e:
            diffs += [f"the {name} report {rel(p)}: {x}" for x in str(e).splitlines()]
    if len(docs) == 2 and not diffs:
        diffs = compare_docs(*docs)
    return diffs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    w = sub.add_parser("write")
    w.add_argument("--release", required=True, type=int)
    w.add_argument("--out", required=True)
    w.add_argument("--build", default=str(TOP / "build"))
    w.add_argument("--pairs", default=str(PAIRS))
    c = sub.add_parser("compare")
    c.add_argument("committed")
    c.add_argument("regenerated")
    a = ap.parse_args(argv)
    if a.what == "compare":
        diffs = compare_files(a.committed, a.regenerated)
        for d in diffs:
            print(f"DIFF {d}")
        print(f"VERDICT: {'FAIL' if diffs else 'PASS'}")
        return 1 if diffs else 0
    out = pathlib.Path(a.out)
    out.unlink(missing_ok=True)
    try:
        text, failed = build_report(a.release, a.build, a.pairs)
        parse(text, sections(pairs=read_pairs(a.pairs)))   # its own output must read back whole
    except (ReportError, library.ListError, compare.BenchError, OSError) as e:
        print(f"report.py: {e}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for f in failed:
        print(f"report.py: FAIL {f}", file=sys.stderr)
    print(f"report.py: wrote {rel(out)}" + (f"; {len(failed)} input(s) failed" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
