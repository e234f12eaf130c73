# OpenROAD run of tests/test_tracks.py: reads a template's set-up as a block flow would (the
# platform's tech LEF, the template's site.lef, every cell LEF of the template), floorplans a
# one-instance design on the template's SITE, sources the template's make_tracks.tcl and prints
#   master CELL SITE                           per library cell
#   row NAME SITE ORIENT X Y HEIGHT            per row (database units)
#   grid LAYER X ORIGIN COUNT STEP Y ORIGIN COUNT STEP   per track grid (first pattern of each)
#   dbu N
# Environment: TECH_LEF, SITE_LEF, CELL_LEFS, NETLIST, TOP_MODULE, SITE, MAKE_TRACKS.
foreach v {TECH_LEF SITE_LEF CELL_LEFS NETLIST TOP_MODULE SITE MAKE_TRACKS} {
    if {![info exists ::env($v)]} { error "openroad_rows.tcl: $v not set" }
}
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) { read_lef $lef }
set db [ord::get_db]
puts "dbu [[$db getTech] getDbUnitsPerMicron]"
foreach lib [$db getLibs] {
    foreach m [$lib getMasters] {
        set s [$m getSite]
        puts "master [$m getName] [expr {$s eq "NULL" ? "none" : [$s getName]}]"
    }
}
read_verilog $::env(NETLIST)
link_design $::env(TOP_MODULE)
initialize_floorplan -site $::env(SITE) -die_area {0 0 20 20} -core_area {2 2 18 18}
source $::env(MAKE_TRACKS)
set block [ord::get_db_block]
foreach r [$block getRows] {
    set s [$r getSite]
    puts "row [$r getName] [$s getName] [$r getOrient] [join [$r getOrigin]] [$s getHeight]"
}
foreach g [$block getTrackGrids] {
    puts "grid [[$g getTechLayer] getName] X [$g getNumGridPatternsX] [join [$g getGridPatternX 0]] Y [$g getNumGridPatternsY] [join [$g getGridPatternY 0]]"
}
