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

endmodule
`endcelldefine
