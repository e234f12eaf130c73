# ir_c2_1: two-input Muller C-element (Library specification, §5, release 1): Y follows A and B
# when they are equal and holds when they differ.
# Form: the static C-element with conditional feedback. Z = !maj(A, B, Y) and Y = !Z. The pull-up of Z
# is A'B' + Y'(A' + B') and its pull-down AB + Y(A + B): the held value is kept by devices that
# are off whenever the inputs agree, so no device ever fights another and Y holds with no
# refresh. A weak keeper was measured first and dropped: against a 0.36/0.57 um keeper the
# two 0.78 um pfets in series lift the internal node to only 0.28 V at the sf corner.
# Every nfet is 0.40 um and every pfet 0.42 um, one finger: a diffusion run shares its width,
# and in T238 these are the widths that leave room for gate contacts in two rows of the
# channel.
# Pin order is the port order of the schematic netlist ir_c2_1.cdl.
cell ir_c2_1
pin A    input  signal
pin B    input  signal
pin VGND inout  ground
pin VNB  inout  ground
pin VPB  inout  power
pin VPWR inout  power
pin Y    output signal
# Output inverter.
device MPI  pfet_01v8 W 0.42 L 0.15 fingers 1 D Y  G Z S VPWR B VPB
device MNI  nfet_01v8 W 0.40 L 0.15 fingers 1 D Y  G Z S VGND B VNB
# Series stacks: Z is pulled to the rail opposite to A and B when both agree.
device MPA1 pfet_01v8 W 0.42 L 0.15 fingers 1 D XP G A S VPWR B VPB
device MPB1 pfet_01v8 W 0.42 L 0.15 fingers 1 D Z  G B S XP   B VPB
device MNA1 nfet_01v8 W 0.40 L 0.15 fingers 1 D XN G A S VGND B VNB
device MNB1 nfet_01v8 W 0.40 L 0.15 fingers 1 D Z  G B S XN   B VNB
# Feedback: Y's device in series with A and B in parallel, so Z keeps its value while A and B differ.
device MPY  pfet_01v8 W 0.42 L 0.15 fingers 1 D Z  G Y S WP   B VPB
device MPA2 pfet_01v8 W 0.42 L 0.15 fingers 1 D WP G A S VPWR B VPB
device MPB2 pfet_01v8 W 0.42 L 0.15 fingers 1 D WP G B S VPWR B VPB
device MNY  nfet_01v8 W 0.40 L 0.15 fingers 1 D Z  G Y S WN   B VNB
device MNA2 nfet_01v8 W 0.40 L 0.15 fingers 1 D WN G A S VGND B VNB
device MNB2 nfet_01v8 W 0.40 L 0.15 fingers 1 D WN G B S VGND B VNB
# Column order, left to right: Y | I | VPWR | B2 | W | A2 | VPWR | A1 | X | B1 | Z | Y-feedback | W.
# The two A devices share a gate contact across their VPWR junction.
column MPI  MNI
column MPB2 MNB2
column MPA2 MNA2
column MPA1 MNA1
column MPB1 MNB1
column MPY  MNY
# The A-side and B-side devices of each stack and of each feedback pair.
matched stack_p    MPA1 MPB1
matched stack_n    MNA1 MNB1
matched feedback_p MPA2 MPB2
matched feedback_n MNA2 MNB2
