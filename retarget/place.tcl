# Placement on the template's grid (Library specification, §3 and §4).
#
# The row has two diffusion rows, nfets along the VGND rail and pfets along the VPWR rail, and a
# channel between them that holds the gate contacts. x is counted in half gate pitches from the
# template's grid_x0: diffusion-contact columns (junctions) sit on even counts and gates on odd
# counts, so every gate sits on the gate pitch. A device of nf fingers and span s (pitches per
# finger; 1 for a minimum-length gate) takes 2*nf*s half pitches from its first junction to its
# last.
#
# Columns run left to right in the description's order. Each device may be drawn with its source
# or its drain first (a net assignment; the instance itself is never mirrored); the choice that
# lets neighbouring devices share a junction is taken, so that devices sharing a source or drain
# net share the diffusion. Where a row cannot share, its diffusion breaks and the next column
# starts two pitches further on (diffusion spacing with a contact on each side). A skip leaves
# one more pitch between two columns, where gate contacts need room.
#
# Gate contacts sit in the channel: on the template's gate-contact row (the NPC band), or on a
# row just clear of the column's own nfet (lo) or pfet (hi) where the devices leave room. A
# column whose two devices have different gate nets has its poly split, the pfet's contact on
# the hi row and the nfet's on the lo row.

# The grid of a template in internal units.
proc ir::grid {tpl} {
    set P [u [dict get $tpl gate_pitch]]
    if {$P % 2} { fail "template" "gate_pitch is not an even number of the kit's grid steps" }
    set g [dict create h [expr {$P / 2}] P $P x0 [u [dict get $tpl grid_x0]] \
               site [u [lindex [dict get $tpl site] 1]] H [tv $tpl height]]
    foreach layer {li1 met1} {
        set t [dict get $tpl tracks $layer]
        foreach k {xoffset xpitch yoffset ypitch} { dict set g $layer $k [u [dict get $t $k]] }
    }
    return $g
}
proc ir::gx {g k} { return [expr {[dict get $g x0] + $k * [dict get $g h]}] }

# Pitches per finger: the gate and a contact gap on each side must fit between two junctions.
proc ir::finger_span {g L} {
    set need [expr {[u $L] + 2 * ([rule licon_gate_space] + [rule licon_size] / 2)}]
    return [expr {int(ceil(double($need) / [dict get $g P]))}]
}

# Nets of a device's junctions, left to right: S D S ... or, drawn drain first, D S D ...
proc ir::junction_nets {dev nf flip} {
    set a [dict get $dev [expr {$flip ? "D" : "S"}]]
    set b [dict get $dev [expr {$flip ? "S" : "D"}]]
    set out {}
    for {set i 0} {$i <= $nf} {incr i} { lappend out [expr {$i % 2 ? $b : $a}] }
    return $out
}

# The columns as placement sees them.
proc ir::column_table {d folded g} {
    set out {}
    foreach col [dict get $d columns] {
        set c [dict create p "" n "" devs $col]
        set span 1
        foreach dn $col {
            set dev [dict get $d devices $dn]
            dict set c [dict get [devtype [dict get $dev type]] pol] $dn
            set span [expr {max($span, [finger_span $g [dict get $dev L]])}]
        }
        dict set c nf [dict get $folded [lindex $col 0] nf]
        dict set c span $span
        set gates [lsort -unique [lmap dn $col {dict get $d devices $dn G}]]
        dict set c split [expr {[llength $gates] > 1}]
        lappend out $c
    }
    return $out
}

# Whether row r of columns a (left, drawn with flip fa) and b (right, fb) can share a junction.
proc ir::row_shares {d folded ca fa cb fb r} {
    set da [dict get $ca $r]; set db [dict get $cb $r]
    if {$da eq "" || $db eq ""} { return 0 }
    if {[dict get $folded $da wf] ne [dict get $folded $db wf]} { return 0 }
    set na [junction_nets [dict get $d devices $da] [dict get $folded $da nf] $fa]
    set nb [junction_nets [dict get $d devices $db] [dict get $folded $db nf] $fb]
    return [expr {[lindex $na end] eq [lindex $nb 0]}]
}

# Source/drain order of every device, chosen column by column (dynamic programming) to make
# the fewest diffusion breaks. Returns per column a dict {p flip n flip}.
proc ir::choose_flips {d folded cols} {
    set states {{0 0} {0 1} {1 0} {1 1}}
    set best [dict create]
    foreach s $states { dict set best $s [list 0 [list $s]] }
    for {set i 1} {$i < [llength $cols]} {incr i} {
        set ca [lindex $cols [expr {$i - 1}]]; set cb [lindex $cols $i]
        set next [dict create]
        foreach s $states {
            set bc ""; set bp ""
            foreach sp $states {
                lassign [dict get $best $sp] cost path
                set breaks 0
                foreach r {p n} ri {0 1} {
                    if {[dict get $ca $r] eq "" && [dict get $cb $r] eq ""} continue
                    if {![row_shares $d $folded $ca [lindex $sp $ri] $cb [lindex $s $ri] $r]} { incr breaks }
                }
                set c [expr {$cost + $breaks}]
                if {$bc eq "" || $c < $bc} { set bc $c; set bp [concat $path [list $s]] }
            }
            dict set next $s [list $bc $bp]
        }
        set best $next
    }
    set bc ""; set bp ""
    foreach s $states {
        lassign [dict get $best $s] cost path
        if {$bc eq "" || $cost < $bc} { set bc $cost; set bp $path }
    }
    return [lmap s $bp { dict create p [lindex $s 0] n [lindex $s 1] }]
}

# First junction of every column (half pitches) for a list of skips (one count per column
# boundary). A row that cannot share keeps its two diffusions two pitches apart.
proc ir::column_positions {d folded cols flips skips} {
    set k 0
    set out {}
    set lastend [dict create p "" n ""]
    for {set i 0} {$i < [llength $cols]} {incr i} {
        set c [lindex $cols $i]
        if {$i > 0} {
            set cp [lindex $cols [expr {$i - 1}]]
            set need [expr {$k + 2 * [lindex $skips [expr {$i - 1}]]}]
            foreach r {p n} {
                if {[dict get $c $r] eq ""} continue
                set shares [row_shares $d $folded $cp [dict get [lindex $flips [expr {$i-1}]] $r] $c [dict get [lindex $flips $i] $r] $r]
                if {!$shares && [dict get $lastend $r] ne ""} {
                    set need [expr {max($need, [dict get $lastend $r] + 4)}]
                }
            }
            set k $need
        }
        lappend out $k
        set k [expr {$k + 2 * [dict get $c nf] * [dict get $c span]}]
        foreach r {p n} { if {[dict get $c $r] ne ""} { dict set lastend $r $k } }
    }
    return $out
}
