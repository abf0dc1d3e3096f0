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

    // Path delays written by tclsh char/specify.tcl from lib/orderchain_tt.lib,
    // the table entries at 0.04 ns and 0.005 pF
    specify
        (mc_n +=> fire) = (0.109, 0.418);
        (pred +=> fire) = (0.265, 0.285);
        (succ -=> fire) = (0.211, 0.228);
        (pred -=> pred_n) = (0.066, 0.061);
    endspecify
endmodule
`endcelldefine
