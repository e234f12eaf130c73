# Folding (Library specification, §3): a device wider than the template allows is split into
# fingers of equal width on the kit's grid; total W is kept exactly. Devices of a matched group
# are folded together so that they keep the same finger count; if no common count exists the
# description cannot be kept in the template and emission stops.

# Finger counts n >= nmin for which W splits into equal fingers on the grid, not below wmin.
proc ir::finger_counts {W nmin wmin wmax} {
    set wu [u $W]
    set out {}
    for {set n $nmin} {$n <= $nmin + 8} {incr n} {
        if {$wu % $n != 0} continue
        set wf [expr {$wu / $n * 0.005}]
        if {$wf > $wmax + 1e-9} continue
        if {$wf < $wmin - 1e-9} break
        lappend out $n
    }
    return $out
}

proc ir::fold {d tpl tname} {
    set folded [dict create]
    set grouped [dict create]
    dict for {g members} [dict get $d matched] {
        foreach dn $members { dict set grouped $dn $g }
    }
    # Candidate finger counts per device.
    set cand [dict create]
    dict for {dn dev} [dict get $d devices] {
        set t [devtype [dict get $dev type]]
        set wmax [dict get [dict get $tpl [expr {[dict get $t pol] eq "n" ? "nfet" : "pfet"}]] wmax]
        set W [dict get $dev W]
        set nmin [expr {max([dict get $dev fingers], int(ceil($W / $wmax - 1e-9)))}]
        set c [finger_counts $W $nmin [dict get $t wmin] $wmax]
        if {$c eq "" && ![dict exists $grouped $dn]} {
            fail "device $dn" "W $W cannot be folded into equal fingers on the grid between [dict get $t wmin] and $wmax um in template $tname"
        }
        dict set cand $dn $c
    }
    # Matched groups take the smallest finger count every member allows.
    dict for {g members} [dict get $d matched] {
        set common [dict get $cand [lindex $members 0]]
        foreach dn [lrange $members 1 end] {
            set keep {}
            foreach n $common { if {$n in [dict get $cand $dn]} { lappend keep $n } }
            set common $keep
        }
        if {$common eq ""} {
            fail "matched group $g" "cannot be kept in template $tname: no common finger count for [join $members {, }]"
        }
        foreach dn $members { dict set cand $dn [list [lindex $common 0]] }
    }
    dict for {dn dev} [dict get $d devices] {
        set nf [lindex [dict get $cand $dn] 0]
        set wf [expr {[u [dict get $dev W]] / $nf * 0.005}]
        dict set folded $dn [dict create nf $nf wf [format %.3f $wf] orient N]
    }
    return $folded
}

# Checked after folding, apart from the folding itself: every device of a matched group has the
# same orientation and finger count, and every device keeps its total W.
proc ir::check_folded {d folded tname} {
    dict for {dn dev} [dict get $d devices] {
        set f [dict get $folded $dn]
        if {[u [dict get $dev W]] != [dict get $f nf] * [u [dict get $f wf]]} {
            fail "device $dn" "folding changed total W in template $tname"
        }
    }
    dict for {g members} [dict get $d matched] {
        set ref [dict get $folded [lindex $members 0]]
        foreach dn [lrange $members 1 end] {
            set f [dict get $folded $dn]
            if {[dict get $f nf] != [dict get $ref nf] || [dict get $f orient] ne [dict get $ref orient]} {
                fail "matched group $g" "cannot be kept in template $tname: $dn folds to [dict get $f nf] fingers ([dict get $f orient]), [lindex $members 0] to [dict get $ref nf] ([dict get $ref orient])"
            }
        }
    }
}
