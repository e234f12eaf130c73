# ir_c2_1: what the characterizer times (Library specification, §7). A two-input Muller
# C-element (§5): Y follows A and B when they are equal and holds when they differ. Its
# Liberty form is the kit's for a state-holding cell (as sky130_fd_sc_hd__dlclkp): a
# statetable over the inputs with one internal node IQ (L, H: the node's next value; N: it
# holds), and Y driven by IQ.
statetable "A B" "IQ" "L L : - : L, H H : - : H, L H : - : N, H L : - : N"
state_function Y "IQ"
# Each arc is timed with the other input already at the new value: A rises with B high since
# before the edge (Y held low until then), and falls with B low (Y held high).
arc A Y -rise B 1 -fall B 0
arc B Y -rise A 1 -fall A 0
