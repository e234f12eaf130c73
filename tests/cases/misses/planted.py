"""Planted cases for tests/test_misses.py, copied as tests/test_planted.py into a scratch copy of
the test machinery with tests/cases/misses/misses.txt as its list: each is listed or not, and
fails or passes, in one of the ways the listed-miss rules must tell apart. The project's own run
does not collect it (tests/conftest.py ignores tests/cases/)."""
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
