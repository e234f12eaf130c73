# Plain Tcl (no Magic): the rows of the layouts the DRC gates check (Library specification, §8,
# first three rows), sourced by signoff/drc/arrays.tcl and, on made-up widths, by the tests
# (tests/test_drc_cells.py, through tclsh). An item is {cell variant}, variant N or MY; widths
# is a dict cell -> width in layout units; a row is a list of items from left to right. A proc
# that cannot do what it is asked raises an error that says why.

# ---------------------------------------------------------------- the template's row rule

# block_rows of the template file (§4): {any} or {even first N|FS}. Returns a dict: even (0 or
# 1) and first (the first row's orientation, N or MX; MX is FS, the row flipped top-bottom).
proc arr_block_rule {spec} {
    switch -- [lindex $spec 0] {
        any {
            if {[llength $spec] == 1} { return [dict create even 0 first N] }
        }
        even {
            if {[llength $spec] == 3 && [lindex $spec 1] eq "first" && [lindex $spec 2] in {N FS}} {
                return [dict create even 1 first [arr_row_orient [lindex $spec 2]]]
            }
        }
    }
    error "block_rows {$spec}: expected {any} or {even first N|FS}"
}

# A row orientation as the case files write it (N, FS) in Magic's terms (N, MX).
proc arr_row_orient {o} {
    switch -- $o {
        N  { return N }
        FS { return MX }
    }
    error "row orientation $o: expected N or FS"
}

proc arr_other_orient {o} {
    return [expr {$o eq "N" ? "MX" : "N"}]
}

# The rows of a sandwich: one, or where the template's rows come in pairs (a T272 band needs a
# partner across its VPWR rail) two sharing a rail, the second flipped. {index orientation}.
proc arr_sandwich_rows {rule} {
    set o [dict get $rule first]
    if {[dict get $rule even]} { return [list [list 0 $o] [list 1 [arr_other_orient $o]]] }
    return [list [list 0 $o]]
}

# The rows of the all-pairs array, {index orientation content}, content `sequence` (the row of
# the pair sequence) or `facing` (the row built against it, arr_facing_row): every shared rail
# lies between a sequence row and a facing row, so that every sequence row's cell edge faces a
# cell's inside across each rail. Any number of rows: a sequence row N between two facing rows
# (one across its VPWR rail, one across its VGND rail). An even number: four, sequence and
# facing rows in turn from the first orientation up, so that the third row has a facing row
# across each rail and the outer edges are the rails the rule asks for.
proc arr_array_rows {rule} {
    if {![dict get $rule even]} {
        return {{-1 MX facing} {0 N sequence} {1 MX facing}}
    }
    set o [dict get $rule first]
    set rows {}
    foreach i {0 1 2 3} content {sequence facing sequence facing} {
        lappend rows [list $i $o $content]
        set o [arr_other_orient $o]
    }
    return $rows
}

# A fixed array's row orientations (N, MX from the bottom up) against the rule: neighbours
# alternate (rows share rails: VPWR against VPWR, VGND against VGND), and an even rule asks for
# an even count and its first orientation.
proc arr_check_row_orients {rule orients} {
    if {[llength $orients] == 0} { error "no rows" }
    for {set i 1} {$i < [llength $orients]} {incr i} {
        if {[lindex $orients $i] eq [lindex $orients [expr {$i - 1}]]} {
            error "rows [expr {$i - 1}] and $i have the same orientation: they share no rail"
        }
    }
    if {[dict get $rule even]} {
        if {[llength $orients] % 2} { error "[llength $orients] rows: the template asks for an even number" }
        if {[lindex $orients 0] ne [dict get $rule first]} {
            error "first row [lindex $orients 0]: the template asks for [dict get $rule first]"
        }
    }
}

# ---------------------------------------------------------------- the pair sequence

