// lut_mux2 model
`timescale 1ns / 1ps
`celldefine
module lut_mux2 (
    input  A0,
    input  A1,
    input  S,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    assign Y = S ? A1 : A0;

    // Path delays written by tclsh char/specify.tcl from lib/orderchain_tt.lib,
    // the table entries at 0.04 ns and 0.005 pF
    specify
        (A0 +=> Y) = (0.058, 0.056);
        (A1 +=> Y) = (0.066, 0.050);
        (S => Y) = (0.140, 0.130);
    endspecify
endmodule
`endcelldefine
