# Routed block

The routed block holds two triplicated 4-bit counters that together use every OPTRA cell with a Liberty view, placed and routed by the OpenROAD flow on the platform ihp-sg13g2 beside the kit's own cells. It shows that a router reaches every pin of the cells, that the result is clean in the kit's DRC and LVS, and how the two ways of triplicating a bit compare.

| Counter | Bits | Written as | Triplicated by |
|---|---|---|---|
| count | three sg13g2_dfrbpq_1 per bit, voted by op_maj3_1 | kit cells instantiated one by one | the RTL |
| count_rtl | one op_tmrdff_1 per bit | a plain register in an `always @(posedge clk)` block | synthesis, which maps the register to op_tmrdff_1 |

In count, every replica computes its next state from the voted count, and op_mino3_1 gives the active-low terminal count as an inverted vote of the three replicas' own terminal counts. count_rtl counts with the same enable and reset, and its RTL names no cell other than its enable filter. The count enable passes op_tfilt_1 before it reaches any register of either counter (see Enable filter).

You build the block with `make block`, after `make` has drawn the cells. The flow reads the committed LEF and Liberty views and the GDS just built, so the block does not wait for characterisation.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | clock, rising edge |
| rst_n | input | reset, active low, asynchronous for count and synchronous for count_rtl |
| en | input | count enable, filtered by op_tfilt_1 and then sampled on the rising edge |
| count[3:0] | output | the voted count of the kit replicas |
| tc_n | output | low when count is 15 and en is high |
| count_rtl[3:0] | output | the count held in op_tmrdff_1 |

## Enable filter

op_tfilt_1 passes A to X and removes pulses on A shorter than its filter width (about 0.7 ns). The block has four of them, one for each group of registers that computes its own next state.

| Instance | Feeds |
|---|---|
| r0.u_filter, r1.u_filter, r2.u_filter | the carry chain of its own replica of count (carry[0]) |
| u_filter_rtl | the enable logic that synthesis builds in front of count_rtl's op_tmrdff_1 |

The filters follow the triplication of count. A single filter in front of all three replicas would be a single point of failure, because a strike on its output just before the clock edge reaches every replica and writes the same wrong count into all three, which no voter can outvote. With a filter for each replica, such a strike upsets one replica, op_maj3_1 outvotes it, and the replica takes the voted count again at the next edge. Design review (doc/design_review.rst), section "Second review", finding S1, sets the same rule for op_tfiltdff_1. count_rtl's next-state logic exists once, so a strike on u_filter_rtl's output does no more harm than one anywhere else in that logic. It has a filter of its own so that the two counters share no net behind the filters. The en net in front of the filters is still shared, but a strike on it is a pulse at every filter's input, which each filter removes when it is shorter than the filter width.

Each filter adds its delay to the enable path, and Results gives it at both corners. Note that the SDC times en like every other input, 1 ns after the clock edge. The filter removes short pulses but does not synchronise en, so an en that can change at any time would also need a synchroniser behind the filters.

The Liberty function of op_tfilt_1 is a buffer's (X = A), so the flow would otherwise use the cell as a buffer or remove the filters as buffers. block/config.mk therefore lists op_tfilt_1 in DONT_USE_CELLS, which keeps it out of ABC's mapping and the resizer's buffering. Before the floorplan's timing repair, block/dont_touch.tcl (PRE_FLOORPLAN_TCL) marks the four instances dont_touch and connects their VDD and VSS pins, because the power grid's global_connect skips dont_touch instances and LVS would then find the filters' rails unconnected in the netlist. The flow inserts no input buffer on en, so the port drives the four filters directly.

## Registers from RTL

op_tmrdff_1 is the only flip-flop that synthesis may use for an inferred register. block/config.mk sets the flow's DFF_LIB_FILE to OPTRA's typical Liberty file, so Yosys's dfflibmap maps flip-flops with that file alone and never sees the kit's flip-flops. The Liberty file describes op_tmrdff_1 as a D flip-flop without reset (`ff (IQ,IQN)` with `next_state : "D"` and `clocked_on : "CLK"`), and dfflibmap turns each register bit into one op_tmrdff_1. The kit has no flip-flop without reset, so with the kit's Liberty file alone dfflibmap would take sg13g2_dfrbpq_1 with RESET_B tied high. With both files, as the flow passes them by default, dfflibmap also chooses op_tmrdff_1, which matches exactly, but a register with an asynchronous reset would then become a single sg13g2_dfrbpq_1. ABC still maps the logic with both Liberty files, and the replicas of count stay explicit instances with keep attributes.

op_tmrdff_1 has a single D, so a register mapped to it obeys these rules:

- The reset must be synchronous. Write it inside the clocked block (`if (!rst_n) count_rtl <= 0; else ...`), and Yosys folds it and the enable into the logic in front of D. A register with an asynchronous reset stops synthesis. With `always @(posedge clk or negedge rst_n)` for count_rtl, the flow's synthesis stops with "FF counter_tmr.count_rtl[1]$_DFFE_PN0P_ (type $_DFFE_PN0P_) cannot be legalized: dffs with async set or reset are not supported".
- The next-state logic exists once. The three storage nodes of each op_tmrdff_1 take the same D, so the cell votes out an upset in one of its replicas but not a transient in that logic.
- rst_n is a data input of count_rtl. Its setup and hold are checked at each op_tmrdff_1's D like any other input path.

