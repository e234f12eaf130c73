# Floorplan and power-grid numbers of the routed block (Library specification,
# §8 row "routed block"); read by pnr.tcl.
namespace eval block {
    # The kit's hd SITE (Library specification, §4, T272).
    variable site unithd
    # Die and core in um; the core holds 10 rows of 60 sites (27.6 x 27.2 um),
    # the ring around it the I/O pins.
    variable die_area {0 0 38.64 38.08}
    variable core_area {5.52 5.44 33.12 32.64}
    # Tap spacing of the sky130hd platform (tapcell.tcl, -distance 14), which
    # keeps every diffusion within the kit's latch-up distance of a tap.
    variable tap_distance 14
    # met4 straps joining the met1 rails of all rows.
    variable strap_width 1.6
    variable strap_pitch 13.8
    variable strap_offset 3.0
    variable density 0.5
}
