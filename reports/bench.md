# Benchmarks

Each row is one run of `bench/nominal.py`. It characterises one cell at one corner with
`vela char` from an empty cache in a new folder under build/bench/, and appends the row.

ngspice CPU is the user and system time of the ngspice processes alone. A wrapper that
the bench puts first on the PATH reaps each ngspice with wait4 and records it, so old and
new code are measured the same way. A transient is one `tran` analysis, counted in the
ngspice output. A bisection is one constraint or pulse point; its transients are the
reference, the bracket ends, any widenings and the steps. Transients per predicted
bisection, one that starts from a prediction instead of the full bracket, come from the
counts that `vela char` stores with the result; code that stores none shows no record.

The machine is shared with other runs. The load changes the wall time and also the CPU
time of a transient, so rows compare best when their load averages are alike; the load
average at the start of each run is given.

| label | bench command | commit | machine | jobs | load at start | wall (s) | ngspice CPU (core-min) | ngspice runs | transients | s per transient | bisections | transients per bisection | transients per predicted bisection |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before | `bench/nominal.py --label before --revision HEAD --jobs 4` | 30108e5 | 8 cores, AMD EPYC | 4 | 9.8 | 988 | 50.4 | 380 | 5953 | 0.508 | 360 | 16.33 | no record |
| after | `bench/nominal.py --label after --jobs 4` | 54da9d6 with uncommitted changes | 8 cores, AMD EPYC | 4 | 10.7 | 668 | 32.8 | 60 | 3877 | 0.508 | 360 | 10.57 | 9.01 |
