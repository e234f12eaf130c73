// ir_tap: well and substrate ties; no logic (Library specification, §5).
`timescale 1ns / 1ps
`celldefine
module ir_tap (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);
endmodule
`endcelldefine
