# netgen set-up for the routed block: the kit's set-up file, plus the project's
# tap and filler cells ignored as the kit ignores its own (the kit matches only
# its own cell names, sky130_fd_sc_*__tapvpwrvgnd_* and __fill_*). Both cells
# hold no device; ignoring them drops only their instances.
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
foreach cell {ir_tap ir_fill_1} {
    if {[lsearch [cells list -all -circuit1] $cell] >= 0} { ignore class "-circuit1 $cell" }
    if {[lsearch [cells list -all -circuit2] $cell] >= 0} { ignore class "-circuit2 $cell" }
}
