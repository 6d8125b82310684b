// Chain block: four chains of eight stages, whose stages 3 and 6 are tl_nand2_1 gates that also take
// the neighbouring chain's net, one on A and one on B, and whose stage 7 is a tl_xor2_1 of the chain's own
// and the next chain's stage 7 input
module tl_chain (a, y);
    input  [3:0] a;
    output [3:0] y;

    wire [7:1] n0;
    wire [7:1] n1;
    wire [7:1] n2;
    wire [7:1] n3;

    tl_inv_1 c0_s0 (.A(a[0]), .Y(n0[1]));
    tl_inv_1 c0_s1 (.A(n0[1]), .Y(n0[2]));
    tl_inv_1 c0_s2 (.A(n0[2]), .Y(n0[3]));
    tl_nand2_1 c0_s3 (.A(n0[3]), .B(n1[3]), .Y(n0[4]));
    tl_inv_1 c0_s4 (.A(n0[4]), .Y(n0[5]));
    tl_inv_1 c0_s5 (.A(n0[5]), .Y(n0[6]));
    tl_nand2_1 c0_s6 (.A(n1[6]), .B(n0[6]), .Y(n0[7]));
    tl_xor2_1 c0_s7 (.A(n0[7]), .B(n1[7]), .X(y[0]));

    tl_inv_1 c1_s0 (.A(a[1]), .Y(n1[1]));
    tl_inv_1 c1_s1 (.A(n1[1]), .Y(n1[2]));
    tl_inv_1 c1_s2 (.A(n1[2]), .Y(n1[3]));
    tl_nand2_1 c1_s3 (.A(n1[3]), .B(n2[3]), .Y(n1[4]));
    tl_inv_1 c1_s4 (.A(n1[4]), .Y(n1[5]));
    tl_inv_1 c1_s5 (.A(n1[5]), .Y(n1[6]));
    tl_nand2_1 c1_s6 (.A(n2[6]), .B(n1[6]), .Y(n1[7]));
    tl_xor2_1 c1_s7 (.A(n1[7]), .B(n2[7]), .X(y[1]));

    tl_inv_1 c2_s0 (.A(a[2]), .Y(n2[1]));
    tl_inv_1 c2_s1 (.A(n2[1]), .Y(n2[2]));
    tl_inv_1 c2_s2 (.A(n2[2]), .Y(n2[3]));
    tl_nand2_1 c2_s3 (.A(n2[3]), .B(n3[3]), .Y(n2[4]));
    tl_inv_1 c2_s4 (.A(n2[4]), .Y(n2[5]));
    tl_inv_1 c2_s5 (.A(n2[5]), .Y(n2[6]));
    tl_nand2_1 c2_s6 (.A(n3[6]), .B(n2[6]), .Y(n2[7]));
    tl_xor2_1 c2_s7 (.A(n2[7]), .B(n3[7]), .X(y[2]));

    tl_inv_1 c3_s0 (.A(a[3]), .Y(n3[1]));
    tl_inv_1 c3_s1 (.A(n3[1]), .Y(n3[2]));
    tl_inv_1 c3_s2 (.A(n3[2]), .Y(n3[3]));
    tl_nand2_1 c3_s3 (.A(n3[3]), .B(n0[3]), .Y(n3[4]));
    tl_inv_1 c3_s4 (.A(n3[4]), .Y(n3[5]));
    tl_inv_1 c3_s5 (.A(n3[5]), .Y(n3[6]));
    tl_nand2_1 c3_s6 (.A(n0[6]), .B(n3[6]), .Y(n3[7]));
    tl_xor2_1 c3_s7 (.A(n3[7]), .B(n0[7]), .X(y[3]));
endmodule
