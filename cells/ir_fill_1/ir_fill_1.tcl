# ir_fill_1: filler, one site (Library specification, §5, release 1).
cell ir_fill_1 -kind fill -sites 1
pin VGND inout ground
pin VNB  inout ground
pin VPB  inout power
pin VPWR inout power
