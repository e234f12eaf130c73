# Yosys synthesis of the routed block (Library specification, §8).
# Environment: BLOCK_V (Verilog source), BLOCK_TOP (module), BLOCK_LIB (merged
# Liberty at tt), BLOCK_MAP (inverter map), BLOCK_NETLIST (output netlist).
yosys -import
foreach v {BLOCK_V BLOCK_TOP BLOCK_LIB BLOCK_MAP BLOCK_NETLIST} {
    if {![info exists ::env($v)]} { error "synth.tcl: $v not set" }
}
# The library's cells as black boxes, so that the mapped netlist links to them.
read_liberty -lib $::env(BLOCK_LIB)
read_verilog -sv $::env(BLOCK_V)
synth -top $::env(BLOCK_TOP)
# No flops in this design: nothing for dfflibmap. With more logic cells in the
# library this is `abc -liberty`; with one inverter ABC refuses the library.
techmap -map $::env(BLOCK_MAP)
# The stages were kept apart so that no double inversion folds; join them now.
setattr -mod -unset keep_hierarchy
flatten
# Plain names (n1, u1, ...) for inner nets and instances: OpenROAD, SPEF, Magic
# and netgen then all spell them alike. Hiding the inner names first lets
# opt_clean keep the port names, so that no `assign` joins two names of a net.
yosys rename -hide w:*.* c:*
opt_clean -purge
yosys rename -enumerate -pattern n% w:*
yosys rename -enumerate -pattern u% c:*
# Every cell left must be a library cell; no Yosys-internal cell may remain.
select -assert-none t:$*
select -assert-min 1 t:ir_inv_1
check -assert
hierarchy -check -top $::env(BLOCK_TOP)
stat -liberty $::env(BLOCK_LIB)
write_verilog -noattr -noexpr -nohex -nodec $::env(BLOCK_NETLIST)
