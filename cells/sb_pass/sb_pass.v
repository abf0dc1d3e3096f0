// sb_pass model
`timescale 1ns / 1ps
`celldefine
module sb_pass (
    inout  A,
    inout  B,
    input  EN,
    input  EN_N
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    // The nfet conducts while EN is HI, the pfet while EN_N is LO
    tranif1 pass_n (A, B, EN);
    tranif0 pass_p (A, B, EN_N);

    // Path delays written by tclsh char/specify.tcl from lib/orderchain_tt.lib,
    // the table entries at 0.04 ns and 0.005 pF
    specify
        (EN +=> A) = (0.038, 0.030);
        (B +=> A) = (0.029, 0.026);
        (EN +=> B) = (0.038, 0.027);
        (A +=> B) = (0.028, 0.025);
    endspecify
endmodule
`endcelldefine
