// gasp_pred_drv model
`timescale 1ns / 1ps
`celldefine
module gasp_pred_drv (
    input  fire,
    input  mc,
    input  pred_n,
    inout  pred
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    // Drive pred LO (EMPTY) while fire or mc, else the half keeper holds it
    // HI while pred_n is LO, and pred floats while pred_n is HI
    wire drive = fire | mc;
    assign pred = drive ? 1'b0 : (pred_n ? 1'bz : 1'b1);

    // Path delays written by tclsh char/specify.tcl from lib/orderchain_tt.lib,
    // the table entries at 0.04 ns and 0.005 pF
    specify
        (fire -=> pred) = (0.600, 0.033);
        (mc -=> pred) = (0.606, 0.064);
        (pred_n -=> pred) = 0.617;
    endspecify
endmodule
`endcelldefine
