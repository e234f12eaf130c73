"""Helpers of the tests that take a gate's tool away or make it hang (every tool-driven gate:
Magic, KLayout, netgen, ngspice, OpenSTA, OpenROAD, Yosys, Icarus Verilog).

path_without(tool, folder): a PATH under which every command of the real PATH is found except
  `tool` (a folder of links to every other command, first hit per name, as PATH resolves them).
hanging(tool, folder): a PATH on which `tool` is a stand-in that never answers (it sleeps), and
  the environment that sets the gates' limit (IR_TOOL_LIMIT_S) to LIMIT_S seconds so that the
  gate's own limit ends it.
A gate run under either must fail and name the tool.
"""
import os
import pathlib

LIMIT_S = "5"


def _link_farm(folder, skip):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    seen = set()
    for d in os.environ.get("PATH", "").split(os.pathsep):
        if not d or not os.path.isdir(d):
            continue
        for name in sorted(os.listdir(d)):
            if name in seen or name == skip:
                continue
            src = os.path.join(d, name)
            if os.path.isfile(src) and os.access(src, os.X_OK):
                seen.add(name)
                os.symlink(src, folder / name)
    return folder


def path_without(tool, folder):
    """Environment whose PATH lacks `tool` and has every other command."""
    farm = _link_farm(pathlib.Path(folder) / "bin_without", tool)
    assert not (farm / tool).exists()
    return dict(os.environ, PATH=str(farm))


def hanging(tool, folder):
    """Environment whose `tool` never answers, with the gates' limit set to LIMIT_S seconds."""
    farm = _link_farm(pathlib.Path(folder) / "bin_hanging", tool)
    stand_in = farm / tool
    stand_in.write_text("#!/bin/sh\n# A stand-in that never answers (tests/tool_util.py).\n"
                        "exec sleep 100000\n")
    stand_in.chmod(0o755)
    return dict(os.environ, PATH=str(farm), IR_TOOL_LIMIT_S=LIMIT_S)


def names_tool(text, tool):
    """The failure names the tool: 'TOOL: not found on PATH' or 'TOOL: no answer within'."""
    return (f"{tool}: not found on PATH" in text) or (f"{tool}: no answer within" in text)
