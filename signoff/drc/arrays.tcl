# Magic Tcl: build the layouts the three DRC decks check (Library specification, §8, first three
# rows).
#   sandwich: the cell under test between two tap cells, abutting, in one row;
#   array:    every ordered pair of the template's cells side by side, each cell flipped and not
#             (variants N and MY), and, when kit cells are given (T272), every project cell
#             beside each kit cell on both sides; in three rows: a middle row N, a row above it
#             flipped (MX, i.e. FS) sharing the VPWR rail and a row below it flipped sharing VGND.
#
# The array is built from ONE sequence of cell variants in which each wanted ordered pair stands
# side by side exactly once: an Euler circuit (Hierholzer) of the digraph whose vertices are the
# project variants and the kit variants, with every project->project edge (a variant beside
# itself included), every project->kit and kit->project edge, and no kit->kit edge. With P
# project variants and K kit variants it holds P*P + 2*P*K pairs, so P*P + 2*P*K + 1 cells: its
# size grows with the square of the cell count and no faster.
#
# Latch-up: Magic's drc(full) checks the kit's LU.2/LU.3 (every diffusion within 15 um of a tap
# contact), and the kit cells and most project cells are tapless. The row is therefore the
# sequence cut into runs no wider than the template's tap distance (tap_policy, templates.tcl):
# where a run would grow wider, the project's tap cell is placed and the last cell is repeated
# after it (the runs overlap by one cell), so every pair of the sequence still stands side by
# side in the row, and the row begins and ends with a tap. A tap cell inside the sequence also
# ends a run. The sequence, the split points and the row are written to <name>.sequence.
#
# Run by signoff/drc/drcgate.py arrays, which passes its inputs in the environment:
#   IR_ARR_KIND          sandwich | array
#   IR_ARR_NAME          name of the array cell (and of its .mag/.gds/.sequence)
#   IR_ARR_OUTDIR        folder for <name>.mag, <name>.gds and <name>.sequence
#   IR_ARR_CELLDIRS      folders of the project cells, each holding <folder name>.mag
#   IR_ARR_DUT           sandwich only: the cell under test
#   IR_ARR_TAP           the project's tap cell
#   IR_ARR_TEMPLATE      array only: the template, whose tap_policy gives the tap distance
#   IR_ARR_TEMPLATE_FILE array only: the template file (templates/templates.tcl)
#   IR_ARR_KITDIR        array, optional: the kit's mag folder (read at run time, never copied)
#   IR_ARR_KITCELLS      array, optional: kit cell names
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

# One unit of a magscale 1 2 layout (arr_fixed_bbox checks every input's magscale).
set ::arr_unit_um 0.005

