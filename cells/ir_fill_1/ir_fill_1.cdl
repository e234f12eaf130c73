* ir_fill_1: filler, one site; no devices (Library specification, §5).
* Schematic netlist, written as its own source, not derived from the layout.
.subckt ir_fill_1 VGND VNB VPB VPWR
.ends
