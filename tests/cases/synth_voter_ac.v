// synth_voter_ac: a small synthesised netlist for the replica check
module top (clk, d, q);
  input clk;
  input d;
  output q;
  wire r0, r1, r2, v;
  sg13g2_dfrbpq_1 \reg0  (
    .CLK(clk),
    .D(d),
    .RESET_B(rst_n),
    .Q(r0)
  );
  sg13g2_dfrbpq_1 \reg1  (
    .CLK(clk),
    .D(d),
    .RESET_B(rst_n),
    .Q(r1)
  );
  sg13g2_dfrbpq_1 \reg2  (
    .CLK(clk),
    .D(d),
    .RESET_B(rst_n),
    .Q(r2)
  );
  op_maj3_1 u_vote0 (
    .A(r2),
    .B(r1),
    .C(r2),
    .X(q)
  );
endmodule
