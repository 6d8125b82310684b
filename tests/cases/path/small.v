module small (a,
    b,
    y);
 input a;
 input b;
 output y;

 wire n1;

 tl_fill_1 FILLER_0_1 ();
 tl_inv_1 u1 (.A(a),
    .Y(n1));
 tl_nand2_1 u2 (.A(n1),
    .B(b),
    .Y(y));
endmodule
