// Four-bit adder on tl_inv_1 and tl_nand2_1

module add4(a, b, cin, sum, cout);
  input [3:0] a;
  wire [3:0] a;
  input [3:0] b;
  wire [3:0] b;
  input cin;
  wire cin;
  output [3:0] sum;
  wire [3:0] sum;
  output cout;
  wire cout;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  wire _06_;
  wire _07_;
  wire _08_;
  wire _09_;
  wire _10_;
  wire _11_;
  wire _12_;
  wire _13_;
  wire _14_;
  wire _15_;
  wire _16_;
  wire _17_;
  wire _18_;
  wire _19_;
  wire _20_;
  wire _21_;
  wire _22_;
  wire _23_;
  wire _24_;
  wire _25_;
  wire _26_;
  wire _27_;
  wire _28_;
  wire _29_;
  wire _30_;
  wire _31_;
  wire _32_;
  wire _33_;
  wire _34_;
  wire _35_;
  wire _36_;
  wire _37_;
  wire _38_;
  wire _39_;
  wire _40_;
  wire _41_;
  wire _42_;
  tl_inv_1 _43_ (
    .A(a[3]),
    .Y(_00_)
  );
  tl_inv_1 _44_ (
    .A(b[3]),
    .Y(_01_)
  );
  tl_inv_1 _45_ (
    .A(a[2]),
    .Y(_02_)
  );
  tl_inv_1 _46_ (
    .A(b[2]),
    .Y(_03_)
  );
  tl_inv_1 _47_ (
    .A(a[1]),
    .Y(_04_)
  );
  tl_inv_1 _48_ (
    .A(b[1]),
    .Y(_05_)
  );
  tl_inv_1 _49_ (
    .A(a[0]),
    .Y(_06_)
  );
  tl_inv_1 _50_ (
    .A(b[0]),
    .Y(_07_)
  );
  tl_inv_1 _51_ (
    .A(cin),
    .Y(_08_)
  );
  tl_nand2_1 _52_ (
    .A(a[3]),
    .B(b[3]),
    .Y(_09_)
  );
  tl_nand2_1 _53_ (
    .A(a[2]),
    .B(b[2]),
    .Y(_10_)
  );
  tl_nand2_1 _54_ (
    .A(a[1]),
    .B(b[1]),
    .Y(_11_)
  );
  tl_nand2_1 _55_ (
    .A(a[0]),
    .B(b[0]),
    .Y(_12_)
  );
  tl_nand2_1 _56_ (
    .A(_06_),
    .B(_07_),
    .Y(_13_)
  );
  tl_nand2_1 _57_ (
    .A(_12_),
    .B(_13_),
    .Y(_14_)
  );
  tl_inv_1 _58_ (
    .A(_14_),
    .Y(_15_)
  );
  tl_nand2_1 _59_ (
    .A(cin),
    .B(_15_),
    .Y(_16_)
  );
  tl_nand2_1 _60_ (
    .A(_12_),
    .B(_16_),
    .Y(_17_)
  );
  tl_inv_1 _61_ (
    .A(_17_),
    .Y(_18_)
  );
  tl_nand2_1 _62_ (
    .A(_04_),
    .B(_05_),
    .Y(_19_)
  );
  tl_nand2_1 _63_ (
    .A(_11_),
    .B(_19_),
    .Y(_20_)
  );
  tl_inv_1 _64_ (
    .A(_20_),
    .Y(_21_)
  );
  tl_nand2_1 _65_ (
    .A(_17_),
    .B(_21_),
    .Y(_22_)
  );
  tl_nand2_1 _66_ (
    .A(_11_),
    .B(_22_),
    .Y(_23_)
  );
  tl_inv_1 _67_ (
    .A(_23_),
    .Y(_24_)
  );
  tl_nand2_1 _68_ (
    .A(_02_),
    .B(_03_),
    .Y(_25_)
  );
  tl_nand2_1 _69_ (
    .A(_10_),
    .B(_25_),
    .Y(_26_)
  );
  tl_inv_1 _70_ (
    .A(_26_),
    .Y(_27_)
  );
  tl_nand2_1 _71_ (
    .A(_23_),
    .B(_27_),
    .Y(_28_)
  );
  tl_nand2_1 _72_ (
    .A(_10_),
    .B(_28_),
    .Y(_29_)
  );
  tl_inv_1 _73_ (
    .A(_29_),
    .Y(_30_)
  );
  tl_nand2_1 _74_ (
    .A(_00_),
    .B(_01_),
    .Y(_31_)
  );
  tl_nand2_1 _75_ (
    .A(_09_),
    .B(_31_),
    .Y(_32_)
  );
  tl_inv_1 _76_ (
    .A(_32_),
    .Y(_33_)
  );
  tl_nand2_1 _77_ (
    .A(_29_),
    .B(_33_),
    .Y(_34_)
  );
  tl_nand2_1 _78_ (
    .A(_09_),
    .B(_34_),
    .Y(cout)
  );
  tl_nand2_1 _79_ (
    .A(_30_),
    .B(_32_),
    .Y(_35_)
  );
  tl_nand2_1 _80_ (
    .A(_34_),
    .B(_35_),
    .Y(_36_)
  );
  tl_inv_1 _81_ (
    .A(_36_),
    .Y(sum[3])
  );
  tl_nand2_1 _82_ (
    .A(_24_),
    .B(_26_),
    .Y(_37_)
  );
  tl_nand2_1 _83_ (
    .A(_28_),
    .B(_37_),
    .Y(_38_)
  );
  tl_inv_1 _84_ (
    .A(_38_),
    .Y(sum[2])
  );
  tl_nand2_1 _85_ (
    .A(_18_),
    .B(_20_),
    .Y(_39_)
  );
  tl_nand2_1 _86_ (
    .A(_22_),
    .B(_39_),
    .Y(_40_)
  );
  tl_inv_1 _87_ (
    .A(_40_),
    .Y(sum[1])
  );
  tl_nand2_1 _88_ (
    .A(_08_),
    .B(_14_),
    .Y(_41_)
  );
  tl_nand2_1 _89_ (
    .A(_16_),
    .B(_41_),
    .Y(_42_)
  );
  tl_inv_1 _90_ (
    .A(_42_),
    .Y(sum[0])
  );
endmodule
