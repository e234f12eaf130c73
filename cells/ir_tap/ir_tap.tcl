# ir_tap: well and substrate ties, one site (Library specification, §5, release 1).
# The nwell is tied to VPWR and the substrate to VGND, so the cell has no VPB or VNB pin.
cell ir_tap -kind tap -sites 1
pin VGND inout ground
pin VPWR inout power
