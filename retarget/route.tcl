# Wiring of a logic cell (Library specification, §3): li1 and met1, mcon between them.
#
# A maze router on the cell's grid. li1 runs on the template's li1 tracks and on the gate grid's
# lines (the contact columns and the gates); met1 runs across on the template's met1 y-tracks and
# up and down on its met1 x-tracks only; an mcon joins them wherever a met1 y-track meets li1,
# so that a contact column reaches met1 in place. Every step of a wire is checked against the
# shapes of every other net before it is taken (li.3, m1.2 and the cell's edge, half a spacing
# in, so that abutting cells keep the rules), so a route is clean by construction; the full
# spacing check before painting stays. A net is grown terminal by terminal from its first,
# each time by the cheapest path to the nearest unconnected terminal (li1 steps by length, met1
# a little dearer, an mcon dearer still). A signal pin ends on a point of the template's pin
# grid with a 0.17 um square of the net's li1 around it. Nets are routed in order of terminal
# count; when one fails, the run starts again with that net first, a fixed number of times, and
# the net that could not be routed is named.

namespace eval ir {
    variable max_route_attempts 3
    variable via_cost 150
    variable m1_cost_num 6
    variable m1_cost_den 5
}

proc ir::track_lines {off pitch lo hi} {
    set out {}
    for {set v $off} {$v <= $hi} {incr v $pitch} { if {$v >= $lo} { lappend out $v } }
    return $out
}

# The router's grid for one cell.
proc ir::route_grid {tpl g width terms} {
    set H [dict get $g H]
    set m [expr {[rule li_width] / 2 + [rule li_space] / 2}]
    set xs {}
    for {set k 0} {[gx $g $k] <= $width} {incr k} { lappend xs [gx $g $k] }
    set gl $xs
    set l1 [dict get $g li1]; set m1 [dict get $g met1]
    set mx [track_lines [dict get $m1 xoffset] [dict get $m1 xpitch] 0 $width]
    set my [track_lines [dict get $m1 yoffset] [dict get $m1 ypitch] 0 $H]
    lappend xs {*}[track_lines [dict get $l1 xoffset] [dict get $l1 xpitch] 0 $width] {*}$mx
    set ys [concat [track_lines [dict get $l1 yoffset] [dict get $l1 ypitch] 0 $H] $my]
    # The centre lines of the terminals: the gate contacts' rows and the contact columns' middles.
    foreach t $terms {
        lassign [lindex $t 1] x1 y1 x2 y2
        lappend ys [expr {($y1 + $y2) / 2}]
    }
    set xs [lsort -integer -unique [lmap x $xs { expr {$x >= $m && $x <= $width - $m ? $x : [continue]} }]]
    set ys [lsort -integer -unique $ys]
    return [dict create xs $xs ys $ys mx [lsort -integer -unique $mx] my [lsort -integer -unique $my] gl $gl width $width]
}

# Rectangle of a wire piece from node a to node b on a layer.
proc ir::wire_rect {layer xa ya xb yb} {
    set hw [expr {$layer eq "locali" ? [rule li_width] / 2 : [rule m1_width] / 2}]
    return [list [expr {min($xa,$xb) - $hw}] [expr {min($ya,$yb) - $hw}] [expr {max($xa,$xb) + $hw}] [expr {max($ya,$yb) + $hw}]]
}
# An mcon with its li1 and its met1 landing; the landing is long in x (horiz 1) or in y (m1.5).
proc ir::via_rects {x y {horiz 1}} {
    set hc [expr {[rule mcon_size] / 2}]
    set a [expr {$hc + [rule m1_mcon_encl_dir]}]; set b [expr {$hc + [rule m1_mcon_encl]}]
    set m [expr {$horiz ? [r_around $x $y $a $b] : [r_around $x $y $b $a]}]
    return [list [list mcon [r_around $x $y $hc $hc]] [list metal1 $m] [list locali [r_around $x $y $hc $hc]]]
}
# The via at (x, y) for a net, with the first landing that is clear; "" when neither is.
proc ir::clear_via {x y net obst width} {
    foreach horiz {1 0} {
        set v [via_rects $x $y $horiz]
        if {[rect_clear metal1 $net [lindex $v 1 1] $obst $width] && [rect_clear locali $net [lindex $v 2 1] $obst $width] &&
            [rect_clear mcon $net [lindex $v 0 1] $obst $width]} {
            return $v
        }
    }
    return ""
}

