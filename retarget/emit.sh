#!/usr/bin/env bash
# Emit one cell into one template: emit.sh DESCRIPTION TEMPLATE OUTDIR
# Magic exits 0 after a script error, so the run counts only when the script printed its
# completion line; on any failure the output folder is removed, leaving no partial output.
set -u
desc=$(realpath -m "$1"); tmpl=$2; out=$(realpath -m "$3")
here=$(cd "$(dirname "$0")" && pwd)
source "$here/../signoff/tool.sh"
: "${PDK_ROOT:?PDK_ROOT is not set}"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
rm -rf "$out"
mkdir -p "$out"
script=$(mktemp --suffix=.tcl)
trap 'rm -f "$script"' EXIT
cat > "$script" <<TCL
source {$here/emit.tcl}
if {[catch {ir::emit {$desc} {$tmpl} {$out}} msg]} {
    puts stderr \$msg
    quit -noprompt
}
puts "irowretarget: emitted [file tail {$desc}] into $tmpl"
quit -noprompt
TCL
log=$(run_tool 600 magic -dnull -noconsole -rcfile "$rc" "$script" </dev/null 2>&1)
if ! grep -q "^irowretarget: emitted " <<<"$log"; then
    msg=$(grep -m1 "^irowretarget: " <<<"$log" || true)
    [ -n "$msg" ] || msg="irowretarget: $desc: emission into $tmpl did not complete: $(tail -n 5 <<<"$log" | tr '\n' ' ')"
    echo "$msg" >&2
    rm -rf "$out"
    exit 1
fi
printf '%s\n' "$log" > "$out/emit.log"
exit 0