## Synthesis check

After synthesis, block/check_synth.py reads the netlist and stops `make block` unless all of the following hold:

- exactly 12 sg13g2_dfrbpq_1 replicas (`--registers 12`) and 4 op_tmrdff_1 (`--tmrdff 4`),
- every inferred register is an op_tmrdff_1, and no cell is left as a Yosys primitive or an `always` block,
- no kit flip-flop or latch other than sg13g2_dfrbpq_1 appears,
- every voter has three distinct input nets,
- exactly 4 op_tfilt_1 (`--filters 4`), and en connects to nothing but their A pins (`--filtered en`).

The check tells an inferred register from an instantiated one by its instance name. Yosys names the cell that it maps from a register bit after the RTL register and the flip-flop type it inferred (count_rtl[2]$_SDFFE_PN0P_, a flip-flop with synchronous reset and enable), and an instantiated cell keeps its RTL path (r1.g_bit[2].u_state). The replica count leaves out cells with such names, so an inferred register mapped to sg13g2_dfrbpq_1 is reported by name and does not pass as a replica. A kit flip-flop that Yosys named otherwise would raise the replica count above 12 and fail as well. `make block` prints the result.

```
replica check: 12 registers and 5 voters with three distinct inputs each, 4 op_tmrdff_1 and no other inferred register, en through 4 op_tfilt_1 alone
```

tests/test_block.py runs the check on small netlists in tests/cases/. synth_tmrdff_missing.v lacks one op_tmrdff_1 and fails with "1 op_tmrdff_1 registers, 2 expected". synth_tmrdff_kit.v has one inferred register in sg13g2_dfrbpq_1 and fails with "inferred register \count_rtl[1]$_SDFFE_PN0P_ mapped to sg13g2_dfrbpq_1, not op_tmrdff_1". synth_filter_good.v gives each of three replicas its own op_tfilt_1 and passes. synth_filter_missing.v lacks replica r2's filter and fails with "2 op_tfilt_1 filters, 3 expected; en drives \r2.g_bit[0].u_carry (sg13g2_and2_1) at B, not through op_tfilt_1".

## Cells

The routed netlist holds these cells.

| Cell | Count | Role |
|---|---|---|
| sg13g2_dfrbpq_1 | 12 | three replicas of the four bits of count |
| op_maj3_1 | 4 | vote of each bit of count |
| sg13g2_xor2_1 | 13 | sum of each replica's incrementer (12), next state of count_rtl[0] (1) |
| sg13g2_and2_1 | 16 | carry of each replica's incrementer and its terminal count (12), synchronous reset of count_rtl (4) |
| op_mino3_1 | 1 | inverted vote of the terminal counts |
| op_tmrdff_1 | 4 | the four bits of count_rtl |
| op_tfilt_1 | 4 | enable filters of the three replicas of count and of count_rtl |
| sg13g2_xnor2_1, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_nand4_1 | 3, 1, 1, 1 | incrementer of count_rtl |
| sg13g2_buf_4 | 5 | clock tree |
| sg13g2_buf_16 | 2 | loads that clock tree synthesis adds to balance the leaves |
| sg13g2_buf_1 | 12 | input and output buffers of the flow (10, none on en), repeaters of rst_n (2) |
| sg13g2_fill_1, sg13g2_fill_2 | 2181 | fill |

## Results

The figures below come from `taskset -c 2-7 make block` on six cores, on a working tree of commit b204fc6 that held the enable filters of this page, with the LEF and Liberty files of op_tfilt_1 that `make views` had just copied to lef/ and lib/. The flow's own report gives the typical corner. block/sta_corners.tcl times the routed netlist with the flow's extracted parasitics at both corners, with the kit's and OPTRA's Liberty files of each corner, and its typical figures equal the flow's own. The slow corner uses the same parasitics as the typical one, because the flow extracts one corner only.

