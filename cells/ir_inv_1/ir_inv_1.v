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
        // delays: cell_rise, cell_fall at input slew index 0 (0.01 ns), load index 0 (0.0005 pF) of ir_inv_1__tt_025C_1v80.lib (ir_t272_ir_inv_1__tt_025C_1v80)
        (A => Y) = (0.0168581, 0.0109754);
    endspecify
`endif
endmodule
`endcelldefine
