# Folding (Library specification, §3): a device wider than the template allows is split into
# fingers of equal width on the kit's grid; total W is kept exactly.
# The fold is decided per column, as OpenRAM's pgates fold a gate: the pfet and the nfet of a
# column get one finger count, so that their poly lines up finger by finger across the channel.
# The count is the smallest that brings every device of the column under the template's widest
# finger; a device that cannot be split into that many fingers (off the grid, or below the
# kit's minimum width) stops emission with a message naming the column, the device and the
# template. Columns holding devices of one matched group take one count too.

# True when W splits into n equal fingers on the kit's grid within [wmin, wmax].
proc ir::splits {W n wmin wmax} {
    set wu [u $W]
    if {$wu % $n != 0} { return 0 }
    set wf [expr {$wu / $n * 0.005}]
    return [expr {$wf >= $wmin - 1e-9 && $wf <= $wmax + 1e-9}]
}

proc ir::device_limits {tpl dev} {
    set t [devtype [dict get $dev type]]
    set wmax [dict get [dict get $tpl [expr {[dict get $t pol] eq "n" ? "nfet" : "pfet"}]] wmax]
    return [list [dict get $t wmin] $wmax]
}

# The finger count each device needs on its own: its described fingers, or more where a finger
# would be wider than the template allows.
proc ir::needed_fingers {tpl dev} {
    lassign [device_limits $tpl $dev] wmin wmax
    return [expr {max([dict get $dev fingers], int(ceil([dict get $dev W] / $wmax - 1e-9)))}]
}

proc ir::fold {d tpl tname} {
    set devices [dict get $d devices]
    set colof [dict create]
    set ncol [llength [dict get $d columns]]
    set need [dict create]
    for {set c 0} {$c < $ncol} {incr c} {
        set n 1
        foreach dn [lindex [dict get $d columns] $c] {
            dict set colof $dn $c
            set n [expr {max($n, [needed_fingers $tpl [dict get $devices $dn]])}]
        }
        dict set need $c $n
    }
    # Columns sharing a matched group share the largest count among them.
    set changed 1
    while {$changed} {
        set changed 0
        dict for {g members} [dict get $d matched] {
            set n 1
            foreach dn $members { set n [expr {max($n, [dict get $need [dict get $colof $dn]])}] }
            foreach dn $members {
                set c [dict get $colof $dn]
                if {[dict get $need $c] != $n} { dict set need $c $n; set changed 1 }
            }
        }
    }
    set folded [dict create]
    for {set c 0} {$c < $ncol} {incr c} {
        set col [lindex [dict get $d columns] $c]
        set n [dict get $need $c]
        foreach dn $col {
            set dev [dict get $devices $dn]
            lassign [device_limits $tpl $dev] wmin wmax
            if {![splits [dict get $dev W] $n $wmin $wmax]} {
                set why "W [dict get $dev W] cannot be split into $n equal fingers on the kit's grid between $wmin and $wmax um"
                set others [lsearch -all -inline -not -exact $col $dn]
                if {$others ne "" && $n > [needed_fingers $tpl $dev]} {
                    append why " (the column's count, set by [join $others {, }])"
                }
                dict for {g members} [dict get $d matched] {
                    if {$dn in $members && $n > [needed_fingers $tpl $dev]} {
                        fail "matched group $g" "cannot be kept in template $tname: $dn $why"
                    }
                }
                fail "column {$col}" "device $dn: $why in template $tname"
            }
            set wf [expr {[u [dict get $dev W]] / $n * 0.005}]
            dict set folded $dn [dict create nf $n wf [format %.3f $wf]]
        }
    }
    return $folded
}

# Checked after folding, apart from the folding itself: every device keeps its total W, and
# the devices of a column share one finger count.
proc ir::check_folded {d folded tname} {
    dict for {dn dev} [dict get $d devices] {
        set f [dict get $folded $dn]
        if {[u [dict get $dev W]] != [dict get $f nf] * [u [dict get $f wf]]} {
            fail "device $dn" "folding changed total W in template $tname"
        }
    }
    foreach col [dict get $d columns] {
        set counts [lsort -unique [lmap dn $col {dict get $folded $dn nf}]]
        if {[llength $counts] != 1} {
            fail "column {$col}" "its devices fold to different finger counts ([join $counts {, }]) in template $tname"
        }
    }
}
