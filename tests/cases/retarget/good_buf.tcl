# Test description: two inverters in a row (X = A), with matched groups, for the retargeter's
# tests of multi-column wiring and matched folding.
cell tc_buf
pin A    input  signal
pin VGND inout  ground
pin VNB  inout  ground
pin VPB  inout  power
pin VPWR inout  power
pin X    output signal
device MN1 nfet_01v8 W 0.84 L 0.15 D n1 G A  S VGND B VNB
device MP1 pfet_01v8 W 1.00 L 0.15 D n1 G A  S VPWR B VPB
device MN2 nfet_01v8 W 0.84 L 0.15 D X  G n1 S VGND B VNB
device MP2 pfet_01v8 W 1.00 L 0.15 D X  G n1 S VPWR B VPB
column MP1 MN1
column MP2 MN2
matched pgroup MP1 MP2
matched ngroup MN1 MN2
