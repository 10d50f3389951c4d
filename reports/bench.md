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
| dfxtp_1 at tt_025C_1v80 | e0bddb0 | 8 | 30,191 | 186.02 |
| dfrtp_4 at tt_025C_1v80 | e0bddb0 | 12 | 49,909 | 541.60 |

Both cost about 4,000 transients for each sigma table (delay, transition and constraint tables alike, as listed in `vela.checks.validation.SIGMA_TABLES`) and 0.55 s of ngspice CPU for each transient. The six cells have 68 sigma tables a corner, so the three corners come to about 820,000 transients and 7,400 ngspice core-minutes, about 15 hours on 8 cores. Both builds ran 8 jobs on the 8 cores, and the dfrtp_4 build shared them with a pinned CI run on 2 of them, which raises the CPU time of a transient, so the hours are an upper estimate. The builds at f9473ac and faafb2f, before the constraint search of the next section, took 36,546 and 61,214 transients at 4 and 7 jobs. The projection takes no account of the side states of sdfxtp_1 or of a slower transient at ss_100C_1v60.

## Constraint search

The constraint sensitivity and the 200-sample constraint Monte Carlo of dfxtp_1 at tt_025C_1v80 in three builds, from reports/builds.csv of each build commit. The first build predates the screening at five places, the stand-ins, the regula falsi and the predicted brackets. The second started every shifted search from plus or minus 12 ps and shared the machine with a pytest run. The third is the committed build, which had the machine to itself.

| build commit | jobs | nominal search | screening | search | check point | constraint sensitivity | its wall (s) | constraint Monte Carlo | transients a sample bisection | cell-corner wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| f9473ac | 4 | 180 | 4,608 | 8,284 | none | 13,072 | 696 | 15,203 | about 9.5 | 1,398 |
| fbf52cd | 7 | 446 | 4,096 | 5,576 | 1,745 | 11,863 | 1,453 | 13,401 | 7.88 | 2,900 |
| e0bddb0 | 8 | 258 | 4,096 | 3,365 | 801 | 8,520 | 424 | 13,400 | 7.88 | 1,672 |

The constraint sensitivity fell to 65% of its transients, short of the half that was the aim. The screening at the five places of each subgrid alone is 2,560 transients, and the check point adds 801. The regula falsi saved no trials. A secant point that lands near the boundary is also near one end of the bracket, so the quarter rule replaces it by the midpoint, and the search stops only when both ends lie within 0.5 ps. In the fbf52cd build a shifted search took 9.4 transients on average from its bracket of plus or minus 12 ps. Half of the starts predicted from the previous point of the row or from the screen lay within 0.3 ps of the value found and three quarters within 1 ps, so the e0bddb0 build starts from plus or minus 0.5 ps and widens, at 5.7 transients a search. The Monte Carlo bisections take 7.88 transients each against about 9.5, short of the 7.5 aimed at, because the points whose sigma exceeds 40 ps start from a tenth of it (up to 10.8 ps) and need six halvings. Only 1 of the 1,600 bisections widened. For dfrtp_4 at tt_025C_1v80 the constraint sensitivity fell from 23,837 transients (faafb2f) to 15,143 (e0bddb0), and the constraint Monte Carlo from 22,805 to 20,194.

The core-minutes of the three builds are not comparable, because 8 jobs on the 8 cores raise the CPU time of a transient (0.39 s against 0.27 s at 4 jobs in the constraint Monte Carlo). The f9473ac build read part of its decks from the result cache, so its wall time is low.

## CI on 2 cores

`.ci/run` on a clean clone of 30e315e with an empty HOME, pinned with `taskset -c 0,1` to 2 cores of the 8-core machine while nothing else ran on it, passed in 3,338 s. Its VELA steps ran 13,390 transients in 90.89 ngspice core-minutes. A clean clone of 2906dff, which differs from 30e315e only in signoff/pending and this file, passed on the 8 idle cores in 1,453 s with the same 13,390 transients in 87.50 core-minutes. The 3,877 nominal transients of dfxtp_1 took 19.75 core-minutes pinned to 2 cores and 17.26 on 8, against 13.47 on 8 cores at 640250d, so the same transients cost more CPU on this machine now than then. The budget of 80 is met by neither run.

| step | transients | core-minutes, 2 cores at 30e315e |
|---|---|---|
| characterise afresh | 3,877 | 19.75 |
| constraint sigma against Monte Carlo | 3,350 | 20.30 |
| constraint sensitivity | 2,609 | 17.53 |
| Monte Carlo | 800 | 9.78 |
| pytest | 901 | 5.83 |
| device variation | 0 | 5.56 |
| constraints off the grid | 583 | 4.17 |
| sensitivity | 496 | 4.07 |
| removal point, sensitivity and Monte Carlo | 611 | 3.05 |
| the rest | 163 | 0.85 |
