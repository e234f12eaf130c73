# Magic Tcl: build the layouts the three DRC decks check (Library specification, §8, first three
# rows). Every layout is an arrangement a user can build under the template's row rule
# (block_rows in templates/templates.tcl, §4): a T272 block has an even number of rows, the
# first N, because each T272 cell's HVTP band at its VPWR edge is half of hvtp.1's width and
# needs the band of the row across its VPWR rail (templates.tcl says why).
#   sandwich: the cell under test between two tap cells, abutting: one row, or (even rule) two
#             rows sharing the VPWR rail, N below and flipped (MX, i.e. FS) above, each
#             tap-cell-tap.
#   array:    every ordered pair of the template's cells side by side, each cell flipped and not
#             (variants N and MY), and, when kit cells are given (T272), every project cell
#             beside each kit cell on both sides: one sequence row, held by the sequence rows of
#             the array, and a facing row built against it; every shared rail lies between a
#             sequence row and a facing row, whose inner cell edges all differ, so that every
#             cell edge faces the inside of a cell across each rail (§8). Any rule: three rows,
#             the sequence row N between two flipped facing rows (across VPWR above, across VGND
#             below). Even rule: four rows from the first orientation up, sequence, facing,
#             sequence, facing: the third row has a facing row across each rail.
#   fixed:    rows read from a case file (rows.tcl, arr_read_case), checked against the row
#             rule, with a tap at each row end and runs no wider than the tap distance: the
#             mixed array of project and kit cells (tests/cases/drc/mixed_t272.rows) and the
#             random arrays of the score (signoff/drc/random_arrays.py).
#
# The sequence is ONE list of cell variants in which each wanted ordered pair stands side by
# side exactly once: an Euler circuit of the digraph whose vertices are the project variants and
# the kit variants, with every project->project edge (a variant beside itself included), every
# project->kit and kit->project edge, and no kit->kit edge, laid out so that no more than two
# one-site cells stand side by side (rows.tcl, arr_pair_sequence). With P project and K kit
# variants it holds P*P + 2*P*K pairs, so P*P + 2*P*K + 1 cells: its size grows with the square
# of the cell count and no faster.
#
# Latch-up: Magic's drc(full) checks the kit's LU.2/LU.3 (every diffusion within 15 um of a tap
# contact), and the kit cells and most project cells are tapless. The sequence row is the
# sequence cut into runs no wider than the template's tap distance (tap_policy, templates.tcl):
# where a run would grow wider, the project's tap cell is placed and the last cell is repeated
# after it (the runs overlap by one cell), so every pair of the sequence still stands side by
# side in the row, and the row begins and ends with a tap. A tap cell inside the sequence also
# ends a run. The facing row is built so that none of its inner cell edges is one of the
# sequence row's (rows.tcl, arr_facing_row): the project cells take their turns in it, the kit
# cells stand only where the project cells cannot go on (the T272 project cells alone cannot
# cross every stretch of the sequence row), and its taps keep its runs, at its ends too, within
# the same distance. It cannot begin with a tap: the sequence row's first edge (after its tap)
# lies one site in. The sequence, the split points, the sequence row, the facing row, the rows'
# plan and the check of the edges, made apart from the builder, are written to <name>.sequence;
# the run fails if any edge is shared.
#
# Run by signoff/drc/drcgate.py arrays, which passes its inputs in the environment:
#   IR_ARR_KIND          sandwich | array | fixed
#   IR_ARR_NAME          name of the array cell (and of its .mag/.gds/.sequence)
#   IR_ARR_OUTDIR        folder for <name>.mag, <name>.gds and (array) <name>.sequence
#   IR_ARR_CELLDIRS      folders of the project cells, each holding <folder name>.mag
#   IR_ARR_DUT           sandwich only: the cell under test
#   IR_ARR_TAP           the project's tap cell
#   IR_ARR_TEMPLATE      the template, whose tap_policy gives the tap distance, block_rows the
#                        row rule and site the width of one site
#   IR_ARR_TEMPLATE_FILE the template file (templates/templates.tcl)
#   IR_ARR_KITDIR        array and fixed, optional: the kit's mag folder (read at run time,
#                        never copied)
#   IR_ARR_KITCELLS      array and fixed, optional: kit cell names
#   IR_ARR_CASE          fixed only: the case file of rows
# Cells are placed by their abutment box (FIXED_BBOX); a cell without one, or whose box
# differs in height or vertical position from the others (rails would not line up), stops
# the run. The script ends by printing IR_ARRAYS_COMPLETE; the wrapper fails without it.