# Obstacles are kept by layer in x bins of one gate pitch, each shape in every bin its reach
# (its extent and one spacing) touches, so a check looks at the few shapes near it.
namespace eval ir { variable bin 84 }
proc ir::obst_new {} { return [dict create] }
proc ir::obst_add {obstVar shapes} {
    upvar $obstVar obst
    variable bin
    foreach s $shapes {
        lassign $s l n r
        if {$l eq "railli"} { set l locali }
        if {$l ni {locali metal1 mcon}} continue
        lassign $r x1 y1 x2 y2
        set reach [rule li_space]
        for {set b [expr {($x1 - $reach) / $bin - 1}]} {$b <= ($x2 + $reach) / $bin + 1} {incr b} {
            dict lappend obst "$l $b" [list $n $x1 $y1 $x2 $y2]
        }
    }
}

# Whether a rect on a layer keeps its spacing to the shapes already drawn and to the cell's
# edges: to another net's shape always, to its own net's shape unless the two touch (a gap
# below the spacing between two pieces of one net is a notch, which the kit forbids alike).
proc ir::rect_clear {layer net r obst width} {
    variable bin
    lassign $r x1 y1 x2 y2
    set s [expr {$layer eq "locali" ? [rule li_space] : ($layer eq "metal1" ? [rule m1_space] : [rule mcon_space])}]
    set e [expr {$s / 2}]
    if {$layer ne "mcon" && ($x1 < $e || $x2 > $width - $e)} { return 0 }
    for {set b [expr {$x1 / $bin - 1}]} {$b <= $x2 / $bin + 1} {incr b} {
        if {![dict exists $obst "$layer $b"]} continue
        foreach o [dict get $obst "$layer $b"] {
            lassign $o on ox1 oy1 ox2 oy2
            set gap [expr {max($ox1 - $x2, $x1 - $ox2, $oy1 - $y2, $y1 - $oy2)}]
            if {$gap >= $s} continue
            if {$on eq $net && $gap <= 0} continue
            return 0
        }
    }
    return 1
}

