// tl_inv_1, cut short before endmodule
`timescale 1ns / 1ps

module tl_inv_1 (
    input  A,
    output Y
);
    assign Y = ~A;