source [file join [file dirname [file normalize [info script]]] rows.tcl]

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

proc arr_units {um} {
    return [expr {round($um / $::arr_unit_um)}]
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

# What the template says about rows (templates.tcl): the tap distance (units), the row rule
# (rows.tcl, arr_block_rule) and the width of one site (units).
proc arr_template {tfile tname tap} {
    if {[catch {source $tfile} err]} { arr_fail "cannot read template file $tfile: $err" }
    if {[catch {ir::templates::get $tname} t]} { arr_fail "template $tname: $t" }
    foreach key {tap_policy block_rows site} {
        if {![dict exists $t $key]} { arr_fail "template $tname has no $key" }
    }
    set policy [dict get $t tap_policy]
    if {![dict exists $policy cell] || [dict get $policy cell] ne $tap} {
        arr_fail "template $tname's tap cell is not $tap ($policy)"
    }
    set dist [arr_units [dict get $policy distance]]
    if {$dist <= 0} { arr_fail "template $tname: tap distance [dict get $policy distance] um" }
    if {[catch {arr_block_rule [dict get $t block_rows]} rule]} { arr_fail "template $tname: $rule" }
    return [dict create distance $dist distance_um [dict get $policy distance] rule $rule \
                site [arr_units [lindex [dict get $t site] 1]]]
}

# The wanted pairs of the sequence, each once and no other, and its size (also held by the tests).
proc arr_check_sequence {seq np nk kitcells} {
    set npairs [expr {$np * $np + 2 * $np * $nk}]
    if {[llength $seq] != $npairs + 1} {
        arr_fail "sequence of [llength $seq] cells, [expr {$npairs + 1}] expected"
    }
    set seen [dict create]
    for {set j 1} {$j < [llength $seq]} {incr j} {
        set pair [list [lindex $seq [expr {$j - 1}]] [lindex $seq $j]]
        if {[dict exists $seen $pair]} { arr_fail "pair $pair twice in the sequence" }
        if {[lindex $pair 0 0] in $kitcells && [lindex $pair 1 0] in $kitcells} {
            arr_fail "kit pair $pair in the sequence"
        }
        dict set seen $pair 1
    }
}

proc arr_write_items {fh items} {
    foreach item $items { puts $fh "cell [lindex $item 0] [lindex $item 1]" }
}

# <name>.sequence: what the array is made of and the check of its edges, read by
# drcgate.py's read_sequence and the tests.
proc arr_write_sequence {path tap dist_um seq splits row facing plan nedges shared} {
    set fh [open $path w]
    puts $fh "tap $tap distance_um $dist_um"
    puts $fh "sequence [llength $seq]"
    arr_write_items $fh $seq
    puts $fh "splits $splits"
    puts $fh "row [llength $row]"
    arr_write_items $fh $row
    puts $fh "facing [llength $facing]"
    arr_write_items $fh $facing
    foreach r $plan { puts $fh "rowplan $r" }
    puts $fh "edges $nedges shared [llength $shared] $shared"
    puts $fh "end"
    close $fh
}

# The all-pairs array's rows: the sequence row and the facing row in the plan of the row rule.
proc arr_all_pairs {ours kitcells widths tap tpl outdir name} {
    set items {}
    foreach c $ours { lappend items [list $c N] [list $c MY] }
    set np [llength $items]
    foreach k $kitcells { lappend items [list $k N] [list $k MY] }
    set nk [expr {[llength $items] - $np}]
    if {[catch {arr_pair_sequence $items $widths $np [dict get $tpl site]} seq]} { arr_fail $seq }
    arr_check_sequence $seq $np $nk $kitcells
    lassign [arr_cut_runs $seq $widths $tap [dict get $tpl distance]] row splits
    # Project cells take their turns in the facing row; kit cells go only where they must.
    set kititems [lrange $items $np end]
    if {[catch {arr_facing_row $row $widths [lrange $items 0 [expr {$np - 1}]] $kititems $tap [dict get $tpl distance]} facing]} {
        arr_fail $facing
    }
    # Checked apart from the builder: no inner cell edge of the sequence row is one of the
    # facing row's, so across every rail each faces the inside of a cell.
    set shared [arr_shared_edges $row $facing $widths]
    set plan [arr_array_rows [dict get $tpl rule]]
    file mkdir $outdir
    arr_write_sequence [file join $outdir $name.sequence] $tap [dict get $tpl distance_um] \
        $seq $splits $row $facing $plan [expr {[llength [arr_edges $row $widths]] - 2}] $shared
    if {[llength $shared] > 0} {
        arr_fail "cell edges of the sequence row face cell edges of the facing row at x = $shared units"
    }
    return [lmap r $plan {
        lassign $r i o content
        list $i $o [expr {$content eq "sequence" ? $row : $facing}]
    }]
}

set kind    [arr_env IR_ARR_KIND]
set name    [arr_env IR_ARR_NAME]
set outdir  [file normalize [arr_env IR_ARR_OUTDIR]]
set celldirs [arr_env IR_ARR_CELLDIRS]
if {$kind ni {sandwich array fixed}} { arr_fail "unknown IR_ARR_KIND $kind" }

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
if {$kind ne "sandwich" && [arr_env IR_ARR_KITCELLS 0] ne ""} {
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
set tpl [arr_template [arr_env IR_ARR_TEMPLATE_FILE] [arr_env IR_ARR_TEMPLATE] $tap]

# Every cell of one array has the same row height and vertical position, so rails line up.
set first [lindex $ours 0]
lassign $bbox($first) -> ry0 -> ry1
set widths [dict create]
foreach c [concat $ours $kitcells] {
    lassign $bbox($c) x0 y0 x1 y1
    if {$y0 != $ry0 || $y1 != $ry1} {
        arr_fail "cell $c abutment box y $y0..$y1 differs from $first's $ry0..$ry1: rails would not line up"
    }
    dict set widths $c [expr {$x1 - $x0}]
}
set h [expr {$ry1 - $ry0}]

# The rows to place: {index orientation row}, index 0 the row at the cells' own height, each
# row a list of {cell variant} from left to right.
switch -- $kind {
    sandwich {
        set dut [arr_env IR_ARR_DUT]
        if {![info exists bbox($dut)]} { arr_fail "cell $dut not among IR_ARR_CELLDIRS" }
        set row [list [list $tap N] [list $dut N] [list $tap N]]
        set rows [lmap r [arr_sandwich_rows [dict get $tpl rule]] { concat $r [list $row] }]
    }
    array {
        set rows [arr_all_pairs $ours $kitcells $widths $tap $tpl $outdir $name]
    }
    fixed {
        if {[catch {arr_read_case [arr_env IR_ARR_CASE]} case]} { arr_fail $case }
        if {[catch {arr_check_fixed $case $widths $tap [dict get $tpl distance] [dict get $tpl rule]} err]} {
            arr_fail "[arr_env IR_ARR_CASE]: $err"
        }
        set rows {}
        foreach r $case { lappend rows [list [llength $rows] {*}$r] }
    }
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
    lassign $r ri ro row
    set y [expr {$ry0 + $ri * $h}]
    set x 0
    foreach item $row {
        lassign $item c v
        puts $fh "use $c ${c}_$n"
        puts $fh "timestamp 0"
        puts $fh "transform [arr_transform $bbox($c) [arr_orient $v $ro] $x $y]"
        lassign $bbox($c) x0 y0 x1 y1
        puts $fh "box $x0 $y0 $x1 $y1"
        incr x [expr {$x1 - $x0}]
        incr n
    }
    if {$x > $xmax} { set xmax $x }
}
set indices [lsort -integer [lmap r $rows { lindex $r 0 }]]
puts $fh "<< properties >>"
puts $fh "string FIXED_BBOX 0 [expr {$ry0 + [lindex $indices 0] * $h}] $xmax [expr {$ry0 + ([lindex $indices end] + 1) * $h}]"
puts $fh "<< end >>"
close $fh

addpath $outdir
load $name -silent
select top cell
expand
set placed [llength [cellname list children]]
set want [llength [lsort -unique [concat {*}[lmap r $rows { lmap item [lindex $r 2] { lindex $item 0 } }]]]]
if {$placed != $want} { arr_fail "$name: $placed distinct cells placed, $want expected" }
# Save under the cell's own name (a path given to save would rename the cell).
save
# The GDS holds the cells' own GDS placed, as a block streamed from the library holds them
# (block/def2gds.py): Magic's hierarchical output would add shapes of its own to the array cell
# where subcells interact (implant and HVTP bridged and grown between cells, kit cells' HVTP
# regrown from their hvt devices past their edges), shapes no block of these cells holds, which
# can make errors of their own or fill a notch the cells leave.
cif *hier write disable
cif *array write disable
gds write $gdsfile
if {![file exists $gdsfile] || [file size $gdsfile] == 0} { arr_fail "$name: GDS not written" }
puts "IR_ARRAYS_INSTANCES $n"
puts "IR_ARRAYS_COMPLETE $name"
quit -noprompt
