Design review
=============

The plan of the library was reviewed twice before the registers were drawn, a third time after the first landing together with an OpenROAD run on the landed cells, and a fourth time after op_tmrdff_1 was drawn. Each finding below gives the case that fails without its fix, its severity, the fix that the library follows, and the test or run that covers it. Where that test or run does not exist yet, the last column names its row in signoff/pending, which CI prints on every run.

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
     - tests/test_route_capacity.py (a case one trunk past the capacity of seven Metal1 and seven Metal2 tracks is refused; the case at capacity is a listed miss). The capacity check also counts the nets across each contacted output column, where only the Metal2 tracks pass (a case at that capacity and one a net past it). It further counts, over each column, the nets that must run in Metal2 because they cross another net's output column anywhere (tests/test_register_route.py, a case at the seven Metal2 tracks and one a net past them). op_tmrdff_1 lays out in 77 sites with its long nets in Metal2 and passes signoff drc, lvs, lef and abutment (doc/op_tmrdff_1.md). An early register with two clock pairs per replica (tests/cases/tmrdff_two_clock_pairs.cdl) stops with its density, capacity and the nets that must run in Metal2 (tests/test_layout.py). op_tmrdfr_1 is not drawn yet, so the row stays pending as library:review:R1.
   * - R2
     - With trunks narrower than a Via1 landing, a landing breaks M1.b in clean cells, or no Metal1 pair sits at exactly M1.b, so a router spacing fault of 5 nm is invisible to DRC.
     - high
     - Trunks are a Via1 landing wide (0.21 um) on a 0.39 um pitch, so adjacent trunks are exactly M1.b apart.
     - The [[fault]] router_m1_space lets the column placement keep Metal1 of two nets in different columns 5 nm closer than M1.b. op_mino3_1 is still drawn, with the landing of B's gate strap 0.175 um from the Y trunk, and signoff drc fails op_mino3_1 on M1.b. tests/test_faults.py finds Metal1 of two nets side by side at exactly M1.b in the clean op_mino3_1, the cell that the fault entry names, and no pair closer. Trunks 5 nm closer than M1.b are a unit test in tests/test_faults.py, which expects each voter to stop with "keeps 0 access points" and leave no GDS, because a pin's landings then sit 0.175 um from the trunk on the next track. The router's own Metal1 space inside a column is not a fault target, because trunks, straps and gate contacts lie on the track pitch, and 5 nm less of it changes no drawn cell.
   * - R3
     - The first budget left out constraint runs, side states, capacitance, leakage and process starts, and put CI at 70 to 88 minutes on two cores against a limit of 60.
     - high
     - Runs are counted per cell, arc, side state, constraint and corner. One ngspice process runs a whole table or bisection, the time step is fixed by comparison with a 1 ps run, and transients stop once settled.
     - doc/budget.md, from ``make budget``: the run counts of every cell, arc, side state and corner, a study of the maximum step and ngspice's tolerances against a 1 ps, reltol 1e-4 reference on both voters and on op_tmrdff_1's CLK to Q, a comparison of register points started from a settled state and from the clock edges that load it, a characterisation timed on two cores and a projection of the whole library on one measured basis. The section "Projection of the whole CI" of doc/budget.md projects every stage of CI for the ten cells from the files of one two-core CI run (commit ec04741): characterisation 22.2 minutes and the whole run 38.1 minutes on two cores (``python -m optra.char.budget``, tests/test_budget.py).
   * - R4
     - The sign-off time was estimated rather than counted, and its use of two cores is not documented.
     - medium
     - A whole signoff run is timed on two cores and the budget table is corrected from it.
     - doc/budget.md gives a whole ``signoff run`` timed on two cores and on all eight cores of the machine.
   * - R5
     - Well and implant edges copied from notches inside sg13g2_dfrbp_1 (NWell at 1.74 um, pSD at 1.66 um) leave 0.30 um to the N diffusion of sg13g2_and2_1 and similar kit cells, against NW.d of 0.31 um.
     - medium
     - tech/measure_kit.py measures every edge at the sides of every kit cell (NWell at 1.75 um, pSD at 1.76 um). library.abuts adds sg13g2_and2_1, sg13g2_a21oi_1 and sg13g2_xnor2_1 to the abutment check.
     - signoff abutment, and tests/test_row_template.py, which measures the kit again and shows that the notch values inside sg13g2_dfrbp_1 differ from the edge values.
   * - R6
     - GDS is not committed, so a clean clone that lays out only the central cells cannot build the routed block.
     - medium
     - Every cell is laid out before the block, and the block reads the committed Liberty.
     - .ci/run lays out every cell in cells/, then runs ``make block`` with the committed Liberty before characterisation, and signoff routed passes on a clean clone.
   * - R7
     - op_tfiltdff_1's setup and hold lie outside a bisection bracket of fixed width, and a short hold pulse is removed by the filter.
     - medium
     - Brackets come from each cell's own delays, a bisection whose ends do not give one pass and one fail stops with an error, and the data input is held for one clock period before the edge.
     - tests/test_sequential.py (brackets that miss the root from either side stop with the cell, the constraint and both ends), and each register's bracket from its own CLK to Q. op_tfiltdff_1, whose filter delay needs the widest bracket, is not drawn yet, so the row stays pending as library:review:R7.
   * - R8
     - A voted Q that feeds every replica's enable mux lets one transient on Q overwrite all three replicas.
     - medium
     - Each replica of op_tmrdfe_1 has its own voter, and Q is driven by an output stage.
     - Pending as library:review:R8.
   * - R9
     - The platform's default Metal2 pitch of 0.42 um in x misses the 0.48 um sites.
     - low
     - The block sets a 0.48 um Metal2 grid in x (tech/block_grid.toml), and each pin reaches two of its tracks.
     - tests/test_access.py and tests/test_layout.py count every pin's access points on the 0.48 um grid, and the routed block, whose tracks block/make_tracks.py sets from tech/block_grid.toml, passes signoff routed.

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
     - The replica bench of signoff/optra.toml (benches/replica.py, rows replica_captured, replica_flipped and replica_flip_q at both corners; tests/test_replica.py) and the fault tmrdff_dead_replica, which holds replica 2's data input low and fails replica_captured while signoff logic still passes. The plan ties that input to VSS, which the generator cannot draw; signoff/pending lists the difference as library:fault:tmrdff_dead_replica.
   * - S3
     - Setup, hold, recovery and removal judged on the voted Q accept a value at which one replica still misses the data.
     - high
     - A bisection step passes only if state0, state1 and state2 all settle, and CLK to Q is at most 10% above its value with ample setup and hold.
     - tests/test_sequential.py (a case with one slow replica, where the voted Q alone would accept a shorter setup) and op_tmrdff_1's constraints in signoff arcs.
   * - S4
     - The filter rows do not say which pulse polarity they apply, so a filter that only removes high pulses can pass.
     - medium
     - Every filter row is run with high and low pulses, scaling each from its own polarity's width, and reports the worse.
     - The filter bench tfilt of signoff/optra.toml (benches/tfilt.py) bisects the width of high pulses on a low input and of low pulses on a high input, and the rows tfilt_width, tfilt_short_removed and tfilt_long_passed take the smaller width, the larger short-pulse excursion and the smaller long-pulse excursion at both corners. tests/test_tfilt.py picks each in both orders and compares the width with a sweep of pulse widths.
   * - S5
     - A constraint taken at the middle input transition is optimistic for slow clock or data edges.
     - medium
     - Each cell's four extreme D and CLK transition pairs within max_transition are scanned once, and CI confirms the value at the worst pair.
     - scans/op_tmrdff_1.toml, made by ``python -m optra scan`` outside CI. ``make char`` confirms the value at the pair it found largest and stops on a missing or garbled scan and on a value that does not confirm (tests/test_sequential.py).
   * - S6
     - Clock energy is missing from Liberty when Q does not change, so block power is too low.
     - medium
     - Input-pin internal power comes from runs with Q constant, and its CLK part is taken off the CLK to Q energy.
     - The internal power of CLK from runs with Q constant at D = 0 and D = 1 in lib/*.lib, signoff arcs on the input-pin energy, and tests/test_sequential.py, which compares the clock energy with a run of three clock cycles.

Third review and the first block run
------------------------------------

OpenROAD's ``pin_access`` on a row of the first landed cells found T1. The other cases come from a reading of the changed plan with one Yosys synthesis and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - OpenROAD's ``pin_access`` on three copies of each landed cell stops with no access point for op_maj3_1's A (B on the platform's own tracks), because the internal NMAJ Metal2 trunk ran over pin B and 0.185 um above pin A. The old unit test counted grid tracks crossing a pin and ignored the cell's own Metal2.
     - high
     - Access points are defined with their landings and free Metal2 segments. The router reserves every pin's landings against other nets' Metal2 before it assigns Metal2 trunks, straps a gate contact to a trunk on another track in Metal1, and stops a cell whose pin keeps fewer than two access points. op_maj3_1 now runs NMAJ on Metal1 with a strap at its output inverter and is 11 sites wide (limit 11).
     - tests/test_access.py (landing at and one step inside M1.b, trunks at and one step inside M2.b, a trunk over the pin, a pin with one point, a pin with no shape, the reservation, a cell left without GDS), tests/test_layout.py (two or more access points on every pin of every cell), and the routed block, whose detailed routing reaches every pin and passes signoff routed. The first routed block also showed that a router cut laid a grid step beside a cell's own Via1 on a pin merges into one cut that breaks V1.a, so every LEF now lists the cell's Via1 cuts under OBS.
   * - T2
     - A landing that keeps only M2.b from two trunks 0.71 um apart leaves 0.058 um2 of Metal2 under a stacked Via2, against M2.d's 0.144 um2.
     - high
     - Each access point holds a free Metal2 segment of at least M2.d / M2.a (0.72 um) on its track.
     - tests/test_access.py (a segment of exactly 0.72 um between two trunks keeps the point, 5 nm less loses it, with either trunk moved), and signoff routed on the counter block.
   * - T3
     - Setup and hold judged by CLK to Q cannot be judged where Q must not change (hold on DE, removal on RESET_B), so both ends of the bracket fail.
     - high
     - Where the expected value is the old state, the three states keep it and Q stays within 10% of its rail.
     - Pending as library:review:T3.
   * - T4
     - Input-pin energy runs with Q constant stop at once under the "output settled" rule and miss switching inside the filters.
     - medium
     - Such runs stop when the supply current returns near leakage, never before the slowest internal path.
     - The input-pin runs of optra/char/sequential.py stop when the supply current is back within 1% of its peak and never before CLK to Q (tests/test_sequential.py), and signoff arcs on the input-pin energy.
   * - T5
     - Yosys merges replicas with equal inputs, so a 4-bit counter keeps 4 of its 12 flip-flops and each voter gets one net on all three inputs, while routed still passes.
     - high
     - Keep attributes on replica registers and next-state logic, and a post-synthesis count of registers and distinct voter inputs.
     - block/counter.v instantiates the replicas cell by cell with keep attributes; block/check_synth.py runs after synthesis in ``make block``, and tests/test_block.py holds its cases (a register short, a voter with two equal inputs for each pair, a missing and a garbled netlist).
   * - T6
     - The budget used the 10 ps step's cost although 10 ps was 0.7 ps off a 2 ps step, outside the 0.5 ps rule.
     - medium
     - The budget is computed at the step the rule selects, and the extreme-transition scan runs outside CI with its result committed against the layout digest.
     - ``make budget`` selects the step and tolerances (5 ps, reltol 3e-3) by comparison with a 1 ps, reltol 1e-4 reference and stops when optra.char uses others. doc/budget.md gives the cost measured at that setting. The scan belongs to S5 and is pending as library:review:S5.

Fourth review, after the register was drawn
-------------------------------------------

An ngspice probe of op_tmrdff_1's extracted netlist (function, CLK to Q, setup and hold judged on all three states, energy, 1 pC strikes and critical charge) found P1 to P3. The probe ran outside the project. U1 to U4 come from a reading of the requirements and the changed plan, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - D drives the diffusion of the three master transmission gates directly, so the pin's capacitance depends on the latch state and noise on D reaches the latch.
     - high
     - Every input pin drives gates only. D reaches each replica's master through an inverter of that replica.
     - cells/op_tmrdff_1.cdl feeds D to each replica's clocked input stage, whose devices D drives by their gates only (an inverter in front of the transmission gate found no layout within 85 sites). signoff lvs of op_tmrdff_1 against that CDL, and D's capacitance in signoff arcs.
   * - P2
     - Hold of a rising D is +67 ps (typical) and +95 ps (slow) at 0.0966 ns transitions, against -77 ps and -119 ps for sg13g2_dfrbp_1 (the kit's table read at 1.5 times these transitions, because the kit measures slew from 20% to 80%), because each replica's two clock inverters close the master late.
     - high
     - The D path is sized so that hold is no later than sg13g2_dfrbp_1's at the same transitions at every corner, and the setup it costs is stated.
     - The hold bisection of ``make char`` and tests/test_register_hold.py, which compares each hold of op_tmrdff_1 with sg13g2_dfrbp_1's at the same D and CLK transitions at both corners.
   * - P3
     - Q is pulled through stacks of two at the widths of sg13g2_dfrbp_1's single output inverter, so it has half that cell's drive.
     - medium
     - The mirror gate reads the storage nodes and drives an output inverter of NMOS 0.74 um and PMOS 1.12 um.
     - tests/test_register_drive.py, which finds Q's weakest path to each rail as wide as sg13g2_dfrbp_1's, and the CLK to Q tables in signoff arcs.
   * - U1
     - A constraint written as a scalar is simulated by signoff at its own quick transitions. A value bisected at the worst pair of transitions is far too large there, so the cell is still clean 30% short of it and the arcs check fails. Block STA would also apply the worst value at every slew.
     - high
     - Each constraint is a one-point table whose index gives the D and CLK transitions it was bisected at.
     - op_tmrdff_1's setup and hold are one-point tables (lib/*.lib), which signoff arcs simulates at their own transitions.
   * - U2
     - The hold goal "at or below zero" cannot be met at the worst pair of transitions, where sg13g2_dfrbp_1 itself gives +149 ps (typical, its table read at 1.5 times the transitions) for a falling D at D 0.01 ns and CLK 1.0 ns. One inverter on D moves the late edge by only about 20 ps.
     - medium
     - The goal is a hold no later than sg13g2_dfrbp_1's at the same pair of transitions and corner, and the D path is sized against the measured hold.
     - tests/test_register_hold.py, at every pair of transitions in scans/op_tmrdff_1.toml at both corners.
   * - U3
     - The budget counted one 8 ns run for each register table point, where both Q edges are needed, left out the pulse-width bisections and used typical-length runs at the slow corner. Five registers drawn one after another take several minutes, and tests/test_layout.py drew every cell again.
     - medium
     - The projection is recounted on one measured basis with every bisection and the measured slow-corner lengths. Cells are drawn in parallel, once a run, and the tests read build/.
     - doc/budget.md, from ``make budget``, recounts the projection with both Q edges at every register table point, 45 bisections a corner including the pulse widths, and each corner's measured transient length. ``make layout`` draws each out-of-date cell once, in parallel, and ``make char``, ``make test`` and ``make budget`` reuse the drawing (tests/test_make.py). The unit tests read build/layout/NAME.pickle (tests/conftest.py). The two-core CI stage times are in doc/budget.md.
   * - U4
     - With D inverted at each replica's input, feeding the voter from today's state nodes (the slave inverters' outputs) gives Q = !D.
     - low
     - state0 to state2 name the nodes that hold D's value after capture, which with D inverted are the slave's transmission-gate side, and the voter reads them.
     - signoff logic of op_tmrdff_1 at both corners, on its Verilog model and Liberty function.

Fifth review, after the register was characterised
---------------------------------------------------

A reading of the register characteriser found Q1, Q2, Q4 and Q5. An extracted-netlist probe of op_tmrdff_1 with the old state loaded by clock edges found Q3. A count of the run's own timing file found V1, and a reading of the requirements and the changed plan found V2 to V4.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A table run stops once the output passes 99% of its swing, so VDD has delivered 0.99 C vdd squared to the load, and the whole C vdd squared was taken off. An RC charging 0.3 pF at 1.2 V with no other current gave -4.3 fJ where 0 is right.
     - high
     - Only the charge that VDD delivered into the load before the run stopped, times vdd, is taken off, in the voters' tables, the register's CLK to Q tables and the register bench of ``make budget``.
     - tests/test_measure.py: a synthetic RC record that charges 0.3 pF to 99% gives 0 within 0.01 fJ (taking off the whole C vdd squared gives -4.32 fJ), and one with 2 fC drawn beside it gives 2.4 fJ. signoff arcs on the energy of every cell.
   * - Q2
     - No run has D change while CLK is high, so the write of the three masters at the next CLK fall is in no Liberty group.
     - medium
     - A run of each CLK transition has CLK fall after D moved away from Q while CLK was high, and its energy is CLK's fall_power in the states where the next state differs from Q.
     - tests/test_sequential.py: the CLK groups of a made-up view, and a run of several clock cycles with D toggling against the sum of the Liberty energies of its events, within 5%.
   * - Q3
     - From a start loaded by clock edges, op_tmrdff_1 at its typical falling-D hold of 48.8 ps leaves state0 at the wrong value while Q is right, up to 4 ps past it. The ``.ic`` start that bisected it holds the latch nodes' charge differently.
     - high
     - Every setup, hold and pulse-width step starts from a clocked history: a CLK edge loads the old value, CLK stays high and then low for half a period each, and D holds its value before the edge under test for about a period.
     - tests/test_sequential.py: the clocked steps' waveforms, and tests/cases/ic_start_hold.toml, a falling-D hold at D 0.01 ns and CLK 0.25 ns where the ``.ic`` start passes and the clocked history fails at -2 ps, and the scanned 1 ps passes with 0 ps failing. The sweeps of setup, hold and both pulse widths in their own decks with the clocked history agree with the scan within 3 ps.
   * - Q4
     - A register whose setup under the 10% push-out rule lies beyond CLK to Q plus half of each ramp stops with "the bracket ends do not give one fail and one pass".
     - medium
     - An end on the wrong side doubles the bracket, at most twice, before the bisection stops with the cell, the constraint and both ends.
     - tests/test_sequential.py: made-up judges whose boundary lies below and above the first bracket, one beyond every widening, one that never passes, and a pulse width whose shortest pulse passes.
   * - Q5
     - No pin carries max_transition, so STA applies a constraint bisected at 1.0 ns to a 1.5 ns transition without a warning.
     - medium
     - Every input carries max_transition and every output max_capacitance (CLK and D of a register as in V2).
     - tests/test_sta_limits.py, where OpenSTA reports a violation for 0.4 ns and 0.26 ns on D and none for 0.24 ns, and the Liberty tests of the limits.
   * - V1
     - Re-bisecting every constraint in CI takes 31 to 35 minutes of characterisation for ten cells, and pulse-width bisections carry 72% of the bisection time.
     - high
     - CI confirms each committed constraint with two runs from a clocked history (the value passes and 1 ps less fails) and does not bisect.
     - tests/test_sequential.py (the confirmation in both directions, and ``make char``'s plan of confirmation jobs), and the two-core characterisation stage time in doc/budget.md.
   * - V2
     - A one-point constraint taken at the 1.0 ns extremes is applied by STA at every slew; read from the kit register's own tables it is 111 to 197 ps later in hold and 282 to 347 ps larger in setup than at 0.1 ns.
     - high
     - CLK and D carry max_transition 0.25 ns, and the scan's extreme pairs lie within that range. The register datasheet gives each constraint at the written pair and at 0.0966 ns beside sg13g2_dfrbp_1's.
     - The Liberty limits (signoff liberty) and tests/test_sta_limits.py; tests/test_datasheet.py for the datasheet rows.
   * - V3
     - A scan keyed on the layout digest alone stays "fresh" after a bench change that moves every constraint, and nothing names the cause.
     - medium
     - The scan records digests of the extracted netlist, each corner's model section and the bench settings, and a confirmation that fails names the one that changed.
     - tests/test_sequential.py: a failed confirmation with the netlist, a model section, the bench settings or nothing changed, and the digests of the bench settings and of each corner's models.
   * - V4
     - Master-write conditions on D and Q alone charge a write where none happens (op_tmrdfe_1 with DE = 0, op_tmrsdff_1 in scan shift, op_tmrdfr_1 in reset) and miss one where SCD differs from Q.
     - medium
     - CLK's conditions come from each register's next-state function, and each pin's groups cover every state of the other inputs and Q exactly once.
     - tests/test_sequential.py: the states that write for the next-state functions of op_tmrdff_1, an enabled register and a scan register, and the coverage of every pin's groups in a made-up view.
