"""Helpers of the routed block's tests (tests/test_block*.py).

The values of Library specification §10 (the block's constraints) and §6 (its
corners and their RC rules) are written here as a table, apart from the
block's SDC, the one list (library.tcl) and the gate's constants, and compared
with what those say.
"""
import os
import pathlib
import re
import shlex
import shutil
import signal
import subprocess
import sys

TOP = pathlib.Path(__file__).resolve().parent.parent
BLOCK = TOP / "block"
CASES = TOP / "tests" / "cases" / "block"
GATE = BLOCK / "gate.py"

# Library specification, §10: the block's timing constraints.
SPEC_SDC = {
    "clock": "clk",
    "clock_virtual": True,        # the block has no clock port
    "period": 10.0,               # ns
    "input_delay": 2.0,           # ns, against clk
    "input_delay_clock": "clk",
    "input_delay_ports": "all_inputs",    # every data port
    "output_delay": 2.0,          # ns, against clk
    "output_delay_clock": "clk",
    "output_delay_ports": "all_outputs",
    "uncertainty": 0.10,          # ns
    "uncertainty_clock": "clk",
    "derate_late": 1.05,
    "derate_early": 0.95,
    "max_transition": 1.5,        # ns
    "load": 0.005,                # pF
    "load_ports": "all_outputs",
    "driving_cell": "ir_inv_1",
    "driving_ports": "all_inputs",
}

# Library specification, §6: each corner's model section, temperature (°C), VDD (V), Liberty
# name suffix and the block's RC rules, in the form library.py's corners() gives.
SPEC_CORNERS = {
    "tt": {"section": "tt", "temp": 25.0, "vdd": 1.80, "suffix": "tt_025C_1v80",
           "rc": "rules.openrcx.sky130A.nom.calibre"},
    "ss": {"section": "ss", "temp": 100.0, "vdd": 1.60, "suffix": "ss_100C_1v60",
           "rc": "rules.openrcx.sky130A.max.calibre"},
    "ff": {"section": "ff", "temp": -40.0, "vdd": 1.95, "suffix": "ff_n40C_1v95",
           "rc": "rules.openrcx.sky130A.min.calibre"},
}


class ParseError(Exception):
    pass


def _ports(obj):
    m = re.fullmatch(r"\[(all_inputs|all_outputs|current_design)\]", obj)
    if not m:
        raise ParseError(f"object {obj!r} is not [all_inputs], [all_outputs] or [current_design]")
    return m.group(1)


def parse_sdc(text):
    """The block's SDC as a dict with SPEC_SDC's keys. Any command or option it
    does not know, and any item given twice, is a ParseError."""
    got = {}

    def put(k, v):
        if k in got:
            raise ParseError(f"{k} given twice")
        got[k] = v

    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        try:
            w = shlex.split(s.replace("[", "'[").replace("]", "]'"))
        except ValueError as e:
            raise ParseError(f"line {n}: {e}")
        cmd, args = w[0], w[1:]
        try:
            if cmd == "create_clock":
                opts = dict(zip(args[0::2], args[1::2]))
                if len(args) != 4 or set(opts) != {"-name", "-period"}:
                    raise ParseError("create_clock takes -name and -period only (no port: virtual)")
                put("clock", opts["-name"])
                put("clock_virtual", True)
                put("period", float(opts["-period"]))
            elif cmd == "set_clock_uncertainty":
                if len(args) != 2:
                    raise ParseError("set_clock_uncertainty VALUE [get_clocks NAME]")
                m = re.fullmatch(r"\[get_clocks (\w+)\]", args[1])
                if not m:
                    raise ParseError(f"uncertainty object {args[1]!r}")
                put("uncertainty", float(args[0]))
                put("uncertainty_clock", m.group(1))
            elif cmd in ("set_input_delay", "set_output_delay"):
                k = cmd[4:]
                if len(args) != 4 or args[1] != "-clock":
                    raise ParseError(f"{cmd} VALUE -clock NAME PORTS")
                put(k, float(args[0]))
                put(f"{k}_clock", args[2])
                put(f"{k}_ports", _ports(args[3]))
            elif cmd == "set_timing_derate":
                if len(args) != 2 or args[0] not in ("-late", "-early"):
                    raise ParseError("set_timing_derate -late|-early VALUE")
                put(f"derate_{args[0][1:]}", float(args[1]))
            elif cmd == "set_max_transition":
                if len(args) != 2 or _ports(args[1]) != "current_design":
                    raise ParseError("set_max_transition VALUE [current_design]")
                put("max_transition", float(args[0]))
            elif cmd == "set_load":
                if len(args) != 2:
                    raise ParseError("set_load VALUE PORTS")
                put("load", float(args[0]))
                put("load_ports", _ports(args[1]))
            elif cmd == "set_driving_cell":
                if len(args) != 5 or args[0] != "-lib_cell" or args[2] != "-pin":
                    raise ParseError("set_driving_cell -lib_cell CELL -pin PIN PORTS")
                put("driving_cell", args[1])
                put("driving_ports", _ports(args[4]))
            else:
                raise ParseError(f"unknown command {cmd}")
        except (ValueError, IndexError) as e:
            raise ParseError(f"line {n}: {s!r}: {e}")
        except ParseError as e:
            raise ParseError(f"line {n}: {s!r}: {e}")
    return got


def differences(got, spec):
    """Items where got differs from spec (missing or extra items count)."""
    return {k: (got.get(k), spec.get(k)) for k in set(got) | set(spec) if got.get(k) != spec.get(k)}


def apply_patch(patch, root):
    """Apply a planted-bug patch (tests/cases/block/) to the copy under root."""
    r = subprocess.run(["patch", "-p1", "-f", "--no-backup-if-mismatch", "-d", str(root), "-i", str(patch)],
                       capture_output=True, text=True)
    assert r.returncode == 0, f"patch {patch.name} did not apply: {r.stdout} {r.stderr}"


def gate(*args, timeout=900, env=None, gate_py=GATE):
    """Run block/gate.py (or the copy gate_py); return (exit code, its output). Past `timeout`
    the gate and every process it started are ended and the test fails."""
    p = subprocess.Popen([sys.executable, str(gate_py), *map(str, args)], stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True, env=env, start_new_session=True)
    try:
        out, err = p.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(p.pid, signal.SIGKILL)
        p.communicate()
        raise AssertionError(f"gate.py {' '.join(map(str, args))}: no answer within {timeout} s")
    return p.returncode, out + err


def tree_copy(dst):
    """A copy of what block/gate.py runs from: block/, the one list (library.tcl, library.py),
    the cells' descriptions and schematics, signoff/ (the tool runner, the DRC gate). A patch
    is applied to the copy and the copy's gate.py run with --build on the built library."""
    dst = pathlib.Path(dst)
    for d in ("block", "signoff", "cells"):
        shutil.copytree(TOP / d, dst / d, ignore=shutil.ignore_patterns("__pycache__"))
    for f in ("library.tcl", "library.py"):
        shutil.copy(TOP / f, dst / f)
    return dst


def verdict(rpt):
    lines = pathlib.Path(rpt).read_text().strip().splitlines()
    return lines[-1] if lines else ""
