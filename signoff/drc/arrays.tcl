# Magic Tcl: build the layouts the two DRC decks check (Library specification, §8, first two rows).
#   sandwich: the cell under test between two tap cells, abutting, in one row;
#   array:    every built cell, each in both orientations (R0 and MY), abutting every other
#             (and itself) on both sides, in three rows: a middle row R0, a row above it
#             mirrored (MX) sharing the VPWR rail and a row below it mirrored sharing VGND;
#   kit:      the same rows, each project cell variant placed between two copies of each
#             kit cell (kit|ours and ours|kit; the kit cell R0 on one side, MY on the other).
# Run by signoff/drc/drcgate.py arrays, which passes its inputs in the environment:
#   IR_ARR_KIND     sandwich | array | kit
#   IR_ARR_NAME     name of the array cell (and of its .mag/.gds)
#   IR_ARR_OUTDIR   folder for <name>.mag and <name>.gds
#   IR_ARR_CELLDIRS folders of the project cells, each holding <folder name>.mag
#   IR_ARR_DUT      sandwich only: the cell under test
#   IR_ARR_TAP      sandwich and kit: the project's tap cell
#   IR_ARR_KITDIR   kit only: the kit's mag folder (read at run time, never copied)
#   IR_ARR_KITCELLS kit only: kit cell names
# Cells are placed by their abutment box (FIXED_BBOX); a cell without one, or whose box
# differs in height or vertical position from the others (rails would not line up), stops
# the run. The script ends by printing IR_ARRAYS_COMPLETE; the wrapper fails without it.

proc arr_fail {msg} {
    puts "IR_ARRAYS_ERROR: $msg"
    quit -noprompt
}

proc arr_env {name {required 1}} {
    if {[info exists ::env($name)]} { return $::env($name) }
    if {$required} { arr_fail "environment variable $name not set" }
    return ""
}

