# Emission of one cell into one row template (Library specification, §3, §4).
# Run by retarget/emit.sh inside Magic:  ir::emit DESCRIPTION TEMPLATE OUTDIR
# Writes OUTDIR/<cell>.mag (with its device subcells), <cell>.gds and <cell>.lef.

set ir_dir [file dirname [file normalize [info script]]]
source $ir_dir/describe.tcl
source $ir_dir/check.tcl
source $ir_dir/rules.tcl
source $ir_dir/fold.tcl
source $ir_dir/geometry.tcl
source $ir_dir/devices.tcl
source $ir_dir/place.tcl
source $ir_dir/route.tcl
source $ir_dir/layout.tcl
source $ir_dir/readback.tcl
source $ir_dir/../templates/templates.tcl

proc ir::paint_rect {layer r} {
    box values {*}$r
    paint $layer
}

# Rails, wells, implant bands and the cell boundary, common to every cell of a template.
proc ir::draw_row {tpl width cellname kind} {
    set H [tv $tpl height]
    set rw [expr {[tv $tpl rail_width] / 2}]
    set lw [expr {[tv $tpl li_rail_width] / 2}]
    foreach y [list 0 $H] {
        paint_rect metal1 [list 0 [expr {$y - $rw}] $width [expr {$y + $rw}]]
        paint_rect locali [list 0 [expr {$y - $lw}] $width [expr {$y + $lw}]]
        set hm [expr {[rule mcon_size] / 2}]
        for {set x [tv $tpl rail_via_offset]} {$x + $hm <= $width} {incr x [tv $tpl rail_via_pitch]} {
            paint_rect mcon [r_around $x $y $hm $hm]
        }
    }
    lassign [dict get $tpl nwell] ny1 ny2 nov
    paint_rect nwell [list [expr {-[u $nov]}] [u $ny1] [expr {$width + [u $nov]}] [u $ny2]]
    # pwell carries the VNB label; it covers the nfet half of the cell (as drawn in Magic only).
    paint_rect pwell [list 0 [expr {-$lw}] $width [expr {[u $ny1] - [rule pwell_gap]}]]
    # Full-width implant bands (mask hints), so that abutting cells leave no implant notch.
    set hints [dict create]
    if {$kind eq "tap"} {
        foreach {layer y1 y2} [dict get $tpl tap_implants] {
            dict lappend hints $layer 0 [u $y1] $width [u $y2]
        }
    } else {
        lassign [dict get $tpl nsdm] y1 y2
        dict lappend hints NSDM 0 [u $y1] $width [u $y2]
        lassign [dict get $tpl psdm] y1 y2
        dict lappend hints PSDM 0 [u $y1] $width [u $y2]
    }
    # HVTP where the template's policy is a band that names the cell (§4; the band keeps every
    # pfet gate 0.18 um away, hvtp.4, so that it makes no device hvt, §2).
    set hp [dict get $tpl hvtp_policy]
    if {[lindex $hp 0] eq "band"} {
        foreach pattern [lindex $hp 4] {
            if {[string match $pattern $cellname]} {
                dict lappend hints HVTP 0 [u [lindex $hp 1]] $width [u [lindex $hp 2]]
                break
            }
        }
    }
    # areaid.standardc over the whole cell, devices or not.
    dict lappend hints STDCELL 0 0 $width $H
    # NPC across the whole cell on the gate-contact row, as the kit's hd cells draw it.
    if {$kind eq "logic"} {
        lassign [dict get $tpl npc_band] y1 y2
        dict lappend hints NPC 0 [u $y1] $width [u $y2]
    }
    # Magic keeps a mask-hint property only when its coordinates come as separate words.
    dict for {layer coords} $hints {
        property MASKHINTS_$layer {*}$coords
    }
    property FIXED_BBOX [list 0 0 $width $H]
    property LEFclass [dict get {logic CORE tap {CORE WELLTAP} fill {CORE SPACER}} $kind]
    property LEFsite [lindex [dict get $tpl site] 0]
    property LEFsymmetry "X Y"
}

proc ir::make_port {name layer rect index use dir} {
    box values {*}$rect
    label $name c $layer
    port make $index
    port $name class [dict get {input input output output inout bidirectional} $dir]
    port $name use $use
}

