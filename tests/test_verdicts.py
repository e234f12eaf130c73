"""Every verdict the main job writes is read here (Library specification, §8, CI row): each gate x
cell x template x corner, and the routed block's, as a test of its own, so that a miss fails CI
unless that exact case is a row of tests/misses.txt.

The cases are generated from the one list (library.tcl, via library.py), the same list the
Makefile builds from; test_the_build_writes_these_verdicts holds this table equal to the
reports `make list-verdicts` names, so that a gate added to the build without a test reading it,
or a case read here that the build never writes, fails. A missing, empty or unreadable report
fails: a gate that did not run is never a pass.
"""
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import BUILD, CELLS, CORNERS, TEMPLATES, TOP

sys.path.insert(0, str(TOP / "signoff" / "drc"))
import drcgate  # noqa: E402  (the DRC gate's own strict report readers)
sys.path.insert(0, str(TOP / "signoff"))
from sim.hold import hold_cells  # noqa: E402  (the C-elements of the one list: the hold test's cells)
import library  # noqa: E402
from drc_util import mk_list  # noqa: E402  (a list variable of signoff/drc.mk)

# Cells flagged `mismatch` in the one list: their mismatch run per template and corner.
MISMATCH_CELLS = library.mismatch_cells()

# Cell gates, one report per template and cell (signoff/lvs.mk, signoff/conform.mk,
# signoff/hvtp.mk).
CELL_GATES = ["lvs", "sim", "lef", "xor", "conform", "hvtp"]
# Liberty gates per template, cell and corner (signoff/liberty.mk).
LIB_CASE_GATES = ["compare", "arc", "sta"]
# DRC decks (signoff/drc.mk): report suffix and reader.
DRC_DECKS = ["magic_drc", "klayout_drc", "lydrc"]
# Routed block reports (block/block.mk), the corners' STA among them.
BLOCK_STEPS = ["synth", "pnr", "gds", "drc_magic", "drc_klayout", "drc_lydrc", "lvs"]


# Templates whose cells abut the kit's, which get the fixed mixed array (signoff/drc.mk's list).
DRC_KIT_TEMPLATES = mk_list("DRC_KIT_TEMPLATES")


def drc_layouts(t):
    """The layouts every DRC deck checks in template t: each cell between two taps, the
    all-pairs abutment array and, where the cells abut the kit's, the fixed mixed array
    (signoff/drc.mk)."""
    return [f"sandwich_{c}" for c in CELLS] + ["array"] + (["mixed"] if t in DRC_KIT_TEMPLATES else [])


def cases():
    """(case id, report path, kind of report)."""
    out = []
    for t in TEMPLATES:
        for c in CELLS:
            for g in CELL_GATES:
                out.append((f"{g}-{t}-{c}", BUILD / t / c / f"{g}.rpt", "cell"))
            if c in hold_cells(CELLS):
                # The C-element hold test (Library specification, §9; signoff/hold.mk).
                out.append((f"hold-{t}-{c}", BUILD / t / c / "hold.rpt", "cell"))
            if c in MISMATCH_CELLS:
                # The mismatch run (Library specification, §6; char/mismatch.mk).
                for k in CORNERS:
                    out.append((f"mismatch-{t}-{c}-{k}", BUILD / t / c / f"mismatch_{k}.rpt", "cell"))
            for k in CORNERS:
                for g in LIB_CASE_GATES:
                    out.append((f"liberty_{g}-{t}-{c}-{k}", BUILD / t / c / f"liberty_{g}_{k}.rpt",
                                "liberty"))
        for k in CORNERS:
            out.append((f"liberty_sta_merged-{t}-{k}", BUILD / t / "char" / f"liberty_sta_{k}.rpt",
                        "liberty"))
        for n in drc_layouts(t):
            for d in DRC_DECKS:
                out.append((f"drc_{d}-{t}-{n}", BUILD / t / "arrays" / f"{n}.{d}.rpt", d))
            # The HVTP gate on the same layouts (signoff/hvtp.mk).
            out.append((f"hvtp_layout-{t}-{n}", BUILD / t / "arrays" / f"{n}.hvtp.rpt", "cell"))
    for c in CELLS:
        out.append((f"liberty_verilog-{c}", BUILD / "liberty" / f"verilog_delays_{c}.rpt", "liberty"))
    for s in BLOCK_STEPS + [f"sta_{k}" for k in CORNERS] + ["block"]:
        out.append((f"block_{s}", BUILD / "block" / f"{s}.rpt", "block"))
    return out


CASES = cases()


def last_line(path):
    p = pathlib.Path(path)
    assert p.is_file(), f"verdict missing: {p.relative_to(TOP)} was not written (run `make library`)"
    lines = p.read_text().strip().splitlines()
    assert lines, f"verdict missing: {p.relative_to(TOP)} is empty"
    return lines[-1], p.read_text()


