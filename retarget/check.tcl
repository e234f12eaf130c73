# Checks of a description (Library specification, §2 and §3). Each failure stops emission
# with a message that names the file, the item and the rule.

namespace eval ir {
    # The kit's drawing grid and device limits (sky130A; Library specification, §2).
    variable grid 0.005
    variable devtypes {
        nfet_01v8 {model sky130_fd_pr__nfet_01v8 pol n lmin 0.15 wmin 0.36 wmin_note "0.36 um under areaid.standardc"}
        pfet_01v8 {model sky130_fd_pr__pfet_01v8 pol p lmin 0.15 wmin 0.42 wmin_note "the kit's 0.42 um"}
    }
}

# Internal units of Magic with the kit's magscale 1 2: 0.005 um.
proc ir::u {um} { return [expr {int(round($um / 0.005))}] }
proc ir::on_grid {um} {
    set q [expr {$um / 0.005}]
    return [expr {abs($q - round($q)) < 1e-6}]
}

proc ir::devtype {type} {
    variable devtypes
    set t [regsub {^sky130_fd_pr__} $type ""]
    if {[regexp {_(hvt|lvt|mvt)$} $t]} {
        fail "device type $type" "hvt, lvt and mvt devices are not allowed (Library specification, §2)"
    }
    if {![dict exists $devtypes $t]} {
        fail "device type $type" "unknown device type; only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 are allowed (Library specification, §2)"
    }
    return [dict get $devtypes $t]
}

proc ir::check_description {d} {
    set name [dict get $d name]
    set kind [dict get $d kind]
    set pins [dict get $d pins]
    # Supply pins as in sky130_fd_sc_hd (Library specification, §2).
    foreach p {VPWR VGND} {
        if {![dict exists $pins $p]} { fail "cell $name" "supply pin $p missing" }
    }
    set terms [dict create]
    dict for {dn dev} [dict get $d devices] {
        set t [devtype [dict get $dev type]]
        foreach k {W L} {
            set v [dict get $dev $k]
            if {![string is double -strict $v]} { fail "device $dn" "$k '$v' is not a number" }
            if {![on_grid $v]} { fail "device $dn" "$k $v is off the kit's 0.005 um grid" }
        }
        if {[dict get $dev L] < [dict get $t lmin]} {
            fail "device $dn" "L [dict get $dev L] below the kit's minimum [dict get $t lmin] um"
        }
        set f [dict get $dev fingers]
        if {![string is integer -strict $f] || $f < 1} { fail "device $dn" "fingers '$f' must be a positive integer" }
        set wf [expr {[dict get $dev W] / $f}]
        if {$wf < [dict get $t wmin] - 1e-9} {
            fail "device $dn" "W per finger $wf below the minimum, [dict get $t wmin_note]"
        }
        foreach k {D G S B} {
            dict lappend terms [dict get $dev $k] "$dn.$k"
        }
        set bulk [dict get $dev B]
        if {[dict get $t pol] eq "n" && $bulk ne "VNB"} { fail "device $dn" "nfet bulk must be VNB" }
        if {[dict get $t pol] eq "p" && $bulk ne "VPB"} { fail "device $dn" "pfet bulk must be VPB" }
    }
    # A net with no device: an inner net must join at least two device terminals, one of them not a gate.
    dict for {net tl} $terms {
        if {[dict exists $pins $net]} continue
        if {[llength $tl] < 2} { fail "net $net" "net with no device at its other end (only $tl)" }
        if {[llength [lsearch -all -inline -not -glob $tl *.G]] == 0} { fail "net $net" "net with no device driving it (only gates: $tl)" }
    }
    # A pin with no net: every pin of a logic cell must reach a device terminal.
    if {$kind eq "logic"} {
        foreach p [dict get $d pinorder] {
            if {![dict exists $terms $p]} { fail "pin $p" "pin with no net (no device terminal uses it)" }
        }
        if {[dict size [dict get $d devices]] == 0} { fail "cell $name" "a logic cell needs devices" }
    } else {
        if {[dict size [dict get $d devices]] > 0} { fail "cell $name" "a $kind cell holds no devices" }
        if {[dict get $d sites] < 1} { fail "cell $name" "a $kind cell needs -sites" }
    }
    # Columns: every device in exactly one column, at most one pfet and one nfet per column.
    set seen [dict create]
    foreach col [dict get $d columns] {
        set pols {}
        if {[llength $col] < 1 || [llength $col] > 2} { fail "column {$col}" "a column holds one or two devices" }
        foreach dn $col {
            if {![dict exists $d devices $dn]} { fail "column {$col}" "names device $dn, which is not described" }
            if {[dict exists $seen $dn]} { fail "device $dn" "placed in two columns" }
            dict set seen $dn 1
            lappend pols [dict get [devtype [dict get $d devices $dn type]] pol]
        }
        if {[llength $pols] == 2 && [lindex $pols 0] eq [lindex $pols 1]} {
            fail "column {$col}" "a column holds at most one pfet and one nfet"
        }
    }
    foreach dn [dict get $d devorder] {
        if {![dict exists $seen $dn]} { fail "device $dn" "in no column" }
    }
    dict for {g members} [dict get $d matched] {
        if {[llength $members] < 2} { fail "matched group $g" "needs two or more devices" }
        set types {}
        foreach dn $members {
            if {![dict exists $d devices $dn]} { fail "matched group $g" "names device $dn, which is not described" }
            lappend types [dict get $d devices $dn type] [dict get $d devices $dn L]
        }
    }
}
