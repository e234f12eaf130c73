// ir_fill_1: filler, one site; no logic (Library specification, §5).
`timescale 1ns / 1ps
`celldefine
module ir_fill_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB
`endif
);
endmodule
`endcelldefine