# Cheapest path from any node of `from` to any node of `targets` (dicts node -> 1) for one net.
# Nodes are {layer i j}. Returns the node list, or "" when none.
proc ir::maze {rg net from targets obst} {
    variable via_cost; variable m1_cost_num; variable m1_cost_den
    set xs [dict get $rg xs]; set ys [dict get $rg ys]; set width [dict get $rg width]
    set mx [dict get $rg mx]; set my [dict get $rg my]; set gl [dict get $rg gl]
    set dist [dict create]; set prev [dict create]; set open [dict create]
    dict for {n -} $from { dict set dist $n 0; dict set open $n 0 }
    set nx [llength $xs]; set ny [llength $ys]
    while {[dict size $open]} {
        set best ""; set bc 0
        dict for {n c} $open { if {$best eq "" || $c < $bc} { set best $n; set bc $c } }
        dict unset open $best
        if {[dict exists $targets $best]} {
            set path [list $best]
            while {[dict exists $prev [lindex $path 0]]} { set path [linsert $path 0 [dict get $prev [lindex $path 0]]] }
            return $path
        }
        lassign $best l i j
        set x [lindex $xs $i]; set y [lindex $ys $j]
        set moves {}
        if {$l eq "locali"} {
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set ii [expr {$i + $di}]; set jj [expr {$j + $dj}]
                if {$ii < 0 || $jj < 0 || $ii >= $nx || $jj >= $ny} continue
                set xx [lindex $xs $ii]; set yy [lindex $ys $jj]
                set len [expr {abs($xx - $x) + abs($yy - $y)}]
                lappend moves [list locali $ii $jj] $len [list [list locali [wire_rect locali $x $y $xx $yy]]]
            }
            if {$y in $my} {
                set v [clear_via $x $y $net $obst $width]
                if {$v ne ""} { lappend moves [list metal1 $i $j] $via_cost {} }
            }
        } else {
            # met1 runs along the met1 tracks: across on a y-track from any grid line to the
            # next, up and down on an x-track from one y-track to the next.
            set mj [lsearch -exact -integer $my $y]
            foreach di {1 -1} {
                set ii [expr {$i + $di}]
                if {$ii < 0 || $ii >= $nx} continue
                set xx [lindex $xs $ii]
                set len [expr {abs($xx - $x) * $m1_cost_num / $m1_cost_den}]
                lappend moves [list metal1 $ii $j] $len [list [list metal1 [wire_rect metal1 $x $y $xx $y]]]
            }
            if {$x in $mx || $x in $gl} {
                foreach dj {1 -1} {
                    set b [expr {$mj + $dj}]
                    if {$b < 0 || $b >= [llength $my]} continue
                    set yy [lindex $my $b]
                    set len [expr {abs($yy - $y) * $m1_cost_num / $m1_cost_den}]
                    lappend moves [list metal1 $i [lsearch -exact -integer $ys $yy]] $len [list [list metal1 [wire_rect metal1 $x $y $x $yy]]]
                }
            }
            if {[clear_via $x $y $net $obst $width] ne ""} { lappend moves [list locali $i $j] $via_cost {} }
        }
        foreach {to cost rects} $moves {
            if {[lindex $to 1] < 0 || [lindex $to 2] < 0} continue
            set nc [expr {$bc + $cost}]
            if {[dict exists $dist $to] && [dict get $dist $to] <= $nc} continue
            set ok 1
            foreach lr $rects {
                lassign $lr layer r
                if {$layer eq "mcon"} continue
                if {![rect_clear $layer $net $r $obst $width]} { set ok 0; break }
            }
            if {!$ok} continue
            dict set dist $to $nc
            dict set prev $to $best
            dict set open $to $nc
        }
    }
    return ""
}

# The shapes of a path: li1 and met1 pieces between consecutive nodes, an mcon (with its met1
# landing) at each change of layer.
proc ir::path_shapes {rg net path obst} {
    set xs [dict get $rg xs]; set ys [dict get $rg ys]
    set out {}
    for {set a 0} {$a < [llength $path] - 1} {incr a} {
        lassign [lindex $path $a] la ia ja
        lassign [lindex $path [expr {$a + 1}]] lb ib jb
        set xa [lindex $xs $ia]; set ya [lindex $ys $ja]; set xb [lindex $xs $ib]; set yb [lindex $ys $jb]
        if {$la ne $lb} {
            foreach vr [clear_via $xa $ya $net $obst [dict get $rg width]] { lappend out [list [lindex $vr 0] $net [lindex $vr 1]] }
        } else {
            lappend out [list $la $net [wire_rect $la $xa $ya $xb $yb]]
        }
    }
    if {[llength $path] == 1} {
        lassign [lindex $path 0] la ia ja
        lappend out [list locali $net [wire_rect locali [lindex $xs $ia] [lindex $ys $ja] [lindex $xs $ia] [lindex $ys $ja]]]
    }
    return $out
}

# li1 nodes inside a rect whose own square is clear of other nets.
proc ir::access_nodes {rg net rect obst} {
    lassign $rect x1 y1 x2 y2
    set out [dict create]
    set i 0
    foreach x [dict get $rg xs] {
        set j 0
        foreach y [dict get $rg ys] {
            if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                if {[rect_clear locali $net [wire_rect locali $x $y $x $y] $obst [dict get $rg width]]} {
                    dict set out [list locali $i $j] 1
                }
            }
            incr j
        }
        incr i
    }
    return $out
}


