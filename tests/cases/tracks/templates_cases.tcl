# Test input with deliberate faults (tests/test_tracks.py): a template file in the form of
# templates/templates.tcl holding only the keys block/tracks.py reads (height, site, tracks),
# one template per case. `tx` is whole and has numbers of its own, unlike T272's and T238's;
# every other template is `tx` with the one fault its name says.

namespace eval ir::templates {
    variable T [dict create]
    set good {
        height 2.38
        site   {ir_tx 0.46 2.38}
        tracks {li1 {xoffset 0.115 xpitch 0.23 yoffset 0.085 ypitch 0.17}
                met1 {xoffset 0.23 xpitch 0.46 yoffset 0.17 ypitch 0.34}}
    }
    dict set T tx $good
    # y offset one grid step (0.005 um) off the row's symmetry, each way
    dict set T tx_met1_yoffset_up   [dict replace $good tracks {li1 {xoffset 0.115 xpitch 0.23 yoffset 0.085 ypitch 0.17} met1 {xoffset 0.23 xpitch 0.46 yoffset 0.175 ypitch 0.34}}]
    dict set T tx_met1_yoffset_down [dict replace $good tracks {li1 {xoffset 0.115 xpitch 0.23 yoffset 0.085 ypitch 0.17} met1 {xoffset 0.23 xpitch 0.46 yoffset 0.165 ypitch 0.34}}]
    # a y pitch that the row height is not a whole number of (2.38 / 0.175)
    dict set T tx_li1_ypitch        [dict replace $good tracks {li1 {xoffset 0.115 xpitch 0.23 yoffset 0.0875 ypitch 0.175} met1 {xoffset 0.23 xpitch 0.46 yoffset 0.17 ypitch 0.34}}]
    dict set T tx_no_tracks         [dict remove $good tracks]
    dict set T tx_no_met1           [dict replace $good tracks {li1 {xoffset 0.115 xpitch 0.23 yoffset 0.085 ypitch 0.17}}]
    dict set T tx_met1_no_xpitch    [dict replace $good tracks {li1 {xoffset 0.115 xpitch 0.23 yoffset 0.085 ypitch 0.17} met1 {xoffset 0.23 yoffset 0.17 ypitch 0.34}}]
    dict set T tx_old_form          [dict replace $good tracks {li1 {0.115 0.23 0.085 0.17} met1 {0.23 0.46 0.17 0.34}}]
    dict set T tx_platform_word     [dict replace $good tracks platform]
    dict set T tx_extra_layer       [dict replace $good tracks {li1 {xoffset 0.115 xpitch 0.23 yoffset 0.085 ypitch 0.17} met1 {xoffset 0.23 xpitch 0.46 yoffset 0.17 ypitch 0.34} met2 {xoffset 0.23 xpitch 0.46 yoffset 0.23 ypitch 0.46}}]
    dict set T tx_word_pitch        [dict replace $good tracks {li1 {xoffset 0.115 xpitch wide yoffset 0.17 ypitch 0.34} met1 {xoffset 0.23 xpitch 0.46 yoffset 0.17 ypitch 0.34}}]
    dict set T tx_zero_pitch        [dict replace $good tracks {li1 {xoffset 0.115 xpitch 0 yoffset 0.17 ypitch 0.34} met1 {xoffset 0.23 xpitch 0.46 yoffset 0.17 ypitch 0.34}}]
    dict set T tx_site_height       [dict replace $good site {ir_tx 0.46 2.72}]
    # the tech LEF's own SITE name with another size than the tech LEF gives it
    dict set T tx_unithd_other_size [dict replace $good site {unithd 0.46 2.38}]
    unset good

    proc names {} { variable T; return [dict keys $T] }
    proc get {name} {
        variable T
        if {![dict exists $T $name]} { error "unknown template" }
        return [dict get $T $name]
    }
}
