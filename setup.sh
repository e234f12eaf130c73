#!/usr/bin/env bash
# Installs what the build and the tests use and this machine may lack: Debian packages, and
# pytest for the Python that carries KLayout ($PYTHON_EXE). The EDA tools themselves (Magic,
# netgen, KLayout, ngspice, Yosys, OpenROAD, OpenSTA, Icarus Verilog) and the sky130A kit
# under $PDK_ROOT come with the machine; their absence stops here with a message.
set -eu
need_apt=()
for c in make patch tclsh git; do command -v "$c" >/dev/null 2>&1 || need_apt+=("$c"); done
if [ ${#need_apt[@]} -gt 0 ]; then
    pk=()
    for c in "${need_apt[@]}"; do case $c in tclsh) pk+=(tcl);; *) pk+=("$c");; esac; done
    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${pk[@]}"
fi
: "${PDK_ROOT:?PDK_ROOT is not set: the folder holding the sky130A kit}"
: "${PYTHON_EXE:?PYTHON_EXE is not set: the Python with the klayout module}"
[ -d "$PDK_ROOT/sky130A" ] || { echo "setup: $PDK_ROOT/sky130A missing" >&2; exit 1; }
missing=()
for t in magic netgen klayout ngspice yosys openroad sta iverilog vvp; do
    command -v "$t" >/dev/null 2>&1 || missing+=("$t")
done
[ ${#missing[@]} -eq 0 ] || { echo "setup: tools missing: ${missing[*]}" >&2; exit 1; }
"$PYTHON_EXE" -c "import klayout.db" || { echo "setup: $PYTHON_EXE has no klayout module" >&2; exit 1; }
"$PYTHON_EXE" -c "import pytest, xdist" 2>/dev/null || "$PYTHON_EXE" -m pip install -q pytest pytest-xdist
echo "setup: ready"
