# Wiring of a logic cell (Library specification, §3): li1 and met1, mcon between them.
#
# A negotiated-congestion router (PathFinder) on the cell's grid. li1 runs on the template's
# li1 tracks and on the gate grid's lines (the contact columns and the gates); met1 runs across
# on the template's met1 y-tracks and up and down on its met1 x-tracks and on the gate grid's
# lines; an mcon joins them wherever a met1 y-track meets li1, so that a contact column reaches
# met1 in place.
#
# The pieces a route can take (a li1 or met1 step between two neighbouring grid points, an mcon
# with its landings, the 0.17 um li1 square of a pin) are listed once per cell, with the pairs of
# pieces that would break a spacing rule (li.3, m1.2, ct.2) if two nets took them. A piece that
# breaks a rule against a shape already drawn (another net's contact column or gate contact,
# a rail, the cell's edge half a spacing in) is closed to that net; near its own net's shapes
# it stays open, and the whole route's notches are judged before painting. Every net is routed by the cheapest path, terminal
# by terminal, then again in rounds: a piece in conflict with another net's costs more each
# round (present congestion) and keeps a growing history cost, until no two nets conflict, for a
# fixed number of rounds. A signal pin ends on a point of the template's pin grid. The net still
# in conflict, or with no path at all, is named.

namespace eval ir {
    variable route_rounds 12
    variable notch_cost 300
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
proc ir::route_grid {tpl g width terms rows} {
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
    # The centre lines of the terminals: every row a gate contact may take, and the contact
    # columns' middles.
    lappend ys {*}$rows
    foreach t $terms {
        lassign [lindex $t 1] x1 y1 x2 y2
        if {$y2 - $y1 > [rule li_width]} { lappend ys [expr {($y1 + $y2) / 2}] }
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
            set gap [gap_of [expr {max($ox1 - $x2, $x1 - $ox2, 0)}] [expr {max($oy1 - $y2, $y1 - $oy2, 0)}]]
            if {$gap >= $s} continue
            if {$on eq $net && $gap <= 0} continue
            return 0
        }
    }
    return 1
}


# The pieces of the grid. Fills the array P (by piece id: layer list of rects, base cost, nodes
# a b), the array ADJ (by node: list of {piece other-node}), and the list of pin pieces.
proc ir::pieces {rg} {
    variable via_cost; variable m1_cost_num; variable m1_cost_den
    upvar P P ADJ ADJ
    set xs [dict get $rg xs]; set ys [dict get $rg ys]
    set mx [dict get $rg mx]; set my [dict get $rg my]; set gl [dict get $rg gl]
    set width [dict get $rg width]
    set nx [llength $xs]; set ny [llength $ys]
    set id 0
    array unset P; array unset ADJ
    for {set i 0} {$i < $nx} {incr i} {
        set x [lindex $xs $i]
        for {set j 0} {$j < $ny} {incr j} {
            set y [lindex $ys $j]
            # li1 steps right and up.
            if {$i + 1 < $nx} {
                set xx [lindex $xs [expr {$i+1}]]
                set P($id) [list [list [list locali [wire_rect locali $x $y $xx $y]]] [expr {$xx - $x}] "l $i $j" "l [expr {$i+1}] $j"]
                incr id
            }
            if {$j + 1 < $ny} {
                set yy [lindex $ys [expr {$j+1}]]
                set P($id) [list [list [list locali [wire_rect locali $x $y $x $yy]]] [expr {$yy - $y}] "l $i $j" "l $i [expr {$j+1}]"]
                incr id
            }
            if {$y in $my} {
                set mj [lsearch -exact -integer $my $y]
                # met1 across to the next grid line.
                if {$i + 1 < $nx} {
                    set xx [lindex $xs [expr {$i+1}]]
                    set P($id) [list [list [list metal1 [wire_rect metal1 $x $y $xx $y]]] [expr {($xx - $x) * $m1_cost_num / $m1_cost_den}] "m $i $j" "m [expr {$i+1}] $j"]
                    incr id
                }
                # met1 up to the next met1 y-track, on a met1 x-track or a gate-grid line.
                if {($x in $mx || $x in $gl) && $mj + 1 < [llength $my]} {
                    set yy [lindex $my [expr {$mj+1}]]
                    set jj [lsearch -exact -integer $ys $yy]
                    set P($id) [list [list [list metal1 [wire_rect metal1 $x $y $x $yy]]] [expr {($yy - $y) * $m1_cost_num / $m1_cost_den}] "m $i $j" "m $i $jj"]
                    incr id
                }
                # mcon, with its met1 landing long in x or in y.
                foreach horiz {1 0} {
                    set v [via_rects $x $y $horiz]
                    set P($id) [list [list [lindex $v 0] [lindex $v 1] [lindex $v 2]] $via_cost "l $i $j" "m $i $j"]
                    incr id
                }
            }
        }
    }
    foreach e [array names P] {
        lassign $P($e) rects cost a b
        lappend ADJ($a) [list $e $b]
        lappend ADJ($b) [list $e $a]
    }
    return $id
}

