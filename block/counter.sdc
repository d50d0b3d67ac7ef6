# Triplicated counters: one clock, inputs and outputs at 20% of the period
#
# The period is 5 ns. In the routed block at the slow corner, the longest register-to-register path (CLK
# to Q, the voter, a replica's carry chain and its sg13g2_xor2_1) arrives 1.6 ns after the clock edge, and
# the worst path, from en through a replica's op_tfilt_1 (1.35 ns), its carry chain and op_mino3_1 to tc_n
# between the 1 ns port delays, keeps 0.68 ns of slack (doc/block.md).
current_design counter_tmr

set clk_name clk
set clk_period 5.0
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period [get_ports clk]
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
