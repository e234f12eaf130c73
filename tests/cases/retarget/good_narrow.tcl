# Test description: an inverter whose nfet is 0.36 um wide, legal under areaid.standardc
# (Library specification, §2); the kit extracts it as sky130_fd_pr__special_nfet_01v8.
cell tc_narrow
pin A    input  signal
pin VGND inout  ground
pin VNB  inout  ground
pin VPB  inout  power
pin VPWR inout  power
pin Y    output signal
device MN nfet_01v8 W 0.36 L 0.15 D Y G A S VGND B VNB
device MP pfet_01v8 W 0.78 L 0.15 D Y G A S VPWR B VPB
column MP MN
