# Rectangle arithmetic in Magic internal units (0.005 um) and the spacing check that every
# drawn shape list passes before anything is painted. Spacing is measured edge to edge, and
# corner to corner as the Euclidean distance, as the kit's three decks measure it (Magic's
# corner checks and the KLayout decks' `euclidian` metric).

# Same-layer spacing rules checked between shapes of different nets (rules.tcl names).
proc ir::layer_space {} {
    return [dict create locali [rule li_space] poly [rule poly_space] metal1 [rule m1_space] \
                diff [rule diff_space]]
}

proc ir::r_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}
# Gap between two rectangles (0 when they touch or overlap; Euclidean across a corner).
proc ir::r_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [gap_of [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}] [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]]
}
proc ir::gap_of {dx dy} {
    if {$dx > 0 && $dy > 0} { return [expr {sqrt($dx * $dx + $dy * $dy)}] }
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
# A rectangle of half sizes hx, hy around (x, y).
proc ir::r_around {x y hx hy} {
    return [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
}

# shapes: list of {layer net rect}. Returns "" when clean, else a description of the first
# conflict: two nets closer than the layer's spacing, two pieces of one net closer than it
# with nothing of that net between them (a notch), or two overlapping pieces of one net whose
# jog is narrower than the layer's width. railli is the li1 of a supply rail: checked
# as li1, painted with the row.
proc ir::spacing_conflict {shapes {extra {}}} {
    set space [layer_space]
    set width [dict create locali [rule li_width] metal1 [rule m1_width]]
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
            if {$lj ne $li} continue
            set gap [r_gap $ri $rj]
            if {$gap >= $s} continue
            if {$nj ne $ni} {
                return "$li of net $ni $ri is closer than [expr {$s*0.005}] um to net $nj $rj"
            }
            if {$gap > 0 && ![notch_filled $all $li $ni $ri $rj]} {
                return "$li of net $ni: $ri and $rj leave a notch narrower than [expr {$s*0.005}] um"
            }
            if {$gap == 0 && [dict exists $width $li] && [jog_neck $ri $rj] < [dict get $width $li] &&
                ![jog_filled $all $li $ni $ri $rj]} {
                return "$li of net $ni: $ri and $rj overlap in a jog narrower than [expr {[dict get $width $li]*0.005}] um"
            }
        }
    }
    return ""
}

# The narrowest width across the joint of two overlapping rectangles that leave it on opposite
# sides in both x and y (a jog, as a wire on a track meeting a pad a little off it): measured
# corner to corner across the overlap, as the decks' Euclidean width check does. Rectangles
# that do not form such a jog return a width no rule reaches.
proc ir::jog_neck {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set xjog [expr {($ax1 < $bx1 && $ax2 < $bx2) || ($bx1 < $ax1 && $bx2 < $ax2)}]
    set yjog [expr {($ay1 < $by1 && $ay2 < $by2) || ($by1 < $ay1 && $by2 < $ay2)}]
    if {!$xjog || !$yjog} { return 1e9 }
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {hypot($ox, $oy)}]
}

# Whether a third shape of the net fills one of the two inner corners of the jog of a and b
# (the corners of their overlap that are corners of neither): it holds the unit square at that
# corner that lies outside both, so the joint is no longer narrow there.
proc ir::jog_filled {all layer net a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set ox1 [expr {max($ax1, $bx1)}]; set ox2 [expr {min($ax2, $bx2)}]
    set oy1 [expr {max($ay1, $by1)}]; set oy2 [expr {min($ay2, $by2)}]
    set squares {}
    foreach cx [list $ox1 $ox2] {
        foreach cy [list $oy1 $oy2] {
            if {([lsearch [list $ax1 $ax2] $cx] >= 0 && [lsearch [list $ay1 $ay2] $cy] >= 0) ||
                ([lsearch [list $bx1 $bx2] $cx] >= 0 && [lsearch [list $by1 $by2] $cy] >= 0)} continue
            foreach {dx dy} {-1 -1 -1 0 0 -1 0 0} {
                set sq [list [expr {$cx + $dx}] [expr {$cy + $dy}] [expr {$cx + $dx + 1}] [expr {$cy + $dy + 1}]]
                if {![r_contains $a $sq] && ![r_contains $b $sq]} { lappend squares $sq }
            }
        }
    }
    foreach s $all {
        lassign $s l n r
        if {$l ne $layer || $n ne $net || $r eq $a || $r eq $b} continue
        foreach sq $squares {
            if {[r_contains $r $sq]} { return 1 }
        }
    }
    return 0
}

# Whether the gap between two shapes of one net is bridged by a third shape of that net that
# touches both across the whole of their facing extent.
proc ir::notch_filled {all layer net a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set ox1 [expr {max($ax1, $bx1)}]; set ox2 [expr {min($ax2, $bx2)}]
    set oy1 [expr {max($ay1, $by1)}]; set oy2 [expr {min($ay2, $by2)}]
    if {$ox1 < $ox2} {
        set bridge [list $ox1 [expr {min($ay2, $by2)}] $ox2 [expr {max($ay1, $by1)}]]
    } elseif {$oy1 < $oy2} {
        set bridge [list [expr {min($ax2, $bx2)}] $oy1 [expr {max($ax1, $bx1)}] $oy2]
    } else {
        # Across a corner: neither facing corner is a corner of the net's shapes any more, as
        # where a third shape overlaps both, or the pieces are joined into an L around the gap.
        set others {}
        foreach s $all {
            lassign $s l n r
            if {$l eq $layer && $n eq $net && $r ne $a && $r ne $b} { lappend others $r }
        }
        return [expr {[corner_covered $others $a $b] && [corner_covered $others $b $a]}]
    }
    foreach s $all {
        lassign $s l n r
        if {$l eq $layer && $n eq $net && [r_contains $r $bridge]} { return 1 }
    }
    return 0
}

