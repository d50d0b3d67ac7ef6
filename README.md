# OPTRA

OPTRA turns a hand-written transistor netlist into an IHP SG13G2 standard cell that abuts the kit's sg13g2_stdcell rows. Its first library holds majority voters and triple-redundant registers for a satellite payload that today builds each triplicated register from three sg13g2_dfrbp_1 cells and loose voters.

The CDL in cells/ is both the generator's input and the LVS reference. The generator orders the devices by Euler paths of the N and P diffusion graphs, routes them in a Metal1 channel with Metal2 trunks for nets that cannot cross in Metal1, and writes a GDS file, a LEF macro and a digest of each layout.

## Commands

You need Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, Netgen, ngspice, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts in `$FLOW_HOME`, Icarus Verilog (for the Verilog model tests), and the sign-off command `signoff`, which the project uses for every DRC, LVS, extraction and abutment check. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that the rows of signoff/pending are still open.

| Command | What it does |
|---|---|
| `make` | builds the library: build/gds/NAME.gds, build/lef/NAME.lef, build/layout/NAME.diffusion.txt (source and drain Activ with their nets), build/layout/NAME.pickle (the drawn layout, which the unit tests read) and build/layout/digests.txt for every cells/NAME.cdl |
| `make layout CELLS="op_mino3_1"` | draws only the named cells, and writes build/layout/digests.txt from every cell drawn so far |
| `make test` | builds the library, the routed block, the characterisation and the datasheets where they are out of date, runs the unit tests and then `signoff run signoff/optra.toml` |
| `make unit` | builds and runs the unit tests only |
| `make block` | places and routes the triplicated counter in block/ with the OpenROAD flow, checks its replicas after synthesis and reports its slack at both corners in build/block |
| `make char` | extracts every cell with `signoff extract` into build/extracted, simulates it in ngspice at both corners and writes build/lib/*.lib and build/verilog/*.v |
| `python -m optra scan op_tmrdff_1` | after `make`, bisects each constraint of a register at the four extreme pairs of D and CLK transitions (0.01 and 0.25 ns) and at 0.0966 ns, and writes scans/NAME.toml with digests of the extracted netlist, each corner's model section and the bench settings; run it outside CI and commit the file whenever `make char` says that a scanned value no longer confirms |
| `make datasheets` | writes build/datasheets/NAME.md and NAME.svg from the committed Liberty files |
| `make area` | writes build/area.md, which compares each cell's width with its kit composite, the narrowest network of kit cells with the same function, found by a search over the kit's Liberty functions; `python -m optra area --out doc/area.md` writes the committed page |
| `make budget` | chooses the maximum time step and ngspice's tolerances against a 1 ps reference, compares two starts of a register point, counts the ngspice runs, times characterisation on two cores and projects the whole library (doc/budget.md) |
| `make views` | copies the LEF files, digests, Liberty and Verilog just built over the committed ones, and writes doc/datasheets |
| `signoff sim signoff/optra.toml replica` | runs the replica bench (benches/replica.py) on op_tmrdff_1's extracted netlist at both corners, as `signoff run` does in its spec check. The bench clocks in a 1 and a 0 and reads state0, state1 and state2, then injects a double-exponential current pulse into one state node at a time, at both stored values with CLK high and with CLK low. It prints captured_min_frac, flipped_min_frac and flip_q_dev_frac with the case that set each, and the replica rows of signoff/optra.toml judge them |
| `python -m optra.separation op_tmrdff_1` | after `make`, the smallest distance between diffusion of two replicas' storage nodes (doc/op_tmrdff_1.md) |
| `make venv` | creates .venv with the pinned packages of pyproject.toml |

`make` and `make test` create .venv themselves when it is missing or older than pyproject.toml, so on a fresh clone `make` followed by `make test` is the whole set-up.

Each cell is drawn once and then only when its CDL, the rule table, the row template, the block grid or a module of the generator (optra/layout/*.py, optra/geometry.py, optra/netlist.py and optra/tech.py) is newer than its drawing, so `make char`, `make test` and `make budget` reuse what `make` drew. Out-of-date cells are drawn in parallel, one process for each core that the command may use (`nproc`, so `taskset` limits it), the largest netlist first. The unit tests run with pytest-xdist on the same number of workers, and tests of the committed cells read build/layout/NAME.pickle; a test stops with a message that names `make layout` when that file is missing or older than its inputs.

`make block`, `make char` and `make datasheets` work in the same way. Each runs and prints its stage line only when one of its inputs is newer than one of its outputs, and is silent otherwise (`make datasheets` then prints make's own up-to-date line). `make char` draws the library first, and `make block` draws the block's own cells when they are out of date.

| Command | Outputs | Inputs |
|---|---|---|
| `make block` | build/block/6_final.odb, 6_final.gds and sta_CORNER.txt | block/*, lef/*.lef, lib/*.lib, tech/block_grid.toml, build/gds/NAME.gds of op_maj3_1, op_mino3_1 and op_tmrdff_1 |
| `make char` | build/extracted/NAME.spice, build/lib/*.lib, build/verilog/NAME.v | build/gds/NAME.gds of each characterised cell, cells/*.cdl, scans/*.toml, signoff/optra.limits.toml, optra/char/*.py, optra/netlist.py, optra/tech.py |
| `make datasheets` | build/datasheets/NAME.md and NAME.svg | lib/*.lib, lef/*.lef, scans/*.toml, optra/char/*.py, optra/netlist.py, optra/tech.py |

`make test` depends on all three, because the unit tests read build/extracted and the sign-off run reads build/lib, build/datasheets and the routed block. A second `make test` therefore only runs the tests. The command line (optra/__main__.py) only parses arguments and is an input of no stage, so a change to it redraws and characterises nothing; the code that writes each stage's files lives in optra/layout/ and optra/char/.

The committed views in lef/, layout/, lib/, verilog/ and doc/datasheets/ are compared with the built ones by sign-off's `rebuilt` check, so run `make char` and `make views` and commit the result whenever a layout or the characteriser changes on purpose.

## Cells

| Cell | Function | Devices | Width |
|---|---|---|---|
| [op_mino3_1](doc/datasheets/op_mino3_1.md) | Y = !(AB + BC + CA) | mirror gate of ten devices, NMOS 0.74 um, PMOS 1.12 um | 8 sites |
| [op_maj3_1](doc/datasheets/op_maj3_1.md) | X = AB + BC + CA | op_mino3_1's gate and an output inverter, NMOS 0.96 um, PMOS 1.24 um | 11 sites |
| [op_tfilt_1](doc/datasheets/op_tfilt_1.md) | X = A, pulses on A shorter than the filter width (0.80 ns typical, 1.28 ns slow, with 0.06 ns edges and 5 fF on X) removed | two inverters of NMOS and PMOS 0.30 um with L = 0.65 um delay A, a guard gate of two-high stacks (NMOS 0.50 um, PMOS 1.00 um) switches only while A and the delayed A agree, a weak keeper holds its node, and an output inverter of NMOS 0.74 um, PMOS 1.12 um drives X | 16 sites |
| [op_tmrdff_1](doc/op_tmrdff_1.md) ([datasheet](doc/datasheets/op_tmrdff_1.md)) | Q = maj(state0, state1, state2), each a D flip-flop on the rising edge of CLK | three master-slave flip-flops of 22 devices each, op_mino3_1's mirror gate on the storage nodes and an output inverter, NMOS 0.74 um, PMOS 1.12 um | 79 sites |

The mirror gate's devices have the widths of the kit's two-high stacks (sg13g2_a22oi_1). The output inverter of op_maj3_1 uses the largest single finger of each row, which is a little stronger than sg13g2_inv_1. Every device has L = 0.13 um except op_tfilt_1's delay inverters. The widths are those of `make` on the commit that last changed the cells.

## Characterisation

Each cell is characterised on the netlist that `signoff extract` writes from its GDS, with the kit's ngspice models (cornerMOSlv.lib) at the two corners of signoff/optra.limits.toml (typ_1p20V_25C and slow_1p08V_125C). One ngspice process, with one thread, runs a whole 7 x 7 table of one arc in one side state in a control loop, and a pool of one worker a core runs the processes in a fixed order, so the results do not depend on the core count. Each process works in its own folder under build/char/.

| Figure | Method |
|---|---|
| Delay | 50% of the input to 50% of the output |
| Transition | 30% to 70% (rising), 70% to 30% (falling) |
| Input | straight ramp whose full swing takes the transition divided by 0.4 |
| Side states | every state of the other inputs that sensitises the arc; each table holds the slower, point by point |
| Non-unate arcs | one timing group of each sense, conditioned on its side state with `when` and `sdf_cond` (for a multiplexer's select, `!A0*A1` rising and `A0*!A1` falling), and a group without a condition, as the kit writes sg13g2_mux2_1. The group without a condition holds the slower of the two at every point |
| Time step, tolerances | 5 ps at most, reltol 3e-3, vntol 10 uV, abstol 100 pA, as `make budget` chose; each transient stops once the output is within 1% of its rail |
| Internal energy | charge from VDD times vdd from the input edge until the output settles, less leakage and, where VDD charges the load, less the charge that VDD delivered into it before the run stopped, times vdd |
| Operating points | found by gmin stepping from the start (`.options noopiter`) in the combinational cells' decks, because a failed first Newton attempt makes ngspice report "Too many iterations without convergence" when a later `stop when` ends the transient. A register's decks hold the latch nets by `.ic` and keep Newton's method first. A run whose log holds that line stops characterisation |
| op_tfilt_1 | its runs end only once the inner gate nets (the delay chain, the guard node and the keeper) are also within 1% of their rails, because they are still switching when X settles at light loads, and its decks set `gminsteps 10`, because at the slow corner dynamic gmin stepping reaches its operating point with A high only after a failed step. The filter width comes from the filter bench (`signoff sim signoff/optra.toml tfilt`) and is recorded in scans/op_tfilt_1.toml for its datasheet |
| Capacitance | charge over swing of a 0.06 ns ramp, the largest over the states of the other inputs |
| Leakage | power of every source, the inputs included, in every input state |

A register is characterised by its own jobs (optra/char/sequential.py), one ngspice process each, which Python drives run by run so that the bisections are steered from Python.

| Register figure | Method |
|---|---|
| Start | the operating point with `.ic` on the latch nodes at the old state, which the CDL gives; doc/budget.md compares it with a start that clocks the state in. Every setup, hold and pulse-width step then loads the old state again with a CLK edge, as a register in a block has it |
| CLK to Q | 7 x 7 tables of both Q edges over CLK transition and Q load, timing_type rising_edge |
| Setup, hold | bisection on a 1 ps grid of the D to CLK offset for each D edge. Each step is a clocked history: a CLK edge loads the old value, CLK stays high and then low for half a period each, and D holds the value before its edge under test for about a period. A step passes only if state0, state1 and state2 all end within 10% of the rail at the new value and CLK to Q is at most 10% above its value with ample margin. The bracket is the CLK to Q plus half of each ramp either side; an end on the wrong side doubles the bracket, at most twice, and a bracket that still does not give one pass and one fail stops the bisection |
| Scan and confirmation | `python -m optra scan` bisects every constraint at the four extreme pairs of D and CLK transitions within max_transition and at 0.0966 ns, outside CI. `make char` writes each constraint as a one-point table at the pair where the scan found it largest, after two runs confirm the scanned value (it passes and 1 ps less fails); when one does not confirm, it stops with the constraint, both results, the digests that changed since the scan and the command to run |
| Pulse width | the same bisection on the high and the low width of CLK, written as min_pulse_width on CLK. A pulse is an edge and the opposite edge that far apart at their 50% points, summed, so a pulse narrower than its ramp turns back before the far rail, as in signoff's own pulse runs. The shortest pulse tried is 1 ps |
| Energy | CLK with Q constant at D = 0 and D = 1 for both CLK edges, the CLK fall after D moved away from Q while CLK was high (the write of the three masters), D with CLK low and high, each run stopped when the supply current is back within 1% of its peak and never before CLK to Q; the CLK part is taken out of the CLK to Q energy. CLK's groups take their `when` conditions from the register's next-state function: where it equals Q both CLK edges leave Q still, and where it differs the CLK fall writes the masters and the CLK rise holds the clock part of the CLK to Q energy. Each pin's groups cover every state of the other inputs and Q exactly once, and the group without a condition holds the largest |
| Leakage | every state of CLK, D and the stored value |

`make char` stops when scans/NAME.toml is missing or cannot be read, and when a scanned value does not confirm.

CLK and D carry max_transition 0.25 ns, because STA applies each one-point constraint at every slew up to max_transition, and a block's clock tree and repaired data nets meet 0.25 ns. The CLK to Q tables keep the full index, the inputs of the other cells carry max_transition at the largest index, and every output carries max_capacitance at the largest load.

The index values are 0.01 to 1.0 ns and 1 fF to 0.3 pF, and the Liberty comment gives the reason. Verilog models are generated from the typical Liberty file, with the typical corner's delays at the middle grid point in their specify blocks. doc/datasheets/ holds one page for each cell with its kit composite's delay and energy read from the kit's own Liberty files. doc/budget.md gives the run counts, the study of the time step and tolerances, the comparison of register starts and the timing on two cores.

## Routed block

block/ holds two triplicated 4-bit counters with a count enable (en) and an active-low reset (rst_n). The first gives the voted count (count) and an active-low terminal count (tc_n). Each of its bits is held in three sg13g2_dfrbpq_1 registers and voted by op_maj3_1, every replica computes its next state from the voted count, and tc_n is op_mino3_1's inverted vote of the three replicas' own terminal counts. The replicas and their next-state logic are instantiated cell by cell with keep attributes, because Yosys merges replicas whose inputs are equal. en passes op_tfilt_1 before it reaches any register, through a filter of its own for each replica and one for the second counter, so that a strike on one filter's output upsets one replica only. Because op_tfilt_1's Liberty function is a buffer's, block/config.mk keeps it out of the flow's buffering (DONT_USE_CELLS), and block/dont_touch.tcl marks the filters dont_touch before floorplan and connects their supply pins, which the power grid's global_connect skips on dont_touch instances. The second counter (count_rtl) is a plain register with a synchronous reset, and synthesis maps each of its bits to op_tmrdff_1, because block/config.mk gives Yosys's flip-flop mapping OPTRA's Liberty file alone (DFF_LIB_FILE). block/check_synth.py then counts the replicas, the op_tmrdff_1 and the op_tfilt_1 of the synthesised netlist, and checks that every inferred register became op_tmrdff_1, that every voter has three distinct input nets and that en reaches nothing but the filters.

`make block` runs the OpenROAD flow in $FLOW_HOME on the platform ihp-sg13g2 with OPTRA's committed LEF and Liberty and its built GDS, with the tracks of tech/block_grid.toml (block/make_tracks.py) and with sg13g2_fill_1 and sg13g2_fill_2 as the only fill, because the kit's decap cells break M1.b beside them. The kit ships no tap cell, and every OPTRA and kit cell ties its wells under its rails, so the block has none. The flow writes build/block/6_final.odb and 6_final.gds, which sign-off's routed check takes through the kit's DRC and LVS, and block/sta_corners.tcl times the routed netlist with its extracted parasitics at both corners and prints each filter's delay. OPTRA_TYP_LIB and OPTRA_SLOW_LIB given to make replace OPTRA's Liberty files in the flow and in that timing. A missing OPTRA LEF, GDS or Liberty file stops the run before synthesis with the file's path, after the 6_final files of an earlier run have been removed. `openroad -python -exit block/bit_figures.py build/block/6_final.odb` prints the cell area, sites and routed wire length of each bit of both counters. doc/block.md describes the routed block and compares the two kinds of bit.

## Layout rules

Every dimension comes from tech/sg13g2_rules.toml, whose entries name the kit DRC rule they copy, and from tech/row.toml, which tech/measure_kit.py measures at the sides of every kit cell. Metal1 trunks are a Via1 landing wide (0.21 um) on a 0.39 um pitch, so adjacent trunks are exactly M1.b apart. Metal2 trunks have tracks of their own on a pitch of M2.a plus M2.b (0.41 um), from the lowest Metal1 track up, so adjacent Metal2 trunks are exactly M2.b apart. A gate whose contact cannot sit on its net's track is strapped to it in Metal1 inside its own column. The router assigns the most constrained net first and drops a choice as soon as another net is left without one.

A device may have any gate length on the 5 nm grid from the minimum of Gat.a1 and Gat.a2 (0.13 um) up, and the N and P devices of one gate column may differ in length; each is drawn at its own length, and a widened poly steps outside Activ (Gat.f). A shorter device stops the cell with the device and the rule. A pin's Metal1 trunk must be at least three contacted steps of minimum length long, so beside a long gate fewer columns suffice (tests/cases/lc_*.cdl).

Pins are labelled Metal1 shapes with at least two access points each. An access point is a Via1 on a vertical Metal2 track of the block's grid (0.48 um pitch, offset 0.24 um, tech/block_grid.toml) whose Metal1 landing lies on the pin and keeps M1.b from every other net, and whose track is free of other nets' Metal2 by M2.b along a segment of at least M2.d / M2.a (0.72 um) around the landing, so that the block router can stack a Via2 there. The router reserves the landings of every pin against other nets' Metal2 before it assigns Metal2 trunks, so no trunk runs over a pin or on the track beside it. A pin may itself run on a Metal2 trunk; it then keeps a Metal1 stub three columns long on the same track for its access points, and its Metal2 is part of its LEF port. After drawing, the generator counts the access points of every pin and stops with the pin and the shapes in the way when a pin keeps fewer than two. The generator stops with a message that names the file and line for a bad netlist, with the density, the capacity and the crossing nets for a channel it cannot route, and with the pin for a pin without access; it then leaves no GDS, LEF or digest of that cell. The capacity check counts every Metal1 and every Metal2 track at each boundary between columns, and only the Metal2 tracks across a contacted output column, whose strip no Metal1 trunk can cross. A net that crosses another net's contacted output column anywhere must run in Metal2 over its whole span, so the check also counts those nets over each column against the Metal2 tracks. It does not yet count the tracks that pins' access landings keep free, so a channel with many pins can pass it and still find no trunk assignment; the generator then stops with the density, the capacity and the nets that must run in Metal2.

Via1 cuts of different nets in one column stay more than V1.b apart (0.225 um), because the kit's Magic input grows Via1 by 0.11 um and shrinks it by 0.105 um, so that two cuts exactly 0.22 um apart become one contact there and join their nets in LVS. On the 0.41 um Metal2 pitch, adjacent tracks therefore cannot both take a Via1 in one column. Where no trunk assignment exists on that plan, the router tries a second one: Metal2 tracks spread to 0.415 um, which keeps seven tracks, and a Metal2 pin's stub allowed anywhere along its trunk over one of its terminals rather than only at its first terminal.

A cell too large for one order search is arranged group by group. A group holds the devices joined by diffusion nets other than the rails and the input pins. Its orders may pair an N and a P finger of different gates in a split column, with the poly cut between the rows and the N gate contacted below the P gate, or leave one row of a column empty, so that a latch's transmission gate and feedback share one poly for each clock phase. Each column's N contact lies below its P contact, so an order whose columns ask for a cyclic order of trunks (a column with a above b and another with b above a) is dropped. The arrangement, that is the sequence of groups and each group's order and direction, is then improved by a first-improvement descent from the netlist's own group sequence and from sequences grown from shared nets, within a fixed number of evaluations. It ranks arrangements by possible trunk orders and pin stubs, by the most Metal2 tracks one column needs (nets that must run in Metal2, and three tracks beside each pin's first terminal for its access points), and then by breaks and wire spans. Groups that meet share a diffusion column where their end nets agree row by row. tests/cases/tmrdff_two_clock_pairs.cdl, an early register with two clock pairs per replica, is arranged this way and then finds no trunk assignment.

## Layout

| Folder | Contents |
|---|---|
| optra/ | the command line (`python -m optra`), the netlist reader, the rule table and geometry that both packages use, optra/layout/ (the generator: diffusion, arrange, devices, place, route, access, cell, lef, and the replica separation) and optra/char/ (the characteriser: logic, char, measure, liberty, verilog, datasheet, budget) |
| tech/ | rule table, row template and its generator, block routing grid |
| cells/ | hand-written CDL of every cell |
| signoff/ | optra.toml, the locked optra.limits.toml, and pending |
| lef/, layout/ | committed LEF macros and layout digests |
| lib/, verilog/ | committed Liberty files of both corners and Verilog models |
| scans/ | each register's constraint scan at the extreme transition pairs, with the layout digest it was made on |
| block/ | the counter's RTL, SDC and flow configuration, make_tracks.py, check_synth.py, sta_corners.tcl, bit_figures.py and picture.py |
| benches/ | the project's own sign-off benches (replica.py for op_tmrdff_1, tfilt.py for op_tfilt_1) and common.py, their shared ngspice runner and command line |
| doc/ | design_review.rst, budget.md, block.md, op_tmrdff_1.md, datasheets/ |
| tests/ | unit tests, tests/cases/ (inputs written here), tests/fixtures/ (files from elsewhere), tests/faults/ (planted faults) |
