Design review
=============

The plan of the library was reviewed twice before the registers were drawn. Each finding below gives the case that fails without its fix, its severity, the fix that the library follows, and the test or run that covers it. Where that test or run does not exist yet, the last column names its row in signoff/pending, which CI prints on every run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The middle replica of op_tmrdff_1 needs about seven trunks where CLK, D, both clock phases, the master nodes and a state net cross it (eight in op_tmrdfr_1 with RESET_B). One Metal1 channel holds two to six, so a Metal1-only router cannot finish either register.
     - high
     - Nets that cannot cross in Metal1 run as horizontal Metal2 trunks under LEF OBS. Before it draws, the router compares the channel density with its capacity (every Metal1 track and every other Metal2 track) and stops with the density, the capacity and the crossing nets.
     - tests/test_route_capacity.py (a case at capacity and one a trunk past it). The drc and lvs of op_tmrdff_1 and op_tmrdfr_1 are pending as library:review:R1.
   * - R2
     - With trunks narrower than a Via1 landing, a landing breaks M1.b in clean cells, or no Metal1 pair sits at exactly M1.b, so a router spacing fault of 5 nm is invisible to DRC.
     - high
     - Trunks are a Via1 landing wide (0.21 um) on a 0.39 um pitch, so adjacent trunks are exactly M1.b apart.
     - The [[fault]] router_m1_space, which must fail drc:op_mino3_1, and tests/test_faults.py, which finds Metal1 pairs of two nets at exactly 0.18 um in op_mino3_1 and none closer.
   * - R3
     - The first budget left out constraint runs, side states, capacitance, leakage and process starts, and put CI at 70 to 88 minutes on two cores against a limit of 60.
     - high
     - Runs are counted per cell, arc, side state, constraint and corner. One ngspice process runs a whole table or bisection, the time step is fixed by comparison with a 1 ps run, and transients stop once settled.
     - Pending as library:review:R3 (a characterisation budget run on two cores, recorded in doc).
   * - R4
     - The sign-off time was estimated rather than counted, and its use of two cores is not documented.
     - medium
     - A whole signoff run is timed on two cores and the budget table is corrected from it.
     - Pending as library:review:R4.
   * - R5
     - Well and implant edges copied from notches inside sg13g2_dfrbp_1 (NWell at 1.74 um, pSD at 1.66 um) leave 0.30 um to the N diffusion of sg13g2_and2_1 and similar kit cells, against NW.d of 0.31 um.
     - medium
     - tech/measure_kit.py measures every edge at the sides of every kit cell (NWell at 1.75 um, pSD at 1.76 um). library.abuts adds sg13g2_and2_1, sg13g2_a21oi_1 and sg13g2_xnor2_1 to the abutment check.
     - signoff abutment, and tests/test_row_template.py, which measures the kit again and shows that the notch values inside sg13g2_dfrbp_1 differ from the edge values.
   * - R6
     - GDS is not committed, so a clean clone that lays out only the central cells cannot build the routed block.
     - medium
     - Every cell is laid out before the block, and the block reads the committed Liberty.
     - ``make test`` lays out every cell in cells/ before the sign-off run. The routed block does not exist yet, so this stays pending as library:review:R6.
   * - R7
     - op_tfiltdff_1's setup and hold lie outside a bisection bracket of fixed width, and a short hold pulse is removed by the filter.
     - medium
     - Brackets come from each cell's own delays, a bisection whose ends do not give one pass and one fail stops with an error, and the data input is held for one clock period before the edge.
     - Pending as library:review:R7.
   * - R8
     - A voted Q that feeds every replica's enable mux lets one transient on Q overwrite all three replicas.
     - medium
     - Each replica of op_tmrdfe_1 has its own voter, and Q is driven by an output stage.
     - Pending as library:review:R8.
   * - R9
     - The platform's default Metal2 pitch of 0.42 um in x misses the 0.48 um sites.
     - low
     - The block sets a 0.48 um Metal2 grid in x (tech/block_grid.toml), and each pin reaches two of its tracks.
     - The generator stretches every pin trunk until two tracks fit. Routing is judged by signoff routed, pending as library:review:R9.

Second review
-------------

The second review read the plan and the specification and ran no simulation. Every case concerns a register, the filter or characterisation, none of which exists yet, so each rule below is part of that part's description and each case has its own row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - One filter in front of op_tfiltdff_1's storage feeds all three masters, so a strike on its output just before the clock edge writes the wrong value into every replica.
     - high
     - Each replica has its own complete filter driven from the D pin, and the kit composite counts three filters.
     - Pending as library:review:S1.
   * - S2
     - A replica whose data input is tied off by mistake passes LVS, logic and timing, because the voter hides it.
     - high
     - An extracted-netlist bench checks, for every register, that all three states are right after each capture and that flipping each state at either value leaves Q unchanged. A one-replica fault is planted.
     - Pending as library:review:S2.
   * - S3
     - Setup, hold, recovery and removal judged on the voted Q accept a value at which one replica still misses the data.
     - high
     - A bisection step passes only if state0, state1 and state2 all settle, and CLK to Q is at most 10% above its value with ample setup and hold.
     - Pending as library:review:S3.
   * - S4
     - The filter rows do not say which pulse polarity they apply, so a filter that only removes high pulses can pass.
     - medium
     - Every filter row is run with high and low pulses, scaling each from its own polarity's width, and reports the worse.
     - Pending as library:review:S4.
   * - S5
     - A constraint taken at the middle input transition is optimistic for slow clock or data edges.
     - medium
     - Each cell's four extreme D and CLK transition pairs are scanned once, and CI bisects at the worst pair.
     - Pending as library:review:S5.
   * - S6
     - Clock energy is missing from Liberty when Q does not change, so block power is too low.
     - medium
     - Input-pin internal power comes from runs with Q constant, and its CLK part is taken off the CLK to Q energy.
     - Pending as library:review:S6.
