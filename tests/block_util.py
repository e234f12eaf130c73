"""Helpers of the routed block's tests (tests/test_block*.py).

The values of Library specification §10 (the block's constraints) and §6 (its
corners and their RC rules) are written here as a table, apart from the
block's SDC and corner file, and compared with what those files say.
"""
import pathlib
import re
import shlex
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

# Library specification, §6: corner name -> (Liberty name suffix, RC rules of the block).
SPEC_CORNERS = {
    "tt": ("tt_025C_1v80", "rules.openrcx.sky130A.nom.calibre"),
    "ss": ("ss_100C_1v60", "rules.openrcx.sky130A.max.calibre"),
    "ff": ("ff_n40C_1v95", "rules.openrcx.sky130A.min.calibre"),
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


def parse_corners(text):
    """corners.tcl -> {name: (suffix, rules)}; a line it cannot read is a ParseError."""
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.fullmatch(r"corner\s+(\w+)\s+(\S+)\s+(\S+)", s)
        if not m:
            raise ParseError(f"line {n}: {s!r}")
        if m.group(1) in out:
            raise ParseError(f"corner {m.group(1)} twice")
        out[m.group(1)] = (m.group(2), m.group(3))
    return out


def differences(got, spec):
    """Items where got differs from spec (missing or extra items count)."""
    return {k: (got.get(k), spec.get(k)) for k in set(got) | set(spec) if got.get(k) != spec.get(k)}


def apply_patch(patch, root):
    """Apply a planted-bug patch (tests/cases/block/) to the copy under root."""
    r = subprocess.run(["patch", "-p1", "-f", "--no-backup-if-mismatch", "-d", str(root), "-i", str(patch)],
                       capture_output=True, text=True)
    assert r.returncode == 0, f"patch {patch.name} did not apply: {r.stdout} {r.stderr}"


def gate(*args, timeout=900):
    """Run block/gate.py; return (exit code, report text or '')."""
    r = subprocess.run([sys.executable, str(GATE), *map(str, args)], capture_output=True, text=True,
                       timeout=timeout)
    return r.returncode, r.stdout + r.stderr


def verdict(rpt):
    lines = pathlib.Path(rpt).read_text().strip().splitlines()
    return lines[-1] if lines else ""
