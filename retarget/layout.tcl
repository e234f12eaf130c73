# Placement and wiring of a logic cell in a template. Everything is first built as a list of
# shapes {layer net rect} in internal units and checked for spacing; only a clean list is painted.
#
# Row structure (numbers from the template): VGND rail at y = 0, nfets with their diffusion
# bottom on the template's nfet line, a channel holding the gate poly bars and their contacts
# at the template's gate line, pfets with their diffusion top on the pfet line, VPWR rail at
# the top. Columns run left to right in the description's column order.

proc ir::tv {tpl key {sub ""}} {
    set v [dict get $tpl $key]
    if {$sub ne ""} { set v [dict get $v $sub] }
    return [u $v]
}

# Geometry of one column with its centre at x = 0. Returns dict with shapes, terminals, instances.
proc ir::column_shapes {d tpl folded col outdir padoff} {
    set H [tv $tpl height]
    set gy [tv $tpl gate_y]
    set shapes {}
    set terms {}
    set insts {}
    set gates_all {}
    set gnets {}
    set rails [list [list railli VGND {-1000000 -17 1000000 17}] [list railli VPWR [list -1000000 [expr {$H - 17}] 1000000 [expr {$H + 17}]]]]
    foreach dn $col {
        set dev [dict get $d devices $dn]
        # Signal contact columns must keep li1 spacing to the rails: move a device that is
        # narrower than the template allows away from its rail, then lower the contact coverage.
        set placed 0
        foreach diffcov {100 90 80 70 60 50} {
            set g [make_device $dn $dev [dict get $folded $dn] $outdir $diffcov]
            lassign [dict get $g diff] dx1 dy1 dx2 dy2
            set ox [expr {-(($dx1 + $dx2) / 2)}]
            set pol [dict get $g pol]
            set slack [expr {[tv $tpl [expr {$pol eq "n" ? "nfet" : "pfet"}] wmax] - ($dy2 - $dy1)}]
            for {set sh 0} {$sh <= $slack} {incr sh 2} {
                if {$pol eq "n"} {
                    set oy [expr {[tv $tpl nfet ybot] - $dy1 + $sh}]
                    set rail VGND
                } else {
                    set oy [expr {[tv $tpl pfet ytop] - $dy2 - $sh}]
                    set rail VPWR
                }
                set k 0
                set trial {}
                foreach li [dict get $g columns] {
                    set net [dict get $dev [expr {$k % 2 == 0 ? "S" : "D"}]]
                    if {$net ne $rail} { lappend trial [list locali $net [r_shift $li $ox $oy]] }
                    incr k
                }
                if {[spacing_conflict $rails $trial] eq ""} { set placed 1; break }
            }
            if {$placed} break
        }
        if {!$placed} { fail "device $dn" "its contacts cannot keep the li1 spacing to the rails in this template" }
        lappend insts [list $dn [dict get $g cell] $ox $oy]
        lappend shapes [list diff $dn [r_shift [dict get $g diff] $ox $oy]]
        # Source and drain columns alternate S, D, S, ... from the left.
        set k 0
        foreach li [dict get $g columns] {
            set li [r_shift $li $ox $oy]
            set net [dict get $dev [expr {$k % 2 == 0 ? "S" : "D"}]]
            lappend shapes [list locali $net $li]
            lassign $li x1 y1 x2 y2
            if {$net eq $rail} {
                if {$rail eq "VGND"} {
                    lappend shapes [list locali $net [list $x1 -17 $x2 $y2]]
                } else {
                    lappend shapes [list locali $net [list $x1 $y1 $x2 [expr {$H + 17}]]]
                }
            } elseif {$net in {VGND VPWR}} {
                fail "device $dn" "an [dict get $g pol]fet terminal on $net is not drawn by this retargeter yet"
            } else {
                lappend terms [list $net [dict get $g pol] $li]
            }
            incr k
        }
        # Gate poly from each finger to the channel bar.
        foreach gr [dict get $g gates] {
            lassign [r_shift $gr $ox $oy] gx1 gy1 gx2 gy2
            lappend gates_all [list $gx1 $gx2]
            if {[dict get $g pol] eq "n"} {
                lappend shapes [list poly [dict get $dev G] [list $gx1 $gy2 $gx2 [expr {$gy - 27}]]]
            } else {
                lappend shapes [list poly [dict get $dev G] [list $gx1 [expr {$gy + 27}] $gx2 $gy1]]
            }
        }
        lappend gnets [dict get $dev G]
    }
    if {[llength [lsort -unique $gnets]] != 1} {
        fail "column {$col}" "a column whose two devices have different gate nets is not drawn by this retargeter yet"
    }
    set gnet [lindex $gnets 0]
    # Poly bar and gate contact (licon 0.17; poly encloses it by 0.08 and 0.05, li1 by 0.08 and 0).
    set gl [lindex [lsort -integer -index 0 $gates_all] 0 0]
    set gr [lindex [lsort -integer -index 1 $gates_all] end 1]
    set px [expr {$gl - $padoff}]
    lappend shapes [list poly $gnet [list [expr {$px - 33}] [expr {$gy - 27}] $gr [expr {$gy + 27}]]]
    lappend shapes [list pc $gnet [list [expr {$px - 17}] [expr {$gy - 17}] [expr {$px + 17}] [expr {$gy + 17}]]]
    set pad [list [expr {$px - 33}] [expr {$gy - 17}] [expr {$px + 33}] [expr {$gy + 17}]]
    lappend shapes [list locali $gnet $pad]
    lappend terms [list $gnet g $pad]
    return [dict create shapes $shapes terms $terms insts $insts]
}

