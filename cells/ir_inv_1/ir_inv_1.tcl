# ir_inv_1: Y = !A (Library specification, §5, release 1).
# Pin order is the port order of the schematic netlist ir_inv_1.cdl.
cell ir_inv_1
pin A    input  signal
pin VGND inout  ground
pin VNB  inout  ground
pin VPB  inout  power
pin VPWR inout  power
pin Y    output signal
device MN nfet_01v8 W 0.84 L 0.15 fingers 1 D Y G A S VGND B VNB
device MP pfet_01v8 W 1.00 L 0.15 fingers 1 D Y G A S VPWR B VPB
column MP MN
