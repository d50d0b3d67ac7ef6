# Characterisation budget

CI must finish within 60 minutes on two cores, and characterisation is the largest part of that time. `make budget` measures what characterisation costs and projects the cost to the whole library of the plan. It chooses the simulator setting by comparison with a 1 ps reference, compares two ways of starting a register point, counts the ngspice runs of the voters, characterises both voters pinned to cores 0 and 1 with two workers, times op_tmrdff_1's CLK to Q table on the same cores, and projects the library from those measurements. Every ngspice process of the study runs pinned to cores 0 and 1 with one worker a core.

Every figure on this page comes from one `make budget` run on the working tree of commit c821173 with the changes of this study, on an 8-core virtual machine, unless a section names another run. The run keeps its files in build/budget/ (settings.csv, starts.csv, start_points.csv, counts.csv, char/timing.csv, register_timing.csv and projection.csv).

## Runs

One ngspice process runs one table: both input edges at each of the 49 grid points of one arc in one side state, 98 transients in a control loop. One more process per cell and corner runs the pin figures: each input rising and falling in every state of the other inputs (24 transients for a three-input cell) and the supply current in every input state (8 operating points).

| Cell | Arcs | Side states per arc | Processes per corner | Transients per corner | Operating points per corner |
|---|---|---|---|---|---|
| op_maj3_1 | 3 | 2 | 7 | 612 | 8 |
| op_mino3_1 | 3 | 2 | 7 | 612 | 8 |

Each transient stops once its output passes 99% of its swing, and a transient that runs to its 200 ns limit without doing so stops characterisation with an error. At both corners the two voters take 28 processes, 2448 transients and 32 operating points. build/budget/counts.csv lists every process with its counts, and `make budget` stops when the timed characterisation's own timing file reports other transient counts for any process.

## The register's runs

op_tmrdff_1 is characterised by ten ngspice processes a corner: one that runs the references shared by its constraints, one for each Q edge of the CLK to Q table (49 points, with the pin capacitance and the input-pin energy runs), one for each of the four setup and hold constraints, one for each of the two pulse widths, and one for the leakage of its eight states. The references process runs, at each CLK transition that a written constraint uses, CLK to Q with ample margin and the settling time for both values from the operating point, and a capture of each value from the clocked history. A constraint process does not bisect. It confirms the committed scan's value with two steps from the clocked history (the value passes and 1 ps less fails). Every process changes its sources and load with `alter` and parses the deck again (`reset`) only when the start changes, and the energy runs of each kind run from the slowest transition down, each starting as long as the slowest of its kind needed. The characterisation stage of the two-core CI run of commit 1a10f36 gave these counts in build/char/timing.csv.

| Corner | Transients | Simulated time (ns) | Core time (s) | Of which references (s) | Of which constraints (s) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 197 | 389.3 | 131.8 | 11.9 | 33.4 |
| slow_1p08V_125C | 197 | 499.8 | 111.7 | 15.0 | 25.5 |

That is 394 transients, 16 operating points and 244 core seconds for both corners, where the bisecting characterisation of commit 2a15de0 took 687 core seconds. A setup or hold confirmation takes 2 transients and a pulse width 3 or 4, and the 14 reference transients of a corner serve all six. No energy run was simulated twice. The scan (`python -m optra scan op_tmrdff_1`, 52 bisections at the four extreme pairs and at 0.0966 ns) runs outside CI. It took 4 min 37 s on six workers of the machine, 25 core minutes, before the references were shared.

## Simulator setting

The reference runs with a maximum time step of 1 ps and a relative tolerance (reltol) of 1e-4, and with ngspice's default vntol (1 uV), abstol (1 pA) and trtol (7). Each candidate setting repeats the reference's work, which is:

