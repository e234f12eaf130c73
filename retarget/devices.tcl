# Devices: each folded device is drawn by the kit's device generator (gencell) as a subcell,
# with the standard-cell gate types (scnfet / scpfet) so that the kit writes areaid.standardc and
# a 0.36 um nfet is legal (Library specification, §2). The generator's own poly contacts are
# left out (topc 0, botc 0): gates are contacted by the retargeter in the channel.
# The subcell is saved and its geometry read back, so placement uses what the generator drew.
#
# The generator's defaults are its general rules (licon 0.055 um from the gate, fingers
# stretched as for a 0.185 um gate, diffusion 0.06 um beyond the end contacts), which put a
# two-finger device at 0.475 um pitch. Inside areaid.standardc the kit allows licon 0.05 um from
# the gate and 0.04 um of diffusion beyond a contact on the sides where the other pair of sides
# keeps 0.06 um, as its own hd cells are drawn; these are passed as the generator's
# parameters, so that fingers sit on the template's gate pitch:
#   gate_to_diffcont  = (span * gate_pitch - L) / 2   (licon_gate_space + licon/2 for one pitch)
#   diff_surround     = licon_diff_encl       (x, at the end contacts)
#   diff_overlap_cont = licon_diff_encl_dir - licon_diff_encl   (so y keeps licon.5c)
#   diff_extension    = gate_to_diffcont + licon/2 + licon_diff_encl   (>= poly.7)
#   min_effl          = L   (no stretch)
# diffcov is the generator's contact coverage of the diffusion; the retargeter lowers it where
# a full-height contact column would come closer than the li1 spacing to a rail.
# sub_surround 0: the generator's nwell covers just the device; the template's nwell band
# holds the enclosure rules.
proc ir::gencell_params {dev f diffcov g2d} {
    set t [devtype [dict get $dev type]]
    set L [dict get $dev L]
    set dext [expr {$g2d + [rule_um licon_size] / 2.0 + [rule_um licon_diff_encl]}]
    if {$dext < [rule_um diff_gate_ext] - 1e-9} {
        fail "device" "diffusion beyond the gate [format %.3f $dext] um is below poly.7"
    }
    set p [list w [dict get $f wf] l $L nf [dict get $f nf] m 1 \
               guard 0 topc 0 botc 0 min_allc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0 \
               diffcov $diffcov sub_surround 0 min_effl $L \
               gate_to_diffcont [format %.3f $g2d] \
               diff_surround [rule_um licon_diff_encl] \
               diff_overlap_cont [format %.3f [expr {[rule_um licon_diff_encl_dir] - [rule_um licon_diff_encl]}]] \
               diff_extension [format %.3f $dext]]
    if {[dict get $t pol] eq "n"} {
        lappend p gate_type scnfet wmin [dict get $t wmin]
    } else {
        lappend p gate_type scpfet
    }
    return [list sky130::[dict get $t model] $p]
}

# Read rectangles by layer from a .mag file: dict layer -> list of rects.
proc ir::read_mag_rects {file} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set layer ""
    set out [dict create]
    # A file without "magscale" is in lambda (0.01 um); "magscale N D" scales by N/D.
    set k 2
    foreach ln $lines {
        if {[regexp {^magscale (\d+) (\d+)} $ln -> n dd]} { set k [expr {2 * $n / $dd}] }
        if {[regexp {^<< (\S+) >>} $ln -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $ln -> x1 y1 x2 y2]} {
            dict lappend out $layer [list [expr {$x1*$k}] [expr {$y1*$k}] [expr {$x2*$k}] [expr {$y2*$k}]]
        }
    }
    return $out
}

# Make (or reuse) the generator cell of one device and return its geometry, in the subcell's
# coordinates: diff bbox, gate rects, poly rects, and contact columns (li1 rect each), left to right.
namespace eval ir { variable devcache [dict create] }
proc ir::make_device {dn dev f outdir diffcov g2d} {
    variable devcache
    lassign [gencell_params $dev $f $diffcov $g2d] gen params
    set key [list $gen $params]
    if {[dict exists $devcache $key]} { return [dict get $devcache $key] }
    set g [magic::gencell_makecell $gen {*}$params]
    set top [cellname list self]
    # The run's working folder is the output folder (ir::emit), so cells keep their bare names.
    load $g
    save $g
    load $top
    set r [read_mag_rects [file join $outdir $g.mag]]
    set pol [dict get [devtype [dict get $dev type]] pol]
    set difl [expr {$pol eq "n" ? {ndiff scnmos scnfet} : {pdiff scpmos scpfet}}]
    set gatel [expr {$pol eq "n" ? {scnmos scnfet} : {scpmos scpfet}}]
    set contl [expr {$pol eq "n" ? "ndiffc" : "pdiffc"}]
    set diff ""
    foreach l $difl {
        if {![dict exists $r $l]} continue
        foreach rc [dict get $r $l] { set diff [expr {$diff eq "" ? $rc : [r_union $diff $rc]}] }
    }
    set gates {}
    foreach l $gatel { if {[dict exists $r $l]} { lappend gates {*}[dict get $r $l] } }
    set gates [lsort -integer -index 0 $gates]
    if {$diff eq "" || [llength $gates] != [dict get $f nf]} {
        fail "device $dn" "the kit's generator drew [llength $gates] gates for [dict get $f nf] fingers"
    }
    # Contact columns: group contacts by x, and take the li1 rect that covers each column.
    set cols [dict create]
    foreach rc [dict get $r $contl] {
        set xc [expr {([lindex $rc 0] + [lindex $rc 2]) / 2}]
        dict lappend cols $xc $rc
    }
    set columns {}
    foreach xc [lsort -integer [dict keys $cols]] {
        # A contact type carries its li1; add the li1 the generator drew beyond it.
        set li ""
        foreach lr [concat [dict get $cols $xc] [expr {[dict exists $r locali] ? [dict get $r locali] : {}}]] {
            if {[lindex $lr 0] <= $xc && [lindex $lr 2] >= $xc} {
                set li [expr {$li eq "" ? $lr : [r_union $li $lr]}]
            }
        }
        if {$li eq ""} { fail "device $dn" "no li1 over the generator's contact column at x $xc" }
        lappend columns $li
    }
    if {[llength $columns] != [dict get $f nf] + 1} {
        fail "device $dn" "the kit's generator drew [llength $columns] contact columns for [dict get $f nf] fingers"
    }
    set poly [expr {[dict exists $r poly] ? [dict get $r poly] : {}}]
    set geo [dict create cell $g pol $pol diff $diff gates $gates poly $poly columns $columns]
    dict set devcache $key $geo
    return $geo
}
