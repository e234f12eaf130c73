"""A gate whose tool is missing from PATH, or never answers, fails and names the tool (the cell
gates LVS and simulation, OpenSTA's Liberty read, the characterizer, and the emission and
extraction that feed every gate; the DRC gates, the template conformance gate, the HVTP gate,
the arc bench and the routed block's steps have the same tests beside their other tests).

The hanging stand-in is ended by the gate's own limit, set short through IR_TOOL_LIMIT_S
(tests/tool_util.py)."""
import pathlib
import subprocess
import sys

import pytest

from cellgate_util import BUILD, TOP, need
from tool_util import hanging, names_tool, path_without

PY = sys.executable
CELL, T = "ir_inv_1", "t272"


def lvs_cmd(tmp):
    return [PY, TOP / "signoff/lvs/lvs.py", "--cell", CELL,
            "--layout", need(BUILD / T / CELL / "ext" / f"{CELL}.spice"),
            "--schematic", need(TOP / "cells" / CELL / f"{CELL}.cdl"),
            "--report", tmp / "r.rpt", "--work", tmp / "w"]


def sim_cmd(tmp):
    return [PY, TOP / "signoff/sim/sim.py", "--cell", CELL, "--mode", "logic",
            "--netlist", need(BUILD / T / CELL / "pex" / f"{CELL}.spice"),
            "--verilog", need(TOP / "cells" / CELL / f"{CELL}.v"),
            "--report", tmp / "r.rpt", "--work", tmp / "w"]


def sta_read_cmd(tmp):
    return [PY, TOP / "signoff/liberty/sta_read.py", "--report", tmp / "r.rpt",
            need(TOP / "cells" / CELL / T / f"{CELL}__tt_025C_1v80.lib")]


def char_cmd(tmp):
    return [PY, TOP / "char/characterize.py", CELL, T, "tt", "--out-dir", tmp / "out"]


def emit_cmd(tmp):
    return [TOP / "retarget/emit.sh", need(TOP / "cells" / CELL / f"{CELL}.tcl"), T, tmp / "emit"]


def extract_cmd(tmp):
    need(BUILD / T / CELL / f"{CELL}.mag")
    return [TOP / "signoff/extract.sh", BUILD / T / CELL, CELL, tmp / "extract"]


# (gate, tool, command maker): every tool each of these gates runs.
GATES = [
    ("lvs", "netgen", lvs_cmd),
    ("sim", "ngspice", sim_cmd),
    ("sim", "iverilog", sim_cmd),
    ("sim", "vvp", sim_cmd),
    ("liberty_sta_read", "sta", sta_read_cmd),
    ("characterize", "ngspice", char_cmd),
    ("emission", "magic", emit_cmd),
    ("extraction", "magic", extract_cmd),
]


def run(cmd, env):
    return subprocess.run([str(c) for c in cmd], capture_output=True, text=True, env=env,
                          timeout=600)


@pytest.mark.parametrize("gate,tool,cmd", GATES, ids=[f"{g}-{t}" for g, t, _ in GATES])
@pytest.mark.parametrize("how", ["missing", "hanging"])
def test_gate_fails_naming_its_tool(tmp_path, gate, tool, cmd, how):
    env = (path_without if how == "missing" else hanging)(tool, tmp_path)
    p = run(cmd(tmp_path), env)
    report = tmp_path / "r.rpt"
    text = p.stdout + p.stderr + (report.read_text() if report.exists() else "")
    assert p.returncode != 0, text
    assert names_tool(text, tool), text
    if report.exists():
        last = report.read_text().strip().splitlines()[-1]
        assert "FAIL" in last, last