# Successors of vertex v in the digraph of wanted pairs: np project vertices (0 .. np-1) and
# nk kit vertices after them; a project vertex goes to every vertex (itself included), a kit
# vertex to every project vertex, so no kit pair is wanted.
proc arr_successors {v np nk} {
    set n [expr {$v < $np ? $np + $nk : $np}]
    set out {}
    for {set w 0} {$w < $n} {incr w} { lappend out $w }
    return $out
}

# One sequence of the items in which every wanted ordered pair stands side by side exactly once:
# an Euler circuit of the digraph above (the first np items are the project's). No more than
# two narrow items (no wider than `site`) stand side by side, so that a facing row can bridge
# them: every pair of two narrow items is put between a wide item before and a wide item after
# (a narrow item needs a wide neighbour before it for each narrow one after it, and the other
# way round; checked here), and every other visit of a narrow item between two wide items; the
# circuit is then one over the wide items, each step a wide-to-wide pair or such a bridge
# (Hierholzer). With P project and K kit items it
# holds P*P + 2*P*K pairs, so P*P + 2*P*K + 1 items: it grows with the square of the cell count.
proc arr_pair_sequence {items widths np site} {
    set n [llength $items]
    set nk [expr {$n - $np}]
    set narrow {}
    set wide {}
    for {set v 0} {$v < $n} {incr v} {
        set narrow_v [expr {[dict get $widths [lindex $items $v 0]] <= $site}]
        set is_narrow($v) $narrow_v
        if {$narrow_v} { lappend narrow $v } else { lappend wide $v }
    }
    if {[llength $wide] == 0 || [lindex $wide 0] >= $np} {
        error "no project cell wider than one site to begin the pair sequence with"
    }
    foreach v $wide { set bridges($v) {} }
    foreach o $narrow {
        set before($o) {}
        set after($o) {}
    }
    foreach a $wide {
        foreach w [arr_successors $a $np $nk] {
            if {$is_narrow($w)} { lappend before($w) $a } else { lappend bridges($a) [list $w] }
        }
    }
    foreach o $narrow {
        foreach w [arr_successors $o $np $nk] {
            if {!$is_narrow($w)} { lappend after($o) $w }
        }
    }
    foreach o1 $narrow {
        foreach o2 [arr_successors $o1 $np $nk] {
            if {!$is_narrow($o2)} { continue }
            if {[llength $before($o1)] == 0 || [llength $after($o2)] == 0} {
                error "too many pairs of narrow cells: [lindex $items $o1] [lindex $items $o2] finds no wide cell to stand between"
            }
            set a [lindex $before($o1) 0]
            set before($o1) [lrange $before($o1) 1 end]
            set b [lindex $after($o2) 0]
            set after($o2) [lrange $after($o2) 1 end]
            lappend bridges($a) [list $o1 $o2 $b]
        }
    }
    foreach o $narrow {
        foreach a $before($o) b $after($o) {
            if {$a eq "" || $b eq ""} { error "narrow cell [lindex $items $o]: unbalanced neighbours" }
            lappend bridges($a) [list $o $b]
        }
    }
    set circuit [arr_euler_circuit bridges [lindex $wide 0]]
    return [lmap v $circuit { lindex $items $v }]
}

# Hierholzer on a multigraph given as steps: steps(v) is a list of paths, each a list of the
# vertices after v, its last one the step's end. Returns the circuit from `start` as a list of
# vertices, every step used once.
proc arr_euler_circuit {stepsname start} {
    upvar 1 $stepsname steps
    foreach v [array names steps] { set next($v) 0 }
    set stack [list [list $start [list $start]]]
    set done {}
    while {[llength $stack] > 0} {
        set v [lindex $stack end 0]
        if {$next($v) < [llength $steps($v)]} {
            set path [lindex $steps($v) $next($v)]
            incr next($v)
            lappend stack [list [lindex $path end] $path]
        } else {
            lappend done [lindex $stack end 1]
            set stack [lrange $stack 0 end-1]
        }
    }
    set circuit {}
    foreach path [lreverse $done] { lappend circuit {*}$path }
    return $circuit
}

