"""Planted cases for tests/test_misses.py, run in a scratch copy of the test machinery with
tests/cases/misses/misses.txt as its list: each is listed or not, and fails or passes, in one of
the ways the listed-miss rules must tell apart. Not collected by the project's own run (the
file lies under tests/cases/, which pytest is not pointed at)."""
import pytest


def test_listed_fails_as_listed():
    assert False, "EQUAL to kit cell sky130_fd_sc_hd__fill_1"


def test_listed_fails_otherwise():
    assert False, "another assertion"


def test_listed_crashes():
    raise RuntimeError("EQUAL to kit cell sky130_fd_sc_hd__fill_1")


def test_listed_passes():
    pass


@pytest.mark.xfail(reason="listed miss: not in the list")
def test_unlisted_xfail():
    assert False


def test_unlisted_skip():
    pytest.skip("listed miss: not in the list")


def test_unlisted_passes():
    pass
