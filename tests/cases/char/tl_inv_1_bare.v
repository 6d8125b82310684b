// tl_inv_1
`timescale 1ns / 1ps

module tl_inv_1 (
    input  A,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  PHI,
    inout  PHIB,
    inout  VGND
`endif
);
    assign Y = ~A;
endmodule
