// ir_c2_1: two-input Muller C-element (Library specification, §5): Y follows A and B when they
// are equal and holds when they differ. The holding behaviour is a sequential UDP; its table
// is the Liberty statetable's (cells/ir_c2_1/ir_c2_1.arcs.tcl).
// The specify delays are written by char/verilog_delays.py from the T272 tt Liberty; they are
// never typed.
`timescale 1ns / 1ps
primitive ir_c2_1_udp (Y, A, B);
    output Y;
    reg Y;
    input A, B;
    table
    //  A B : Y : Y+
        0 0 : ? : 0 ;
        1 1 : ? : 1 ;
        0 1 : ? : - ;
        1 0 : ? : - ;
        // one input unknown: Y is known where both of its values give the same Y
        x 0 : 0 : 0 ;
        0 x : 0 : 0 ;
        x 1 : 1 : 1 ;
        1 x : 1 : 1 ;
    endtable
endprimitive

`celldefine
module ir_c2_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input  A,
    input  B,
    output Y
);
    ir_c2_1_udp c (Y, A, B);
`ifndef FUNCTIONAL
    specify
        // delays: cell_rise, cell_fall at input slew index 0 (0.01 ns), load index 0 (0.0005 pF) of ir_c2_1__tt_025C_1v80.lib (ir_t272_ir_c2_1__tt_025C_1v80)
        (A => Y) = (0.113912, 0.203579);
        (B => Y) = (0.113442, 0.209894);
    endspecify
`endif
endmodule
`endcelldefine