proc ir::draw_power_pins {d tpl width} {
    set H [tv $tpl height]
    set rw [expr {[tv $tpl rail_width] / 2}]
    set order [dict get $d pinorder]
    # The well labels sit on the first point of the pin grid, on the rail lines.
    set lx [u [lindex [dict get $tpl pin_grid] 0]]
    set hl [expr {[rule label_size] / 2}]
    foreach p [lsort -command {apply {{a b} {expr {[lsearch {VPWR VGND VPB VNB} $a] - [lsearch {VPWR VGND VPB VNB} $b]}}}} [lsearch -all -inline -regexp $order {^(VPWR|VGND|VPB|VNB)$}]] {
        set idx [expr {[lsearch $order $p] + 1}]
        set use [dict get $d pins $p use]
        set dir [dict get $d pins $p dir]
        switch -- $p {
            VPWR { make_port VPWR metal1 [list 0 [expr {$H - $rw}] $width [expr {$H + $rw}]] $idx power $dir }
            VGND { make_port VGND metal1 [list 0 [expr {-$rw}] $width $rw] $idx ground $dir }
            VPB  { make_port VPB nwell [r_around $lx $H $hl $hl] $idx power $dir }
            VNB  { make_port VNB pwell [r_around $lx 0 $hl $hl] $idx ground $dir }
        }
    }
}

# Tap: a p+ tie to VGND in the pwell half and an n+ tie to VPWR in the nwell, each a licon
# column joined to its rail on li1 (the tie positions are template numbers).
proc ir::draw_tap {tpl width} {
    set H [tv $tpl height]
    set cx [expr {$width / 2}]
    foreach {diff cont y1 y2 rail} [list psd psc {*}[dict get $tpl tap_ptie] VGND nsd nsc {*}[dict get $tpl tap_ntie] VPWR] {
        set y1 [u $y1]; set y2 [u $y2]
        # The tie is about as wide as its contact (the kit's isolated-tap enclosure rule asks
        # for 0.12 um on one pair of sides only), so it keeps 0.135 um or more from the edges.
        set hw [expr {[tv $tpl tap_tie_w] / 2}]
        paint_rect $diff [list [expr {$cx - $hw}] $y1 [expr {$cx + $hw}] $y2]
        set cy [expr {($y1 + $y2) / 2}]
        set hc [expr {[rule licon_size] / 2}]
        set le [expr {$hc + [rule li_licon_encl_dir]}]
        paint_rect $cont [r_around $cx $cy $hc $hc]
        if {$rail eq "VGND"} {
            paint_rect locali [list [expr {$cx - $hc}] 0 [expr {$cx + $hc}] [expr {$cy + $le}]]
        } else {
            paint_rect locali [list [expr {$cx - $hc}] [expr {$cy - $le}] [expr {$cx + $hc}] $H]
        }
    }
}

proc ir::emit {descfile tname outdir} {
    set d [read_description $descfile]
    check_description $d
    if {$tname ni [ir::templates::names]} { fail "template $tname" "unknown template (known: [ir::templates::names])" }
    set tpl [ir::templates::get $tname]
    set name [dict get $d name]
    set kind [dict get $d kind]
    file mkdir $outdir
    cd [file normalize $outdir]
    snap internal
    load $name -silent
    if {$kind eq "logic"} {
        set folded [fold $d $tpl $tname]
        check_folded $d $folded $tname
        set b [build_logic $d $tpl $tname $folded $outdir]
        set width [dict get $b width]
        foreach i [dict get $b insts] {
            lassign $i dn cell ox oy
            box values $ox $oy $ox $oy
            getcell $cell child 0 0
            identify $dn
        }
        # Matched groups are judged on the placed instances before anything else is drawn.
        check_matched_layout $d $name $tname
        foreach s [dict get $b shapes] {
            lassign $s layer net r
            if {$layer in {locali poly pc metal1 mcon ndiff pdiff}} { paint_rect $layer $r }
        }
        draw_row $tpl $width $name $kind
        set order [dict get $d pinorder]
        foreach p [dict get $b pins] {
            lassign $p pn layer r
            make_port $pn $layer $r [expr {[lsearch $order $pn] + 1}] [dict get $d pins $pn use] [dict get $d pins $pn dir]
        }
    } else {
        set width [expr {[dict get $d sites] * [u [lindex [dict get $tpl site] 1]]}]
        draw_row $tpl $width $name $kind
        if {$kind eq "tap"} { draw_tap $tpl $width }
    }
    draw_power_pins $d $tpl $width
    # The generator's cells are flattened into the cell, as in the kit's libraries: one GDS
    # structure per cell, so that cells of both templates can share a merged GDS.
    if {$kind eq "logic"} {
        foreach i [dict get $b insts] { flatten -doinplace [lindex $i 0] }
        foreach f [glob -nocomplain sky130_fd_pr__*.mag] { file delete $f }
    }
    select top cell
    save $name
    gds write $name.gds
    lef write $name.lef
    return $name
}
