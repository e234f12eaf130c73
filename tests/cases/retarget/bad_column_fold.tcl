# Deliberately bad test description: in T238 the 0.84 um pfet needs two fingers, and its column
# partner, a 0.36 um nfet, cannot be split into two; the column cannot keep one finger count.
cell tc_colfold
pin A    input  signal
pin VGND inout  ground
pin VNB  inout  ground
pin VPB  inout  power
pin VPWR inout  power
pin Y    output signal
device MN nfet_01v8 W 0.36 L 0.15 D Y G A S VGND B VNB
device MP pfet_01v8 W 0.84 L 0.15 D Y G A S VPWR B VPB
column MP MN
