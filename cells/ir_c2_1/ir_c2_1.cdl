* ir_c2_1: two-input Muller C-element (Library specification, §5): Y follows A and B when they
* are equal and holds when they differ. Static, with conditional feedback: Z = !maj(A, B, Y),
* Y = !Z.
* Schematic netlist, written as its own source, not derived from the layout.
* nfets narrower than 0.42 um are the kit's standard-cell nfet, sky130_fd_pr__special_nfet_01v8
* (Library specification, §2).
* Port order here is the cell's port order in every view.
.subckt ir_c2_1 A B VGND VNB VPB VPWR Y
XMPI  Y  Z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNI  Y  Z VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.4 l=0.15
XMPA1 XP A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB1 Z  B XP   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNA1 XN A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.4 l=0.15
XMNB1 Z  B XN   VNB sky130_fd_pr__special_nfet_01v8 w=0.4 l=0.15
XMPY  Z  Y WP   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPA2 WP A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB2 WP B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNY  Z  Y WN   VNB sky130_fd_pr__special_nfet_01v8 w=0.4 l=0.15
XMNA2 WN A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.4 l=0.15
XMNB2 WN B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.4 l=0.15
.ends