proc ir::space_of {layer} {
    return [expr {$layer eq "locali" ? [rule li_space] : ($layer eq "metal1" ? [rule m1_space] : [rule mcon_space])}]
}

# Piece-to-piece conflicts (array CF: piece -> list of pieces).
proc ir::piece_conflicts {} {
    upvar P P CF CF
    array unset CF
    piece_conflicts_of [array names P]
}

# Conflicts of some added pieces with every piece (both ways), through x bins.
proc ir::piece_conflicts_of {ids} {
    variable bin
    upvar P P CF CF
    set given [dict create]
    foreach e $ids { dict set given $e 1 }
    set bins [dict create]
    foreach e [array names P] {
        foreach lr [lindex $P($e) 0] {
            lassign $lr l r
            lassign $r x1 y1 x2 y2
            for {set b [expr {$x1 / $bin}]} {$b <= $x2 / $bin} {incr b} { dict lappend bins "$l $b" [list $e $x1 $y1 $x2 $y2] }
        }
    }
    foreach e $ids {
        set seen [dict create]
        foreach lr [lindex $P($e) 0] {
            lassign $lr l r
            lassign $r x1 y1 x2 y2
            set s [space_of $l]
            for {set b [expr {($x1 - $s) / $bin - 1}]} {$b <= ($x2 + $s) / $bin + 1} {incr b} {
                if {![dict exists $bins "$l $b"]} continue
                foreach o [dict get $bins "$l $b"] {
                    lassign $o f ox1 oy1 ox2 oy2
                    if {$f eq $e || [dict exists $seen $f]} continue
                    if {[gap_of [expr {max($ox1 - $x2, $x1 - $ox2, 0)}] [expr {max($oy1 - $y2, $y1 - $oy2, 0)}]] < $s} { dict set seen $f 1 }
                }
            }
        }
        set CF($e) [dict keys $seen]
        foreach f $CF($e) { if {![dict exists $given $f]} { lappend CF($f) $e } }
    }
}

# Which nets may take each piece, given the shapes already drawn: array OPEN, piece -> "" (any
# net), a net name (only that net), or "-" (none).
proc ir::piece_open {static width} {
    upvar P P OPEN OPEN NEAR NEAR
    array unset NEAR
    set obst [obst_new]
    obst_add obst $static
    array unset OPEN
    foreach e [array names P] {
        set only ""
        foreach lr [lindex $P($e) 0] {
            lassign $lr l r
            lassign $r x1 y1 x2 y2
            set s [space_of $l]
            if {$l ne "mcon" && ($x1 < $s / 2 || $x2 > $width - $s / 2)} { set only "-"; break }
            for {set b [expr {$x1 / $::ir::bin - 1}]} {$b <= $x2 / $::ir::bin + 1 && $only ne "-"} {incr b} {
                if {![dict exists $obst "$l $b"]} continue
                foreach o [dict get $obst "$l $b"] {
                    lassign $o on ox1 oy1 ox2 oy2
                    set gap [gap_of [expr {max($ox1 - $x2, $x1 - $ox2, 0)}] [expr {max($oy1 - $y2, $y1 - $oy2, 0)}]]
                    if {$gap >= $s} continue
                    # Touching or near a shape of one net: only that net. A near miss of its own
                    # net's shape may be a notch: it costs more, and the whole route's notches
                    # are judged before painting.
                    if {$only eq "" || $only eq $on} { set only $on } else { set only "-"; break }
                    # (A piece in line with the shape, within its width, closes the gap itself.)
                    if {$gap > 0 && !(($x1 >= $ox1 && $x2 <= $ox2) || ($y1 >= $oy1 && $y2 <= $oy2))} { set NEAR($e) 1 }
                }
            }
            if {$only eq "-"} break
        }
        set OPEN($e) $only
    }
}

# Grid nodes of a terminal rect (li1 nodes inside it).
proc ir::term_nodes {rg rect} {
    lassign $rect x1 y1 x2 y2
    set out {}
    set i 0
    foreach x [dict get $rg xs] {
        if {$x >= $x1 && $x <= $x2} {
            set j 0
            foreach y [dict get $rg ys] {
                if {$y >= $y1 && $y <= $y2} { lappend out "l $i $j" }
                incr j
            }
        }
        incr i
    }
    return $out
}

