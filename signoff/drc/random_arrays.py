#!/usr/bin/env python3
"""A score, not a gate: random mixed arrays of project and kit cells through the three DRC decks
(Library specification, §8, first three rows), as a review built them (issue 13), counted per
seed, deck and rule. `make drc-score` runs it; it writes no verdict and is not part of
`make library`.

  random_arrays.py --out DIR --cells DIR... --tap CELL --fill CELL --template T
                   --kitdir DIR --kit CELL... [--jobs N] [--seeds FIRST LAST]

For each seed (Python's random.Random(seed)), an array of ROWS rows of CELLS_PER_ROW cells
drawn from the project cells and the kit cells, each flipped (N or MY) at random; rows N and FS
in turn from the bottom (sharing rails, the first N, an even count: the T272 row rule); the tap
cell at each row end and wherever the run since the last tap would grow wider than TAP_SPACING_UM;
each row then filled with the project's filler (and taps, at the same spacing) before its end
tap until it is as wide as the widest, as a block's rows end together (a shorter row would leave
the bands of the row across it without their partner). The rows are written as a case file
(DIR/seed_<n>/random_<n>.rows, the format of tests/cases/drc/mixed_t272.rows), built by
drcgate.py arrays fixed (arrays.tcl, checked against the template's row rule and tap distance)
and run through the three decks (drcgate.py magic, klayout, lydrc), JOBS seeds at a time.
Prints each seed's error counts per deck and rule, then the totals, and writes them to
DIR/score.txt. Exits non-zero when a layout could not be built or a deck could not run (a
report it cannot read), never for the counts.
"""
import argparse
import concurrent.futures
import pathlib
import random
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import drcgate  # noqa: E402  (the gates' own report readers)

# The review's arrays (issue 13).
SEEDS = (1, 20)
ROWS = 6
CELLS_PER_ROW = 12
TAP_SPACING_UM = 12
FLIPS = ("N", "MY")
UNIT_UM = 0.005          # Magic units of a magscale 1 2 layout
DECKS = ("magic_drc", "klayout_drc", "lydrc")


def mag_width(mag):
    """A cell's width (Magic units) from its abutment box."""
    m = re.search(r"^string FIXED_BBOX (-?\d+) -?\d+ (-?\d+) -?\d+$", pathlib.Path(mag).read_text(), re.M)
    if not m:
        raise drcgate.GateError(f"no FIXED_BBOX in {mag}")
    return int(m.group(2)) - int(m.group(1))


def with_taps(cells, widths, tap, spacing):
    """A row: the tap cell first, then the cells, a tap before any cell that would make the run
    since the last tap wider than spacing."""
    row, run = [(tap, "N")], 0
    for c, f in cells:
        if c != tap and run + widths[c] > spacing:
            row.append((tap, "N"))
            run = 0
        row.append((c, f))
        run = 0 if c == tap else run + widths[c]
    return row, run


def width(row, widths):
    return sum(widths[c] for c, _ in row)


def filled(row, run, target, widths, tap, fill, spacing):
    """The row filled with the filler (a tap where the run would grow too wide) up to target
    (its end tap excluded), then its end tap."""
    row = list(row)
    while width(row, widths) < target:
        if run + widths[fill] > spacing:
            row.append((tap, "N"))
            run = 0
        else:
            row.append((fill, "N"))
            run += widths[fill]
    if width(row, widths) != target:
        raise drcgate.GateError(f"cannot fill a row to {target} units with {fill} and {tap}")
    return row + [(tap, "N")]


def random_rows(seed, pool, widths, tap, fill):
    """The seed's rows from the bottom up: [(orientation N|FS, [(cell, flip)])]."""
    rng = random.Random(seed)
    spacing = round(TAP_SPACING_UM / UNIT_UM)
    drawn = [with_taps([(rng.choice(pool), rng.choice(FLIPS)) for _ in range(CELLS_PER_ROW)],
                       widths, tap, spacing) for _ in range(ROWS)]
    target = max(width(r, widths) for r, _ in drawn)
    return [("N" if i % 2 == 0 else "FS", filled(r, run, target, widths, tap, fill, spacing))
            for i, (r, run) in enumerate(drawn)]


