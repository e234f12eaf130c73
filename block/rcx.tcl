# Parasitic extraction of the routed block at one corner with that corner's RC
# rules (Library specification, §6, §10), OpenROAD's extract_parasitics. The
# corner's rules come from its line of the one list, library.tcl.
# Environment: BLOCK_ODB (routed block), BLOCK_CORNER (a corner of library.tcl),
# BLOCK_SPEF (output).
foreach v {BLOCK_ODB BLOCK_CORNER BLOCK_SPEF PDK_ROOT} {
    if {![info exists ::env($v)]} { error "rcx.tcl: $v not set" }
}
set rules ""
proc cell {args} {}
proc template {args} {}
proc corner {name section temp vdd suffix rc} {
    if {$name eq $::env(BLOCK_CORNER)} { set ::rules $rc }
}
source [file join [file dirname [info script]] .. library.tcl]
if {$rules eq ""} { error "rcx.tcl: no corner $::env(BLOCK_CORNER) in library.tcl" }
set rules_file $::env(PDK_ROOT)/sky130A/libs.tech/openlane/$rules
if {![file readable $rules_file]} { error "rcx.tcl: no RC rules file $rules_file" }
read_db $::env(BLOCK_ODB)
define_process_corner -ext_model_index 0 $::env(BLOCK_CORNER)
extract_parasitics -ext_model_file $rules_file
write_spef $::env(BLOCK_SPEF)
puts "rcx.tcl: $::env(BLOCK_CORNER) with $rules"
