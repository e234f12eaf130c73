# Floorplan and power-grid numbers of the routed block (Library specification,
# §8 row "routed block"); read by pnr.tcl. The row template's own numbers (SITE,
# tap cell and tap distance) are read from templates/templates.tcl, where
# every number of a template lives (Library specification, §4).
source [file join [file dirname [info script]] .. templates templates.tcl]
namespace eval block {
    variable template t272
    set t [::ir::templates::get $template]
    variable site [lindex [dict get $t site] 0]
    variable tap_cell [dict get [dict get $t tap_policy] cell]
    variable tap_distance [dict get [dict get $t tap_policy] distance]
    variable row_height [dict get $t height]
    unset t
    # Die and core in um; the core holds 10 rows of 60 sites (27.6 x 27.2 um
    # on T272), the ring around it the I/O pins.
    variable die_area {0 0 38.64 38.08}
    variable core_area {5.52 5.44 33.12 32.64}
    # met4 straps joining the met1 rails of all rows.
    variable strap_width 1.6
    variable strap_pitch 13.8
    variable strap_offset 3.0
    variable density 0.5
}
