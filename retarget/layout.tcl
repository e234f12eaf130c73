# Placement and wiring of a logic cell in a template (Library specification, §3, §4).
# Everything is first built as a list of shapes {layer net rect} in internal units and checked
# for spacing; only a clean list is painted. place.tcl holds the grid, the column order and the
# source/drain choice; route.tcl the wiring; this file draws the devices, the gate contacts and
# puts the pieces together, trying placements in a fixed order until one routes.

namespace eval ir {
    # Counts that bound the search (never time): placements by skips, gate-contact plans per
    # placement.
    variable max_skip_plans 60
    variable max_pad_plans 4
    variable max_pad_enum 400
}

proc ir::tv {tpl key {sub ""}} {
    set v [dict get $tpl $key]
    if {$sub ne ""} { set v [dict get $v $sub] }
    return [u $v]
}

# The li1 of the rails, as obstacles (drawn by the row).
proc ir::rail_shapes {tpl width} {
    set H [tv $tpl height]
    set lw [expr {[tv $tpl li_rail_width] / 2}]
    set rw [expr {[tv $tpl rail_width] / 2}]
    return [list \
        [list railli VGND [list 0 [expr {-$lw}] $width $lw]] \
        [list railli VPWR [list 0 [expr {$H - $lw}] $width [expr {$H + $lw}]]] \
        [list metal1 VGND [list 0 [expr {-$rw}] $width $rw]] \
        [list metal1 VPWR [list 0 [expr {$H - $rw}] $width [expr {$H + $rw}]]]]
}

# Draw the devices of every column at their grid positions. Returns dict:
#   insts   {dn cell ox oy}
#   shapes  diff, junction li1 and rail straps
#   terms   {net row k rect}   junction li1 of signal nets
#   gates   per column: {p {finger rects} n {finger rects}}
#   difftop per column: top of its nfet diffusion, diffbot: bottom of its pfet diffusion
proc ir::draw_devices {d tpl folded g cols flips pos outdir} {
    set H [dict get $g H]
    set lw [expr {[tv $tpl li_rail_width] / 2}]
    set insts {}; set shapes {}; set terms {}; set gates {}; set tops {}; set bots {}
    set seen [dict create]
    for {set i 0} {$i < [llength $cols]} {incr i} {
        set c [lindex $cols $i]
        set k0 [lindex $pos $i]
        set s [dict get $c span]
        set cg [dict create p {} n {}]
        dict set tops $i ""; dict set bots $i ""
        foreach r {p n} {
            set dn [dict get $c $r]
            if {$dn eq ""} continue
            set dev [dict get $d devices $dn]
            set f [dict get $folded $dn]
            set nf [dict get $f nf]
            set nets [junction_nets $dev $nf [dict get [lindex $flips $i] $r]]
            set rail [expr {$r eq "n" ? "VGND" : "VPWR"}]
            set g2d [expr {($s * [dict get $g P] - [u [dict get $dev L]]) / 2 * 0.005}]
            # The contact columns of signal junctions keep the li1 spacing to the rail's li1:
            # lower the contact coverage, then move the device off its rail, as far as the
            # template's widest device allows.
            set placed 0
            set slack [expr {[tv $tpl [expr {$r eq "n" ? "nfet" : "pfet"}] wmax] - [u [dict get $f wf]]}]
            for {set sh 0} {$sh <= $slack && !$placed} {incr sh 2} {
                foreach diffcov {100 95 90 85 80 75 70 65 60 55 50} {
                    set geo [make_device $dn $dev $f $outdir $diffcov $g2d]
                    lassign [dict get $geo diff] dx1 dy1 dx2 dy2
                    set cx0 [expr {([lindex [dict get $geo columns] 0 0] + [lindex [dict get $geo columns] 0 2]) / 2}]
                    set ox [expr {[gx $g $k0] - $cx0}]
                    set oy [expr {$r eq "n" ? [tv $tpl nfet ybot] - $dy1 + $sh : [tv $tpl pfet ytop] - $dy2 - $sh}]
                    set ok 1
                    set railr [expr {$r eq "n" ? [list 0 -$lw 1 $lw] : [list 0 [expr {$H - $lw}] 1 [expr {$H + $lw}]]}]
                    foreach li [dict get $geo columns] net $nets {
                        if {$net eq $rail} continue
                        lassign [r_shift $li $ox $oy] x1 y1 x2 y2
                        if {($r eq "n" && $y1 - [lindex $railr 3] < [rule li_space]) ||
                            ($r eq "p" && [lindex $railr 1] - $y2 < [rule li_space])} { set ok 0 }
                    }
                    if {$ok} { set placed 1; break }
                }
            }
            if {!$placed} { fail "device $dn" "its contacts cannot keep the li1 spacing to the rails in this template" }
            # Every contact column must land on the grid.
            set j 0
            foreach li [dict get $geo columns] {
                set xc [expr {([lindex $li 0] + [lindex $li 2]) / 2 + $ox}]
                if {$xc != [gx $g [expr {$k0 + 2 * $s * $j}]]} {
                    fail "device $dn" "the generator's contact column $j is off the grid"
                }
                incr j
            }
            lappend insts [list $dn [dict get $geo cell] $ox $oy]
            set dr [r_shift [dict get $geo diff] $ox $oy]
            lappend shapes [list diff "$r:$i" $dr]
            if {$r eq "n"} { dict set tops $i [lindex $dr 3] } else { dict set bots $i [lindex $dr 1] }
            set j 0
            foreach li [dict get $geo columns] net $nets {
                set li [r_shift $li $ox $oy]
                lassign $li x1 y1 x2 y2
                lappend shapes [list locali $net $li]
                if {$net eq $rail} {
                    if {$r eq "n"} {
                        lappend shapes [list locali $net [list $x1 0 $x2 $y2]]
                    } else {
                        lappend shapes [list locali $net [list $x1 $y1 $x2 $H]]
                    }
                } elseif {$net in {VGND VPWR}} {
                    fail "device $dn" "an [dict get $geo pol]fet terminal on $net is not drawn by this retargeter"
                } else {
                    set key "$r:[expr {$k0 + 2 * $s * $j}]"
                    if {![dict exists $seen $key]} {
                        dict set seen $key 1
                        lappend terms [list $net $r $li]
                    }
                }
                incr j
            }
            dict set cg $r [lmap gr [dict get $geo gates] { r_shift $gr $ox $oy }]
        }
        lappend gates $cg
    }
    return [dict create insts $insts shapes $shapes terms $terms gates $gates tops $tops bots $bots]
}