- the fastest grid point (0.01 ns, 1 fF) with both input edges, for every arc and side state of both voters at both corners,
- the whole table of each voter's first arc and side state (A to the output, with B = 0 and C = 1) at both corners,
- the CLK to Q of op_tmrdff_1 at the fastest grid point with both Q edges at both corners, from the settled start of the next section.

A setting passes when every delay and transition agrees with the reference within 0.5 ps and every energy at the fastest grid points within 1%. Each energy difference is taken as a share of the larger energy of the point's two edges, because the internal energy of op_mino3_1 for a rising Y lies between -1.5 fJ and 0.6 fJ at the fastest point of the typical corner, where a share of the value itself means nothing. The energies of the whole tables are not judged for the same reason.

The cost of a setting is the core time of its ngspice processes. The settings run interleaved job by job, so that a drift in the machine's speed falls on all of them alike. Three runs of one table deck on an otherwise idle core took 13.6 s, 14.5 s and 15.9 s, so core time cannot separate settings that differ by a few percent. Settings within 20% of the cheapest passing setting's core time therefore count as equally cheap, and among them the one with the fewest Newton iterations wins. ngspice prints the iteration count after each transient of the study.

| Setting | Core time (s) | Newton iterations | Worst delay difference (ps) | Worst transition difference (ps) | Worst energy difference (%) |
|---|---|---|---|---|---|
| 1 ps, reltol 1e-4 (reference) | 308.7 | 1942239 | | | |
| 5 ps, reltol 1e-4 | 97.9 | 452037 | 0.216 | 0.262 | 0.89 |
| 5 ps, reltol 1e-3 | 91.5 | 396210 | 0.216 | 0.261 | 0.89 |
| 5 ps, reltol 3e-3 | 87.7 | 369262 | 0.217 | 0.261 | 0.89 |
| 5 ps, reltol 1e-3, trtol 20 | 83.0 | 396210 | 0.216 | 0.261 | 0.89 |
| 5 ps, reltol 1e-3, vntol 10 uV, abstol 100 pA | 80.4 | 374565 | 0.216 | 0.261 | 0.89 |
| 5 ps, reltol 3e-3, vntol 10 uV, abstol 100 pA | 76.6 | 355496 | 0.217 | 0.261 | 0.89 |
| 10 ps, reltol 1e-3 | 66.9 | 220102 | 0.844 | 1.081 | 1.60 |
| 20 ps, reltol 1e-3 | 51.7 | 126147 | 1.202 | 5.211 | 6.92 |
| 50 ps, reltol 1e-3 | 41.4 | 67181 | 6.922 | 21.907 | 13.22 |
| No step limit, reltol 1e-3 | 38.1 | 36357 | 261.792 | 426.847 | 17.08 |

The study chooses 5 ps with reltol 3e-3, vntol 10 uV, abstol 100 pA and trtol 7, which optra.char now uses (`STEP_PS` and `OPTIONS`). `make budget` fails when the chosen setting differs from optra.char's. At 5 ps the step limit sets the time points, and the tolerances only change the Newton iterations at each of them. A separate ngspice run of the decks of op_maj3_1's first table at the slow corner, from an earlier run of the study, counted 33478 time points for each 5 ps setting. The six 5 ps settings reach the same worst differences within 0.001 ps, trtol 20 takes exactly the iterations of trtol 7, and the chosen setting takes 10% fewer iterations than ngspice's defaults and 16% less core time in this run. The step stays at 5 ps, because 10 ps misses the energy limit at op_maj3_1's fastest point (1.60%), the transition limit (1.08 ps) and the delay limit with the register's falling Q at the slow corner (0.84 ps). At 5 ps the worst delay difference is op_maj3_1's falling X for B at the slow corner, the worst transition difference its rising X for A at the typical corner, and the worst energy difference (0.89%) its falling X for B at the typical corner.

