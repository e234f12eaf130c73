// ir_dly4_1: delay cell, X = A through four stages (Library specification, §5).
// The specify delays are written by char/verilog_delays.py from the T272 tt Liberty; they are
// never typed.
`timescale 1ns / 1ps
`celldefine
module ir_dly4_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input  A,
    output X
);
    assign X = A;
`ifndef FUNCTIONAL
    specify
        // delays: cell_rise, cell_fall at input slew index 0 (0.01 ns), load index 0 (0.0005 pF) of ir_dly4_1__tt_025C_1v80.lib (ir_t272_ir_dly4_1__tt_025C_1v80)
        (A => X) = (1.53717, 1.35461);
    endspecify
`endif
endmodule
`endcelldefine