# Hierholzer: an Euler circuit of the digraph over np project variants (0 .. np-1) and nk kit
# variants (np .. np+nk-1) with the edges p->q for every project p and every q (kit or
# project, p itself included) and k->p for every kit k and project p. Returns the circuit as
# a list of vertices: each edge is one pair of neighbours, exactly once.
proc arr_euler {np nk} {
    set n [expr {$np + $nk}]
    for {set v 0} {$v < $n} {incr v} {
        set next($v) 0
        set deg($v) [expr {$v < $np ? $n : $np}]
    }
    set stack [list 0]
    set seq {}
    while {[llength $stack] > 0} {
        set v [lindex $stack end]
        if {$next($v) < $deg($v)} {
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
if {$kind eq "array" && [arr_env IR_ARR_KITCELLS 0] ne ""} {
    set kitdir [file normalize [arr_env IR_ARR_KITDIR]]
    addpath $kitdir
    foreach k [arr_env IR_ARR_KITCELLS] {
        if {[info exists bbox($k)]} { arr_fail "kit cell $k listed twice or also a project cell" }
        set bbox($k) [arr_fixed_bbox [file join $kitdir $k.mag]]
        lappend kitcells $k
    }
}

set tap [arr_env IR_ARR_TAP]
if {![info exists bbox($tap)] || [lsearch -exact $ours $tap] < 0} {
    arr_fail "tap cell $tap not among IR_ARR_CELLDIRS"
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

proc arr_width {c} {
    lassign $::bbox($c) x0 -> x1
    return [expr {$x1 - $x0}]
}

# One row: a list of {cell variant} from left to right.
switch -- $kind {
    sandwich {
        set dut [arr_env IR_ARR_DUT]
        if {![info exists bbox($dut)]} { arr_fail "cell $dut not among IR_ARR_CELLDIRS" }
        set row [list [list $tap N] [list $dut N] [list $tap N]]
        set rows {{0 N}}
    }
    array {
        # The template's tap distance (um): no run of cells between two taps is wider.
        set tfile [arr_env IR_ARR_TEMPLATE_FILE]
        set tname [arr_env IR_ARR_TEMPLATE]
        if {[catch {source $tfile} err]} { arr_fail "cannot read template file $tfile: $err" }
        if {[catch {dict get [ir::templates::get $tname] tap_policy} policy]} {
            arr_fail "template $tname has no tap_policy: $policy"
        }
        if {![dict exists $policy cell] || [dict get $policy cell] ne $tap} {
            arr_fail "template $tname's tap cell is not $tap ($policy)"
        }
        set dist_um [dict get $policy distance]
        set dist [expr {round($dist_um / $::arr_unit_um)}]
        if {$dist <= 0} { arr_fail "template $tname: tap distance $dist_um um" }

        set variants {}
        foreach c $ours { lappend variants [list $c N] [list $c MY] }
        set np [llength $variants]
        foreach k $kitcells { lappend variants [list $k N] [list $k MY] }
        set nk [expr {[llength $variants] - $np}]
        set seq {}
        foreach i [arr_euler $np $nk] { lappend seq [lindex $variants $i] }

        # The sequence holds each wanted pair once and no other (checked here, and by the tests).
        set npairs [expr {$np * $np + 2 * $np * $nk}]
        if {[llength $seq] != $npairs + 1} {
            arr_fail "sequence of [llength $seq] cells, [expr {$npairs + 1}] expected"
        }
        set seen [dict create]
        for {set j 1} {$j < [llength $seq]} {incr j} {
            set pair [list [lindex $seq [expr {$j - 1}]] [lindex $seq $j]]
            if {[dict exists $seen $pair]} { arr_fail "pair $pair twice in the sequence" }
            if {[lsearch -exact $kitcells [lindex $pair 0 0]] >= 0 &&
                [lsearch -exact $kitcells [lindex $pair 1 0]] >= 0} {
                arr_fail "kit pair $pair in the sequence"
            }
            dict set seen $pair 1
        }

        # Cut into tap-ended runs no wider than the tap distance, overlapping by one cell.
        set row [list [list $tap N]]
        set run 0
        set splits {}
        for {set j 0} {$j < [llength $seq]} {incr j} {
            set item [lindex $seq $j]
            set w [arr_width [lindex $item 0]]
            if {[lindex $item 0] eq $tap} {
                lappend row $item
                set run 0
                continue
            }
            if {$run > 0 && $run + $w > $dist} {
                set prev [lindex $seq [expr {$j - 1}]]
                lappend row [list $tap N] $prev
                lappend splits [expr {$j - 1}]
                set run [arr_width [lindex $prev 0]]
            }
            lappend row $item
            incr run $w
        }
        lappend row [list $tap N]

        file mkdir $outdir
        set fh [open [file join $outdir $name.sequence] w]
        puts $fh "tap $tap distance_um $dist_um"
        puts $fh "sequence [llength $seq]"
        foreach item $seq { puts $fh "cell [lindex $item 0] [lindex $item 1]" }
        puts $fh "splits $splits"
        puts $fh "row [llength $row]"
        foreach item $row { puts $fh "cell [lindex $item 0] [lindex $item 1]" }
        puts $fh "end"
        close $fh

        # Middle row N; the row above flipped (FS) shares VPWR, the row below flipped shares VGND.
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