The decks before this study set reltol 1e-4 with an `option` line in the control section, and the `reset` before each run drops options set that way. Every earlier characterisation, and with it the committed Liberty files, therefore ran at ngspice's default tolerances, which is the row "5 ps, reltol 1e-3" above. op_maj3_1's A to X tables at the typical corner, simulated again at those tolerances outside `make budget`, match the committed ones to 3e-6 ns. The deck now writes the options as an `.options` card in the netlist, which reset keeps. The voters' Liberty files written by this run differ from the committed ones by at most 0.23 ps in delay and transition and by at most 0.042 fJ in energy (op_maj3_1's rising X for B at the typical corner, 1.1% of that entry's 3.87 fJ).

The study does not judge capacitance or leakage. A separate run of both voters' pin jobs at both corners, outside `make budget`, gave capacitances within 0.05% and leakage within 0.01% of ngspice's default tolerances with the chosen ones.

## Register start

The register bench drives op_tmrdff_1's extracted netlist, with its ports in the subcircuit's order, from a CLK ramp of the table's transition and a constant D, and loads Q with the table's load. It measures the CLK to Q delay, the Q transition and the energy of both Q edges, and each transient stops once Q is within 1% of its rail. The bench reads the cell's CDL for two things. The latch nodes are the nets of the feedback loops that drive a gate inside their loop, which are m, mb, sn and state of each replica in today's CDL. Their levels come from a switch-level evaluation with CLK low, D at the new value and the nets state0, state1 and state2 at the old value, and the bench stops when those levels do not give Q the old value.

A run can start in four ways:

| Start | How the old state is set |
|---|---|
| clocked | the operating point of CLK low with D at the old value, then a CLK edge that loads it, CLK high for the settled run's length plus 0.2 ns, CLK low for the clock ramp, a 25 ps D edge and 0.5 ns |
| ic | `.ic` on the latch nodes, so the operating point holds them at the old state |
| nodeset | `.nodeset` on the latch nodes, which only guides the operating point |
| uic | `.ic` on every net that the evaluation resolves and no operating point (`tran ... uic`) |

Each start ran the fastest grid point (0.01 ns, 1 fF) and the slowest (1.0 ns, 0.3 pF) with both Q edges, four transients in one process, at both corners.

| Corner | Start | Core time (s) | Simulated time (ns) | CLK to Q, fastest, Q rising (ps) | Q falling (ps) | CLK to Q, slowest, Q rising (ps) | Q falling (ps) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | clocked | 12.09 | 26.19 | 243.72 | 270.41 | 1366.26 | 1283.72 |
| typ_1p20V_25C | ic | 4.87 | 9.15 | 243.40 | 272.81 | 1365.94 | 1286.95 |
| typ_1p20V_25C | nodeset | 5.41 | 9.15 | 243.40 | 272.81 | 1365.94 | 1286.95 |
| typ_1p20V_25C | uic | 6.08 | 9.14 | 245.31 | 252.34 | 1369.89 | 1286.18 |
| slow_1p08V_125C | clocked | 13.30 | 33.32 | 403.49 | 441.64 | 2099.36 | 1996.14 |
| slow_1p08V_125C | ic | 7.11 | 12.73 | 403.76 | 448.62 | 2098.34 | 2002.33 |
| slow_1p08V_125C | nodeset | 5.92 | 12.73 | 403.77 | 448.62 | 2098.35 | 2002.33 |
| slow_1p08V_125C | uic | 6.37 | 12.70 | 406.73 | 405.18 | 2104.79 | 2000.96 |

