# Deliberately bad test description: a matched group that cannot keep one finger count in T238
cell tc_bad
pin A    input  signal
pin VGND inout  ground
pin VNB  inout  ground
pin VPB  inout  power
pin VPWR inout  power
pin Y    output signal
device MN1 nfet_01v8 W 0.52 L 0.15 D Y G A S VGND B VNB
device MN2 nfet_01v8 W 0.60 L 0.15 D Y G A S VGND B VNB
device MP pfet_01v8 W 1.00 L 0.15 D Y G A S VPWR B VPB
column MP MN1
column MN2
matched pair MN1 MN2
