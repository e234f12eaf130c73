# netgen set-up for the project's LVS (Library specification, §8).
# Sources the kit's set-up file unchanged, then adds what the project needs.
# Device tolerances, permutations and property handling all come from the kit's file.
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# The kit ignores fill and tap cells only by the kit's names. In a block, the project's
# own tap and fill cells (no devices, no logic) are ignored the same way. A cell-level
# LVS of ir_tap or ir_fill_N itself sets IR_LVS_KEEP_TAPFILL so that the cell is compared,
# not ignored.
if {![info exists ::env(IR_LVS_KEEP_TAPFILL)] || $::env(IR_LVS_KEEP_TAPFILL) eq ""} {
    foreach cell $cells1 {
        if {[regexp {^ir_(tap|fill_[[:digit:]]+)$} $cell]} {
            ignore class "-circuit1 $cell"
        }
    }
    foreach cell $cells2 {
        if {[regexp {^ir_(tap|fill_[[:digit:]]+)$} $cell]} {
            ignore class "-circuit2 $cell"
        }
    }
}
