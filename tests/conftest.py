"""Shared pytest fixtures: where the repo and its build products are, and how to run a tool.

The library is built by `make library` before the tests run (`make test` depends on nothing,
so a missing build product makes the test that needs it fail, never skip).
"""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

TOP = pathlib.Path(__file__).resolve().parent.parent
BUILD = TOP / "build"
sys.path.insert(0, str(TOP))
import library  # noqa: E402  (the one list: library.tcl)
import misses  # noqa: E402

CELLS = library.cells()
LOGIC_CELLS = [c for c in CELLS if library.kind(c) == "logic"]
TEMPLATES = library.templates()
CORNERS = {k: v["suffix"] for k, v in library.corners().items()}
PDK_ROOT = os.environ.get("PDK_ROOT", "")


def run(cmd, cwd=None, timeout=1800, env=None):
    """Run a command; return CompletedProcess with text output (never raises on exit code)."""
    e = dict(os.environ)
    if env:
        e.update(env)
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=e,
                          shell=isinstance(cmd, str))


@pytest.fixture
def top():
    return TOP


@pytest.fixture
def build():
    return BUILD


def copy_tree(src, dst):
    shutil.copytree(src, dst, dirs_exist_ok=True)
    return pathlib.Path(dst)


def copy_retargeter(dst):
    """A copy of what retarget/emit.sh runs (the retargeter, the template file and the shell
    tool runner it sources), for a test that patches the copy; returns the copy's folder."""
    dst = pathlib.Path(dst)
    shutil.copytree(TOP / "retarget", dst / "retarget")
    shutil.copytree(TOP / "templates", dst / "templates")
    (dst / "signoff").mkdir(parents=True, exist_ok=True)
    shutil.copy(TOP / "signoff" / "tool.sh", dst / "signoff" / "tool.sh")
    return dst


# Inputs under tests/cases/ are never collected as tests of their own.
collect_ignore_glob = ["cases/*"]

# Order of the run (Library specification, §8, order in CI): the central cells first, then the
# routed block, then the rest. With pytest-xdist the order is the order tests are handed out.
CENTRAL = library.central_cells()


def _rank(item):
    nid = item.nodeid
    if any(c in nid for c in CENTRAL) or "test_retarget" in nid:
        return 0
    if "test_block" in nid:
        return 1
    return 2


MISSES = misses.read()


def pytest_collection_modifyitems(config, items):
    items.sort(key=_rank)
    for item in items:
        # The node id goes into the JUnit report, where tests/summary.py matches listed misses.
        item.user_properties.append(("nodeid", item.nodeid))


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """A listed miss (tests/misses.txt) is reported as an expected failure only when it fails
    with the assertion it is listed for. A pass fails until its row leaves tests/misses.txt and
    UNMET.md; a crash or another assertion stays a failure."""
    outcome = yield
    rep = outcome.get_result()
    listed = MISSES.get(item.nodeid)
    if listed is None or rep.when != "call":
        return
    failure, reason = listed
    if rep.passed:
        rep.outcome = "failed"
        rep.longrepr = (f"listed miss now passes: remove its row from tests/misses.txt and "
                        f"UNMET.md ({item.nodeid})")
    elif rep.failed:
        exc = call.excinfo
        if exc is not None and exc.errisinstance(AssertionError) and failure in str(exc.value):
            rep.outcome = "skipped"
            rep.wasxfail = f"listed miss: {reason}"
        else:
            rep.longrepr = (f"{rep.longrepr}\n\nlisted miss {item.nodeid} failed otherwise than "
                            f"listed: its row expects an assertion holding {failure!r}")
