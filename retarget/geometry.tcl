# Rectangle arithmetic in Magic internal units (0.005 um) and the spacing check that every
# drawn shape list passes before anything is painted. Spacing is measured as the larger of the
# x and y gaps (corners included), which is never more than the Euclidean distance, so a
# clean list is clean under either measure.

# Same-layer spacing rules checked between shapes of different nets (rules.tcl names).
proc ir::layer_space {} {
    return [dict create locali [rule li_space] poly [rule poly_space] metal1 [rule m1_space] \
                diff [rule diff_space]]
}

proc ir::r_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}
# Gap between two rectangles: the larger of the x and y gaps (0 when they touch or overlap).
proc ir::r_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2, 0)}]
}
proc ir::r_union {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1,$bx1)}] [expr {min($ay1,$by1)}] [expr {max($ax2,$bx2)}] [expr {max($ay2,$by2)}]]
}
proc ir::r_contains {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2; lassign $inner ix1 iy1 ix2 iy2
    return [expr {$ox1 <= $ix1 && $oy1 <= $iy1 && $ox2 >= $ix2 && $oy2 >= $iy2}]
}
proc ir::r_shift {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]]
}
# A rectangle of half sizes hx, hy around (x, y).
proc ir::r_around {x y hx hy} {
    return [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
}

# shapes: list of {layer net rect}. Returns "" when clean, else a description of the first
# conflict. railli is the li1 of a supply rail: checked as li1, painted with the row.
proc ir::spacing_conflict {shapes {extra {}}} {
    set space [layer_space]
    set all [lmap s [concat $shapes $extra] {
        lassign $s l nn r; list [expr {$l eq "railli" ? "locali" : $l}] $nn $r
    }]
    set n [llength $all]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $all $i] li ni ri
        if {![dict exists $space $li]} continue
        set s [dict get $space $li]
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $all $j] lj nj rj
            if {$lj ne $li || $nj eq $ni} continue
            if {[r_gap $ri $rj] < $s} {
                return "$li of net $ni $ri is closer than [expr {$s*0.005}] um to net $nj $rj"
            }
        }
    }
    return ""
}
