* A test input of tests/test_compare_bench.py: an inverter netlist with ir_inv_1's ports and
* the kit's device names, written for the tests (no layout behind it), so that the bench's
* runs of ngspice can be tested without Magic running first.
.subckt ir_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
C0 Y VGND 0.1f
.ends