# Left extent of a shape list relative to its own x = 0, with each layer's half spacing
# (diff 0.27, poly 0.21, li1 0.17) so that abutting columns and cells keep the rules.
proc ir::left_need {shapes} {
    set m 1000000
    foreach s $shapes {
        lassign $s l n r
        if {$l eq "railli"} continue
        set h [dict get {diff 27 poly 21 pc 21 locali 17} $l]
        set m [expr {min($m, [lindex $r 0] - $h)}]
    }
    return $m
}
proc ir::right_need {shapes} {
    set m -1000000
    foreach s $shapes {
        lassign $s l n r
        if {$l eq "railli"} continue
        set h [dict get {diff 27 poly 21 pc 21 locali 17} $l]
        set m [expr {max($m, [lindex $r 2] + $h)}]
    }
    return $m
}
proc ir::shift_shapes {shapes dx} {
    set out {}
    foreach s $shapes { lassign $s l n r; lappend out [list $l $n [expr {$l eq "railli" ? $r : [r_shift $r $dx 0]}]] }
    return $out
}

# Route one signal net on li1: a straight strip where all terminals share an x span, else
# branches to a horizontal trunk at the first channel height that keeps every spacing rule.
proc ir::route_net {net terms shapes tpl} {
    set rects {}
    foreach t $terms { lappend rects [lindex $t 2] }
    if {[llength $rects] == 1} { return {} }
    # Common x span of all terminals.
    set cx1 -1000000; set cx2 1000000; set ylo 1000000; set yhi -1000000
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set cx1 [expr {max($cx1, $x1)}]; set cx2 [expr {min($cx2, $x2)}]
        set ylo [expr {min($ylo, $y1)}]; set yhi [expr {max($yhi, $y2)}]
    }
    if {$cx2 - $cx1 >= 34} {
        set try [list [list locali $net [list $cx1 $ylo $cx2 $yhi]]]
        if {[spacing_conflict $shapes $try] eq ""} { return $try }
    }
    set lo [tv $tpl nfet ybot]; set hi [tv $tpl pfet ytop]
    set gy [tv $tpl gate_y]
    # Try heights nearest the gate line first.
    set ys {}
    for {set y $lo} {$y <= $hi} {incr y 2} { lappend ys [list [expr {abs($y - $gy)}] $y] }
    foreach yy [lsort -integer -index 0 $ys] {
        set y [lindex $yy 1]
        set try {}
        set tx1 1000000; set tx2 -1000000
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            set tx1 [expr {min($tx1, $x1)}]; set tx2 [expr {max($tx2, $x2)}]
            lappend try [list locali $net [list $x1 [expr {min($y1, $y - 17)}] $x2 [expr {max($y2, $y + 17)}]]]
        }
        lappend try [list locali $net [list $tx1 [expr {$y - 17}] $tx2 [expr {$y + 17}]]]
        if {[spacing_conflict $shapes $try] eq ""} { return $try }
    }
    fail "net $net" "cannot be routed on li1 in this template"
}