# ---------------------------------------------------------------- runs between taps

# The sequence cut into tap-ended runs no wider than dist (latch-up): where a run would grow
# wider, a tap is placed and the last item is repeated after it (the runs overlap by one item),
# so that every pair of the sequence still stands side by side in the row; a tap of the
# sequence also ends a run. Returns {row splits}: the row (a tap at each end) and the indices
# of the repeated items.
proc arr_cut_runs {seq widths tap dist} {
    set row [list [list $tap N]]
    set run 0
    set splits {}
    for {set j 0} {$j < [llength $seq]} {incr j} {
        set item [lindex $seq $j]
        set w [dict get $widths [lindex $item 0]]
        if {[lindex $item 0] eq $tap} {
            lappend row $item
            set run 0
            continue
        }
        if {$run > 0 && $run + $w > $dist} {
            set prev [lindex $seq [expr {$j - 1}]]
            lappend row [list $tap N] $prev
            lappend splits [expr {$j - 1}]
            set run [dict get $widths [lindex $prev 0]]
        }
        lappend row $item
        incr run $w
    }
    lappend row [list $tap N]
    return [list $row $splits]
}

# ---------------------------------------------------------------- the facing row

# x of every cell edge of a row, from 0 to its width.
proc arr_edges {row widths} {
    set x 0
    set out [list 0]
    foreach item $row {
        incr x [dict get $widths [lindex $item 0]]
        lappend out $x
    }
    return $out
}

# The inner cell edges (the row's two ends left out) two rows share.
proc arr_shared_edges {rowa rowb widths} {
    set a [lrange [arr_edges $rowa $widths] 1 end-1]
    set b [lrange [arr_edges $rowb $widths] 1 end-1]
    return [lmap x $a { if {$x in $b} { set x } else { continue } }]
}

# Greatest common divisor of the widths: the step the facing row is searched on.
proc arr_width_step {widths} {
    set g 0
    foreach w [dict values $widths] {
        set a $w
        set b $g
        while {$b} { lassign [list $b [expr {$a % $b}]] a b }
        set g $a
    }
    return $g
}

# A row as wide as `row`, of the items of cands and spares, none of whose inner cell edges is one
# of row's, so that across the rail every cell edge of either row faces the inside of a cell of
# the other; its tap cells keep every run (at its ends too) no wider than dist. Built left to
# right: at each step the first item, in this order, whose right edge is no edge of `row` and
# after which the rest of the row can still be built (known from a table filled from the right
# end back): the cands other than the tap in turn (the first one tried moving on by one each
# step, so that they all take their turn), then the spares (cells used only where the cands
# cannot go on: fewer of them keeps the row cheap to check), then the tap. Raises an error when
# no such row exists.
proc arr_facing_row {row widths cands spares tap dist} {
    set step [arr_width_step $widths]
    set edges [arr_edges $row $widths]
    set end [expr {[lindex $edges end] / $step}]
    foreach x [lrange $edges 1 end-1] { set taken([expr {$x / $step}]) 1 }
    set top [expr {$dist / $step}]
    set all [concat $cands $spares]
    # Moves: each item's width in steps, and whether it ends a run (the tap).
    set moves [lsort -unique [lmap c $all { arr_move $c $widths $step $tap }]]
    # can(x,r): a row can be finished from x with a run of r steps since the last tap.
    for {set x $end} {$x >= 0} {incr x -1} {
        for {set r 0} {$r <= $top} {incr r} {
            set ok [expr {$x == $end}]
            foreach m $moves {
                if {$ok} { break }
                set ok [arr_move_ok can taken $x $r $m $end $top]
            }
            set can($x,$r) $ok
        }
    }
    if {!$can(0,0)} {
        error "no facing row: the cells cannot keep every cell edge off the row's edges with runs no wider than $dist"
    }
    set turns [lmap c $cands { if {[lindex $c 0] ne $tap} { set c } else { continue } }]
    set rest [concat $spares [lmap c $all { if {[lindex $c 0] eq $tap} { set c } else { continue } }]]
    set out {}
    set x 0
    set r 0
    while {$x < $end} {
        set k [expr {[llength $turns] ? [llength $out] % [llength $turns] : 0}]
        foreach c [concat [lrange $turns $k end] [lrange $turns 0 [expr {$k - 1}]] $rest] {
            set m [arr_move $c $widths $step $tap]
            if {[arr_move_ok can taken $x $r $m $end $top]} { break }
        }
        lappend out $c
        lassign [arr_after_move $x $r $m] x r
    }
    return $out
}

