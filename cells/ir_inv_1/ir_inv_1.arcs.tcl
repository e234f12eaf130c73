# ir_inv_1: what the characterizer times (Library specification, §7). The output's function in
# Liberty syntax; each arc names its related input and output (and, for a cell with more
# inputs, the values that hold the others so that the output follows the related one).
function Y "(!A)"
arc A Y
