#!/usr/bin/env python3
"""Gate: OpenSTA reads every Liberty file with no error or warning (Library specification, §8).

    sta_read.py [--report R] LIB [LIB ...]
    sta_read.py --all [--top DIR] [--report R]   every build/<t>/char/*.lib and committed
                                                  cells/<cell>/<t>/*.lib

One OpenSTA run per file (sta_read.tcl). A file passes only when OpenSTA printed no line
with "error" or "warning", reported exactly one new library, and that library holds the
cells its name promises: `<cell>__<suffix>.lib` holds <cell>; the merged
`irsc_<t>__<suffix>.lib` holds every cell of the per-cell files of its template and corner.
OpenSTA exits 0 on errors, so the verdict is read from its output.
"""
import argparse
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from tool import ToolError, run_tool  # noqa: E402
TIMEOUT_S = 300  # crash guard only; a time-out fails


def read_one(path):
    """(ok, message lines)."""
    path = pathlib.Path(path)
    if not path.is_file():
        return False, [f"{path}: missing"]
    try:
        p = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "sta_read.tcl")],
                     TIMEOUT_S, extra_env={"LIBERTY_FILE": str(path.resolve())})
    except ToolError as e:
        return False, [f"{path}: OpenSTA: {e}"]
    out = p.stdout + p.stderr
    msgs = []
    bad = [l for l in out.splitlines() if re.search(r"error|warning", l, re.I)]
    msgs += [f"{path}: OpenSTA: {l}" for l in bad]
    if p.returncode != 0:
        msgs.append(f"{path}: OpenSTA exit {p.returncode}")
    libs = re.findall(r"^STA_READ_LIB (\S+) (\d+) ?(\S*)$", out, re.M)
    done = re.findall(r"^STA_READ_DONE (\d+)$", out, re.M)
    if done != ["1"] or len(libs) != 1:
        msgs.append(f"{path}: expected one library read, OpenSTA output:\n{out[-2000:]}")
        return False, msgs
    name, n, cells = libs[0]
    cells = [c for c in cells.split(",") if c]
    if int(n) != len(cells) or not cells:
        msgs.append(f"{path}: library {name} holds no cell")
    return not msgs, msgs or [f"{path}: read library {name} with cells {cells}"], cells


def expected_cells(path, all_paths):
    """Cells the file name promises (None when the name follows neither pattern)."""
    p = pathlib.Path(path)
    stem = p.name[:-len(".lib")]
    if "__" not in stem:
        return None
    head, suffix = stem.split("__", 1)
    if head.startswith("irsc_"):
        t = head[len("irsc_"):]
        cells = set()
        for q in all_paths:
            q = pathlib.Path(q)
            qs = q.name[:-len(".lib")]
            if "__" in qs and not qs.startswith("irsc_") and qs.split("__", 1)[1] == suffix \
                    and t in q.parts:
                cells.add(qs.split("__", 1)[0])
        return cells
    return {head}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("files", nargs="*")
    ap.add_argument("--all", action="store_true")
    ap.add_argument("--top", default=str(HERE.parents[1]))
    ap.add_argument("--report")
    a = ap.parse_args(argv)
    files = list(a.files)
    if a.all:
        top = pathlib.Path(a.top)
        files += sorted(str(p) for p in top.glob("build/*/char/*.lib"))
        files += sorted(str(p) for p in top.glob("cells/*/*/*.lib"))
    lines, failed = [], False
    if not files:
        lines.append("FAIL no Liberty file given or found")
        failed = True
    for f in files:
        r = read_one(f)
        ok, msgs = r[0], r[1]
        if ok:
            want = expected_cells(f, files)
            got = set(r[2])
            if want is not None and not want <= got:
                ok = False
                msgs = [f"{f}: cells {sorted(got)} lack {sorted(want - got)}"]
        failed |= not ok
        lines += [("PASS " if ok else "FAIL ") + m for m in msgs]
    lines.append("RESULT " + ("FAIL" if failed else "PASS") + f" ({len(files)} file(s))")
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if a.report:
        os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
        pathlib.Path(a.report).write_text(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
