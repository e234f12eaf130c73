* A test input of tests/test_compare_bench.py: ir_inv_1's netlist with its output port Y left
* out of the subcircuit line, so that the netlist's ports are not the LEF's pins.
.subckt ir_inv_1 A VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
