# Test description: an inverter whose pull-up is two matched 0.84 um pfets in columns of their
# own, so that their columns can fold into two fingers in T272 (for the planted-fold test).
cell tc_pmatch
pin A    input  signal
pin VGND inout  ground
pin VNB  inout  ground
pin VPB  inout  power
pin VPWR inout  power
pin Y    output signal
device MP1 pfet_01v8 W 0.84 L 0.15 D Y G A S VPWR B VPB
device MP2 pfet_01v8 W 0.84 L 0.15 D Y G A S VPWR B VPB
device MN  nfet_01v8 W 0.52 L 0.15 D Y G A S VGND B VNB
column MP1 MN
column MP2
matched pgroup MP1 MP2
