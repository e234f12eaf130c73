# Deliberately bad test description: nfet W below 0.36 um
cell tc_bad
pin A    input  signal
pin VGND inout  ground
pin VNB  inout  ground
pin VPB  inout  power
pin VPWR inout  power
pin Y    output signal
device MN nfet_01v8 W 0.355 L 0.15 D Y G A S VGND B VNB
device MP pfet_01v8 W 1.00 L 0.15 D Y G A S VPWR B VPB
column MP MN
