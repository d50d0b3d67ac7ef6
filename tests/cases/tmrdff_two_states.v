// Register model with two state registers only, for the forcing test: it must be refused.
`timescale 1ns/1ps

`celldefine
module op_tmrdff_1 (CLK, D, Q);
  input CLK;
  input D;
  output Q;

  reg state0, state1;

  always @(posedge CLK) state0 <= D;
  always @(posedge CLK) state1 <= D;
  assign Q = state0 & state1;
endmodule
`endcelldefine
