# Magic Tcl for tests/test_conform.py: a copy of a built logic cell redrawn in Magic with poly
# contacts of the test's, written to GDS with the kit's cifoutput style, as the retargeter
# writes its cells (NPC from the band's mask hint and from every poly contact).
# Environment:
#   IR_NPC_DIR       folder holding the copy of CELL.mag (in a tmp folder; never the build)
#   IR_NPC_CELL      the cell
#   IR_NPC_CONTACTS  "X Y X Y ...": lower-left corners (um) of the 0.17 um poly contacts drawn,
#                    each on a poly pad 0.05 um wider on every side
#   IR_NPC_DIFF      optional "X Y X Y ...": lower-left corners (um) of 0.17 um diffusion
#                    contacts drawn, each on an ndiff pad 0.06 um wider on every side
#   IR_NPC_OUT       the GDS to write
#   IR_NPC_HINT      optional "X1 Y1 X2 Y2" (um): one more NPC mask-hint rectangle, a
#                    DELIBERATE TEST FAULT for the cases that must fail
# The cell's devices, diffusion, poly and contacts are erased first; its rails, wells, implant
# and NPC band hints stay.

proc fail {msg} { puts "IR_NPC_MAGIC_ERROR: $msg"; quit -noprompt }
foreach v {IR_NPC_DIR IR_NPC_CELL IR_NPC_CONTACTS IR_NPC_OUT} {
    if {![info exists ::env($v)]} { fail "$v not set" }
}
proc iu {um} { return [expr {round($um * 200.0)}] }   ;# Magic internal units of 0.005 um
drc off
snap internal
cd $::env(IR_NPC_DIR)
load $::env(IR_NPC_CELL)
if {[cellname list self] ne $::env(IR_NPC_CELL)} { fail "cell $::env(IR_NPC_CELL) not loaded" }
select top cell
box values {*}[lrange [box values] 0 3]
erase scnmos,scpmos,ndiff,pdiff,ndiffc,pdiffc,poly,polycont
foreach {x y} $::env(IR_NPC_CONTACTS) {
    box values [iu [expr {$x - 0.05}]] [iu [expr {$y - 0.05}]] [iu [expr {$x + 0.22}]] [iu [expr {$y + 0.22}]]
    paint poly
    box values [iu $x] [iu $y] [iu [expr {$x + 0.17}]] [iu [expr {$y + 0.17}]]
    paint polycont
}
if {[info exists ::env(IR_NPC_DIFF)]} {
    foreach {x y} $::env(IR_NPC_DIFF) {
        box values [iu [expr {$x - 0.06}]] [iu [expr {$y - 0.06}]] [iu [expr {$x + 0.23}]] [iu [expr {$y + 0.23}]]
        paint ndiff
        box values [iu $x] [iu $y] [iu [expr {$x + 0.17}]] [iu [expr {$y + 0.17}]]
        paint ndiffc
    }
}
if {[info exists ::env(IR_NPC_HINT)]} {
    set h {}
    foreach v $::env(IR_NPC_HINT) { lappend h [iu $v] }
    # Magic keeps a mask-hint property only when its coordinates come as separate words.
    property MASKHINTS_NPC {*}[concat [property MASKHINTS_NPC] $h]
}
gds write $::env(IR_NPC_OUT)
puts IR_NPC_MAGIC_WRITTEN
quit -noprompt
