// synth_filter_missing: replica r2 lacks its op_tfilt_1, so en reaches its enable logic directly
module top (clk, rst_n, en, q);
  input clk;
  input rst_n;
  input en;
  output q;
  wire r0, r1, r2, d0, d1, d2, f0, f1;
  op_tfilt_1 \r0.u_filter  (
    .A(en),
    .X(f0)
  );
  sg13g2_and2_1 \r0.g_bit[0].u_carry  (
    .A(q),
    .B(f0),
    .X(d0)
  );
  sg13g2_dfrbpq_1 \r0.g_bit[0].u_state  (
    .CLK(clk),
    .D(d0),
    .RESET_B(rst_n),
    .Q(r0)
  );
  op_tfilt_1 \r1.u_filter  (
    .A(en),
    .X(f1)
  );
  sg13g2_and2_1 \r1.g_bit[0].u_carry  (
    .A(q),
    .B(f1),
    .X(d1)
  );
  sg13g2_dfrbpq_1 \r1.g_bit[0].u_state  (
    .CLK(clk),
    .D(d1),
    .RESET_B(rst_n),
    .Q(r1)
  );
  sg13g2_and2_1 \r2.g_bit[0].u_carry  (
    .A(q),
    .B(en),
    .X(d2)
  );
  sg13g2_dfrbpq_1 \r2.g_bit[0].u_state  (
    .CLK(clk),
    .D(d2),
    .RESET_B(rst_n),
    .Q(r2)
  );
  op_maj3_1 \g_vote[0].u_vote  (
    .A(r0),
    .B(r1),
    .C(r2),
    .X(q)
  );
endmodule