# Cheapest path for one net from the nodes of `tree` to any node of `targets`, pieces costed
# by congestion. Returns {nodes pieces} or "".
proc ir::pf_path {net tree targets pf} {
    upvar P P ADJ ADJ OPEN OPEN CF CF OCC OCC HIST HIST NEAR NEAR
    variable notch_cost
    set dist [dict create]; set prev [dict create]; set open [dict create]
    foreach n $tree { dict set dist $n 0; dict set open $n 0 }
    while {[dict size $open]} {
        set best ""; set bc 0
        dict for {n c} $open { if {$best eq "" || $c < $bc} { set best $n; set bc $c } }
        dict unset open $best
        if {[dict exists $targets $best]} {
            set nodes [list $best]; set ps {}
            while {[dict exists $prev [lindex $nodes 0]]} {
                lassign [dict get $prev [lindex $nodes 0]] pn pe
                set nodes [linsert $nodes 0 $pn]; set ps [linsert $ps 0 $pe]
            }
            return [list $nodes $ps]
        }
        if {![info exists ADJ($best)]} continue
        foreach ae $ADJ($best) {
            lassign $ae e to
            set o $OPEN($e)
            if {$o ne "" && $o ne $net} continue
            # Congestion: other nets' pieces in conflict with this one.
            set occ 0
            if {[info exists OCC($e)]} {
                dict for {on c} $OCC($e) { if {$on ne $net} { incr occ $c } }
            }
            set h [expr {[info exists HIST($e)] ? $HIST($e) : 0}]
            if {[info exists NEAR($e)]} { set h [expr {$h + $notch_cost}] }
            set nc [expr {$bc + ([lindex $P($e) 1] + $h) * (1.0 + $pf * $occ)}]
            if {[dict exists $dist $to] && [dict get $dist $to] <= $nc} continue
            dict set dist $to $nc
            dict set prev $to [list $best $e]
            dict set open $to $nc
        }
    }
    return ""
}

# Add (sign 1) or remove (-1) a net's pieces from the congestion counts.
proc ir::pf_mark {net pieces sign} {
    upvar CF CF OCC OCC
    foreach e $pieces {
        foreach f [concat [list $e] $CF($e)] {
            if {![info exists OCC($f)]} { set OCC($f) [dict create] }
            dict incr OCC($f) $net $sign
            if {[dict get $OCC($f) $net] == 0} { dict unset OCC($f) $net }
        }
    }
}

# Route one net: its terminals joined terminal by terminal, then its pin. Returns the pieces
# and the pin's label node, or "" when some terminal cannot be reached.
proc ir::pf_net {rg net tl pin pinnodes pf {pinpiece {}}} {
    upvar P P ADJ ADJ OPEN OPEN CF CF OCC OCC HIST HIST NEAR NEAR
    set sets [lmap r $tl { term_nodes $rg $r }]
    foreach s $sets { if {$s eq ""} { return "" } }
    set tree [lindex $sets 0]
    set rest [lrange $sets 1 end]
    set pieces {}
    while {[llength $rest]} {
        set targets [dict create]
        foreach s $rest { foreach n $s { dict set targets $n 1 } }
        set r [pf_path $net $tree $targets $pf]
        if {$r eq ""} { return "" }
        lassign $r nodes ps
        lappend tree {*}$nodes
        lappend pieces {*}$ps
        set keep {}
        foreach s $rest {
            set hit 0
            foreach n $s { if {$n in $tree} { set hit 1; break } }
            if {!$hit} { lappend keep $s }
        }
        set rest $keep
    }
    set label ""
    if {$pin} {
        set targets [dict create]
        foreach n $pinnodes { dict set targets $n 1 }
        set ltree [lsearch -all -inline -glob $tree "l *"]
        set r [pf_path $net $ltree $targets $pf]
        if {$r eq ""} { return "" }
        lassign $r nodes ps
        set label [lindex $nodes end]
        lappend pieces {*}$ps [dict get $pinpiece $label]
    }
    return [list $pieces $label]
}

