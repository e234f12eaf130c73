# Rectangle arithmetic in Magic internal units (0.005 um) and the spacing check that every
# drawn shape list passes before anything is painted. Rules are the kit's (sky130A):
# li.3 li1 spacing 0.17, poly.2 poly spacing 0.21.

namespace eval ir {
    variable space {locali 34 poly 42}
}

proc ir::r_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}
# Gap between two rectangles (0 when they touch or overlap): the larger of the x and y gaps,
# which is what a Manhattan spacing rule measures edge to edge and corner to corner alike
# only for edges; corners are measured as Euclidean distance.
proc ir::r_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
    if {$dx > 0 && $dy > 0} { return [expr {sqrt($dx*$dx + $dy*$dy)}] }
    return [expr {max($dx, $dy)}]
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

# shapes: list of {layer net rect}. Returns "" when clean, else a description of the first conflict.
proc ir::spacing_conflict {shapes {extra {}}} {
    variable space
    set all [concat $shapes $extra]
    set n [llength $all]
    # railli is the li1 of a supply rail: checked as li1, painted with the row.
    set all [lmap s $all { lassign $s l nn r; list [expr {$l eq "railli" ? "locali" : $l}] $nn $r }]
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
