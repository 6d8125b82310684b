// tl_xor2_1
`timescale 1ns / 1ps

module tl_xor2_1 (
    input  A,
    input  B,
    output X
`ifdef USE_POWER_PINS
    ,
    inout  PHI,
    inout  PHIB,
    inout  VGND
`endif
);
    assign X = A ^ B;
    // Specify block written by char/char.tcl from tolas__tt_025C_1v80,
    // at an input slew of 0.04 ns and a load of 0.004 pF
    specify
        if (!B) (A => X) = (0.563, 0.544);
        if (B) (A => X) = (0.279, 0.136);
        if (!A) (B => X) = (0.489, 0.483);
        if (A) (B => X) = (0.309, 0.169);
        ifnone (A => X) = (0.563, 0.544);
        ifnone (B => X) = (0.489, 0.483);
    endspecify
endmodule