# Diffusion islands: merge the diff shapes of one row that share a junction, bridging the gap a
# skip leaves, and name each island so that the spacing check treats two islands as two nets.
proc ir::diff_islands {d folded cols flips pos dv} {
    set out {}
    foreach r {p n} {
        set island -1
        set prev ""
        for {set i 0} {$i < [llength $cols]} {incr i} {
            set c [lindex $cols $i]
            if {[dict get $c $r] eq ""} { set prev ""; continue }
            set rect ""
            foreach s [dict get $dv shapes] {
                if {[lindex $s 0] eq "diff" && [lindex $s 1] eq "$r:$i"} { set rect [lindex $s 2] }
            }
            if {$prev ne "" && [row_shares $d $folded [lindex $cols [expr {$i-1}]] [dict get [lindex $flips [expr {$i-1}]] $r] $c [dict get [lindex $flips $i] $r] $r]} {
                # Same island: bridge from the previous diffusion's right edge.
                lassign $prev px1 py1 px2 py2
                lassign $rect x1 y1 x2 y2
                if {$x1 > $px2} { lappend out [list diff "$r$island" [list $px2 $y1 $x1 $y2] bridge$r] }
            } else {
                incr island
            }
            lappend out [list diff "$r$island" $rect device]
            set prev $rect
        }
    }
    return $out
}

