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

## Library projection

reports/builds.csv records the cost of each cell-corner that `vela build` put into the library. Its total rows give the two built so far.

| cell-corner | build commit | sigma tables | transients | ngspice core-minutes |
|---|---|---|---|---|
| dfxtp_1 at tt_025C_1v80 | f9473ac | 8 | 36,546 | 162.65 |
| dfrtp_4 at tt_025C_1v80 | faafb2f | 12 | 61,214 | 443.30 |

Both cost about 4,900 transients for each sigma table (delay, transition and constraint tables alike, as listed in `vela.checks.validation.SIGMA_TABLES`) and 0.37 s of ngspice CPU for each transient. The six cells have 68 sigma tables a corner, so the three corners come to about 1.0 million transients and 6,200 ngspice core-minutes, about 13 hours on 8 cores. The runs behind both rows shared the machine with other ngspice work at a load average of 7 to 18 on 8 cores, which raises the CPU time of a transient, so the hours are an upper estimate. The projection takes no account of the side states of sdfxtp_1 or of a slower transient at ss_100C_1v60.
