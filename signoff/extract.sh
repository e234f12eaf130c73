#!/usr/bin/env bash
# Extract one cell: extract.sh LAYOUT_DIR CELL OUT_DIR  (writes OUT_DIR/ext/CELL.spice, OUT_DIR/pex/CELL.spice)
set -u
laydir=$(realpath -m "$1"); cell=$2; out=$(realpath -m "$3")
here=$(cd "$(dirname "$0")" && pwd)
source "$here/tool.sh"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$laydir/$cell.mag" ] || { echo "extract: $laydir/$cell.mag missing" >&2; exit 1; }
rm -rf "$out/ext" "$out/pex"
log=$(IR_CELL=$cell IR_LAYDIR=$laydir IR_OUT=$out run_tool 600 magic -dnull -noconsole \
      -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$here/extract.tcl" </dev/null 2>&1)
if ! grep -q "^irowretarget: extracted $cell" <<<"$log" || [ ! -s "$out/ext/$cell.spice" ] || [ ! -s "$out/pex/$cell.spice" ]; then
    echo "extract: extraction of $cell did not complete:" >&2
    tail -n 20 <<<"$log" >&2
    exit 1
fi
printf '%s\n' "$log" > "$out/extract.log"
