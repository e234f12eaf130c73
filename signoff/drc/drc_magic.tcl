# Magic Tcl: the Magic DRC gate (Library specification, §8: style drc(full), limit 0 errors).
# Run by signoff/drc/drcgate.py magic, which passes its inputs in the environment:
#   IR_DRC_LAYOUT  the layout, a .mag or a .gds
#   IR_DRC_TOP     the top cell to check
#   IR_DRC_REPORT  the report to write
#   IR_DRC_PATHS   extra folders for Magic's cell search path (optional)
# Errors are counted with `drc listall why` over the whole top cell: `drc count total` misses
# errors that lie inside subcells. The report's last lines are `complete` and the verdict; the
# wrapper fails a report without them (Magic exits 0 after a script error).

proc md_fail {msg} {
    puts "IR_DRC_ERROR: $msg"
    quit -noprompt
}

foreach v {IR_DRC_LAYOUT IR_DRC_TOP IR_DRC_REPORT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { md_fail "environment variable $v not set" }
}
set layout [file normalize $::env(IR_DRC_LAYOUT)]
set top    $::env(IR_DRC_TOP)
set report [file normalize $::env(IR_DRC_REPORT)]
file delete -force $report

if {![file readable $layout]} { md_fail "cannot read layout $layout" }
if {[info exists ::env(IR_DRC_PATHS)]} {
    foreach p $::env(IR_DRC_PATHS) { addpath [file normalize $p] }
}

switch -- [file extension $layout] {
    .gds {
        gds read $layout
        if {[lsearch -exact [cellname list allcells] $top] < 0} {
            md_fail "top cell $top not in $layout"
        }
        load $top
    }
    .mag {
        if {[file rootname [file tail $layout]] ne $top} {
            md_fail "$layout does not hold top cell $top"
        }
        addpath [file dirname $layout]
        load $top
    }
    default { md_fail "layout $layout is neither .mag nor .gds" }
}

select top cell
expand
lassign [box values] bx0 by0 bx1 by1
if {$bx1 - $bx0 <= 1 || $by1 - $by0 <= 1} { md_fail "top cell $top is empty" }

drc style drc(full)
if {[drc list style] ne "drc(full)"} { md_fail "DRC style drc(full) not set" }
drc check
drc catchup
select top cell
set errs [drc listall why]

set total 0
set lines {}
foreach {why boxes} $errs {
    set n [llength $boxes]
    incr total $n
    # One line per rule; the text has no newline of its own.
    lappend lines "rule $n [string map {"\n" " "} $why]"
}

set fh [open $report w]
puts $fh "magic_drc style drc(full) top $top layout $layout"
foreach l [lsort $lines] { puts $fh $l }
puts $fh "total $total"
puts $fh "limit 0"
puts $fh "complete"
puts $fh "verdict [expr {$total == 0 ? "PASS" : "FAIL"}]"
close $fh
puts "IR_DRC_COMPLETE $top $total"
quit -noprompt
