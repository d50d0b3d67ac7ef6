# Routed block

The routed block is a triplicated 4-bit counter that uses every OPTRA cell with a Liberty view, placed and routed by the OpenROAD flow on the platform ihp-sg13g2 beside the kit's own cells. It shows that a router reaches every pin of the cells and that the result is clean in the kit's DRC and LVS. Each bit is held in three sg13g2_dfrbpq_1 registers and voted by op_maj3_1, every replica computes its next state from the voted count, and op_mino3_1 gives the active-low terminal count as an inverted vote of the three replicas' own terminal counts.

You build it with `make block`, after `make` has drawn the cells. The flow reads the committed LEF and Liberty views and the GDS just built, so the block does not wait for characterisation.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | clock, rising edge |
| rst_n | input | asynchronous reset of every replica, active low |
| en | input | count enable, sampled on the rising edge |
| count[3:0] | output | the voted count |
| tc_n | output | low when the voted count is 15 and en is high |

## Cells

After synthesis, block/check_synth.py counts 12 registers and finds three distinct input nets on each of the 5 voters. The routed netlist holds these cells.

| Cell | Count | Role |
|---|---|---|
| sg13g2_dfrbpq_1 | 12 | three replicas of four bits |
| sg13g2_xor2_1 | 12 | sum of each replica's incrementer |
| sg13g2_and2_1 | 12 | carry of each replica's incrementer and its terminal count |
| op_maj3_1 | 4 | vote of each bit |
| op_mino3_1 | 1 | inverted vote of the terminal counts |
| sg13g2_buf_4 | 3 | clock tree |
| sg13g2_buf_1 | 8 | input and output buffers of the flow |
| sg13g2_fill_1, sg13g2_fill_2 | 2437 | fill |

## Results

The figures below come from the `make block` stage of `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 2029a2b. The flow's own report gives the typical corner. block/sta_corners.tcl times the routed netlist with the flow's extracted parasitics at both corners, with the kit's and OPTRA's Liberty files of each corner, and its typical figures equal the flow's own. The slow corner uses the same parasitics as the typical one, because the flow extracts one corner only.

| Figure | Value |
|---|---|
| Die | 140.16 um by 140.22 um, 19653 um2 |
| Core | 100.32 um by 100.80 um, 20 um inside the die for the kit's power ring; its rows cover 9859 um2 |
| Cell area and utilisation | 1067 um2, 10.8% of the core |
| Clock period | 5.0 ns |
| Setup slack, typ_1p20V_25C | 2.254 ns (the flow's report: 2.254 ns) |
| Hold slack, typ_1p20V_25C | 0.435 ns (the flow's report: 0.435 ns) |
| Setup slack, slow_1p08V_125C | 1.810 ns |
| Hold slack, slow_1p08V_125C | 0.691 ns |
| Longest register-to-register path, slow_1p08V_125C | arrives 1.608 ns after the clock edge, 3.446 ns of slack |
| Routed wire length | 1177 um |
| Sign-off | routed passes: both voters used as drawn, the kit's KLayout DRC finds no violation, LVS matches 678 devices |

The worst setup path at both corners runs from the en input through a replica's carry chain and op_mino3_1 to tc_n, with the 1 ns input and output delays of the SDC. The core is far larger than the cells need, because the kit's power grid wants a core of 100 um or more.

![The routed block](block.png)

doc/block.png is written by `make picture` (block/picture.py) from build/block/6_final.gds with the platform's layer colours.
