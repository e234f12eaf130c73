# Reads one row template for the template conformance gate (signoff/conform/conform.py):
#   tclsh template.tcl TEMPLATE_FILE TEMPLATE CELL
# sources the template file, takes the template with ir::templates::get and prints, one per
# line, each value the gate judges against as "KEY WORD ..." (one list level flattened), and
# whether the template's hvtp_policy names CELL (Tcl `string match`, the template's own globs).
# A missing key or an unknown policy is an error (exit 1), never a default.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh template.tcl TEMPLATE_FILE TEMPLATE CELL"
    exit 1
}
lassign $argv file name cell
if {[catch {source $file} msg]} {
    puts stderr "template file $file: $msg"
    exit 1
}
if {[catch {ir::templates::get $name} t]} {
    puts stderr "template $name: $t"
    exit 1
}
foreach key {name height site rail_layer rail_width li_rail_width nwell nsdm psdm
             npc_band tap_implants hvtp_policy} {
    if {![dict exists $t $key]} {
        puts stderr "template $name: no key $key"
        exit 1
    }
}
foreach key {name height site rail_layer rail_width li_rail_width nwell nsdm psdm
             npc_band tap_implants} {
    puts [concat $key [join [dict get $t $key]]]
}
# hvtp_policy: {none} or {band Y1 Y2 cells {PATTERN ...}}
set hp [dict get $t hvtp_policy]
switch -- [lindex $hp 0] {
    none {
        if {[llength $hp] != 1} {
            puts stderr "template $name: hvtp_policy {$hp}: `none` takes nothing more"
            exit 1
        }
        puts "hvtp_band none"
    }
    band {
        if {[llength $hp] != 5 || [lindex $hp 3] ne "cells"} {
            puts stderr "template $name: hvtp_policy {$hp}: expected {band Y1 Y2 cells {PATTERN ...}}"
            exit 1
        }
        puts "hvtp_band [lindex $hp 1] [lindex $hp 2]"
        set named 0
        foreach pattern [lindex $hp 4] {
            if {[string match $pattern $cell]} { set named 1 }
        }
        puts "hvtp_names_cell $named"
    }
    default {
        puts stderr "template $name: hvtp_policy {$hp}: unknown policy"
        exit 1
    }
}
