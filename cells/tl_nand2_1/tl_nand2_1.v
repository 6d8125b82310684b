// tl_nand2_1
`timescale 1ns / 1ps

module tl_nand2_1 (
    input  A,
    input  B,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  PHI,
    inout  PHIB,
    inout  VGND
`endif
);
    assign Y = ~(A & B);
    // Specify block written by char/char.tcl from tolas__tt_025C_1v80,
    // at an input slew of 0.04 ns and a load of 0.004 pF
    specify
        (A => Y) = (0.200, 0.089);
        (B => Y) = (0.224, 0.107);
    endspecify
endmodule