| Figure | Value |
|---|---|
| Die | 140.16 um by 140.22 um, 19653 um2 |
| Core | 100.32 um by 100.80 um, 20 um inside the die for the kit's power ring, and its rows cover 9859 um2 |
| Cell area and utilisation | 2027 um2, 20.6% of the core |
| Clock period | 5.0 ns |
| Setup slack, typ_1p20V_25C | 1.599 ns (the flow's report: 1.60 ns) |
| Hold slack, typ_1p20V_25C | 0.444 ns (the flow's report: 0.44 ns) |
| Setup slack, slow_1p08V_125C | 0.678 ns |
| Hold slack, slow_1p08V_125C | 0.704 ns |
| op_tfilt_1 delay from A to X, typ_1p20V_25C | 0.799 to 0.803 ns rising and 0.811 to 0.814 ns falling in the replicas, 0.838 ns and 0.841 ns in u_filter_rtl |
| op_tfilt_1 delay from A to X, slow_1p08V_125C | 1.351 to 1.357 ns rising and 1.317 to 1.322 ns falling in the replicas, 1.412 ns and 1.366 ns in u_filter_rtl |
| Worst register-to-register path, slow_1p08V_125C | count_rtl[0] to count_rtl[3], arrives 1.389 ns after the clock edge, 3.428 ns of slack |
| Longest register-to-register path into a replica, slow_1p08V_125C | arrives 1.648 ns after the clock edge at r2.g_bit[3].u_state, 3.443 ns of slack |
| Routed wire length | 1907 um |
| Sign-off | every item of `signoff run signoff/optra.toml --only routed` passes: op_maj3_1, op_mino3_1, op_tfilt_1 and op_tmrdff_1 used as drawn, the kit's KLayout DRC finds no violation, LVS matches 1164 devices |

The worst setup path at both corners runs from the en input through r0.u_filter, r0's carry chain and op_mino3_1 to tc_n, with the 1 ns input and output delays of the SDC. Of the 1.40 ns that this path spends inside the block at typ_1p20V_25C the filter takes 0.80 ns, and of 2.32 ns at slow_1p08V_125C it takes 1.35 ns. block/sta_corners.tcl reads each filter's delay on the latest rising and falling paths through its X. u_filter_rtl is slower than the replicas' filters because it drives four gate inputs (20 fF) and each of them two (10 fF). The core is far larger than the cells need, because the kit's power grid wants a core of 100 um or more.

## Cost of a bit

The table compares the two kinds of bit in the same run. Storage is the registers and, for count, the voter. Next-state logic is each kind's own incrementer, enable and reset. The enable filters belong to no bit (4 cells, 116.12 um2, 64 sites). The figures are the mean over the four bits, and the slacks are the worst at the D pins of each kind's registers, which now come from en through the filters.

| Figure per bit | sg13g2_dfrbpq_1 replicas with op_maj3_1 | op_tmrdff_1 |
|---|---|---|
| Storage cells | 3 sg13g2_dfrbpq_1 and 1 op_maj3_1 | 1 op_tmrdff_1 |
| Storage area | 166.92 um2 | 143.34 um2 |
| Storage sites | 92 | 79 |
| Next-state logic | 3 sg13g2_xor2_1 and 3 sg13g2_and2_1, 70.76 um2 | 2.75 cells, 30.39 um2 |
| Next-state sites | 39 | 16.75 |
| Cell area | 237.68 um2 | 173.73 um2 |
| Placed sites | 131 | 95.75 |
| Routed wire length | 144.1 um | 61.8 um |
| Setup slack at D, typ_1p20V_25C and slow_1p08V_125C | 2.810 ns, 2.003 ns | 2.678 ns, 1.859 ns |
| Hold slack at D, typ_1p20V_25C and slow_1p08V_125C | 0.444 ns, 0.704 ns | 0.449 ns, 0.737 ns |

The four bits differ in logic and wire only.

| Bit | Replicas, sites | Replicas, wire | op_tmrdff_1, sites | op_tmrdff_1, wire |
|---|---|---|---|---|
| 0 | 131 | 159.2 um | 92 | 59.3 um |
| 1 | 131 | 183.9 um | 96 | 75.3 um |
| 2 | 131 | 137.0 um | 97 | 55.3 um |
| 3 | 131 | 96.2 um | 98 | 57.2 um |

Note that the replicas compute their next state three times, which also guards that logic, and that bit 3's sg13g2_and2_1 of each replica feeds only the terminal count. count_rtl has no terminal count.

`openroad -python -exit block/bit_figures.py build/block/6_final.odb` prints these figures from the routed design, and `make block` prints the slacks at D (build/block/sta_CORNER.txt). The script attributes every placed cell other than fill as follows:

- r0.g_bit[b].u_state, r1.g_bit[b].u_state, r2.g_bit[b].u_state and g_vote[b].u_vote are the storage of bit b of count, and the u_sum and u_carry of each replica's g_bit[b] are its next-state logic.
- An op_tmrdff_1 named count_rtl[b]$... is the storage of bit b of count_rtl. Synthesis gives count_rtl's logic anonymous names (such as _19_), so the script traces each op_tmrdff_1's D back through unnamed cells to a register, a port or a named cell. A cell reached from several bits would be shared equally between them, and in this run each one feeds a single bit.
- A one-input cell that the flow inserted belongs to the owner of the net it repeats, so the repeaters of rst_n count with the port buffers.
- The port buffers, the clock tree, the op_tfilt_1 enable filters and u_tc belong to no bit.

A net belongs to the owner of the cell that drives it. Its length is the centre-line length of its routed segments without vias, and the sum over every net (1907.4 um) agrees with the detailed router's total of 1907 um. A cell's area is its LEF size, and its sites are its width over the 0.48 um site.

![The routed block](block.png)

doc/block.png is written by `make picture` (block/picture.py) from build/block/6_final.gds with the platform's layer colours.
