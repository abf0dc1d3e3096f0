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

endmodule
`endcelldefine