# Route one cell. terms: {net rect} (li1 of junctions and gate contacts); static: shapes of
# every net already drawn; pins: signal pin nets. Returns dict failed (a net name, or ""),
# shapes (the wires) and pins ({net locali rect}).
proc ir::route_cell {tpl g width terms static pins order} {
    variable max_route_attempts
    set rg [route_grid $tpl $g $width $terms]
    set bynet [dict create]
    foreach t $terms { dict lappend bynet [lindex $t 0] [lindex $t 1] }
    foreach p $pins { if {![dict exists $bynet $p]} { return [dict create failed $p shapes {} pins {}] } }
    set nets [lsort -unique [dict keys $bynet]]
    set nets [lsort -command [list apply {{bn a b} {
        expr {[llength [dict get $bn $b]] - [llength [dict get $bn $a]]}
    }} $bynet] $nets]
    lassign [dict get $tpl pin_grid] px0 pdx py0 pdy
    set pinx [track_lines [u $px0] [u $pdx] 0 $width]
    set piny [track_lines [u $py0] [u $pdy] 0 [dict get $g H]]
    set failed ""
    for {set attempt 0} {$attempt < $max_route_attempts} {incr attempt} {
        if {$failed ne ""} { set nets [concat [list $failed] [lsearch -all -inline -not -exact $nets $failed]] }
        set failed ""
        set obst [obst_new]
        obst_add obst $static
        set wires {}; set labels {}
        foreach net $nets {
            set tl [dict get $bynet $net]
            set tree [dict create]
            set rest {}
            foreach r $tl {
                set a [access_nodes $rg $net $r $obst]
                if {[dict size $a] == 0} { set failed $net; break }
                if {[dict size $tree] == 0} { set tree $a } else { lappend rest $a }
            }
            if {$failed ne ""} break
            set mine {}
            while {[llength $rest]} {
                set targets [dict create]
                foreach a $rest { set targets [dict merge $targets $a] }
                set path [maze $rg $net $tree $targets $obst]
                if {$path eq ""} { set failed $net; break }
                foreach n $path { dict set tree $n 1 }
                set ps [path_shapes $rg $net $path $obst]
                obst_add obst $ps
                lappend mine {*}$ps
                set keep {}
                foreach a $rest {
                    set hit 0
                    dict for {n -} $a { if {[dict exists $tree $n]} { set hit 1; break } }
                    if {!$hit} { lappend keep $a }
                }
                set rest $keep
            }
            if {$failed ne ""} break
            if {$net in $pins} {
                set targets [dict create]
                set xs [dict get $rg xs]; set ys [dict get $rg ys]
                foreach x $pinx {
                    set i [lsearch -exact -integer $xs $x]
                    if {$i < 0} continue
                    foreach y $piny {
                        set j [lsearch -exact -integer $ys $y]
                        if {$j < 0} continue
                        dict set targets [list locali $i $j] 1
                    }
                }
                set ltree [dict filter $tree script {n -} { expr {[lindex $n 0] eq "locali"} }]
                set path [maze $rg $net $ltree $targets $obst]
                if {$path eq ""} { set failed $net; break }
                lassign [lindex $path end] - i j
                set x [lindex $xs $i]; set y [lindex $ys $j]
                set lab [wire_rect locali $x $y $x $y]
                if {![rect_clear locali $net $lab $obst $width]} { set failed $net; break }
                set ps [concat [path_shapes $rg $net $path $obst] [list [list locali $net $lab]]]
                obst_add obst $ps
                lappend mine {*}$ps
                lappend labels [list $net locali $lab]
            }
            lappend wires {*}$mine
        }
        if {$failed eq ""} { return [dict create failed "" shapes $wires pins $labels] }
    }
    return [dict create failed $failed shapes {} pins {}]
}
