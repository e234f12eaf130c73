# OpenSTA on the routed block at one corner (Library specification, §10): the
# corner's Liberty, the synthesised netlist, block.sdc and the SPEF extracted
# with the corner's RC rules. Run as `sta -exit` so that any Tcl error (an SDC
# that does not parse among them) stops it with a non-zero exit. Prints
# `key value` lines and writes back the constraints it holds (BLOCK_SDC_OUT),
# which gate.py judges.
# Environment: BLOCK_NETLIST, BLOCK_TOP, BLOCK_LIB, BLOCK_SDC, BLOCK_SPEF,
# BLOCK_CORNER, BLOCK_SDC_OUT.
foreach v {BLOCK_NETLIST BLOCK_TOP BLOCK_LIB BLOCK_SDC BLOCK_SPEF BLOCK_CORNER BLOCK_SDC_OUT} {
    if {![info exists ::env($v)]} { error "sta.tcl: $v not set" }
}
read_liberty $::env(BLOCK_LIB)
# The Liberty read and the operating conditions OpenSTA analyses at; gate.py
# compares them with the corner's line of library.tcl.
set lib [lindex [get_libs *] 0]
set oc [$lib default_operating_conditions]
if {$oc eq "NULL" || $oc eq ""} { error "sta.tcl: [get_name $lib] has no default operating conditions" }
puts "liberty [get_name $lib] [$oc voltage] [$oc temperature]"
# The units of the SDC's figures.
puts "units_begin"
report_units
puts "units_end"
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_TOP)
foreach p [get_ports *] {
    puts "port [get_full_name $p] [get_property $p direction]"
}
read_sdc $::env(BLOCK_SDC)
# The constraints as OpenSTA holds them, one line per port.
write_sdc -digits 6 $::env(BLOCK_SDC_OUT)
read_spef $::env(BLOCK_SPEF)

# OpenSTA makes a cell missing from the Liberty a black box with met slack:
# every instance's cell must be a Liberty cell.
set n_inst 0
set n_black 0
foreach inst [get_cells *] {
    incr n_inst
    set ref [get_property $inst ref_name]
    if {[get_lib_cells -quiet */$ref] eq ""} {
        puts "black_box [get_full_name $inst] $ref"
        incr n_black
    }
}
puts "instances $n_inst"
puts "black_boxes $n_black"

puts "check_setup_begin"
check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay \
    -loops -multiple_clock -no_clock -generated_clocks
puts "check_setup_end"

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -violators

puts "corner $::env(BLOCK_CORNER)"
puts "worst_setup_slack [format %.4f [worst_slack -max]]"
puts "worst_hold_slack [format %.4f [worst_slack -min]]"
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "sta_done"
