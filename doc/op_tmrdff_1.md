# op_tmrdff_1

op_tmrdff_1 is a triple-redundant D flip-flop in one cell. Three positive-edge master-slave flip-flops capture D on the rising edge of CLK, and a majority voter drives Q from their three stored values, so a single upset in one replica does not reach Q.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data |
| Q | output | maj(state0, state1, state2) |
| VDD, VSS | supply | rails |

## Circuit

cells/op_tmrdff_1.cdl holds 70 transistors. Each replica has its own pair of clock inverters (ckn = !CLK, ckp = CLK), a master latch of a transmission gate with clocked-inverter feedback that is transparent while CLK is low, and a slave latch of the same kind that is transparent while CLK is high. The slave's inverter output is the storage node state0, state1 or state2. No node of one replica drives a device of another. The mirror voter reads the three slave nodes sn0 to sn2, which are the complements of state0 to state2, and drives Q directly, because !maj(!a, !b, !c) = maj(a, b, c).

| Devices | NMOS | PMOS |
|---|---|---|
| Clock, latch and state inverters | 0.42 um | 0.64 um |
| Transmission gates and feedback stacks | 0.42 um | 0.42 um |
| Voter, stacks of two | 0.74 um | 1.12 um |

Every device has L = 0.13 um. The voter has the sizes of op_mino3_1. sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 drive their Q from a single inverter of the same widths, so Q of op_tmrdff_1, driven through stacks of two, has about half their drive (tests/test_register_drive.py, a listed miss in signoff/pending). A voter with every device doubled in two fingers found no trunk assignment in the register's arrangement.

## Layout

The generator orders the cell group by group. Each latch pairs the transmission gate's N device with the feedback's P device of the same clock phase on one poly, and the other phase likewise, so no poly column carries two clock phases. The replicas lie side by side and the voter closes the row at the right. Nets that cross a contacted output column run as Metal2 trunks under LEF OBS. This cell needs Via1 of different nets on adjacent Metal2 tracks in one column, so its Metal2 tracks are spread to 0.415 um (see the user guide, Layout rules).

| Cell or composite | Width (sites) | Width (um) |
|---|---|---|
| op_tmrdff_1 | 77 | 36.96 |
| Area goal of op_tmrdff_1 | 85 | 40.80 |
| 3 x sg13g2_dfrbp_1 and the kit's smallest voter | 100 | 48.00 |
| 3 x sg13g2_dfrbpq_1 and the kit's smallest voter | 94 | 45.12 |

The width of op_tmrdff_1 is that of `make layout` on commit 336bf1c. Against the two kit composites it is 23% and 18% narrower. Note that the kit registers carry an asynchronous reset (RESET_B), and sg13g2_dfrbp_1 also a complementary output Q_N, which op_tmrdff_1 does not have, so the comparison favours op_tmrdff_1 by the devices those features need.

## Separation of replicas

A particle strike collects charge in the diffusion near its track, so one strike must not upset two replicas. The script optra/layout/separation.py measures, from the source and drain Activ of the drawn layout (build/layout/op_tmrdff_1.diffusion.txt, written by `python -m optra layout`), the smallest distance between diffusion of one replica and diffusion of another.

| Nodes compared | Smallest distance | Closest pair |
|---|---|---|
| state0, state1, state2 | 10.420 um | state0 and state2 |
| every latch node (m, mb, sn, state) | 1.405 um | state0 and m2 |

These figures are from `python -m optra.separation op_tmrdff_1` after `make layout`, on commit 336bf1c. The closest pair of latch nodes lies where replica 0's state inverter meets replica 2's master latch. The layout does not yet keep a minimum distance between replicas, and no charge-collection simulation has been run, so whether 1.4 um is enough for the mission's particle environment is not known.

## Views and sign-off

`signoff run signoff/optra.toml` checks op_tmrdff_1 for drc, lvs, pex, abutment, lef and original, and judges its area against the goal op_tmrdff_1.area_um2. op_tmrdff_1 has no Liberty, Verilog model or datasheet yet, because the characteriser handles combinational cells only. Its logic, liberty and arcs items, those views and its use in the routed block are rows of signoff/pending.