# A pin label: a 0.17 um square of li1 centred on the template's pin grid, on the pin's net,
# joined to it by a stub where the net's li1 does not already cover the grid point.
proc ir::place_pin {net shapes tpl width} {
    lassign [dict get $tpl pin_grid] gx0 gdx gy0 gdy
    set gx0 [u $gx0]; set gdx [u $gdx]; set gy0 [u $gy0]; set gdy [u $gdy]
    set H [tv $tpl height]
    set mine {}
    foreach s $shapes { if {[lindex $s 0] eq "locali" && [lindex $s 1] eq $net} { lappend mine [lindex $s 2] } }
    set cands {}
    for {set x $gx0} {$x + 17 <= $width - 17} {incr x $gdx} {
        for {set y [expr {$gy0 + $gdy}]} {$y + 17 <= $H - 17 - 34} {incr y $gdy} {
            set lab [list [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]]
            foreach r $mine {
                lassign $r x1 y1 x2 y2
                if {[r_contains $r $lab]} {
                    lappend cands [list 0 $lab {}]
                } elseif {$y1 <= $y - 17 && $y2 >= $y + 17} {
                    set st [list [expr {min($x1, $x - 17)}] [expr {$y - 17}] [expr {max($x2, $x + 17)}] [expr {$y + 17}]]
                    lappend cands [list [expr {abs($x - ($x1 + $x2) / 2)}] $lab $st]
                } elseif {$x1 <= $x - 17 && $x2 >= $x + 17} {
                    set st [list [expr {$x - 17}] [expr {min($y1, $y - 17)}] [expr {$x + 17}] [expr {max($y2, $y + 17)}]]
                    lappend cands [list [expr {abs($y - ($y1 + $y2) / 2)}] $lab $st]
                }
            }
        }
    }
    foreach c [lsort -integer -index 0 $cands] {
        lassign $c cost lab st
        if {$st eq ""} { return [list $lab {}] }
        set try [list [list locali $net $st]]
        if {[spacing_conflict $shapes $try] eq ""} { return [list $lab $try] }
    }
    fail "pin $net" "no point of the template's pin grid can be reached on li1"
}

# Build the whole logic cell as shapes. Returns dict width shapes insts pins.
proc ir::build_logic {d tpl tname folded outdir} {
    set site [u [lindex [dict get $tpl site] 1]]
    set H [tv $tpl height]
    set shapes [list [list railli VGND {-1000000 -17 1000000 17}] [list railli VPWR [list -1000000 [expr {$H - 17}] 1000000 [expr {$H + 17}]]]]
    set insts {}
    set terms {}
    set right 0
    foreach col [dict get $d columns] {
        set done 0
        foreach padoff {40 50 60 70 80 92} {
            set c [column_shapes $d $tpl $folded $col $outdir $padoff]
            set cs [dict get $c shapes]
            set dx [expr {$right - [left_need $cs]}]
            set cs [shift_shapes $cs $dx]
            if {[spacing_conflict $shapes $cs] eq ""} { set done 1; break }
        }
        if {!$done} { fail "column {$col}" "cannot be placed in template $tname without a spacing conflict: [spacing_conflict $shapes $cs]" }
        lappend shapes {*}$cs
        foreach t [dict get $c terms] { lassign $t n s r; lappend terms [list $n $s [r_shift $r $dx 0]] }
        foreach i [dict get $c insts] { lassign $i dn cell ox oy; lappend insts [list $dn $cell [expr {$ox + $dx}] $oy] }
        set right [right_need $shapes]
    }
    # Signal nets.
    set bynet [dict create]
    foreach t $terms { dict lappend bynet [lindex $t 0] $t }
    dict for {net tl} $bynet {
        lappend shapes {*}[route_net $net $tl $shapes $tpl]
    }
    set width [expr {int(ceil(double(max($right, $site)) / $site)) * $site}]
    # Signal pins.
    set pins {}
    foreach p [dict get $d pinorder] {
        if {[dict get $d pins $p use] in {power ground}} continue
        lassign [place_pin $p $shapes $tpl $width] lab stub
        lappend shapes {*}$stub
        lappend pins [list $p locali $lab]
    }
    set c [spacing_conflict $shapes]
    if {$c ne ""} { fail "cell [dict get $d name]" "spacing conflict after wiring in template $tname: $c" }
    return [dict create width $width shapes $shapes insts $insts pins $pins]
}