# The gate-contact pieces of one poly group at pad position x, row y: the pad (poly, licon,
# li1), the bar joining the group's fingers and the poly from each finger to the pad.
# side: both (the column's one gate net), p or n (a split column's half). In a column of one
# gate net whose nfet and pfet gates differ in length, a finger may carry its own side (a fifth
# element, n or p): its poly then runs from its own gate to the bar only, so that the longer
# gate's poly never reaches the other device's diffusion beside its shorter gate (poly.4).
proc ir::pad_shapes {net fingers side x y ntop pbot} {
    set hc [expr {[rule licon_size] / 2}]
    set px [expr {$hc + [rule licon_poly_encl]}]
    set py [expr {$hc + [rule licon_poly_encl_dir]}]
    set lx [expr {$hc + [rule li_licon_encl_dir]}]
    set out [list \
        [list poly $net [r_around $x $y $px $py] pad] \
        [list pc $net [r_around $x $y $hc $hc] pad] \
        [list locali $net [r_around $x $y $lx $hc] pad]]
    set fx1 [tcl::mathfunc::min {*}[lmap f $fingers {lindex $f 0}]]
    set fx2 [tcl::mathfunc::max {*}[lmap f $fingers {lindex $f 2}]]
    set bx1 [expr {min($fx1, $x - $px)}]; set bx2 [expr {max($fx2, $x + $px)}]
    lappend out [list poly $net [list $bx1 [expr {$y - $py}] $bx2 [expr {$y + $py}]] bar]
    foreach fr $fingers {
        lassign $fr gx1 gy1 gx2 gy2 own
        switch -- [expr {$own eq "" ? $side : $own}] {
            both { lappend out [list poly $net [list $gx1 $ntop $gx2 $pbot] finger] }
            n    { lappend out [list poly $net [list $gx1 $ntop $gx2 [expr {$y + $py}]] finger] }
            p    { lappend out [list poly $net [list $gx1 [expr {$y - $py}] $gx2 $pbot] finger] }
        }
    }
    return $out
}

# The poly groups of every column, each with its pad options in order of preference:
# {net side fingers options} with each option {x y}.
proc ir::pad_groups {d tpl g cols pos dv} {
    set hc [expr {[rule licon_size] / 2}]
    set py [expr {$hc + [rule licon_poly_encl_dir]}]
    set band [tv $tpl gate_y]
    set groups {}
    for {set i 0} {$i < [llength $cols]} {incr i} {
        set c [lindex $cols $i]
        set cg [lindex [dict get $dv gates] $i]
        set k0 [lindex $pos $i]
        set kend [expr {$k0 + 2 * [dict get $c nf] * [dict get $c span]}]
        set ntop [dict get $dv tops $i]
        set pbot [dict get $dv bots $i]
        # Rows clear of the column's own diffusion (licon.14), nearest the middle first.
        set lo [expr {$ntop eq "" ? "" : $ntop + [rule polycont_diff_space] + $hc}]
        set hi [expr {$pbot eq "" ? "" : $pbot - [rule polycont_pdiff_space] - $hc}]
        set rows {}
        foreach y [list $band $lo $hi] {
            if {$y eq ""} continue
            if {$lo ne "" && $y < $lo} continue
            if {$hi ne "" && $y > $hi} continue
            if {$y ni $rows} { lappend rows $y }
        }
        set sides [expr {[dict get $c split] ? {p n} : {both}}]
        foreach side $sides {
            if {$side eq "both"} {
                # An nfet and a pfet gate at one x (the same length) share one finger from gate
                # to gate; a gate with no partner at its x keeps its own side.
                set fingers {}
                foreach f [dict get $cg n] {
                    set partner 0
                    foreach q [dict get $cg p] {
                        if {[lindex $q 0] == [lindex $f 0] && [lindex $q 2] == [lindex $f 2]} { set partner 1 }
                    }
                    lappend fingers [concat [lrange $f 0 3] [expr {$partner ? "" : "n"}]]
                }
                foreach q [dict get $cg p] {
                    set partner 0
                    foreach f [dict get $cg n] {
                        if {[lindex $q 0] == [lindex $f 0] && [lindex $q 2] == [lindex $f 2]} { set partner 1 }
                    }
                    if {!$partner} { lappend fingers [concat [lrange $q 0 3] p] }
                }
                set fingers [lsort -integer -index 0 $fingers]
                set net [dict get $d devices [lindex [dict get $c devs] 0] G]
                set srows $rows
            } else {
                set fingers [dict get $cg $side]
                set net [dict get $d devices [dict get $c $side] G]
                if {$lo eq "" || $hi eq "" || $hi - $lo < 2 * $py + [rule poly_space]} {
                    fail "column {[dict get $c devs]}" "its gate is split (two gate nets), and its devices leave no room for two gate contacts in the channel: the nfet's diffusion ends at [expr {$ntop*0.005}] um and the pfet's begins at [expr {$pbot*0.005}] um"
                }
                set srows [expr {$side eq "p" ? $hi : $lo}]
            }
            # Merge fingers of p and n at one x into one (x1, x2) for the pad positions.
            set xs {}
            for {set f 0} {$f < [dict get $c nf]} {incr f} {
                lappend xs [gx $g [expr {$k0 + (2 * $f + 1) * [dict get $c span]}]]
            }
            set opts {}
            foreach y $srows { foreach x $xs { lappend opts [list $x $y] } }
            foreach y $srows { lappend opts [list [gx $g $k0] $y] [list [gx $g $kend] $y] }
            set ntop_s [expr {$ntop eq "" ? 0 : $ntop}]
            set pbot_s [expr {$pbot eq "" ? [dict get $g H] : $pbot}]
            # Gate ends: the poly of a finger runs from its nfet gate's top to its pfet gate's bottom.
            set nt [expr {[llength [dict get $cg n]] ? [lindex [dict get $cg n] 0 3] : ""}]
            set pb [expr {[llength [dict get $cg p]] ? [lindex [dict get $cg p] 0 1] : ""}]
            lappend groups [dict create net $net side $side fingers $fingers opts $opts col $i nt $nt pb $pb]
        }
    }
    return $groups
}

