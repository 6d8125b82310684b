// Deliberate test bug. tl_nand2_1 is declared as a blackbox, so a proof has no function for it.
(* blackbox *)
module tl_nand2_1 (
    input  A,
    input  B,
    output Y
);
endmodule
