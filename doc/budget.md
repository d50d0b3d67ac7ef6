# Characterisation budget

CI must finish within 60 minutes on two cores. Characterisation is the largest part of that time, so it is counted in ngspice runs and then timed on two cores. `make budget` runs the time step study, counts the runs of every cell, arc, side state and corner, characterises the library pinned to cores 0 and 1 with two workers, and projects the whole library of the plan from the measured cost. Every figure on this page comes from one `make budget` run on commit 7d055c2 (an 8-core machine, the characterisation pinned with `taskset -c 0,1`) unless a section names another run.

## Runs

One ngspice process runs one table: both input edges at each of the 49 grid points of one arc in one side state, 98 transients in a control loop. One more process per cell and corner runs the pin figures: each input rising and falling in every state of the other inputs (24 transients for a three-input cell) and the supply current in every input state (8 operating points).

| Cell | Arcs | Side states per arc | Processes per corner | Transients per corner | Operating points per corner |
|---|---|---|---|---|---|
| op_maj3_1 | 3 | 2 | 7 | 612 | 8 |
| op_mino3_1 | 3 | 2 | 7 | 612 | 8 |

At both corners the two voters take 28 processes, 2448 transients and 32 operating points. build/budget/counts.csv lists every process with its counts.

## Time step

The maximum time step is the largest whose delays agree within 0.5 ps with a 1 ps step at the fastest grid point (0.01 ns input transition, 1 fF load), over both edges of every arc and side state of both voters at both corners. A step is accepted only if every smaller step is accepted too.

| Maximum step (ps) | Worst delay difference from the 1 ps step (ps) |
|---|---|
| 2 | 0.032 |
| 5 | 0.221 |
| 10 | 0.689 |
| 20 | 1.460 |

The study selects 5 ps, which optra.char uses (`STEP_PS`). `make budget` fails when the study selects a step that optra.char does not use. Each transient stops once its output passes 99% of its swing, and a transient that runs to its 200 ns limit without doing so stops characterisation with an error.

## Time on two cores

| Measure | Value |
|---|---|
| Characterisation of both voters at both corners, wall time | 268 s |
| Core time of the ngspice processes | 493 s |
| Cost | 9.45 ms of one core per transistor and simulated ns |
| Simulated time per transient, mean | 1.99 ns |

An earlier `make budget` on the tree before that commit, with the same characterisation code, measured 238 s of wall time and 8.33 ms per transistor and ns, so the timing varies by about 13% from run to run on this machine. The cost is about three times the plan's 2.9 ms at a 10 ps step, because the step is 5 ps and the relative tolerance is 1e-4.

A whole `signoff run signoff/optra.toml` on commit 7d055c2, with the Liberty files above, took 54 s of wall time pinned to cores 0 and 1 and 27 s on all eight cores. Its longest checks on two cores were arcs (37 s), abutment and logic (34 s each) and drc (30 s), which run side by side.

## CI on two cores

`taskset -c 0,1 bash .ci/run` on a fresh clone of commit 2029a2b, with an empty HOME, passed in 772 s. Its stages took these times.

| Stage | Time (s) |
|---|---|
| system packages | 0 |
| python environment | 28 |
| layout | 8 |
| routed block (`make block`, with the flow on two cores) | 109 |
| characterisation of both voters at both corners | 285 |
| datasheets | 4 |
| unit tests | 258 |
| `signoff run` | 70 |
| Total | 772 |

The characterisation stage ran eight workers on the two cores, because the command took its default worker count from the machine's core count; it now takes the number of cores the process may use. The unit tests run on one core, so they take the same time on any machine.

## Projection of the whole library

The projection applies the measured cost to the cells of the plan that are not built yet. Transistor counts of the registers are the plan's estimates, and the simulated time of a register point or a bisection step is an assumption that the first register will replace with a measurement.

| Assumption | Value |
|---|---|
| Voter and filter tables | 3 arcs in 2 side states (1 arc for op_tfilt_1), 49 points, both edges, mean simulated time as measured (the filter 1 ns longer) |
| Register tables | one CLK to Q table of 49 points with both Q edges in one run of 8 ns, and a RESET_B to Q table for op_tmrdfr_1 |
| Constraints | 34 bisections of 10 steps a corner, each step 6 ns on the mean register of 115 transistors |
| Pin runs | 24 for a voter, 2 for the filter and 6 for a register, with the operating points left out |

| Part | Transistors | Runs per corner | Core minutes, both corners |
|---|---|---|---|
| op_maj3_1 and op_mino3_1, measured | 12 and 10 | 1224 | 8.2 |
| op_maj3_2 | 14 | 612 | 5.4 |
| op_maj3_4 | 18 | 612 | 6.9 |
| op_tfilt_1 | 14 | 100 | 1.3 |
| op_tmrdff_1 | 82 | 55 | 11.4 |
| op_tmrdfr_1 | 100 | 104 | 26.2 |
| op_tmrdfe_1 | 150 | 55 | 20.8 |
| op_tmrsdff_1 | 118 | 55 | 16.3 |
| op_tfiltdff_1 | 124 | 55 | 17.2 |
| Constraints | 115 | 340 | 73.7 |
| Whole library | | | 187.4 |

On two cores the whole library needs about 94 minutes of characterisation, before the layout stage and `signoff run`. That does not fit the 60 minutes of CI, and the row library:review:R3 in signoff/pending stays open until it does. The constraint bisections are 40% of the total. The projection was not tried with a coarser tolerance, fewer constraint steps or a shorter bisection transient, and each of those needs its own comparison against the 5 ps, 1e-4 reference before it can be used.
