# dfxtp_1 at tt_025C_1v80

Made by `.ci/run` (which runs `make test`) on a clean clone of commit d29caf5, with an empty HOME, pinned with taskset to 6 of the 8 cores of an AMD EPYC machine. For most of the run a second clean clone, of commit 45f0a01, ran `.ci/run` on the other 2 cores. The figures below are copied from the run's log, from signoff's build/signoff/vela/report.json and from the usage record that vela.spice keeps in each run folder.

## Sign-off

`signoff run signoff/vela.toml` ended in SIGNOFF OPEN. Every failed item stands in signoff/pending.

| Check | Result |
|---|---|
| lock | 2 of 2 passed |
| rebuilt | 0 of 1 passed; build/lib has no constraint sigma tables, which CI builds only at the validation points (a 'tool:' row on the pending list) |
| liberty | 7 of 14 passed; the 7 failures are the five cells and two corners not characterised |
| reference | passed; kit median error 5.32% of delays and slews against the 10% bound for an extracted netlist |
| logic | 2 of 2 passed |
| arcs | 23 of 23 passed |
| faults | 5 of 6 caught; constraint_early_late_swapped is not caught (see below) |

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
| delay and transition sigma against Monte Carlo, 32 rows | all pass; median error 2.0%, largest -5.0% (fall_transition early at 5 ps and 0.5 fF) | 20% or 1 ps |
| early and late order of the delays, 8 resolved points | the library agrees at all 8 | |
| setup and hold sigma against Monte Carlo, 16 rows | all pass; median error 2.8%, largest -8.5% (hold_rising fall_constraint late at 5 ps and 5 ps, 4.44 against 4.85 ps) | 20% or 2 ps |
| early and late order of the constraints, 8 points | none resolved at 50 samples; largest spread -3.59 standard errors (hold_fall at 1.5 ns and 1.5 ns) against 4.79 | |
| fresh constraint sigma at the 8 validation points against lib/ | all 16 values within 1% or 0.5 ps | 1% or 0.5 ps |
| recorded shifts, 32 parameters, 200 delay samples | all pass | variance ratio 0.589 to 1.563 |
| recorded shifts, 32 parameters, 50 constraint samples | all pass; ratios 0.618 to 1.335 | variance ratio 0.313 to 2.273 |
| `vela rebuilt`, lib/ against build/lib | 1518 figures equal within the bound; the 8 constraint sigma groups of lib/ left absent | 1% or 0.5 ps |

The planted fault constraint_early_late_swapped swaps early and late of every setup and hold sigma. The swapped values still lie within 20% of the reference, and at 50 samples the order check resolves no constraint point, so the fault passes every check. It stays on the pending list as vela:faults:constraint_early_late_swapped.

## Step times and simulation cost

ngspice CPU is the user and system time of the ngspice processes of each step, summed from the run folders. The second clone's run shared the machine's memory and caches, which raises both figures above what an idle machine gives.

| Step | Wall time (s) | ngspice runs | Transients | ngspice CPU (core-min) |
|---|---|---|---|---|
| extract | 4 | | | |
| pytest (524 tests) | 251 | | | |
| characterise afresh | 323 | 60 | | 30.2 |
| constraints off the grid | 97 | 16 | | 2.0 |
| second simulations | 11 | 5 | | 0.2 |
| device variation, reduced grid | 283 | 247 | | 8.8 |
| sensitivity, with its 100-sample second simulation | 584 | 108 | 3234 | 41.6 |
| Monte Carlo, 200 samples | 211 | 201 | 800 | 19.9 |
| constraint sensitivity, 8 validation points | 491 | 102 | 2942 | 29.1 |
| constraint Monte Carlo, 50 samples | 388 | 50 | 3801 | 35.2 |
| validation, compare, merge, rebuilt, sigma rows | 16 | | | |
| signoff with the six faults | 77 | | | |
| make test in all | 2798 | 789 | | 166.8 |

## CI on 2 cores

The clean clone of commit 45f0a01, whose simulations are those of d29caf5 but for the swapped constraint fault, ran `.ci/run` pinned to the other 2 cores with taskset and passed in 5290 s. That is 28 minutes over the 60-minute bound. The two constraint steps took 1004 s and 1204 s of it, and its ngspice runs 153.7 core-minutes, of which the constraint sensitivity 30.0 and the constraint Monte Carlo 38.5 against 9 and 17 in the architecture's plan. Without the two constraint steps the run would have taken about 51 minutes. No machine with exactly 2 cores was used, so the row spec:ci-budget stays on the pending list.
