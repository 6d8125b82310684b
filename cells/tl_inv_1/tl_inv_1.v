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
    // Specify block written by char/char.tcl from tolas__tt_025C_1v80,
    // at an input slew of 0.04 ns and a load of 0.004 pF
    specify
        (A => Y) = (0.191, 0.090);
    endspecify
endmodule
