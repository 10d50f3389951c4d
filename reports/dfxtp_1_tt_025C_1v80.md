# dfxtp_1 at tt_025C_1v80

Made by two runs of `.ci/run` (which runs `make test`) on clean clones of commit 356f036, each with an empty HOME, one after the other on an idle machine with 8 cores of an Intel Xeon at 2.60 GHz and 23 GiB of memory. The first ran on all 8 cores. The second was pinned with taskset to 2 of them while the other 6 stayed idle. Every figure of the two runs' checks was equal. The figures below are copied from the runs' logs, from signoff's build/signoff/vela/report.json and from the usage record that vela.spice keeps in each run folder.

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

ngspice CPU is the user and system time of the ngspice processes of each step, summed from the run folders of the 2-core run. The 8-core run's sum is 71.7 core-minutes.

| Step | Wall time on 8 cores (s) | Wall time on 2 cores (s) | ngspice runs | Transients | ngspice CPU (core-min) |
|---|---|---|---|---|---|
| extract | 2 | 2 | | | |
| pytest (524 tests) | 105 | 112 | | | |
| characterise afresh | 104 | 405 | 60 | 3877 | 13.3 |
| constraints off the grid | 48 | 49 | 16 | | 1.0 |
| second simulations | 5 | 5 | 5 | | 0.1 |
| device variation, reduced grid | 121 | 125 | 247 | | 3.8 |
| sensitivity, with its 100-sample second simulation | 222 | 590 | 108 | 3234 | 19.0 |
| Monte Carlo, 200 samples | 57 | 234 | 201 | 800 | 7.6 |
| constraint sensitivity, 8 validation points | 192 | 449 | 102 | 2942 | 13.4 |
| constraint Monte Carlo, 50 samples | 142 | 523 | 50 | 3801 | 16.7 |
| validation, compare, merge, rebuilt, sigma rows | 10 | 7 | | | |
| signoff with the six faults | 34 | 58 | | | |
| make test in all | 1067 | 2587 | 789 | | 75.0 |

## CI on 2 cores

Pinned to 2 cores, `.ci/run` took 2587 s, 17 minutes within the 60-minute bound. The two constraint steps took 972 s of it. Their ngspice runs took 13.4 and 16.7 core-minutes against 9 and 17 in the architecture's plan, and the delay sensitivity and Monte Carlo 19.0 and 7.6 against 15 and 4.

An earlier run, of commit 45f0a01 on an AMD EPYC machine, was pinned to 2 of 8 cores while a second clean clone ran on the other 6. It passed in 5290 s, and its ngspice runs took 153.7 core-minutes. Pinning leaves the cache and memory of the whole machine to the 2 cores, and a loaded machine takes them away, so neither run is a 2-core machine. No machine with exactly 2 cores was used, and the row spec:ci-budget stays on the pending list.
