* ir_tap: nwell tied to VPWR, substrate tied to VGND; no devices (Library specification, §5).
* Schematic netlist, written as its own source, not derived from the layout.
.subckt ir_tap VGND VPWR
.ends
