// gasp_succ_drv model
`timescale 1ns / 1ps
`celldefine
module gasp_succ_drv (
    input  fire,
    input  succ_n,
    inout  succ
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    // Drive succ HI (FULL) while fire, else the half keeper holds it LO
    // while succ_n is HI, and succ floats while succ_n is LO
    assign succ = fire ? 1'b1 : (succ_n ? 1'b0 : 1'bz);

    // Path delays written by tclsh char/specify.tcl from lib/orderchain_tt.lib,
    // the table entries at 0.04 ns and 0.005 pF
    specify
        (fire +=> succ) = (0.092, 0.327);
        (succ_n +=> succ) = 0.093;
    endspecify
endmodule
`endcelldefine
