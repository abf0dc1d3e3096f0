// cfg_latch_hvt model
`timescale 1ns / 1ps
`celldefine
module cfg_latch_hvt (
    input  D,
    input  G,
    output Q,
    output Q_N
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    reg state;

    // Follow D while G is HI, hold while G is LO
    always @(D or G)
        if (G)
            state = D;

    assign Q = state;
    assign Q_N = ~state;

    // Path delays written by tclsh char/specify.tcl from lib/orderchain_tt.lib,
    // the table entries at 0.04 ns and 0.005 pF
    specify
        $setuphold(negedge G, D, 0.137, -0.073);
        (D +=> Q) = (0.331, 0.346);
        (posedge G => (Q +: D)) = (0.369, 0.352);
        (D -=> Q_N) = (0.233, 0.147);
        (posedge G => (Q_N -: D)) = (0.239, 0.185);
    endspecify
endmodule
`endcelldefine
