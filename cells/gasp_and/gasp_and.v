// gasp_and model
`timescale 1ns / 1ps
`celldefine
module gasp_and (
    input  mc_n,
    input  pred,
    input  succ,
    output fire,
    output pred_n
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    // fire while pred is FULL, succ is EMPTY and mc_n is HI
    assign pred_n = ~pred;
    assign fire = pred & ~succ & mc_n;

endmodule
`endcelldefine
