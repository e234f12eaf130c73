"""Shared pytest fixtures: where the repo and its build products are, and how to run a tool.

The library is built by `make library` before the tests run (`make test` depends on nothing,
so a missing build product makes the test that needs it fail, never skip).
"""
import os
import pathlib
import shutil
import subprocess

import pytest

TOP = pathlib.Path(__file__).resolve().parent.parent
BUILD = TOP / "build"
CELLS = ["ir_inv_1", "ir_tap", "ir_fill_1"]
LOGIC_CELLS = ["ir_inv_1"]
TEMPLATES = ["t272", "t238"]
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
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


# Order of the run (Library specification, §8, order in CI): the central cell first, then the
# routed block, then the rest. With pytest-xdist the order is the order tests are handed out.
def _rank(item):
    nid = item.nodeid
    if "ir_inv_1" in nid or "test_retarget" in nid:
        return 0
    if "test_block" in nid:
        return 1
    return 2


MISSES_FILE = TOP / "tests" / "misses.txt"


def _misses():
    """Listed misses: test cases that fail today and stay in (tests/misses.txt, one per line:
    'node id prefix | reason'). They are reported, not counted as failures."""
    out = []
    if MISSES_FILE.exists():
        for line in MISSES_FILE.read_text().splitlines():
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            nid, _, why = line.partition("|")
            out.append((nid.strip(), why.strip()))
    return out


def pytest_collection_modifyitems(config, items):
    items.sort(key=_rank)
    misses = _misses()
    for item in items:
        for nid, why in misses:
            if item.nodeid.startswith(nid):
                item.add_marker(pytest.mark.xfail(reason="listed miss: " + why, strict=False))
