// ----------------------------------------------------------------------------
// garbled.v: an unclosed pin connection
// ----------------------------------------------------------------------------

module top(clk, a, y, z);
  input clk;
  wire clk;
  input [1:0] a;
  wire [1:0] a;
  output [1:0] y;
  wire [1:0] y;
  output z;
  wire z;
  wire _0_;
  wire \s[3] ;
  tk__nand2_1 _1_ (
    .A(a[0]),
    .B(\s[3] ),
    .Y(_0_)
  );
  tk__inv_1 \u_inv[2]_reg  (
    .A(_0_),
    .Y(y[1])
  );
  tk__inv_1 _2_ (
    .A(a[1]),
    .Y(y[0])
  );
  tk__tie_1 _3_ (
    .HI(\s[3] )
  );
  tk__nand2_1 _4_ (
    .A(clk),
    .B(_0_,
    .Y(z)
  );
endmodule