# An item as a move of the facing row's search: {width in steps, whether it ends a run}.
proc arr_move {item widths step tap} {
    return [list [expr {[dict get $widths [lindex $item 0]] / $step}] [expr {[lindex $item 0] eq $tap}]]
}

# Where a move {width ends_run} from (x, r) leads.
proc arr_after_move {x r m} {
    lassign $m w ends_run
    return [list [expr {$x + $w}] [expr {$ends_run ? 0 : $r + $w}]]
}

# Whether a move from (x, r) stays in the row, ends off the row's inner edges, keeps the run
# within top and leads where the row can be finished.
proc arr_move_ok {canname takenname x r m end top} {
    upvar 1 $canname can $takenname taken
    lassign [arr_after_move $x $r $m] x2 r2
    if {$x2 > $end || $r2 > $top} { return 0 }
    if {$x2 < $end && [info exists taken($x2)]} { return 0 }
    return $can($x2,$r2)
}

# ---------------------------------------------------------------- fixed arrays

# A fixed array's rows from a case file (tests/cases/drc/mixed_t272.rows): a row per line from
# the bottom up, its orientation (N or FS) and then its cells from left to right, each
# CELL:VARIANT (N, or MY flipped left-right); `#` starts a comment line. Returns a list of
# {orientation row}, orientation N or MX.
proc arr_read_case {path} {
    if {[catch {open $path r} fh]} { error "cannot read case file $path" }
    set text [read $fh]
    close $fh
    set rows {}
    set n 0
    foreach line [split $text "\n"] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {[catch {arr_row_orient [lindex $words 0]} o]} { error "$path:$n: $o" }
        set row {}
        foreach w [lrange $words 1 end] {
            if {![regexp {^([^:]+):(N|MY)$} $w -> c v]} { error "$path:$n: `$w`: expected CELL:N or CELL:MY" }
            lappend row [list $c $v]
        }
        if {[llength $row] == 0} { error "$path:$n: a row without cells" }
        lappend rows [list $o $row]
    }
    return $rows
}

# A fixed array as a block could hold it: rows as the template's rule asks (arr_check_row_orients),
# each row as wide as the first, of known cells, a tap at each end and runs between taps no
# wider than dist (latch-up).
proc arr_check_fixed {rows widths tap dist rule} {
    arr_check_row_orients $rule [lmap r $rows { lindex $r 0 }]
    set width ""
    set i 0
    foreach r $rows {
        set row [lindex $r 1]
        foreach item $row {
            if {![dict exists $widths [lindex $item 0]]} { error "row $i: unknown cell [lindex $item 0]" }
        }
        if {[lindex $row 0 0] ne $tap || [lindex $row end 0] ne $tap} { error "row $i: no $tap at each end" }
        set w [lindex [arr_edges $row $widths] end]
        if {$width eq ""} { set width $w }
        if {$w != $width} { error "row $i is $w units wide, row 0 $width: a block's rows end together" }
        set run 0
        foreach item $row {
            if {[lindex $item 0] eq $tap} {
                set run 0
                continue
            }
            incr run [dict get $widths [lindex $item 0]]
            if {$run > $dist} { error "row $i: a run of $run units between taps, wider than $dist" }
        }
        incr i
    }
}
