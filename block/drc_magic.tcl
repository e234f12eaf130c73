# Magic DRC of the routed block's merged GDS, style drc(full) (Library
# specification, §8 row "routed block": 0 errors). Counts with `drc listall
# why`, which sees errors inside subcells (`drc count total` does not).
# Environment: BLOCK_GDS, BLOCK_TOP, BLOCK_RAW (output, read by gate.py).
foreach v {BLOCK_GDS BLOCK_TOP BLOCK_RAW} {
    if {![info exists ::env($v)]} { puts stderr "drc_magic.tcl: $v not set"; quit -noprompt }
}
set out [open $::env(BLOCK_RAW) w]
gds readonly true
gds read $::env(BLOCK_GDS)
if {[lsearch [cellname list allcells] $::env(BLOCK_TOP)] < 0} {
    puts $out "error: no cell $::env(BLOCK_TOP) in $::env(BLOCK_GDS)"
    close $out
    quit -noprompt
}
load $::env(BLOCK_TOP)
drc style drc(full)
drc euclidean on
select top cell
set bb [box values]
puts $out "bbox $bb"
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    puts $out "rule $n $why"
}
puts $out "total $total"
puts $out "done"
close $out
quit -noprompt
