// ir_inv_1: Y = !A (Library specification, §5).
// The specify delays are written by char/verilog_delays.py from the T272 tt Liberty; they are
// never typed.
`timescale 1ns / 1ps
`celldefine
module ir_inv_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input  A,
    output Y
);
    assign Y = ~A;
`ifndef FUNCTIONAL
    specify
        (A => Y) = (0.0, 0.0);
    endspecify
`endif
endmodule
`endcelldefine
