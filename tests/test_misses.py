"""The listed-miss rules (tests/misses.py, tests/conftest.py, tests/summary.py): only the exact
node ids of the list count as misses, each only when it fails with the assertion it is listed
for; a crash, another assertion, a pass, an unlisted xfail or skip, and a listed case that did
not run each fail the run.

The planted cases (tests/cases/misses/) run in a scratch copy of the test machinery (conftest,
misses, summary, and the one list they read), with their own list as tests/misses.txt."""
import pathlib
import shutil
import subprocess
import sys

import pytest

from conftest import TOP

CASES = TOP / "tests" / "cases" / "misses"


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    d = tmp_path_factory.mktemp("misses")
    (d / "tests").mkdir()
    for f in ("conftest.py", "misses.py", "summary.py"):
        shutil.copy(TOP / "tests" / f, d / "tests" / f)
    shutil.copy(CASES / "planted.py", d / "tests" / "test_planted.py")
    shutil.copy(CASES / "misses.txt", d / "tests" / "misses.txt")
    for f in ("library.tcl", "library.py"):
        shutil.copy(TOP / f, d / f)
    for desc in TOP.glob("cells/*/*.tcl"):
        (d / desc.parent.relative_to(TOP)).mkdir(parents=True, exist_ok=True)
        shutil.copy(desc, d / desc.relative_to(TOP))
    xml = d / "j.xml"
    subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-n", "2",
                    f"--junitxml={xml}", "tests/test_planted.py"], cwd=d, capture_output=True,
                   text=True, timeout=300)
    s = subprocess.run([sys.executable, str(d / "tests" / "summary.py"), str(xml)],
                       capture_output=True, text=True, timeout=60)
    return s.returncode, s.stdout


@pytest.mark.parametrize("case,counted", [
    ("test_listed_fails_as_listed", "listed miss: tests/test_planted.py::test_listed_fails_as_listed"),
    ("test_listed_fails_otherwise", "FAILED tests/test_planted.py::test_listed_fails_otherwise"),
    ("test_listed_crashes", "FAILED tests/test_planted.py::test_listed_crashes"),
    ("test_listed_passes", "FAILED tests/test_planted.py::test_listed_passes"),
    ("test_unlisted_xfail", "FAILED (skipped or expected to fail, which is never a pass) "
                            "tests/test_planted.py::test_unlisted_xfail"),
    ("test_unlisted_skip", "FAILED (skipped or expected to fail, which is never a pass) "
                           "tests/test_planted.py::test_unlisted_skip"),
    ("test_listed_not_there", "FAILED listed miss did not run: tests/test_planted.py::test_listed_not_there"),
])
def test_each_planted_case_is_counted_as_its_rule_says(planted, case, counted):
    rc, out = planted
    assert counted in out.splitlines() or any(l.startswith(counted) for l in out.splitlines()), out


def test_closing_line_counts_them(planted):
    rc, out = planted
    # passes: test_unlisted_passes; fails: otherwise, crash, passes, unlisted xfail and skip,
    # not run; the listed miss is neither
    assert out.splitlines()[-1] == "1 passed, 6 failed" and rc == 1, out


@pytest.mark.parametrize("row", [
    "tests/test_x.py::test_a | only two fields",
    "tests/test_x.py | failure | reason",
    "tests/test_x.py::test_a |  | reason",
])
def test_unreadable_row_fails(tmp_path, row):
    sys.path.insert(0, str(TOP / "tests"))
    import misses
    f = tmp_path / "m.txt"
    f.write_text(row + "\n")
    with pytest.raises(misses.MissesError):
        misses.read(f)


def test_project_list_reads_and_every_row_is_on_unmet():
    sys.path.insert(0, str(TOP / "tests"))
    import misses
    rows = misses.read()
    unmet = (TOP / "UNMET.md").read_text()
    for nid in rows:
        assert nid in unmet, f"{nid} is listed as a miss but not on UNMET.md"