# Whether the corner of rectangle a that faces rectangle b (the two lie across a corner) is no
# corner of a and the shapes others together: one of them holds the unit square beside that
# corner, outside a, along one of a's two sides that meet there.
proc ir::corner_covered {others a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set sx [expr {$bx1 >= $ax2 ? 1 : -1}]
    set sy [expr {$by1 >= $ay2 ? 1 : -1}]
    set cx [expr {$sx > 0 ? $ax2 : $ax1}]
    set cy [expr {$sy > 0 ? $ay2 : $ay1}]
    # Beyond a's side in x (inside its y range), and beyond its side in y (inside its x range).
    set beside [list [list $cx [expr {$cy - $sy}] [expr {$cx + $sx}] $cy] \
                     [list [expr {$cx - $sx}] $cy $cx [expr {$cy + $sy}]]]
    foreach sq $beside {
        lassign $sq x1 y1 x2 y2
        set sq [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
        foreach r $others { if {[r_contains $r $sq]} { return 1 } }
    }
    return 0
}

# The fills that close the notch between rectangles a and b, in order of preference: the span
# between the two along each axis (their overlap, or the gap widened into both by a wire width
# w); across a corner then each piece stretched until it shares a side with the other, b's
# first.
proc ir::notch_fills {a b w} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set xover [expr {max($ax1,$bx1) < min($ax2,$bx2)}]
    set yover [expr {max($ay1,$by1) < min($ay2,$by2)}]
    if {$xover} {
        set fx1 [expr {max($ax1,$bx1)}]; set fx2 [expr {min($ax2,$bx2)}]
    } else {
        set fx1 [expr {min($ax2,$bx2) - $w}]; set fx2 [expr {max($ax1,$bx1) + $w}]
    }
    if {$yover} {
        set fy1 [expr {max($ay1,$by1)}]; set fy2 [expr {min($ay2,$by2)}]
    } else {
        set fy1 [expr {min($ay2,$by2) - $w}]; set fy2 [expr {max($ay1,$by1) + $w}]
    }
    set fills [list [list $fx1 $fy1 $fx2 $fy2]]
    if {$xover || $yover} { return $fills }
    foreach {p q} [list $b $a $a $b] {
        lassign $p px1 py1 px2 py2; lassign $q qx1 qy1 qx2 qy2
        # p stretched over q's height and across the gap to q's side, then over q's width and
        # across the gap to q's top or bottom: it overlaps p and shares a side with q.
        lappend fills [list [expr {min($px1,$qx2)}] [expr {min($py1,$qy1)}] [expr {max($px2,$qx1)}] [expr {max($py2,$qy2)}]]
        lappend fills [list [expr {min($px1,$qx1)}] [expr {min($py1,$qy2)}] [expr {max($px2,$qx2)}] [expr {max($py2,$qy1)}]]
    }
    # Each piece stretched over the other's height or width alone: the notch left beside it is
    # a side-by-side one, filled on the next pass.
    foreach {p q} [list $b $a $a $b] {
        lassign $p px1 py1 px2 py2; lassign $q qx1 qy1 qx2 qy2
        lappend fills [list $px1 [expr {min($py1,$qy1)}] $px2 [expr {max($py2,$qy2)}]]
        lappend fills [list [expr {min($px1,$qx1)}] $py1 [expr {max($px2,$qx2)}] $py2]
    }
    return $fills
}

# Fill the notches between pieces of one net on li1 and met1: each pair closer than the
# spacing with nothing of the net between them gets the rectangle that spans the gap and
# overlaps both by a wire width, when that rectangle keeps the spacing to every other net.
# Across a corner, where that square comes too near another net, one of the two pieces is
# stretched until it shares a side with the other instead (notch_fills).
# Returns the shapes with their fills, or "" when a notch cannot be filled so.
proc ir::fill_notches {shapes} {
    set space [layer_space]
    set width [dict create locali [rule li_width] metal1 [rule m1_width]]
    for {set pass 0} {$pass < 4} {incr pass} {
        set added 0
        set all [lmap s $shapes { lassign $s l nn r; list [expr {$l eq "railli" ? "locali" : $l}] $nn $r }]
        set n [llength $all]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $all $i] li ni ri
            if {$li ni {locali metal1}} continue
            set s [dict get $space $li]
            set w [dict get $width $li]
            for {set j [expr {$i+1}]} {$j < $n} {incr j} {
                lassign [lindex $all $j] lj nj rj
                if {$lj ne $li || $nj ne $ni} continue
                set gap [r_gap $ri $rj]
                if {$gap <= 0 || $gap >= $s || [notch_filled $all $li $ni $ri $rj]} continue
                set fill ""
                foreach f [notch_fills $ri $rj $w] {
                    set clear 1
                    foreach o $all {
                        lassign $o lo no ro
                        if {$lo eq $li && $no ne $ni && [r_gap $f $ro] < $s} { set clear 0; break }
                    }
                    if {$clear} { set fill $f; break }
                }
                if {$fill eq ""} { return "" }
                lappend shapes [list $li $ni $fill]
                lappend all [list $li $ni $fill]
                incr added
            }
        }
        if {!$added} { return $shapes }
    }
    return $shapes
}