# Abutment box of a cell, read from its .mag (file units; all inputs must share magscale 1 2).
proc arr_fixed_bbox {magfile} {
    if {![file readable $magfile]} { arr_fail "cannot read $magfile" }
    set fh [open $magfile r]
    set text [read $fh]
    close $fh
    if {![regexp -line {^magscale\s+(\d+)\s+(\d+)\s*$} $text -> ma mb] || $ma != 1 || $mb != 2} {
        arr_fail "$magfile: expected 'magscale 1 2' (0.005 um units)"
    }
    if {![regexp -line {^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $text -> x0 y0 x1 y1]} {
        arr_fail "$magfile: no FIXED_BBOX (abutment box)"
    }
    if {$x1 <= $x0 || $y1 <= $y0} { arr_fail "$magfile: empty FIXED_BBOX" }
    return [list $x0 $y0 $x1 $y1]
}

# Hierholzer: a sequence over n variants in which every ordered pair (a, b), a == b included,
# stands side by side exactly once (Euler circuit of the complete digraph with loops).
proc arr_all_pairs {n} {
    for {set i 0} {$i < $n} {incr i} { set next($i) 0 }
    set stack [list 0]
    set seq {}
    while {[llength $stack] > 0} {
        set v [lindex $stack end]
        if {$next($v) < $n} {
            set w $next($v)
            incr next($v)
            lappend stack $w
        } else {
            lappend seq $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $seq]
}

# Transform (a b c d e f) placing a cell with abutment box bb, in orientation o, with its
# box's lower left at (x, y).  o: N (R0), MY (flipped left-right), MX (flipped top-bottom), R180.
proc arr_transform {bb o x y} {
    lassign $bb x0 y0 x1 y1
    switch -- $o {
        N    { return [list 1 0 [expr {$x - $x0}] 0 1 [expr {$y - $y0}]] }
        MY   { return [list -1 0 [expr {$x + $x1}] 0 1 [expr {$y - $y0}]] }
        MX   { return [list 1 0 [expr {$x - $x0}] 0 -1 [expr {$y + $y1}]] }
        R180 { return [list -1 0 [expr {$x + $x1}] 0 -1 [expr {$y + $y1}]] }
    }
    arr_fail "unknown orientation $o"
}

# Orientation of a cell variant (N or MY) inside a row of orientation N or MX.
proc arr_orient {variant row} {
    if {$row eq "N"} { return $variant }
    if {$variant eq "N"} { return MX }
    return R180
}

set kind    [arr_env IR_ARR_KIND]
set name    [arr_env IR_ARR_NAME]
set outdir  [file normalize [arr_env IR_ARR_OUTDIR]]
set celldirs [arr_env IR_ARR_CELLDIRS]

# Project cells: name -> abutment box.
set ours {}
foreach d $celldirs {
    set d [file normalize $d]
    set c [file tail $d]
    addpath $d
    set bbox($c) [arr_fixed_bbox [file join $d $c.mag]]
    lappend ours $c
}
if {[llength $ours] == 0} { arr_fail "no project cells given" }

set kitcells {}
if {$kind eq "kit"} {
    set kitdir [file normalize [arr_env IR_ARR_KITDIR]]
    addpath $kitdir
    foreach k [arr_env IR_ARR_KITCELLS] {
        set bbox($k) [arr_fixed_bbox [file join $kitdir $k.mag]]
        lappend kitcells $k
    }
    if {[llength $kitcells] == 0} { arr_fail "no kit cells given" }
}

# Every cell of one array has the same row height and vertical position, so rails line up.
set first [lindex $ours 0]
lassign $bbox($first) -> ry0 -> ry1
foreach c [concat $ours $kitcells] {
    lassign $bbox($c) -> y0 -> y1
    if {$y0 != $ry0 || $y1 != $ry1} {
        arr_fail "cell $c abutment box y $y0..$y1 differs from $first's $ry0..$ry1: rails would not line up"
    }
}
set h [expr {$ry1 - $ry0}]

# One row: a list of {cell variant} from left to right.
switch -- $kind {
    sandwich {
        set dut [arr_env IR_ARR_DUT]
        set tap [arr_env IR_ARR_TAP]
        foreach c [list $dut $tap] {
            if {![info exists bbox($c)]} { arr_fail "cell $c not among IR_ARR_CELLDIRS" }
        }
        set row [list [list $tap N] [list $dut N] [list $tap N]]
        set rows {{0 N}}
    }
    array - kit {
        set variants {}
        foreach c $ours { lappend variants [list $c N] [list $c MY] }
        if {$kind eq "array"} {
            set row {}
            foreach i [arr_all_pairs [llength $variants]] { lappend row [lindex $variants $i] }
        } else {
            # Each variant between two copies of each kit cell (kit|ours and ours|kit), the kit
            # cell R0 on one side and MY on the other; each triple is closed by the project's
            # tap cell, so that the kit's tapless cells lie within the latch-up distance of a tap.
            set tap [arr_env IR_ARR_TAP]
            if {![info exists bbox($tap)]} { arr_fail "tap cell $tap not among IR_ARR_CELLDIRS" }
            set row [list [list $tap N]]
            foreach k $kitcells {
                foreach v $variants {
                    lappend row [list $k N] $v [list $k MY] [list $tap N]
                }
            }
        }
        # Middle row R0; the row above mirrored shares VPWR, the row below mirrored shares VGND.
        set rows {{0 N} {1 MX} {-1 MX}}
    }
    default { arr_fail "unknown IR_ARR_KIND $kind" }
}

# Write the array as a .mag of placed instances, then let Magic read it, check it and save it.
file mkdir $outdir
set magfile [file join $outdir $name.mag]
set gdsfile [file join $outdir $name.gds]
file delete -force $magfile $gdsfile
set fh [open $magfile w]
puts $fh "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0"
set n 0
set xmax 0
foreach r $rows {
    lassign $r ri ro
    set y [expr {$ry0 + $ri * $h}]
    set x 0
    foreach item $row {
        lassign $item c v
        set o [arr_orient $v $ro]
        puts $fh "use $c ${c}_$n"
        puts $fh "timestamp 0"
        puts $fh "transform [arr_transform $bbox($c) $o $x $y]"
        lassign $bbox($c) x0 y0 x1 y1
        puts $fh "box $x0 $y0 $x1 $y1"
        set x [expr {$x + $x1 - $x0}]
        incr n
    }
    if {$x > $xmax} { set xmax $x }
}
puts $fh "<< properties >>"
puts $fh "string FIXED_BBOX 0 [expr {$ry0 + [lindex [lsort -integer [lmap r $rows {lindex $r 0}]] 0] * $h}] $xmax [expr {$ry0 + ([lindex [lsort -integer [lmap r $rows {lindex $r 0}]] end] + 1) * $h}]"
puts $fh "<< end >>"
close $fh

addpath $outdir
load $name -silent
select top cell
expand
set placed [llength [cellname list children]]
set want [llength [lsort -unique [lmap item $row {lindex $item 0}]]]
if {$placed != $want} { arr_fail "$name: $placed distinct cells placed, $want expected" }
# Save under the cell's own name (a path given to save would rename the cell).
save
gds write $gdsfile
if {![file exists $gdsfile] || [file size $gdsfile] == 0} { arr_fail "$name: GDS not written" }
puts "IR_ARRAYS_INSTANCES $n"
puts "IR_ARRAYS_COMPLETE $name"
quit -noprompt
