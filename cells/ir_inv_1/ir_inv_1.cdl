* ir_inv_1: Y = !A (Library specification, §5).
* Schematic netlist, written as its own source, not derived from the layout.
* Port order here is the cell's port order in every view.
.subckt ir_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
