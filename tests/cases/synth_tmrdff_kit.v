// synth_tmrdff_kit: synth_tmrdff_good with count_rtl[1] mapped to sg13g2_dfrbpq_1, its reset tied high
module top (clk, rst_n, d, q, count_rtl);
  input clk;
  input rst_n;
  input d;
  output q;
  output [1:0] count_rtl;
  wire one;
  wire r0, r1, r2, _0_, _1_, _2_;
  sg13g2_dfrbpq_1 \r0.g_bit[0].u_state  (
    .CLK(clk),
    .D(d),
    .RESET_B(rst_n),
    .Q(r0)
  );
  sg13g2_dfrbpq_1 \r1.g_bit[0].u_state  (
    .CLK(clk),
    .D(d),
    .RESET_B(rst_n),
    .Q(r1)
  );
  sg13g2_dfrbpq_1 \r2.g_bit[0].u_state  (
    .CLK(clk),
    .D(d),
    .RESET_B(rst_n),
    .Q(r2)
  );
  op_maj3_1 \g_vote[0].u_vote  (
    .A(r0),
    .B(r1),
    .C(r2),
    .X(q)
  );
  sg13g2_nor2b_1 _3_ (
    .A(count_rtl[0]),
    .B_N(rst_n),
    .Y(_0_)
  );
  sg13g2_xor2_1 _4_ (
    .A(count_rtl[0]),
    .B(count_rtl[1]),
    .X(_2_)
  );
  sg13g2_and2_1 _5_ (
    .A(_2_),
    .B(rst_n),
    .X(_1_)
  );
  op_tmrdff_1 \count_rtl[0]$_SDFFE_PN0P_  (
    .CLK(clk),
    .D(_0_),
    .Q(count_rtl[0])
  );
  sg13g2_tiehi _6_ (
    .L_HI(one)
  );
  sg13g2_dfrbpq_1 \count_rtl[1]$_SDFFE_PN0P_  (
    .CLK(clk),
    .D(_1_),
    .RESET_B(one),
    .Q(count_rtl[1])
  );
endmodule
