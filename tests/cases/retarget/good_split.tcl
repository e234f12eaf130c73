# Test description: one column whose pfet and nfet have different gate nets (A and B), so the
# retargeter splits its poly and contacts each half on its own row (Library specification, §3).
# Narrow devices leave the channel room for both contacts in both templates.
cell tc_split
pin A    input  signal
pin B    input  signal
pin VGND inout  ground
pin VNB  inout  ground
pin VPB  inout  power
pin VPWR inout  power
pin Y    output signal
device MP pfet_01v8 W 0.42 L 0.15 D Y G A S VPWR B VPB
device MN nfet_01v8 W 0.36 L 0.15 D Y G B S VGND B VNB
column MP MN
