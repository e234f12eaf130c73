// Technology map of Yosys's inverter onto the library's inverter. ABC refuses a
// Liberty file with a single cell class ("Library with only 1 cell classes
// cannot be used"), so release 1, whose only logic cell is ir_inv_1, maps here.
module \$_NOT_ (input A, output Y);
    ir_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
