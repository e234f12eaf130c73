# Magic extraction of the routed block's merged GDS for LVS (no parasitics),
# hierarchical: each library cell stays a subcircuit.
# Environment: BLOCK_GDS, BLOCK_TOP, BLOCK_SPICE (output). Run in a scratch
# folder: the .ext files land in the current folder.
foreach v {BLOCK_GDS BLOCK_TOP BLOCK_SPICE} {
    if {![info exists ::env($v)]} { puts stderr "extract.tcl: $v not set"; quit -noprompt }
}
gds readonly true
# The router's via cells are plain metal: flatten them into the block.
gds flatglob VIA_*
gds read $::env(BLOCK_GDS)
if {[lsearch [cellname list allcells] $::env(BLOCK_TOP)] < 0} {
    puts stderr "extract.tcl: no cell $::env(BLOCK_TOP) in $::env(BLOCK_GDS)"
    quit -noprompt
}
load $::env(BLOCK_TOP)
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(BLOCK_SPICE)
puts "extract.tcl: done"
quit -noprompt
