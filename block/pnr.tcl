# OpenROAD place and route of the routed block on T272 (Library specification,
# §8 row "routed block", §4): floorplan on the kit's SITE unithd, the sky130hd
# platform's tracks, ir_tap taps, a power grid, placement, global and detailed
# route, fillers (ir_fill_1). The flow's repair and clock-tree steps are left out:
# the library has no buffers yet.
# Environment: TECH_LEF, TRACKS (platform make_tracks.tcl), BLOCK_LEFS (cell
# LEFs), BLOCK_LIB (Liberty at tt), BLOCK_NETLIST, BLOCK_TOP, BLOCK_TAP and
# BLOCK_FILLS (the library's cells of kind tap and fill, library.tcl), BLOCK_OUT
# (folder for block.odb, block.def, route_drc.rpt, pnr_checks.rpt).
foreach v {TECH_LEF TRACKS BLOCK_LEFS BLOCK_LIB BLOCK_NETLIST BLOCK_TOP BLOCK_TAP BLOCK_FILLS BLOCK_OUT} {
    if {![info exists ::env($v)]} { error "pnr.tcl: $v not set" }
}
source [file join [file dirname [info script]] block_config.tcl]
# The template's tap policy names its tap cell; it must be the library's.
if {$::block::tap_cell ne $::env(BLOCK_TAP)} {
    error "pnr.tcl: template tap cell $::block::tap_cell, the library's is $::env(BLOCK_TAP)"
}
set out $::env(BLOCK_OUT)

read_lef $::env(TECH_LEF)
foreach lef $::env(BLOCK_LEFS) { read_lef $lef }
read_liberty $::env(BLOCK_LIB)
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_TOP)

initialize_floorplan -site $::block::site -die_area $::block::die_area \
    -core_area $::block::core_area
source $::env(TRACKS)
place_pins -hor_layers met3 -ver_layers met2

tapcell -distance $::block::tap_distance -tapcell_master $::block::tap_cell

# Power grid: met1 rails along the rows, met4 straps across them; the block's
# supply pins lie on met4.
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width $::block::strap_width \
    -pitch $::block::strap_pitch -offset $::block::strap_offset
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

set_routing_layers -signal met1-met3
global_placement -skip_io -density $::block::density
detailed_placement
check_placement -verbose

global_route -verbose
set_thread_count 1
detailed_route -output_drc $out/route_drc.rpt -or_seed 1 -verbose 0
set drvs [detailed_route_num_drvs]

filler_placement $::env(BLOCK_FILLS)
check_placement -verbose

# Checks read by the gate: routing violations, and every signal net with two or
# more terminals carrying wire.
set f [open $out/pnr_checks.rpt w]
puts $f "route_violations $drvs"
set unrouted 0
set nets 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} { continue }
    set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terms < 2} { continue }
    incr nets
    if {[$net getWire] eq "NULL" || [$net getWire] eq ""} {
        puts $f "unrouted_net [$net getName]"
        incr unrouted
    }
}
set insts {}
foreach inst [[ord::get_db_block] getInsts] {
    dict incr insts [[$inst getMaster] getName]
}
dict for {m n} $insts { puts $f "instances $m $n" }
puts $f "signal_nets $nets"
puts $f "unrouted_nets $unrouted"
close $f

write_db $out/block.odb
write_def $out/block.def
