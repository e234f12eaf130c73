"""How every gate runs its tool (Magic, KLayout, netgen, ngspice, OpenSTA, OpenROAD, Yosys,
Icarus Verilog): found on PATH or the gate fails naming the tool; a tool that does not answer
within the gate's limit is ended, with every process it started, and the gate fails naming it.

The limit is a crash guard, never a pass: each gate gives its own (seconds). IR_TOOL_LIMIT_S,
when set, replaces every gate's limit (the tests use it to end a stand-in that never answers).
"""
import os
import shutil
import signal
import subprocess


class ToolError(Exception):
    """A tool that could not run: missing, not answering within the limit."""


def limit_s(default, env=None):
    v = (env if env is not None else os.environ).get("IR_TOOL_LIMIT_S", "")
    if not v:
        return default
    try:
        s = float(v)
    except ValueError:
        raise ToolError(f"IR_TOOL_LIMIT_S={v!r} is not a number of seconds")
    if s <= 0:
        raise ToolError(f"IR_TOOL_LIMIT_S={v!r} is not a positive number of seconds")
    return s


def which(tool, env=None):
    path = (env if env is not None else os.environ).get("PATH", "")
    exe = shutil.which(tool, path=path)
    if exe is None:
        raise ToolError(f"{tool}: not found on PATH")
    return exe


def run_tool(cmd, limit, cwd=None, env=None, input=None, extra_env=None):
    """Run cmd (a list; cmd[0] is looked up on PATH) and return a CompletedProcess with text
    output. The exit code is the caller's to judge. Raises ToolError, naming the tool, when it
    is missing or gives no answer within `limit` seconds (IR_TOOL_LIMIT_S replaces `limit`)."""
    e = dict(os.environ if env is None else env)
    e.update(extra_env or {})
    tool = str(cmd[0])
    exe = which(tool, e)
    secs = limit_s(limit, e)
    try:
        p = subprocess.Popen([exe] + [str(c) for c in cmd[1:]], cwd=cwd, env=e, text=True,
                             stdin=subprocess.PIPE if input is not None else subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             start_new_session=True)
    except OSError as err:
        raise ToolError(f"{tool}: cannot start: {err}")
    try:
        out, err = p.communicate(input, timeout=secs)
    except subprocess.TimeoutExpired:
        # The tool's own children (Magic's wrapper starts magicexec) go with it.
        try:
            os.killpg(p.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        p.communicate()
        raise ToolError(f"{tool}: no answer within the gate's limit of {secs:g} s")
    return subprocess.CompletedProcess(p.args, p.returncode, out, err)