The clocked start simulates 2.9 times (typical) and 2.6 times (slow) as much time as a settled start, and takes 2.5 and 1.9 times the ic start's core time, since each process also loads the models. The ic and nodeset starts give the same results. Their Q transitions agree with the clocked start's within 0.24 ps, and so do the CLK to Q delays of a rising Q at the fastest point. A falling Q is 2.4 to 3.2 ps later at the typical corner and 6.2 to 7.0 ps later at the slow corner than after the clocked start, and a rising Q at the slowest point differs by 1.0 ps at the slow corner. A probe of the slow corner's fastest point outside `make budget` found the cause in the nodes between two devices that are off, such as the voter's stack nodes below Q. The operating point leaves them at their leakage level (0.05 V for the voter's), and one cycle after a clock edge they still hold the charge that the edge coupled in (-0.16 V). Neither start is wrong, since the first is a register that has held its value for long and the second one that was loaded a cycle before, but they are more than 0.5 ps apart. The settled start therefore cannot replace the clocked start under the rule that chose the simulator setting, and the choice between them is left open. The uic start is not usable. The nets that the evaluation leaves unresolved start at 0 V, which moves a falling Q by up to 36 ps from the clocked start, and a probe outside `make budget` gave it negative energies.

`make budget` times the register's whole CLK to Q table from the ic start, so the projection below counts register points at that length. It also gives the projection with register points as long as the clocked start's, scaled by the ratios above.

## Time on two cores

| Measure | Value |
|---|---|
| Characterisation of both voters at both corners, wall time | 236 s |
| Core time of its ngspice processes | 428 s |
| Cost from its timing file | 8.19 ms of one core per transistor and simulated ns |
| Cost from the study's whole tables at the chosen setting | 7.89 ms |
| Simulated time per transient, mean, typical and slow corner | 1.68 ns and 2.30 ns |
| op_tmrdff_1's CLK to Q table, both Q edges at 49 points, both corners, core time | 186 s |
| Its cost | 7.71 ms per transistor and simulated ns |
| Its simulated time per transient, typical and slow corner | 1.46 ns and 2.05 ns |

The study's four whole tables at the chosen setting simulated the same time as the timed characterisation's same tables, to 0.001 ns, and `make budget` stops when they differ by more than 0.1%. The two costs of the voters, from two sets of processes, differ by 4%. The `make budget` run before this one, on the same code but for small changes that do not touch what it measures, gave 6.98 ms and 7.77 ms for the voters, 6.81 ms for the register and a projection of 75.0 core minutes, so the machine's speed varied by about an eighth between the two runs.

A whole `signoff run signoff/optra.toml` on commit 7d055c2, with that commit's Liberty files, took 54 s of wall time pinned to cores 0 and 1 and 27 s on all eight cores. Its longest checks on two cores were arcs (37 s), abutment and logic (34 s each) and drc (30 s), which run side by side.

## CI on two cores

`taskset -c 0,1 bash .ci/run` on a fresh clone, with an empty HOME and CI=true, passed on each of these commits. Commit 7a6038a drew every cell three times and ran the unit tests on one core. Commit d05cbe8 draws each cell once and runs the unit tests on two workers. Commit 2a15de0 adds the characterisation of op_tmrdff_1 and its tests. Commit 354f257 confirms the register's scanned constraints in two runs each from a clocked history instead of bisecting them. Commit 1a10f36 changes sources and loads by `alter`, shares the register's reference runs, draws the register in about 8 s and runs the listed misses within a fixed search. Commit ec04741 adds op_tfilt_1, four filters and four op_tmrdff_1 bits in the block, the replica and filter benches, two faults and the area report. Other work ran on the machine's other six cores during the d05cbe8, 2a15de0, 354f257, 1a10f36 and ec04741 runs.

| Stage | 7a6038a (s) | d05cbe8 (s) | 2a15de0 (s) | 354f257 (s) | 1a10f36 (s) | ec04741 (s) |
|---|---|---|---|---|---|---|
| python environment | 17 | 28 | 27 | 21 | 19 | 16 |
| layout | 48 | 76 | 69 | 49 | 8 | 12 |
| routed block (`make block`, with the flow on two cores) | 71 | 105 | 99 | 71 | 68 | 110 |
| characterisation | 153 for both voters, with a second drawing of 44 | 202 for both voters, with no drawing | 607 for both voters and op_tmrdff_1 | 301 for both voters and op_tmrdff_1 | 234 for both voters and op_tmrdff_1 | 237 for both voters, op_tmrdff_1 and op_tfilt_1 |
| datasheets and area report | 3 | 3 | 4 | 2 | 2 | 6 |
| unit tests | 354 on one core, with a third drawing of 51 | 274 on two workers, with no drawing | 464 on two workers | 236 on two workers | 171 on two workers | 197 on two workers |
| `signoff run` | 147 | 125 | 300 | 139 | 116 | 170 |
| Total | 887 | 813 | 1570 | 819 | 618 | 748 |

op_tfilt_1 is characterised by one table of 98 transients and one pins job of 2 transients a corner. In the ec04741 run these took 8.9 core seconds at the typical corner and 14.2 at the slow corner, 23 core seconds in all, because a run lasts until the inner nets of its delay chain and keeper have settled (212.8 and 310.6 simulated ns for the tables). The block stage grew by about 40 s with its four filters and four op_tmrdff_1 bits, and the sign-off run by about 50 s with the replica and filter benches and two more faults.

Each cell is now drawn once, and the layout stage is as long as the register's own drawing, which no second core can shorten. In the d05cbe8 run the listed miss test_density_at_capacity_routes took about 110 s and test_register_that_does_not_fit_stops about 70 s of the unit tests, each on one worker. That run missed the target of 12 minutes for the three cells by 93 s. The routed block, characterisation and the unit tests each took longer than in the 7a6038a run for the same work, which suggests that the load on the other cores slowed the two cores in use, but that has not been measured. In the 2a15de0 run op_tmrdff_1's characterisation took about 400 s of the stage, and its tests that run ngspice and its logic, arcs and fault checks lengthened the unit tests and `signoff run`. The run stays within the 60 minutes of CI at 26 minutes.

## Projection of the whole library

The section below, Projection of the whole CI, replaces the assumptions of this section where they differ. It counts the register's reference runs, confirmations and energy re-runs from a measured timing file instead of bisection steps of an assumed length, gives the registers no separate pin runs, and scales characterisation to a measured CI stage. This section is kept as the record of the projection that `make budget` makes.

The projection counts the runs of every cell of the plan that is not characterised yet on one basis. Voters and the filter cost what the voters measured, and registers cost what op_tmrdff_1's table measured, each corner at its own measured transient length. The voters themselves enter with their measured core time.

| Assumption | Value |
|---|---|
| Voter tables | 3 arcs in 2 side states, 49 points, both edges, at the voters' mean transient length |
| Filter table | 1 arc, 49 points, both edges, 1 ns longer than a voter transient |
| Register tables | one CLK to Q table of 49 points with both Q edges for each register, and a RESET_B to Q table of 49 points with Q falling for op_tmrdfr_1, at the register table's mean transient length |
| Bisections | 45 a corner of 10 steps each, every step 1 ns longer than a register point |
| Pin runs | 24 for a voter, 2 for the filter and 6 for a register, with the operating points left out |
| Transistor counts | the plan's estimates |

The 45 bisections a corner are D setup and hold for each data edge on five registers (20), DE, SCD and SCE on op_tmrdfe_1 and op_tmrsdff_1 (12), recovery and removal on op_tmrdfr_1 (2), and the high and low pulse widths of CLK on five registers and the low width of RESET_B (11).

| Part | Transistors | Transients per corner | Bisection steps per corner | Core minutes, both corners |
|---|---|---|---|---|
| op_maj3_1 and op_mino3_1, measured | 12 and 10 | 1224 | 0 | 7.1 |
| op_maj3_2 | 14 | 612 | 0 | 4.7 |
| op_maj3_4 | 18 | 612 | 0 | 6.0 |
| op_tfilt_1 | 14 | 100 | 0 | 1.1 |
| op_tmrdff_1 | 82 | 104 | 60 | 7.3 |
| op_tmrdfr_1 | 100 | 153 | 90 | 13.3 |
| op_tmrdfe_1 | 150 | 104 | 100 | 17.7 |
| op_tmrsdff_1 | 118 | 104 | 140 | 17.2 |
| op_tfiltdff_1 | 124 | 104 | 60 | 11.1 |
| Whole library | | | | 85.5 |

With registers started from a settled state the whole library needs 85.5 core minutes, 42.7 minutes on two cores. With register points as long as the clocked start's it needs 176.5 core minutes, 88.2 minutes on two cores. Both miss the target of 25 minutes of characterisation on two cores, so the row library:review:R3 in signoff/pending stays open. The registers take 79% of the settled projection and their bisections alone 44%.

This page's earlier projection of 187 core minutes counted one run of 8 ns for each register table point, and review U3 recounted it to 294 to 363 core minutes with slow-corner points of about 16 ns, as review R3 estimated. A measured register point lasts 1.46 ns (typical) and 2.05 ns (slow) from a settled start, and about 2.9 and 2.6 times that from a clocked start. The tolerances save 10% of the Newton iterations. The levers left are the register start, which halves the projection if its delays are accepted, and the number and length of the bisection steps. No register bisection has run yet, so its step count, its 1 ns lead and the transistor counts of the cells that are not drawn remain assumptions for the first sequential characteriser to replace with measurements.

## Projection of the whole CI

This projection takes every stage of CI from measured files and projects it to the ten cells of the library (op_maj3_1, op_mino3_1 and the eight cells of `budget.PLAN`) on two cores. It runs apart from the setting study of `make budget`, so you can refresh this section with one command once a CI run has left its files:

```
python -m optra.char.budget --timing build/char/timing.csv --stages CI_LOG \
    --report build/signoff/optra/report.json --out build/budget --doc doc/budget.md
```

The timing file is the one that `python -m optra char` writes, CI_LOG is the printed log of `.ci/run` with its stage lines, and the report is the one of `signoff run signoff/optra.toml`. The command writes ci_projection.csv, char_projection.csv, signoff_projection.csv and ci_projection.md to the folder of `--out`, and `--doc` replaces the text between the two comment lines of this section with ci_projection.md. Without `--stages` and `--report` it projects characterisation alone from the timing file's own core seconds. The faults to come are the report's faults and the `library:fault:` rows of signoff/pending (`--pending`).

| Stage | Rule |
|---|---|
| python environment, routed block, datasheets | As measured. The routed block and the datasheets are assumed to grow little with the library. |
| layout | Drawings run in parallel, one a core, so the stage lasts as many register drawings as fall on one core (three for five registers on two cores). Each register is assumed to draw in the time of the measured stage, which is op_tmrdff_1's drawing, because no other register is drawn yet. |
| characterisation | The cost of each job kind in the timing file, applied to each planned cell as below, scaled to the measured stage and divided over two cores. |
| unit tests | The measured stage times the library's cells over the cells of the timing file, which have their own tests. This counts every second of the stage as a per-cell test, so it is an upper bound, because the tests of the whole library do not grow. |
| signoff run | The measured stage times the projected over the measured seconds of the report's checks. A per-cell check (drc, lvs, pex, lef, original, logic, liberty, arcs) grows by the library's cells over the cells that its items name, the faults check by the number of faults, and a check of the whole library (routed, abutment, rebuilt, lock, goals, spec) stays as measured. The items carry no seconds, so each check is scaled as a whole, and the checks are assumed to overlap as much as in the measured run. |
| other steps | The log's total less its stages (the system packages and the pending list), as measured. |

A job's kind follows from its name in the timing file: references, clk_q_rise and clk_q_fall (edges), setup_* and hold_* (confirmation), width_*, leakage and pins, and a voter table by any other name. For each kind and corner the timing file gives the core seconds per transistor and simulated ns and the mean simulated ns of a job. A planned job costs that figure times the cell's transistors and the mean length. The leakage job simulates no time and costs its measured core seconds per transistor. A cell that the timing file holds enters with its own measured core seconds.

| Planned cell | Jobs at each corner |
|---|---|
| op_maj3_2, op_maj3_4 | six tables and one pins job of 24 transients |
| op_tfilt_1 | one table whose transients are each 1 ns longer than a voter's, and one pins job of 2 transients |
| registers | one references job, one edges job for each Q edge and one more for op_tmrdfr_1's RESET_B to Q table, one confirmation job for each setup or hold constraint, one width job for each pulse width, and one leakage job |

| Register | Setup and hold confirmations | Pulse widths |
|---|---|---|
| op_tmrdff_1 | 4 (D) | 2 (CLK high and low) |
| op_tmrdfr_1 | 6 (D, recovery and removal) | 3 (CLK high and low, RESET_B low) |
| op_tmrdfe_1 | 8 (D, DE) | 2 |
| op_tmrsdff_1 | 12 (D, SCD, SCE) | 2 |
| op_tfiltdff_1 | 4 (D) | 2 |

These are the 45 constraints a corner of the plan. The reference runs, confirmation runs and width runs of a measured register are the transients of those jobs in the timing file. The energy re-runs are the transients of an edges job beyond its 49 table points and 35 energy runs, because the register's ngspice session counts every transient that it simulates. `char.write_timing` does not write the re-runs themselves yet, and the command reads a `reruns` column instead when the file has one.

The timing file and the stage lines may come from different runs, so the timing file's core seconds are scaled to match the measured characterisation stage times two before they are divided over two cores. The planned cells' own figures remain assumptions. Their transistor counts are the plan's estimates, a planned register's references job is as long as op_tmrdff_1's, op_tmrdfr_1's RESET_B to Q table is costed as a whole edges job, and op_tfiltdff_1's filter delay is not added to its runs. A planned voter's table is as long as the mean of both voters' tables, and op_mino3_1's tables simulate about 1.7 times as long as op_maj3_1's, so the majority voters are somewhat overcounted.

The figures below come from three files of different runs.

| File | Run |
|---|---|
| build/char/timing.csv | the characterisation stage of the CI run below |
| the CI log | `env HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of commit ec04741, the ec04741 column of the section CI on two cores |
| build/signoff/optra/report.json | the `signoff run` stage of the same CI run |

All three files come from one run, so the scale factor below only covers the difference between the timing file's core seconds, which each job measures in its own process, and two times the wall time of the stage.

<!-- python -m optra.char.budget --doc writes the text from here -->

| Stage | Measured (s) | Projected (s) | Basis |
|---|---|---|---|
| python environment | 16 | 16 | as measured |
| layout | 12 | 36 | 3 register drawings of 12 s one after another, 5 registers on 2 cores |
| routed block | 110 | 110 | as measured, assumed to grow little |
| characterisation | 237 | 1330 | 2467 core s at the timing file's costs, scaled by 1.078, on 2 cores |
| datasheets | 3 | 3 | as measured, assumed to grow little |
| unit tests | 197 | 492 | as measured, times 10 cells over the 4 with their own tests |
| signoff run | 170 | 295 | as measured, times 870 check seconds over 501 |
| other steps | 3 | 3 | as measured |
| total | 748 | 2286 |  |

The whole CI projects to 38.1 minutes on two cores, within the 60 minutes of CI. Characterisation projects to 22.2 minutes on two cores, within the target of 25 minutes. The timing file's 440 core seconds are scaled by 1.078 to match the 474 core seconds of the measured characterisation stage (237 s on 2 cores), because the timing file was taken on other cores under another load.

| Job kind | Corner | Jobs | Transients | Core seconds | Simulated ns | ms per transistor and ns |
|---|---|---|---|---|---|---|
| voter table | typ_1p20V_25C | 13 | 1274 | 96.0 | 2116.5 | 4.06 |
| voter pins | typ_1p20V_25C | 3 | 50 | 5.8 | 158.5 | 3.27 |
| register references | typ_1p20V_25C | 1 | 14 | 12.9 | 30.3 | 5.44 |
| edges | typ_1p20V_25C | 2 | 168 | 62.7 | 254.9 | 3.15 |
| confirmation | typ_1p20V_25C | 4 | 8 | 10.8 | 49.5 | 2.81 |
| width | typ_1p20V_25C | 2 | 7 | 11.2 | 54.6 | 2.63 |
| leakage | typ_1p20V_25C | 1 | 0 | 1.5 | 0.0 | 19.0 ms per transistor |
| voter table | slow_1p08V_125C | 13 | 1274 | 97.4 | 2971.3 | 2.94 |
| voter pins | slow_1p08V_125C | 3 | 50 | 5.6 | 158.5 | 3.14 |
| register references | slow_1p08V_125C | 1 | 14 | 16.4 | 38.9 | 5.40 |
| edges | slow_1p08V_125C | 2 | 168 | 83.3 | 332.4 | 3.21 |
| confirmation | slow_1p08V_125C | 4 | 8 | 18.5 | 61.6 | 3.86 |
| width | slow_1p08V_125C | 2 | 7 | 16.0 | 66.9 | 3.06 |
| leakage | slow_1p08V_125C | 1 | 0 | 1.5 | 0.0 | 19.0 ms per transistor |

op_tmrdff_1 ran 28 reference runs, 8 setup and hold confirmations in 16 runs, 4 pulse widths in 14 runs and 0 energy re-runs at all corners.

| Cell | Source | Transistors | Jobs a corner | Core seconds, all corners | Scaled to the stage |
|---|---|---|---|---|---|
| op_maj3_1 | measured | 12 | 7 | 79 | 86 |
| op_mino3_1 | measured | 10 | 7 | 102 | 110 |
| op_maj3_2 | projected | 14 | 7 | 119 | 128 |
| op_maj3_4 | projected | 18 | 7 | 153 | 165 |
| op_tfilt_1 | measured | 15 | 2 | 23 | 25 |
| op_tmrdff_1 | measured | 78 | 10 | 235 | 253 |
| op_tmrdfr_1 | projected | 100 | 14 | 431 | 465 |
| op_tmrdfe_1 | projected | 150 | 14 | 508 | 548 |
| op_tmrsdff_1 | projected | 118 | 18 | 444 | 479 |
| op_tfiltdff_1 | projected | 124 | 10 | 373 | 402 |

The registers take 81% of the library's core seconds.

| Check | Measured (s) | Projected (s) | Scale |
|---|---|---|---|
| lock | 0.1 | 0.1 | whole library |
| drc | 46.5 | 116.2 | 4 cells to 10 |
| abutment | 54.9 | 54.9 | whole library |
| lvs | 2.6 | 6.5 | 4 cells to 10 |
| pex | 2.6 | 6.5 | 4 cells to 10 |
| lef | 0.6 | 1.5 | 4 cells to 10 |
| original | 0.3 | 0.8 | 4 cells to 10 |
| routed | 68.3 | 68.3 | whole library |
| logic | 72.5 | 181.2 | 4 cells to 10 |
| liberty | 1.4 | 3.5 | 4 cells to 10 |
| arcs | 111.9 | 279.8 | 4 cells to 10 |
| spec | 81.6 | 81.6 | whole library |
| rebuilt | 0.6 | 0.6 | whole library |
| goals | 0.0 | 0.0 | whole library |
| faults | 57.1 | 68.5 | 5 faults to 6 |

<!-- to here -->

Characterisation projects lower here than in the section above, because each constraint is confirmed by two runs from references that its corner shares instead of being bisected in CI. The register's edges jobs, which also hold its energy runs, are now its largest cost.
