"""Damaged layouts (Library specification, §8): the only contact of a node removed and an inner
node cut, each applied by a patch to a copy of the built T272 ir_inv_1 layout, extracted with the
project's extraction script, and caught by LVS and by the simulation gate."""
import pytest

from cellgate_util import (BUILD, CASES, TOP, apply_patch, copy, extract_copy, gate, need,
                           verdict_line)

DAMAGE = ["ir_inv_1_t272_node_cut.patch", "ir_inv_1_t272_contact_removed.patch"]


@pytest.fixture(params=DAMAGE)
def damaged(request, tmp_path):
    mag = copy(need(BUILD / "t272/ir_inv_1/ir_inv_1.mag"), tmp_path / "lay/ir_inv_1.mag")
    apply_patch(CASES / "lvs" / request.param, mag)
    ext, pex = extract_copy(mag, "ir_inv_1", tmp_path / "out")
    return ext, pex


def test_damaged_layout_caught_by_lvs(tmp_path, damaged):
    ext, _ = damaged
    rc, text = gate("lvs/lvs.py", "--cell", "ir_inv_1", "--layout", ext,
                    "--schematic", need(TOP / "cells/ir_inv_1/ir_inv_1.cdl"),
                    "--report", tmp_path / "lvs.rpt", "--work", tmp_path / "w")
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text


def test_damaged_layout_caught_by_sim(tmp_path, damaged):
    _, pex = damaged
    rc, text = gate("sim/sim.py", "--cell", "ir_inv_1", "--mode", "logic", "--netlist", pex,
                    "--verilog", need(TOP / "cells/ir_inv_1/ir_inv_1.v"),
                    "--report", tmp_path / "sim.rpt", "--work", tmp_path / "w")
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
