# dfxtp_1 at tt_025C_1v80, nominal

Made by `.ci/run` (which runs `make test`) on a clean clone of commit 54da9d6, with an empty HOME, on an 8-core AMD EPYC machine that was running other ngspice work at the same time (load average about 14). The figures below are copied from that run's log and from signoff's build/signoff/vela/report.json.

## Sign-off

`signoff run signoff/vela.toml` ended in SIGNOFF OPEN. Every failed item is a missing cell or corner that stands in signoff/pending.

| Check | Result |
|---|---|
| lock | 2 of 2 passed |
| rebuilt | 1 of 1 passed (committed library against the fresh build) |
| liberty | 7 of 14 passed; the 7 failures are the five cells and two corners not characterised |
| reference | passed; kit median error 5.32% of delays and slews against the 10% bound for an extracted netlist |
| logic | 2 of 2 passed |
| arcs | 23 of 23 passed |

The kit median error of the constraints is 13.76%, which signoff reports but does not judge.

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

## Constraints off the grid

`vela offgrid` bisected each constraint table directly at two off-grid points. All twelve points passed the 5% or 2 ps bound. The tightest was setup_fall at a related slew of 1248.0 ps and a constrained slew of 15.4 ps, 2.25 ps from the direct bisection against a bound of 2.50 ps.

## Step times

| Step | Wall time (s) |
|---|---|
| extract | 3 |
| pytest (142 tests) | 36 |
| characterise afresh | 980 |
| merge | 2 |
| constraints off the grid | 137 |
| signoff | 16 |
| make test in all | 1226 |

The characterisation used the full bisection bracket of that commit on 8 jobs, on a machine shared with other runs, so its time is not a cost figure. reports/bench.md holds the measured cost.
