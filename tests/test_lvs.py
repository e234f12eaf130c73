"""LVS gate (signoff/lvs/lvs.py; Library specification, §8): the built cells pass; damaged copies
that LVS alone must catch fail; a garbled or missing input fails."""
import pathlib

import pytest

from cellgate_util import (BUILD, CASES, TOP, apply_patch, copy, gate, kit_tolerance, need,
                           scale_param, verdict_line)
from conftest import TEMPLATES


def lvs(tmp_path, cell, layout, schematic, tag="r"):
    rc, text = gate("lvs/lvs.py", "--cell", cell, "--layout", layout, "--schematic", schematic,
                    "--report", tmp_path / (tag + ".rpt"), "--work", tmp_path / ("w_" + tag))
    return rc, text


def rows(text):
    """{check name: PASS/FAIL} from an LVS report."""
    out = {}
    for l in text.splitlines():
        t = l.split()
        if len(t) >= 2 and t[0] in ("ports", "cell", "position") and t[1] in ("PASS", "FAIL"):
            out[t[0]] = t[1]
    return out


def inv_ext():
    return need(BUILD / "t272/ir_inv_1/ext/ir_inv_1.spice")


def inv_cdl():
    return need(TOP / "cells/ir_inv_1/ir_inv_1.cdl")


def test_kit_tolerance_is_read():
    w, l = kit_tolerance()
    assert 0 < w < 0.5 and 0 < l < 0.5


# W and L of each device type just past the kit set-up's tolerance for that type, on each side,
# and just inside it. netgen's delta is |a-b| / mean(a, b); with tolerance tol, a factor
# 1 +- (tol + margin) gives a delta above tol on both sides, and 1 +- 0.9 tol one below.
DEVICES = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]


@pytest.mark.parametrize("t", TEMPLATES)
@pytest.mark.parametrize("device", DEVICES, ids=["nfet", "pfet"])
@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("margin,expect", [(0.0001, "FAIL"), (0.001, "FAIL"), (-0.1, "PASS")])
def test_device_size_at_tolerance(tmp_path, t, device, param, side, margin, expect):
    wtol, ltol = kit_tolerance(device)
    tol = wtol if param == "w" else ltol
    if margin < 0:
        factor = 1 + side * tol * (1 + margin)   # 90 % of the tolerance: inside
    else:
        factor = 1 + side * (tol + margin)       # e.g. +-1.01 % and +-1.1 % for tol 1 %
    ext = need(BUILD / t / "ir_inv_1/ext/ir_inv_1.spice")
    lay = tmp_path / "ir_inv_1.spice"
    lay.write_text(scale_param(ext.read_text(), "ir_inv_1", param, factor, device))
    rc, text = lvs(tmp_path, "ir_inv_1", lay, inv_cdl())
    assert verdict_line(text) == "VERDICT: " + expect, text
    assert (rc == 0) == (expect == "PASS")
    if expect == "FAIL":
        # caught as a property error, with the match otherwise unique
        assert "property errors" in text, text


def test_ports_swapped_in_subckt_line(tmp_path):
    """Two ports swapped in the CDL's subcircuit line: netgen still matches uniquely by pin name;
    the port-text check and the position check each catch it."""
    sch = copy(inv_cdl(), tmp_path / "ir_inv_1.cdl")
    apply_patch(CASES / "lvs/ir_inv_1_ports_swapped.patch", sch)
    rc, text = lvs(tmp_path, "ir_inv_1", inv_ext(), sch)
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text
    assert rows(text) == {"ports": "FAIL", "cell": "PASS", "position": "FAIL"}, text


def test_position_check_alone_catches_port_order(tmp_path):
    """The position check on its own (the text check set aside) catches a port-order fault."""
    import lvs.lvs as L
    sch = copy(inv_cdl(), tmp_path / "ir_inv_1.cdl")
    apply_patch(CASES / "lvs/ir_inv_1_ports_swapped.patch", sch)
    res = {n: ok for n, ok, _ in L.check("ir_inv_1", inv_ext(), sch, tmp_path / "w")}
    assert res["cell"] is True and res["position"] is False, res


def test_unswapped_position_check_passes(tmp_path):
    import lvs.lvs as L
    res = {n: ok for n, ok, _ in L.check("ir_inv_1", inv_ext(), inv_cdl(), tmp_path / "w")}
    assert res == {"ports": True, "cell": True, "position": True}


@pytest.mark.parametrize("damage", ["missing", "empty", "no_subckt", "garbled"])
@pytest.mark.parametrize("side", ["layout", "schematic"])
def test_bad_input_fails(tmp_path, damage, side):
    good = {"layout": inv_ext(), "schematic": inv_cdl()}
    bad = tmp_path / ("bad_" + side + ".spice")
    if damage == "empty":
        bad.write_text("")
    elif damage == "no_subckt":
        bad.write_text(good[side].read_text().replace("ir_inv_1", "other_cell"))
    elif damage == "garbled":
        bad.write_text(good[side].read_text()[: len(good[side].read_text()) // 2])
    files = dict(good)
    files[side] = bad
    rc, text = lvs(tmp_path, "ir_inv_1", files["layout"], files["schematic"])
    assert rc != 0 and verdict_line(text) == "VERDICT: FAIL", text


def test_netgen_verdict_parser():
    import lvs.lvs as L
    ok = "Final result: Circuits match uniquely.\n.\n"
    assert L.parse_netgen(ok)[0] is True
    assert L.parse_netgen("")[0] is False
    assert L.parse_netgen("Circuits match uniquely.\n")[0] is False            # no Final result
    assert L.parse_netgen(ok + "Property errors were found.\n")[0] is False
    assert L.parse_netgen("Netlists match uniquely with property errors.\n" + ok)[0] is False
    assert L.parse_netgen("Final result: Netlists do not match.\n")[0] is False
    assert L.parse_netgen("Final result: Top level cell failed pin matching.\n")[0] is False
    assert L.parse_netgen(ok, "couldn't read file\n    while executing\n")[0] is False
