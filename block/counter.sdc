# Triplicated counter: one clock, inputs and outputs at 20% of the period
#
# The period is 5 ns. At the slow corner the longest path (a register's CLK to Q, its voter, the carry
# chain of three sg13g2_and2_1 and an sg13g2_xor2_1, and the setup of the next register) takes about
# half of it, which leaves room for the clock tree and the routed wires; doc/block.md gives the slack
# of the routed block at both corners.
current_design counter_tmr

set clk_name clk
set clk_period 5.0
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period [get_ports clk]
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
