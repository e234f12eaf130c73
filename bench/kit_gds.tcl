# Scratch layout of one kit cell for the comparison bench (Library specification, §6): reads
# the kit's GDS and saves the cell, and any cell it uses, as .mag files in the current folder
# (a scratch folder under build/, never the project), so that signoff/extract.sh extracts it
# with the same commands as the project's own cells.
# Run by bench/compare.py through signoff/tool.py; it checks the completion line (Magic exits
# 0 on script errors).   env IR_GDS (the kit's GDS), IR_CELL (the cell)
set cell $env(IR_CELL)
gds readonly false
gds read $env(IR_GDS)
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts "irowretarget: no cell $cell in $env(IR_GDS)"
    quit -noprompt
}
load $cell -silent
# the cell and every cell below it, so that extraction finds each one in this folder
set todo [list $cell]
set done {}
while {[llength $todo]} {
    set c [lindex $todo 0]
    set todo [lrange $todo 1 end]
    if {[lsearch -exact $done $c] >= 0} { continue }
    lappend done $c
    foreach k [cellname list children $c] { lappend todo $k }
}
foreach c $done {
    load $c -silent
    save $c
}
puts "irowretarget: wrote $cell ([llength $done] cells)"
quit -noprompt
