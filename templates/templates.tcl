# Row templates (Library specification, §4). Every number of a template lives here and only here.
# Lengths are in um. Layout code converts them to Magic internal units (0.005 um).
#
# T272 abuts sky130_fd_sc_hd: its height, SITE, rail, well and implant edges are the kit's
# (read off the kit's hd cells' GDS: nwell 1.305..2.91 with 0.19 overhang, NSDM -0.19..1.015,
# PSDM 1.355..2.91, met1 rails 0.48 tall centred on the edges).
# HVTP (§4, §2): the kit's cells carry HVTP 1.25..2.72 (hvt pfets in its logic cells). Where two
# rows share a VPWR rail and one goes kit -> project at some x while the other goes project ->
# kit at the same x, two kit HVTP shapes would meet at one corner (hvtp.1, hvtp.2, 0.38 um,
# Euclidean). So every T272 cell, taps and fillers included, carries a full-width HVTP band at
# its VPWR edge, 2.53..2.72: half of hvtp.1's 0.38 um, so that the bands of two rows sharing a
# VPWR rail make 0.38 um together and join the kit's HVTP on either side. A band with no partner
# row is 0.19 um wide and breaks hvtp.1, so a T272 block's outer edges are VGND rails: an even
# number of rows, the first one N (block_rows). The band makes no device hvt (§2): every pfet
# gate stays 0.18 um below it (hvtp.4), so the pfet row's top is 2.53 - 0.18 = 2.35, and its
# widest finger 2.35 - 1.485 = 0.865 um (the bottom, 1.485, is the nwell's 0.18 um enclosure of
# the pfet diffusion above the kit's nwell edge 1.305; before the band the top was the kit's
# 2.485 and the widest finger 1.00).
# The grid (§3, §4): gates sit on gate_pitch, the kit's contacted poly pitch in its hd cells
# (0.15 um gate, 0.05 um licon-to-gate inside areaid.standardc, 0.17 um licon); grid_x0 is the
# x of the first diffusion-contact column, so that the diffusion starts 0.145 um from the
# cell's edge (half the diffusion spacing and a little more, as the kit's hd cells). Wires
# run on the tracks: T272 takes the sky130hd platform's li1 and met1 tracks; T238 has its own
# (here the same pitches: its height is 7 met1 pitches). pin_access_room: whether the router
# holds, over every signal pin, the room the block's router needs to land on it from met1
# (T272, whose cells the routed block uses); T238's channel is too low for ir_c2_1 to keep it,
# and no T238 block is built yet (the unmet list).
# T238 is 2.38 um (7 x 0.34 um met1 pitches) with its own SITE. It abuts no kit cell, so it
# carries no HVTP and its blocks may have any number of rows (block_rows any). Its tap bands keep 0.38 um
# (nsdm.1/psdm.1) corner to corner from the neighbours' NSDM top (0.92) and PSDM bottom (1.23).

namespace eval ir::templates {
    variable T [dict create]

    dict set T t272 {
        name            T272
        height          2.72
        site            {unithd 0.46 2.72}
        rail_layer      metal1
        rail_width      0.48
        li_rail_width   0.17
        rail_via_pitch  0.46
        rail_via_offset 0.23
        pin_grid        {0.23 0.46 0.17 0.34}
        nwell           {1.305 2.91 0.19}
        nsdm            {-0.19 1.015}
        psdm            {1.355 2.91}
        hvtp_policy     {band 2.53 2.72 cells {*}}
        block_rows      {even first N}
        nfet            {ybot 0.235 wmax 0.65}
        pfet            {ytop 2.35 wmax 0.865}
        gate_y          1.16
        npc_band        {0.975 1.345}
        tap_policy      {cell ir_tap distance 14}
        tap_implants    {NSDM -0.19 0.19 PSDM 0.19 0.975 NSDM 1.395 2.53 PSDM 2.53 2.91}
        tap_ptie        {0.33 0.75}
        tap_tie_w       0.17
        tap_ntie        {1.96 2.38}
        gate_pitch      0.42
        grid_x0         0.27
        tracks          {li1 {xoffset 0.23 xpitch 0.46 yoffset 0.17 ypitch 0.34} met1 {xoffset 0.17 xpitch 0.34 yoffset 0.17 ypitch 0.34}}
        pin_access_room yes
    }

    dict set T t238 {
        name            T238
        height          2.38
        site            {ir_t238 0.46 2.38}
        rail_layer      metal1
        rail_width      0.48
        li_rail_width   0.17
        rail_via_pitch  0.46
        rail_via_offset 0.23
        pin_grid        {0.23 0.46 0.17 0.34}
        nwell           {1.175 2.57 0.19}
        nsdm            {-0.19 0.92}
        psdm            {1.23 2.57}
        hvtp_policy     {none}
        block_rows      {any}
        nfet            {ybot 0.235 wmax 0.52}
        pfet            {ytop 2.145 wmax 0.79}
        gate_y          1.03
        npc_band        {0.845 1.215}
        tap_policy      {cell ir_tap distance 14}
        tap_implants    {NSDM -0.19 0.19 PSDM 0.19 0.85 NSDM 1.30 2.19 PSDM 2.19 2.57}
        tap_ptie        {0.315 0.725}
        tap_tie_w       0.19
        tap_ntie        {1.56 1.98}
        gate_pitch      0.42
        grid_x0         0.27
        tracks          {li1 {xoffset 0.23 xpitch 0.46 yoffset 0.17 ypitch 0.34} met1 {xoffset 0.17 xpitch 0.34 yoffset 0.17 ypitch 0.34}}
        pin_access_room no
    }

    proc names {} { variable T; return [dict keys $T] }
    proc get {name} {
        variable T
        if {![dict exists $T $name]} { error "unknown template" }
        return [dict get $T $name]
    }
}
