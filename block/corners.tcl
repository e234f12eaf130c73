# The routed block's corners (Library specification, §6, §10): name, Liberty
# name suffix, RC rules file of the kit's openlane folder
# ($PDK_ROOT/sky130A/libs.tech/openlane/). One `corner` line each; read by
# sta.tcl and rcx.tcl (which define `corner`), by block.mk and by the tests.
corner tt tt_025C_1v80 rules.openrcx.sky130A.nom.calibre
corner ss ss_100C_1v60 rules.openrcx.sky130A.max.calibre
corner ff ff_n40C_1v95 rules.openrcx.sky130A.min.calibre