def read_verdict(path, kind):
    """(passed, text) of one report; AssertionError on a missing or unreadable one."""
    if kind in ("cell", "liberty", "block"):
        last, text = last_line(path)
        rx = {"cell": r"VERDICT: (PASS|FAIL)", "liberty": r"RESULT (PASS|FAIL)\b.*",
              "block": r"verdict: (PASS|FAIL)\b.*"}[kind]
        m = re.fullmatch(rx, last)
        assert m, f"{path}: last line {last!r} is no verdict"
        return m.group(1) == "PASS", text
    # DRC reports are read with the gate's own strict readers (rule lines, totals, categories).
    top = pathlib.Path(path).name.split(".")[0]
    last, text = last_line(path)
    try:
        if kind == "magic_drc":
            total, _ = drcgate.read_magic_report(path, top)
        else:
            deck = drcgate.DECK_MR if kind == "klayout_drc" else drcgate.DECK_LYDRC
            total, _ = drcgate.read_klayout_report(path, top, deck=deck)
    except drcgate.GateError as e:
        raise AssertionError(f"{path}: unreadable: {e}")
    return total == 0, text


@pytest.mark.parametrize("case,path,kind", CASES, ids=[c[0] for c in CASES])
def test_verdict(case, path, kind):
    ok, text = read_verdict(path, kind)
    assert ok, f"{case}: {pathlib.Path(path).relative_to(TOP)} says FAIL:\n{text[-3000:]}"


def test_the_build_writes_these_verdicts():
    """The Makefile's list of verdict reports equals the table above (same list, same gates)."""
    p = subprocess.run(["make", "-s", "-C", str(TOP), "list-verdicts"], capture_output=True,
                       text=True, timeout=300, env=dict(os.environ))
    assert p.returncode == 0, p.stdout + p.stderr
    made = {pathlib.Path(l).resolve() for l in p.stdout.split()}
    read = {pathlib.Path(c[1]).resolve() for c in CASES}
    assert made, "make list-verdicts named no report"
    assert made - read == set(), f"written by the build, read by no test: {sorted(made - read)}"
    assert read - made == set(), f"read here, written by no rule: {sorted(read - made)}"


def test_case_ids_are_unique():
    ids = [c[0] for c in CASES]
    assert len(ids) == len(set(ids))


# ---- shown on a copy: one committed figure drifted just past §8's tolerance turns the run red

DRIFT_CELL, DRIFT_T, DRIFT_K = "ir_inv_1", "t238", "ff"


def _copy_sources(dst):
    import shutil
    shutil.copytree(TOP, dst, ignore=shutil.ignore_patterns("build", ".git", "__pycache__",
                                                           ".pytest_cache"))
    return pathlib.Path(dst)


def _run_case(top, case):
    """make the case's verdict in the copy (its regenerated Liberty taken as it is), then run
    this file's test for that case there; return (pytest exit code, closing line)."""
    suffix = CORNERS[DRIFT_K]
    regen = top / "build" / DRIFT_T / "char" / f"{DRIFT_CELL}__{suffix}.lib"
    ok = top / "build" / DRIFT_T / DRIFT_CELL / f"liberty_compare_{DRIFT_K}.rpt.ok"
    m = subprocess.run(["make", "-s", "-C", str(top), "-o", str(regen), str(ok)],
                       capture_output=True, text=True, timeout=300)
    xml = top / "build" / "drift.xml"
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        "-p", "no:xdist", f"--junitxml={xml}",
                        f"tests/test_verdicts.py::test_verdict[{case}]"],
                       cwd=top, capture_output=True, text=True, timeout=300)
    # The run holds this one case, so the listed misses of the whole suite are not among it.
    no_misses = top / "build" / "no_misses.txt"
    no_misses.write_text("# this run lists no miss\n")
    s = subprocess.run([sys.executable, str(top / "tests" / "summary.py"), str(xml), str(no_misses)],
                       capture_output=True, text=True, timeout=60)
    return p.returncode, s.stdout.strip().splitlines()[-1], m.stdout + m.stderr + p.stdout


def test_drifted_committed_liberty_turns_the_run_red(tmp_path):
    sys.path.insert(0, str(TOP / "tests"))
    from liberty_util import _rows, _values_span
    import shutil
    suffix = CORNERS[DRIFT_K]
    src_regen = BUILD / DRIFT_T / "char" / f"{DRIFT_CELL}__{suffix}.lib"
    assert src_regen.is_file(), f"{src_regen} missing (run `make library`)"
    top = _copy_sources(tmp_path / "p")
    regen = top / "build" / DRIFT_T / "char" / src_regen.name
    regen.parent.mkdir(parents=True)
    shutil.copy(src_regen, regen)
    case = f"liberty_compare-{DRIFT_T}-{DRIFT_CELL}-{DRIFT_K}"
    rc, line, out = _run_case(top, case)
    assert rc == 0 and line == "1 passed, 0 failed", out
    # cell_fall [6][6] (about 1 ns: 1 % is above the 0.5 ps floor) moved to 1.005 % off the
    # regenerated value, relative to the committed one (§8: within 1 %).
    committed = top / "cells" / DRIFT_CELL / DRIFT_T / f"{DRIFT_CELL}__{suffix}.lib"
    text = committed.read_text()
    a, b = _values_span(text, "cell_fall", "Y")
    rows = _rows(text[a:b])
    r = _rows(regen.read_text()[slice(*_values_span(regen.read_text(), "cell_fall", "Y"))])[6][6]
    assert r * 0.01 > 0.0005
    rows[6][6] = r / (1 - 0.01005)
    committed.write_text(text[:a] + ", ".join('"' + ", ".join("%.10g" % x for x in row) + '"'
                                              for row in rows) + text[b:])
    rc, line, out = _run_case(top, case)
    assert rc != 0 and line == "0 passed, 1 failed", out