# The pieces of one group for one option.
proc ir::group_shapes {grp opt} {
    lassign $opt x y
    set hc [expr {[rule licon_size] / 2}]
    set py [expr {$hc + [rule licon_poly_encl_dir]}]
    set nt [dict get $grp nt]; set pb [dict get $grp pb]
    # A column with one device: its poly stops at the pad.
    if {$nt eq ""} { set nt [expr {$y - $py}] }
    if {$pb eq ""} { set pb [expr {$y + $py}] }
    return [pad_shapes [dict get $grp net] [dict get $grp fingers] [dict get $grp side] $x $y $nt $pb]
}

# Whether a group's pieces clash with what is already placed: poly to poly of another net,
# li1 to li1 of another net, licon of a gate contact to diffusion (licon.14), and the pad and
# bar poly to diffusion (poly.4).
proc ir::pad_clash {mine placed diffs} {
    foreach s $mine {
        lassign $s l n r
        foreach o $placed {
            lassign $o ol on or
            if {$on eq $n} continue
            if {$l eq "poly" && $ol eq "poly" && [r_gap $r $or] < [rule poly_space]} { return 1 }
            if {$l eq "locali" && $ol in {locali railli} && [r_gap $r $or] < [rule li_space]} { return 1 }
        }
        if {$l eq "pc"} {
            foreach dd $diffs {
                set sp [rule [expr {[string match p* [lindex $dd 1]] ? "polycont_pdiff_space" : "polycont_diff_space"}]]
                if {[r_gap $r [lindex $dd 2]] < $sp} { return 1 }
            }
            # licon.2 holds between any two contacts, of one net or not.
            foreach o $placed {
                if {[lindex $o 0] eq "pc" && [lindex $o 2] ne $r && [r_gap $r [lindex $o 2]] < [rule licon_space]} { return 1 }
            }
        }
        if {$l eq "poly" && [lindex $s 3] in {pad bar}} {
            foreach dd $diffs {
                if {[r_overlap $r [lindex $dd 2]] || [r_gap $r [lindex $dd 2]] < [rule poly_diff_space]} { return 1 }
            }
        }
    }
    return 0
}

