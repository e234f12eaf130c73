# The kit's layout rules that the retargeter draws to (sky130A periphery rules, as Magic's
# sky130A.tech checks them). Each value is named once, in um, beside its rule name; layout code
# reads them with [ir::rule NAME] (internal units) and never writes a rule number of its own.
# Template numbers (heights, rails, bands, the grid and tracks) live in templates/templates.tcl.
# hvtp_gate_space (pfet gate to HVTP) is the limit of the HVTP gate, signoff/hvtp/hvtp.py, which
# reads it here through tclsh; T272's HVTP band keeps its pfet row this far away.

namespace eval ir {
    variable rules [dict create \
        licon_size              {0.17  licon.1} \
        licon_gate_space        {0.05  "licon.11, inside areaid.standardc"} \
        licon_diff_encl         {0.04  licon.5a} \
        licon_diff_encl_dir     {0.06  "licon.5c, one of two adjacent sides"} \
        licon_poly_encl         {0.05  licon.8} \
        licon_poly_encl_dir     {0.08  "licon.8a, one of two adjacent sides"} \
        licon_space             {0.17  licon.2} \
        polycont_diff_space     {0.19  licon.14} \
        polycont_pdiff_space    {0.235 "licon.9 + psdm.5a"} \
        diff_space              {0.27  difftap.3} \
        diff_gate_ext           {0.25  poly.7} \
        poly_width              {0.15  poly.1a} \
        poly_space              {0.21  poly.2} \
        poly_diff_space         {0.075 poly.4} \
        poly_endcap             {0.13  poly.8} \
        hvtp_gate_space         {0.18  hvtp.4} \
        li_width                {0.17  li.1} \
        li_space                {0.17  li.3} \
        li_licon_encl_dir       {0.08  "li.5, one of two adjacent sides"} \
        li_min_area             {0.0561 li.6} \
        mcon_size               {0.17  ct.1} \
        mcon_space              {0.19  ct.2} \
        m1_width                {0.14  m1.1} \
        m1_space                {0.14  m1.2} \
        m1_mcon_encl            {0.03  m1.4} \
        m1_mcon_encl_dir        {0.06  "m1.5, one of two adjacent sides"} \
        m1_min_area             {0.083 m1.6} \
        npc_space               {0.27  npc.2} \
        npc_polycont_encl       {0.10  "licon.15, as Magic draws NPC around a poly contact"} \
        pwell_gap               {0.34  "no kit rule: the pwell that carries the VNB label stops this far below the nwell"} \
        label_size              {0.17  "no kit rule: the square of a VPB or VNB label"} \
    ]
}

# A rule in internal units (0.005 um); an area rule in internal units squared.
proc ir::rule {name} {
    variable rules
    if {![dict exists $rules $name]} { error "irowretarget: no rule named $name" }
    set v [lindex [dict get $rules $name] 0]
    if {[string match *_area $name]} { return [expr {$v / (0.005 * 0.005)}] }
    return [u $v]
}
proc ir::rule_um {name} {
    variable rules
    return [lindex [dict get $rules $name] 0]
}
