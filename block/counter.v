// Triplicated 4-bit counters with filtered count enable and active-low reset
//
// count is held in three replicas of sg13g2_dfrbpq_1 per bit and voted by op_maj3_1. Every replica computes
// its next state from the voted count, so one upset is outvoted at the next edge. The replicas and their
// next-state logic are instantiated cell by cell and marked keep: Yosys would otherwise merge replicas
// whose inputs are equal.
//
// count_rtl is a plain register that synthesis maps to op_tmrdff_1, the only flip-flop it may use for
// inferred registers. The cell has no reset pin, so its reset is synchronous and folded into D.

module counter_tmr (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       en,
  output wire [3:0] count,
  output wire       tc_n,
  output reg  [3:0] count_rtl
);
  wire [3:0] q0, q1, q2;
  wire [3:0] vote;
  wire [2:0] tc;
  wire       en_rtl;

  // Vote each bit
  genvar b;
  generate
    for (b = 0; b < 4; b = b + 1) begin : g_vote
      (* keep *) op_maj3_1 u_vote (.A(q0[b]), .B(q1[b]), .C(q2[b]), .X(vote[b]));
    end
  endgenerate
  assign count = vote;

  // Three replicas of state and next-state logic
  counter_replica r0 (.clk(clk), .rst_n(rst_n), .en(en), .vote(vote), .q(q0), .tc(tc[0]));
  counter_replica r1 (.clk(clk), .rst_n(rst_n), .en(en), .vote(vote), .q(q1), .tc(tc[1]));
  counter_replica r2 (.clk(clk), .rst_n(rst_n), .en(en), .vote(vote), .q(q2), .tc(tc[2]));

  // Active-low terminal count, an inverted vote of the three replicas' own terminal counts
  (* keep *) op_mino3_1 u_tc (.A(tc[0]), .B(tc[1]), .C(tc[2]), .Y(tc_n));

  // Filter the enable of count_rtl
  (* keep *) op_tfilt_1 u_filter_rtl (.A(en), .X(en_rtl));

  // Count in op_tmrdff_1
  always @(posedge clk)
    if (!rst_n)
      count_rtl <= 4'd0;
    else if (en_rtl)
      count_rtl <= count_rtl + 4'd1;
endmodule

// One replica: its enable filter, an incrementer from the voted count, and its four registers
module counter_replica (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       en,
  input  wire [3:0] vote,
  output wire [3:0] q,
  output wire       tc
);
  wire [4:0] carry;
  wire [3:0] next;

  // Filter the enable. Each replica has its own filter, so a strike on one filter's output reaches one
  // replica and is outvoted. block/dont_touch.tcl keeps the flow from removing or resizing the filters,
  // whose Liberty function is a buffer's.
  (* keep *) op_tfilt_1 u_filter (.A(en), .X(carry[0]));

  genvar b;
  generate
    for (b = 0; b < 4; b = b + 1) begin : g_bit
      (* keep *) sg13g2_xor2_1 u_sum (.A(vote[b]), .B(carry[b]), .X(next[b]));
      (* keep *) sg13g2_and2_1 u_carry (.A(vote[b]), .B(carry[b]), .X(carry[b + 1]));
      (* keep *) sg13g2_dfrbpq_1 u_state (.CLK(clk), .D(next[b]), .RESET_B(rst_n), .Q(q[b]));
    end
  endgenerate
  assign tc = carry[4];
endmodule