# Gate-contact plans: one option per group, left to right, each clear of the others, of the
# junction li1 and of the diffusion. Up to max_pad_enum plans are found (depth first, preferred
# options first) and the max_pad_plans best are kept, best first: a plan loses for each gate
# contact whose li1 stands in the way of a straight li1 strap across the channel between the
# pfet and nfet contact columns of one net, and a little for each contact off the template's
# gate-contact row.
proc ir::pad_plans {groups static diffs straps band} {
    variable max_pad_plans
    variable max_pad_enum
    set plans {}
    set stack [list [list 0 {} $static]]
    while {[llength $stack] && [llength $plans] < $max_pad_enum} {
        lassign [lindex $stack end] gi chosen placed
        set stack [lrange $stack 0 end-1]
        if {$gi == [llength $groups]} { lappend plans $chosen; continue }
        set grp [lindex $groups $gi]
        set next {}
        foreach opt [dict get $grp opts] {
            set mine [group_shapes $grp $opt]
            if {[pad_clash $mine $placed $diffs]} continue
            lappend next [list [expr {$gi + 1}] [concat $chosen [list $mine]] [concat $placed $mine]]
        }
        foreach n [lreverse $next] { lappend stack $n }
    }
    set scored {}
    set i 0
    foreach plan $plans {
        set score 0
        foreach gs $plan {
            foreach sh $gs {
                lassign $sh l n r
                if {$l ne "locali"} continue
                foreach st $straps {
                    lassign $st sn sr
                    if {$sn ne $n && [r_gap $r $sr] < [rule li_space]} { incr score 10 }
                }
                lassign $r x1 y1 x2 y2
                if {($y1 + $y2) / 2 != $band} { incr score 1 }
            }
        }
        lappend scored [list $score $i $plan]
        incr i
    }
    return [lmap sp [lrange [lsort -integer -index 0 [lsort -integer -index 1 $scored]] 0 [expr {$max_pad_plans - 1}]] { lindex $sp 2 }]
}

# Skip plans: no skip, then every way of placing one skip at the column boundaries, then two,
# then three, up to max_skip_plans.
proc ir::skip_plans {ncol} {
    variable max_skip_plans
    set nb [expr {max($ncol - 1, 0)}]
    set plans [list [lrepeat $nb 0]]
    set level [list [lrepeat $nb 0]]
    for {set k 1} {$k <= 3} {incr k} {
        set next {}
        foreach p $level {
            # Add one skip at or after the last boundary that has one, so each plan comes once.
            set from 0
            for {set a 0} {$a < $nb} {incr a} { if {[lindex $p $a] > 0} { set from $a } }
            for {set a $from} {$a < $nb} {incr a} {
                set q $p
                lset q $a [expr {[lindex $q $a] + 1}]
                lappend next $q
            }
        }
        lappend plans {*}$next
        set level $next
    }
    return [lrange $plans 0 [expr {$max_skip_plans - 1}]]
}

# NPC: Magic draws it around each poly contact (licon.15) and unites it with the template's
# band; a contact's NPC that stays apart from the band must keep npc.2 to it. Returns "" when
# clean, else a description.
proc ir::npc_conflict {tpl padshapes} {
    lassign [dict get $tpl npc_band] y1 y2
    set by1 [u $y1]; set by2 [u $y2]
    set grow [rule npc_polycont_encl]
    foreach s $padshapes {
        lassign $s l n r
        if {$l ne "pc"} continue
        lassign $r x1 ry1 x2 ry2
        set ny1 [expr {$ry1 - $grow}]; set ny2 [expr {$ry2 + $grow}]
        set gap [expr {max($by1 - $ny2, $ny1 - $by2)}]
        if {$gap > 0 && $gap < [rule npc_space]} {
            return "the NPC of net $n's gate contact $r stands [expr {$gap*0.005}] um from the template's NPC band"
        }
    }
    return ""
}

