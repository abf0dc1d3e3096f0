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

endmodule
`endcelldefine
