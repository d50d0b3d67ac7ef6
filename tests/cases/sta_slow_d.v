// One register for the OpenSTA slew checks
module sta_slow_d (input clk, input d, output q);
  op_tmrdff_1 r0 (.CLK(clk), .D(d), .Q(q));
endmodule