# Build the whole logic cell as shapes. Returns dict width shapes insts pins.
proc ir::build_logic {d tpl tname folded outdir} {
    set g [grid $tpl]
    set cols [column_table $d $folded $g]
    set flips [choose_flips $d $folded $cols]
    set H [dict get $g H]
    set site [dict get $g site]
    set lastfail ""
    set tried 0
    foreach skips [skip_plans [llength $cols]] {
        set pos [column_positions $d $folded $cols $flips $skips]
        set c [lindex $cols end]
        set kend [expr {[lindex $pos end] + 2 * [dict get $c nf] * [dict get $c span]}]
        # Width: the last junction's diffusion and half the diffusion spacing, in whole sites.
        set right [expr {[gx $g $kend] + [rule licon_size] / 2 + [rule licon_diff_encl] + [rule diff_space] / 2}]
        set width [expr {int(ceil(double($right) / $site)) * $site}]
        set dv [draw_devices $d $tpl $folded $g $cols $flips $pos $outdir]
        check_matched_drawn $d [dict get $dv insts] $tname
        set diffs [diff_islands $d $folded $cols $flips $pos $dv]
        set static [concat [rail_shapes $tpl $width] [lsearch -all -inline -index 0 [dict get $dv shapes] locali]]
        set groups [pad_groups $d $tpl $g $cols $pos $dv]
        set rows [lsort -integer -unique [concat {*}[lmap grp $groups { lmap o [dict get $grp opts] { lindex $o 1 } }]]]
        # Straight li1 straps a net would like across the channel: its pfet and nfet contact
        # columns at one x.
        set straps {}
        foreach a [dict get $dv terms] {
            foreach b [dict get $dv terms] {
                if {[lindex $a 1] eq "p" && [lindex $b 1] eq "n" && [lindex $a 0] eq [lindex $b 0] &&
                    [lindex $a 2 0] == [lindex $b 2 0]} {
                    lappend straps [list [lindex $a 0] [list [lindex $a 2 0] [lindex $b 2 3] [lindex $a 2 2] [lindex $a 2 1]]]
                }
            }
        }
        foreach plan [pad_plans $groups $static $diffs $straps [tv $tpl gate_y]] {
            incr tried
            set padshapes [concat {*}$plan]
            set terms {}
            foreach t [dict get $dv terms] { lappend terms [list [lindex $t 0] [lindex $t 2]] }
            foreach s $padshapes {
                if {[lindex $s 0] eq "locali"} { lappend terms [list [lindex $s 1] [lindex $s 2]] }
            }
            set obst [concat $static [lsearch -all -inline -index 0 $padshapes locali]]
            set pins {}
            foreach p [dict get $d pinorder] {
                if {[dict get $d pins $p use] ni {power ground}} { lappend pins $p }
            }
            set rt [route_cell $tpl $g $width $terms $obst $pins $rows]
            if {[dict get $rt failed] ne ""} { set lastfail [dict get $rt failed]; continue }
            set shapes [concat [lsearch -all -inline -index 0 [rail_shapes $tpl $width] railli] \
                            [dict get $dv shapes] \
                            [lmap s $diffs { lrange $s 0 2 }] \
                            [lmap s $padshapes { lrange $s 0 2 }] \
                            [dict get $rt shapes]]
            set shapes [lsearch -all -inline -not -index 0 $shapes diff]
            set filled [fill_notches $shapes]
            if {$filled eq ""} { set lastfail [list spacing "a notch of the wiring cannot be filled"]; continue }
            set shapes $filled
            set all [concat $shapes [lmap s $diffs { lrange $s 0 2 }] [lsearch -all -inline -index 0 [rail_shapes $tpl $width] metal1]]
            # The full spacing check: a plan whose wiring breaks a rule is dropped like one that
            # does not route.
            set conflict [spacing_conflict $all]
            if {$conflict eq ""} { set conflict [npc_conflict $tpl $padshapes] }
            if {$conflict ne ""} { set lastfail [list spacing $conflict]; continue }
            set bridges [lmap s [lsearch -all -inline -index 3 $diffs bridge*] {
                list [expr {[lindex $s 3] eq "bridgen" ? "ndiff" : "pdiff"}] [lindex $s 1] [lindex $s 2]
            }]
            puts "irowretarget: [dict get $d name] in $tname: placement $tried (skips {$skips}), width [expr {$width / $site}] sites"
            return [dict create width $width shapes [concat $shapes $bridges] insts [dict get $dv insts] pins [dict get $rt pins]]
        }
    }
    if {$lastfail eq ""} {
        fail "cell [dict get $d name]" "no placement of its gate contacts is clear of the rules in template $tname"
    }
    if {[lindex $lastfail 0] eq "spacing"} {
        fail "cell [dict get $d name]" "no wiring clear of the spacing rules in template $tname (tried $tried placements; last: [lindex $lastfail 1])"
    }
    fail "net $lastfail" "cannot be routed on li1 and met1 in template $tname (tried $tried placements)"
}