def write_case(path, seed, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# Random mixed array, seed {seed} (signoff/drc/random_arrays.py)."]
    lines += [" ".join([o] + [f"{c}:{f}" for c, f in r]) for o, r in rows]
    path.write_text("\n".join(lines) + "\n")


def gate(*args):
    return subprocess.run([sys.executable, str(HERE / "drcgate.py"), *map(str, args)],
                          capture_output=True, text=True)


def score_seed(seed, a, pool, widths):
    """Build the seed's array and run the three decks; return {deck: {rule: count}}."""
    name = f"random_{seed}"
    d = pathlib.Path(a.out).resolve() / f"seed_{seed}"
    case = d / f"{name}.rows"
    write_case(case, seed, random_rows(seed, pool, widths, a.tap, a.fill))
    r = gate("arrays", "fixed", name, d, "--cells", *a.cells, "--tap", a.tap, "--template",
             a.template, "--kitdir", a.kitdir, "--kit", *a.kit, "--case", case)
    if r.returncode != 0:
        raise drcgate.GateError(f"seed {seed}: the array was not built: {r.stderr.strip()[-500:]}")
    gate("magic", d / f"{name}.mag", name, d / f"{name}.magic_drc.rpt", "--path", *a.cells)
    gate("klayout", d / f"{name}.gds", name, d / name)
    gate("lydrc", d / f"{name}.gds", name, d / name)
    # The gates exit 1 on errors; their reports say what was counted, or that a deck could not run.
    return {"magic_drc": drcgate.read_magic_report(d / f"{name}.magic_drc.rpt", name)[1],
            "klayout_drc": drcgate.read_klayout_report(d / f"{name}.klayout_drc.rpt", name,
                                                       drcgate.DECK_MR)[1],
            "lydrc": drcgate.read_klayout_report(d / f"{name}.lydrc.rpt", name, drcgate.DECK_LYDRC)[1]}


def counts_line(counts):
    return ", ".join(f"{rule} {n}" for rule, n in sorted(counts.items())) or "0"


def report(scores):
    """Lines of the score: each seed's counts per deck and rule, then the totals."""
    lines, total = [], {deck: {} for deck in DECKS}
    for seed in sorted(scores):
        for deck in DECKS:
            counts = scores[seed][deck]
            lines.append(f"seed {seed:2d} {deck:11s} {sum(counts.values()):4d}  {counts_line(counts)}")
            for rule, n in counts.items():
                total[deck][rule] = total[deck].get(rule, 0) + n
    lines.append(f"total over {len(scores)} seeds:")
    for deck in DECKS:
        lines.append(f"total {deck:11s} {sum(total[deck].values()):4d}  {counts_line(total[deck])}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True)
    ap.add_argument("--cells", nargs="+", required=True)
    ap.add_argument("--tap", required=True)
    ap.add_argument("--fill", required=True)
    ap.add_argument("--template", required=True)
    ap.add_argument("--kitdir", required=True)
    ap.add_argument("--kit", nargs="+", required=True)
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--seeds", type=int, nargs=2, default=SEEDS, metavar=("FIRST", "LAST"))
    a = ap.parse_args(argv)
    try:
        project = [pathlib.Path(d).name for d in a.cells]
        if a.tap not in project or a.fill not in project:
            raise drcgate.GateError(f"tap {a.tap} and filler {a.fill} must be among the --cells")
        widths = {c: mag_width(pathlib.Path(d) / f"{c}.mag") for c, d in zip(project, a.cells)}
        widths.update({k: mag_width(pathlib.Path(a.kitdir) / f"{k}.mag") for k in a.kit})
        pool = project + list(a.kit)
        seeds = range(a.seeds[0], a.seeds[1] + 1)
        with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as ex:
            futures = {s: ex.submit(score_seed, s, a, pool, widths) for s in seeds}
            scores = {s: f.result() for s, f in futures.items()}
    except drcgate.GateError as e:
        print(f"random_arrays: FAIL: {e}", file=sys.stderr)
        return 1
    lines = report(scores)
    pathlib.Path(a.out).mkdir(parents=True, exist_ok=True)
    (pathlib.Path(a.out) / "score.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
