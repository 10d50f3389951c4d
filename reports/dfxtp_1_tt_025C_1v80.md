# dfxtp_1 at tt_025C_1v80

Made by `.ci/run` (which runs `make test`) on a clean clone of commit 3d0f977, with an empty HOME, on an 8-core AMD EPYC machine that was running other ngspice work at the same time (load average 6 to 11). The figures below are copied from that run's log, from signoff's build/signoff/vela/report.json and from the usage record that vela.spice keeps in each run folder.

## Sign-off

`signoff run signoff/vela.toml` ended in SIGNOFF OPEN. Every failed item is a missing cell or corner that stands in signoff/pending.

| Check | Result |
|---|---|
| lock | 2 of 2 passed |
| rebuilt | 1 of 1 passed (committed library, sigma tables included, against the fresh build) |
| liberty | 7 of 14 passed; the 7 failures are the five cells and two corners not characterised |
| reference | passed; kit median error 5.32% of delays and slews against the 10% bound for an extracted netlist |
| logic | 2 of 2 passed |
| arcs | 23 of 23 passed |
| faults | 4 of 4 caught |

The kit median error of the constraints is 13.84%, which signoff reports but does not judge.

| Arc item | Table (ps) | ngspice (ps) | Error |
|---|---|---|---|
| delay CLK to Q fall, on the grid | 331.16 | 331.07 | +0.03% |
| slew CLK to Q fall, on the grid | 30.82 | 30.85 | -0.08% |
| delay CLK to Q fall, between points | 401.07 | 406.37 | -1.30% |
| slew CLK to Q fall, between points | 26.40 | 26.51 | -0.42% |
| delay CLK to Q rise, on the grid | 587.04 | 587.22 | -0.03% |
| slew CLK to Q rise, on the grid | 263.37 | 263.77 | -0.15% |
| delay CLK to Q rise, between points | 279.94 | 280.53 | -0.21% |
| slew CLK to Q rise, between points | 29.45 | 29.42 | +0.12% |

The worst arc error is the CLK to Q fall delay between points, -1.30% against the 5% or 2 ps bound.

## The project's own checks

| Check | Result | Bound |
|---|---|---|
| constraints off the grid, 12 points | all pass; tightest setup_fall at related 1248.0 ps and constrained 15.4 ps, 2.25 ps from the direct bisection | 5% or 2 ps |
| second simulations, 18 figures | all pass; largest difference 0.13% (output rise energy) | 1%, leakage 0.1% |
| held-out device sigma, reduced grid, 14 geometries | all pass; largest +8.0% (special_nfet_01v8 1.1/0.16 um, nf=3) | 10% |
| sigma against Monte Carlo, 32 rows | all pass; median error 2.0%, largest -5.0% (fall_transition early at 5 ps and 0.5 fF) | 20% or 1 ps |
| recorded shifts, 32 parameters | all pass | variance ratio 0.589 to 1.563 |
| early and late order, 8 resolved points | the library agrees at all 8 | |

## Step times and simulation cost

ngspice CPU is the user and system time of the ngspice processes of each step, summed from the run folders. The machine was loaded, which raises both figures above what an idle machine gives.

| Step | Wall time (s) | ngspice runs | ngspice CPU (core-min) |
|---|---|---|---|
| extract | 5 | | |
| pytest (466 tests) | 232 | | |
| characterise afresh | 383 | 60 | 34.3 |
| constraints off the grid | 100 | 16 | 2.1 |
| second simulations | 11 | 5 | 0.2 |
| device variation, reduced grid | 277 | 247 | 8.5 |
| sensitivity, with its 100-sample second simulation | 587 | 108 | 42.4 |
| Monte Carlo, 200 samples | 184 | 201 | 16.6 |
| validation, compare, merge, sigma rows | 13 | | |
| signoff with the four faults | 74 | | |
| make test in all | 1925 | 637 | 104.0 |

CI has not been timed on a 2-core machine. 104 core-minutes of simulation at this machine's loaded rate would take about 52 minutes on 2 cores before pytest and signoff, against the architecture's budget of about 88 core-minutes and 60 minutes in all; the sensitivity step (42 against 15 core-minutes) and the Monte Carlo step (17 against 4) are over their shares. reports/bench.md holds the nominal cost on its own.