# Route one cell. terms: {net rect} (li1 of junctions and gate contacts); static: shapes of
# every net already drawn; pins: signal pin nets. Returns dict failed (a net name, or ""),
# shapes (the wires) and pins ({net locali rect}).
namespace eval ir { variable piece_cache [dict create] }
proc ir::route_cell {tpl g width terms static pins rows} {
    variable route_rounds
    variable piece_cache
    set rg [route_grid $tpl $g $width $terms $rows]
    # The pieces and their conflicts depend on the grid alone: made once per grid.
    set key [list $width [dict get $rg xs] [dict get $rg ys]]
    if {[dict exists $piece_cache $key]} {
        lassign [dict get $piece_cache $key] p a c
        array set P $p; array set ADJ $a; array set CF $c
    } else {
        pieces $rg
        piece_conflicts
        dict set piece_cache $key [list [array get P] [array get ADJ] [array get CF]]
    }
    set xs [dict get $rg xs]; set ys [dict get $rg ys]
    # Pin pieces: a pin's 0.17 um li1 square on a point of the pin grid, with the room the
    # block's router needs to land on it from above (an mcon and its met1 landing, long in x,
    # held clear of every other net's met1 by the met1 spacing), where the template asks for
    # it (pin_access_room). The room is judged, never drawn.
    lassign [dict get $tpl pin_grid] px0 pdx py0 pdy
    set hm [expr {[rule mcon_size] / 2 + [rule m1_mcon_encl_dir]}]
    set hw [expr {[rule mcon_size] / 2 + [rule m1_mcon_encl]}]
    set pinpiece [dict create]
    foreach x [track_lines [u $px0] [u $pdx] 0 $width] {
        set i [lsearch -exact -integer $xs $x]
        if {$i < 0} continue
        foreach y [track_lines [u $py0] [u $pdy] 0 [dict get $g H]] {
            set j [lsearch -exact -integer $ys $y]
            if {$j < 0} continue
            set id "pin $i $j"
            set rects [list [list locali [wire_rect locali $x $y $x $y]]]
            if {[dict get $tpl pin_access_room] eq "yes"} { lappend rects [list metal1 [r_around $x $y $hm $hw] room] }
            set P($id) [list $rects 0 "l $i $j" "l $i $j"]
            dict set pinpiece "l $i $j" $id
        }
    }
    piece_conflicts_of [dict values $pinpiece]
    piece_open $static $width
    set bynet [dict create]
    foreach t $terms { dict lappend bynet [lindex $t 0] [lindex $t 1] }
    foreach p $pins { if {![dict exists $bynet $p]} { return [dict create failed $p shapes {} pins {}] } }
    set nets [lsort -unique [dict keys $bynet]]
    array set OCC {}; array set HIST {}
    set routes [dict create]
    set pf 0.5
    for {set round 0} {$round < $route_rounds} {incr round} {
        foreach net $nets {
            set tl [dict get $bynet $net]
            if {[llength $tl] < 2 && $net ni $pins} { dict set routes $net {{} {}}; continue }
            if {[dict exists $routes $net]} { pf_mark $net [lindex [dict get $routes $net] 0] -1 }
            # The pin points open to the net, those clear of other nets' pieces first.
            set pn {}; set busy {}
            dict for {n id} $pinpiece {
                if {$OPEN($id) ne "" && $OPEN($id) ne $net} continue
                set taken 0
                if {[info exists OCC($id)]} { dict for {on c} $OCC($id) { if {$on ne $net} { set taken 1 } } }
                if {$taken} { lappend busy $n } else { lappend pn $n }
            }
            if {$pn eq ""} { set pn $busy }
            set r [pf_net $rg $net $tl [expr {$net in $pins}] $pn $pf $pinpiece]
            if {$r eq ""} { return [dict create failed $net shapes {} pins {}] }
            dict set routes $net $r
            pf_mark $net [lindex $r 0] 1
        }
        # Conflicts left: a piece of one net that is, or breaks a rule against, another net's.
        set conflict ""
        dict for {net r} $routes {
            foreach e [lindex $r 0] {
                set hit 0
                foreach on [dict keys $OCC($e)] { if {$on ne $net} { set hit 1 } }
                if {$hit} {
                    set conflict $net
                    set HIST($e) [expr {([info exists HIST($e)] ? $HIST($e) : 0) + 40}]
                }
            }
        }
        if {$conflict eq ""} break
        set pf [expr {$pf * 1.6}]
    }
    if {$conflict ne ""} { return [dict create failed $conflict shapes {} pins {}] }
    # The shapes of the routes, and the pins' labels.
    set shapes {}; set labels {}
    dict for {net r} $routes {
        lassign $r ps label
        foreach e [lsort -unique $ps] {
            foreach lr [lindex $P($e) 0] {
                if {[lindex $lr 2] eq "room"} continue
                lappend shapes [list [lindex $lr 0] $net [lindex $lr 1]]
            }
        }
        if {$label ne ""} {
            lassign $label - i j
            lappend labels [list $net locali [wire_rect locali [lindex $xs $i] [lindex $ys $j] [lindex $xs $i] [lindex $ys $j]]]
        }
    }
    return [dict create failed "" shapes $shapes pins $labels]
}
