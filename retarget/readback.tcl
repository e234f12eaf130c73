# Matched groups judged on the emitted layout (Library specification, §3): every device of a
# matched group has the same type and L, and the same W per finger, finger count and
# orientation, read back from the placed device instances, not from the folding plan. The cell
# is saved with its instances and read from its own .mag file: each `use` gives the instance's
# name, its cell and its transform; each device cell's `parameters` property (written by the
# kit's generator) gives w, l and nf, and its `gencell` property the device type.

proc ir::mag_properties {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set props [dict create]
    set in 0
    foreach ln [split $text \n] {
        if {[string match "<< properties >>" $ln]} { set in 1; continue }
        if {[string match "<< *" $ln]} { set in 0 }
        if {$in && [regexp {^string (\S+) (.*)$} $ln -> k v]} { dict set props $k $v }
    }
    return $props
}

# Instances of a saved cell: dict instance -> {cell orientation}.
proc ir::mag_uses {file} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set out [dict create]
    set cur ""
    foreach ln $lines {
        if {[regexp {^use\s+(\S+)\s+(\S+)} $ln -> cell inst]} { set cur $inst; dict set out $inst [list $cell ?]; continue }
        if {$cur ne "" && [regexp {^transform (-?\d+) (-?\d+) -?\d+ (-?\d+) (-?\d+) -?\d+} $ln -> a b d e]} {
            set o [dict get {{1 0 0 1} N {-1 0 0 1} FN {1 0 0 -1} FS {-1 0 0 -1} S
                             {0 1 -1 0} E {0 -1 1 0} W {0 1 1 0} FE {0 -1 -1 0} FW} [list $a $b $d $e]]
            dict set out $cur [list [lindex [dict get $out $cur] 0] $o]
            set cur ""
        }
    }
    return $out
}

# The facts of every device instance: uses is dict instance -> {cell orientation}; each cell is
# read from its saved .mag file in the working folder.
proc ir::placed_devices {uses} {
    set out [dict create]
    dict for {inst co} $uses {
        lassign $co cell orient
        set p [mag_properties $cell.mag]
        if {![dict exists $p gencell] || ![dict exists $p parameters]} {
            fail "instance $inst" "its cell $cell carries no generator properties to read back"
        }
        set par [dict get $p parameters]
        foreach k {w l nf} {
            if {![dict exists $par $k]} { fail "instance $inst" "its cell $cell has no parameter $k" }
        }
        dict set out $inst [dict create type [dict get $p gencell] L [dict get $par l] \
            wf [dict get $par w] nf [dict get $par nf] orient $orient]
    }
    return $out
}

# Judged twice: on the device instances as drawn, before wiring (instances unrotated), and on
# the saved cell after emission.
proc ir::check_matched_layout {d name tname} {
    save $name
    return [check_matched $d [placed_devices [mag_uses $name.mag]] $tname]
}
proc ir::check_matched_drawn {d insts tname} {
    set uses [dict create]
    foreach i $insts { dict set uses [lindex $i 0] [list [lindex $i 1] N] }
    return [check_matched $d [placed_devices $uses] $tname]
}
proc ir::check_matched {d placed tname} {
    dict for {dn dev} [dict get $d devices] {
        if {![dict exists $placed $dn]} { fail "device $dn" "no placed instance of it in template $tname" }
    }
    dict for {g members} [dict get $d matched] {
        set ref [dict get $placed [lindex $members 0]]
        foreach dn [lrange $members 1 end] {
            set m [dict get $placed $dn]
            foreach k {type L wf nf orient} {
                set a [dict get $ref $k]; set b [dict get $m $k]
                if {[string is double -strict $a] && [string is double -strict $b] ? abs($a - $b) > 1e-9 : $a ne $b} {
                    fail "matched group $g" "cannot be kept in template $tname: on the placed instances $dn has $k $b, [lindex $members 0] has $k $a"
                }
            }
        }
    }
    return $placed
}
