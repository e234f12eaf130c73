"""Tests of the OpenSTA read gate (signoff/liberty/sta_read.py + sta_read.tcl;
Library specification, §8: OpenSTA reads every Liberty file with no error or warning)."""
import pathlib
import shutil

import pytest

from liberty_util import CASES, TOP, gate

SUFFIXES = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


def test_synthetic_files_read():
    rc, out = gate("sta_read.py", *[CASES / f"syn_inv__{s}.lib" for s in SUFFIXES])
    assert rc == 0 and "3 file(s)" in out, out


@pytest.mark.parametrize("garble,word", [
    (lambda t: t[: len(t) // 2], "error"),                                    # truncated
    (lambda t: t.replace('direction : "input";', 'direction : "inptu";'), "warning"),
    (lambda t: t.replace('function : "(!A)";', 'function : "(!B)";'), "B"),  # OpenSTA crashes here
    (lambda t: "", "library"),                                                # empty
])
def test_garbled_one_of_three_fails(tmp_path, garble, word):
    files = []
    for s in SUFFIXES:
        f = tmp_path / f"syn_inv__{s}.lib"
        shutil.copy(CASES / f.name, f)
        files.append(f)
    files[1].write_text(garble(files[1].read_text()))
    rc, out = gate("sta_read.py", *files)
    assert rc != 0, out
    fails = {l.split()[1].rstrip(":") for l in out.splitlines() if l.startswith("FAIL ")}
    assert fails == {str(files[1])}, out
    assert word.lower() in out.lower()


def test_missing_file_fails(tmp_path):
    rc, out = gate("sta_read.py", CASES / "syn_inv__tt_025C_1v80.lib", tmp_path / "none.lib")
    assert rc != 0 and "missing" in out


def test_nothing_to_read_fails(tmp_path):
    rc, out = gate("sta_read.py", "--all", "--top", tmp_path)
    assert rc != 0


def test_cell_name_promised_by_file_name(tmp_path):
    # a per-cell file named for a cell it does not hold
    f = tmp_path / "ir_other__tt_025C_1v80.lib"
    shutil.copy(CASES / "syn_inv__tt_025C_1v80.lib", f)
    rc, out = gate("sta_read.py", f)
    assert rc != 0 and "lack" in out, out
    # a merged file that lacks a cell of its template's per-cell files
    t = tmp_path / "t272"
    t.mkdir()
    shutil.copy(CASES / "syn_inv__tt_025C_1v80.lib", t / "syn_inv__tt_025C_1v80.lib")
    shutil.copy(CASES / "syn_inv__tt_025C_1v80.lib", t / "ir_x__tt_025C_1v80.lib")
    shutil.copy(CASES / "syn_inv__tt_025C_1v80.lib", t / "irsc_t272__tt_025C_1v80.lib")
    rc, out = gate("sta_read.py", t / "syn_inv__tt_025C_1v80.lib", t / "irsc_t272__tt_025C_1v80.lib")
    assert rc == 0, out
    rc, out = gate("sta_read.py", t / "ir_x__tt_025C_1v80.lib", t / "irsc_t272__tt_025C_1v80.lib")
    assert rc != 0 and "ir_x" in out, out


def test_built_library_reads():
    """Every built and committed Liberty file of the project (fails when none is built)."""
    for t in ("t272", "t238"):
        for s in SUFFIXES:
            assert (TOP / "build" / t / "char" / f"irsc_{t}__{s}.lib").is_file(), \
                f"merged Liberty of {t} {s} not built (make library)"
    rc, out = gate("sta_read.py", "--all", "--top", TOP)
    assert rc == 0, out
