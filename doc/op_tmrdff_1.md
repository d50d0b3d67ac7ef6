# op_tmrdff_1

op_tmrdff_1 is a triple-redundant D flip-flop in one cell. Three positive-edge master-slave flip-flops capture D on the rising edge of CLK, and a majority voter drives Q from their three stored values, so a single upset in one replica does not reach Q.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data |
| Q | output | maj(state0, state1, state2) |
| VDD, VSS | supply | rails |

## Circuit

cells/op_tmrdff_1.cdl holds 78 transistors. Each replica has its own pair of clock inverters (ckn = !CLK, ckp = CLK). D enters the replica through a clocked inverter, which writes m = !D while CLK is low, so the D pin drives gates only and its capacitance does not depend on the latch state. The master inverter drives mb = D, which clocked-inverter feedback holds on m while CLK is high. The slave's transmission gate passes mb to the storage node state0, state1 or state2 while CLK is high, and the slave inverter (sn = !state) with clocked feedback keeps it while CLK is low. No node of one replica drives a device of another. The mirror voter reads state0 to state2 and drives qn = !maj(state0, state1, state2), and an output inverter drives Q.

| Devices | NMOS | PMOS |
|---|---|---|
| ckn inverter | 0.96 um | 0.42 um |
| ckp inverter | 0.42 um | 1.12 um |
| Clocked input, data and clock devices | 0.30 um | 0.40 um |
| Master inverter | 0.96 um | 1.24 um |
| Master feedback | 0.64 um | 0.84 um |
| Slave transmission gate and feedback | 0.42 um | 0.42 um |
| Slave inverter | 0.42 um | 0.64 um |
| Voter, stacks of two | 0.74 um | 1.12 um |
| Output inverter | 0.74 um | 1.12 um |

Every device has L = 0.13 um. The CDL gives the reason for each size. The sizes were chosen by bisecting setup and hold on the schematic and then on the extracted netlist at both corners, at the probe's transitions (0.0966 ns) and at the four extreme pairs of D and CLK transitions, against sg13g2_dfrbp_1's Liberty at the same transitions converted from 30/70 to 20/80 times as straight ramps. The skewed clock inverters start the master's close early, and the narrow clocked input and the large master inverter delay D, so that hold is no later than sg13g2_dfrbp_1's at every pair and both corners. The study that chose them ran outside the project with its own bench, and its figures are not part of any view. The characterised setup, hold and pulse widths are in the datasheet. The output inverter has the widths of sg13g2_dfrbp_1's Q inverter, and tests/test_register_drive.py compares the drive of the two.

An inverter of each replica in front of its master's transmission gate, as the plan first described it, found no layout in six device orders within the 85 sites, and it moved the hold of a falling D at a slow CLK by too little. The clocked input merges that inverter and the gate into one stage.

## Layout

The generator orders the cell group by group. Each latch pairs the transmission gate's N device with the feedback's P device of the same clock phase on one poly, and the other phase likewise, so no poly column carries two clock phases. The replicas lie side by side and the voter closes the row at the right. Nets that cross a contacted output column run as Metal2 trunks under LEF OBS. This cell needs Via1 of different nets on adjacent Metal2 tracks in one column, so its Metal2 tracks are spread to 0.415 um (see the user guide, Layout rules).

| Cell or composite | Width (sites) | Width (um) |
|---|---|---|
| op_tmrdff_1 | 79 | 37.92 |
| Area goal of op_tmrdff_1 | 85 | 40.80 |
| 3 x sg13g2_dfrbp_1 and the kit's smallest voter | 100 | 48.00 |
| 3 x sg13g2_dfrbpq_1 and the kit's smallest voter | 94 | 45.12 |

The width of op_tmrdff_1 is that of `make layout` with the CDL of this page. Against the two kit composites it is 21% and 16% narrower. Note that the kit registers carry an asynchronous reset (RESET_B), and sg13g2_dfrbp_1 also a complementary output Q_N, which op_tmrdff_1 does not have, so the comparison favours op_tmrdff_1 by the devices those features need.

## Separation of replicas

A particle strike collects charge in the diffusion near its track, so one strike must not upset two replicas. The script optra/layout/separation.py measures, from the source and drain Activ of the drawn layout (build/layout/op_tmrdff_1.diffusion.txt, written by `python -m optra layout`), the smallest distance between diffusion of one replica and diffusion of another.

| Nodes compared | Smallest distance | Closest pair |
|---|---|---|
| state0, state1, state2 | 9.785 um | state1 and state2 |
| every latch node (m, mb, sn, state) | 1.475 um | sn1 and m2 |

These figures are from `python -m optra.separation op_tmrdff_1` after `make layout` with the CDL of this page. The layout does not keep a minimum distance between replicas, and no charge-collection simulation has been run, so whether 1.5 um is enough for the mission's particle environment is not known.

## Views and sign-off

`make char` characterises op_tmrdff_1 on its extracted netlist at both corners (see the user guide, Characterisation) and writes it into lib/*.lib with an ff group, CLK to Q tables, setup and hold as one-point tables and min_pulse_width on CLK. verilog/op_tmrdff_1.v is generated from the typical Liberty file. It keeps the three state registers state0, state1 and state2 and drives Q with their majority, so a testbench can force one or two of them (tests/test_forcing.py). doc/datasheets/op_tmrdff_1.md gives CLK to Q, setup, hold, pulse width and energy per cycle against the kit composite.

Each constraint is written at the pair of D and CLK transitions, up to the 0.25 ns max_transition of CLK and D, that scans/op_tmrdff_1.toml found largest for it. `make char` confirms every scanned value with two runs from a clocked history (it passes and 1 ps less fails). When a value does not confirm, `make char` stops and names the digest that changed since the scan (extracted netlist, model section or bench settings), and you must run `python -m optra scan op_tmrdff_1` again and commit the file. tests/test_register_hold.py compares each hold of the scan with sg13g2_dfrbp_1's at the same transitions and corner.

`signoff run signoff/optra.toml` checks op_tmrdff_1 for drc, lvs, pex, abutment, lef, original, logic, liberty and arcs, judges its area against the goal op_tmrdff_1.area_um2, and routes four bits of it in the counter block (doc/block.md).

## Replica bench

The voted Q hides a replica that does not capture, so the replica bench (benches/replica.py, the [[bench]] replica of signoff/optra.toml) checks each replica on the extracted netlist at both corners. Clock edges load 0, capture 1 and capture 0, and state0, state1 and state2 must each hold the new value within 10% of the rail when CLK starts to fall and just before the next rising edge. Then a 50 fC double-exponential current pulse flips each state node in turn, at both stored values and with CLK high and low, and Q must stay within 10% of its rail while the node has moved by at least 90% of the supply.

| Figure | Row | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| smallest state level after a capture, share of the rail | replica_captured, at least 0.9 | 0.99986 | 0.999697 |
| smallest excursion of a pulsed node, share of the supply | replica_flipped, at least 0.9 | 1.13864 | 1.46538 |
| largest excursion of Q while one node is pulsed, share of the supply | replica_flip_q, at most 0.1 | 0.0123 | 0.0200 |

These figures are from `signoff sim signoff/optra.toml replica` on the working tree of commit e28dd78 with the bench added. Note that the states are judged at two instants and not throughout: just after CLK falls, a state at 1 dips to 0.83 of the rail for 0.2 to 0.4 ns at both corners, because it shares charge with the inner node of its feedback stack. The dip recovers before the next rising edge and never reached Q in the bench, but no study has yet shown whether a strike during the dip upsets the replica more easily.
