# Delay and transition sigma of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80

Written by `vela --cache /work/cache-40 build --cells sky130_fd_sc_hd__dfrtp_4 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit bc19f20, from the netlist build/extracted/sky130_fd_sc_hd__dfrtp_4.spice and the fit reports/pelgrom/tt_025C_1v80/fit.json (sha256 c32b079a75d4).

## Method

Each of the 34 transistors of the extracted netlist is shifted by plus and minus its own sigma, one parameter at a time, 42 parameters in all. nfet_01v8 and pfet_01v8_hvt shift the BSIM4 instance parameter delvto: the deck reads each instance's delvto after parsing, sets the read value plus or minus the shift with `alter` and restores the read value. sigma_k is the fitted sigma of the constant-current threshold at the device's W and L. delvto does not move that threshold one for one, because BSIM4's mobility depends on the threshold, so the shift is sigma_k divided by the gain of the threshold per volt of delvto, measured for each geometry before the run (central difference at plus and minus sigma_k, |Vds| = 50 mV, I = 100 nA x W/L). Where the fit file also holds a fit of the kit's drawn delvto, the shift must agree with it within 3%.

| Device and geometry (um) | sigma_k (mV) | Threshold per volt of delvto | Shift (mV) | delvto fit (mV) | Shift against the delvto fit |
|---|---|---|---|---|---|
| nfet_01v8 0.42/0.15 nf=1 | 55.52 | 1.0223 | 54.31 | 54.56 | -0.46% |
| pfet_01v8_hvt 0.42/0.15 nf=1 | 18.84 | 0.9019 | 20.89 | 21.03 | -0.65% |
| pfet_01v8_hvt 1/0.15 nf=1 | 12.94 | 0.9130 | 14.17 | 14.14 | +0.27% |
| pfet_01v8_hvt 0.64/0.15 nf=1 | 15.80 | 0.9022 | 17.52 | 17.41 | +0.60% |
| nfet_01v8 0.64/0.15 nf=1 | 32.42 | 1.0115 | 32.06 | 32.07 | -0.05% |
| nfet_01v8 0.65/0.15 nf=1 | 31.84 | 1.0112 | 31.48 | 31.50 | -0.05% |
| pfet_01v8_hvt 0.84/0.15 nf=1 | 14.01 | 0.9089 | 15.41 | 15.35 | +0.42% |

special_nfet_01v8 carries its mismatch in its model card, so ngspice gives each instance of the kit's subcircuit its own copy of the cards, named xdut.X:CARD (vth0 of X1 reads as `@xdut.x1:sky130_fd_pr__special_nfet_01v8__model.1[vth0]`). The deck reads vth0, voff and toxe of that copy after parsing, sets each in turn to the read value plus or minus its sigma with `altermod` on that copy alone, and restores it. The sigma of each term is the kit's own expression in the card the geometry bins to, MC_MM_SWITCH x AGAUSS(0,1,1) x (slope / sqrt(l w mult)), evaluated at the device's W and L with mult = 1. ngspice re-derives toxp from toxe on `altermod`, as it does when the card is parsed.

A run with every parameter restored closes each deck and must repeat the opening nominal run exactly. Early and late sigma are the lower and upper semi-deviations about the median of the diagonal quadratic response, sampled with 100,000 normal draws (seed 20261222, antithetic pairs whitened to unit sample covariance).

## Runs

| Step | ngspice runs | Transients | Wall time (s) |
|---|---|---|---|
| sensitivity, 49 points of the 7 x 7 grid | 22 | 6708 | 1533 |
| kit mismatch Monte Carlo, one point | 100 | 200 | 12 |

0 of the 22 sensitivity decks and 0 of the 100 Monte Carlo decks came from the result cache.

## Screening

Every parameter runs at (0, 0), (0, 6), (6, 0), (6, 6), (3, 3), the four corners and the centre of each table. A parameter whose share of the variance is below 0.05% at all of them in every table is dropped at every other point, as long as the dropped shares add to less than 0.5% at each of them in every table. Otherwise every parameter is kept. A dropped parameter's plus and minus runs are not simulated off these points, and it contributes nothing there. 10 of the 42 parameters are dropped, and their shares add to at most 0.202%.

| Device | Model | Term | Largest share at the five points |
|---|---|---|---|
| X0 | nfet_01v8 | delvto | 0.0199% |
| X1 | special_nfet_01v8 | vth0 | 0.0364% |
| X3 | pfet_01v8_hvt | delvto | 0.0223% |
| X5 | nfet_01v8 | delvto | 0.0396% |
| X16 | special_nfet_01v8 | vth0 | 0.0401% |
| X16 | special_nfet_01v8 | voff | 0.0479% |
| X16 | special_nfet_01v8 | toxe | 0.0312% |
| X27 | pfet_01v8_hvt | delvto | 0.0279% |
| X28 | special_nfet_01v8 | voff | 0.0161% |
| X30 | pfet_01v8_hvt | delvto | 0.0254% |

The check point (2, 4) runs every parameter as well. Its screened early and late sigma must agree with those of every parameter within 1%, or the command fails before the screened runs. The table holds the screened value there.

| Table | Early, every parameter (ps) | Early, screened (ps) | Late, every parameter (ps) | Late, screened (ps) | Largest difference |
|---|---|---|---|---|---|
| cell_rise | 15.7410 | 15.7427 | 17.9093 | 17.9061 | 0.018% |
| cell_fall | 12.1690 | 12.1700 | 13.0490 | 13.0477 | 0.010% |
| rise_transition | 2.0445 | 2.0448 | 2.1821 | 2.1817 | 0.018% |
| fall_transition | 2.0555 | 2.0541 | 2.3423 | 2.3433 | 0.069% |
| Q_RESET_B_cell_fall | 11.2148 | 11.2143 | 12.1803 | 12.1807 | 0.004% |
| Q_RESET_B_fall_transition | 5.3865 | 5.3871 | 3.6007 | 3.5994 | 0.037% |

| Runs | Transients |
|---|---|
| screened | 6708 |
| every parameter at every point | 8428 |

## Early and late at the table corners

| Table | Slew (ps) | Load (fF) | Nominal (ps) | Early (ps) | Late (ps) |
|---|---|---|---|---|---|
| cell_rise | 5.00 | 0.50 | 368.73 | 13.94 | 15.80 |
| cell_rise | 5.00 | 551.16 | 1426.71 | 20.25 | 21.73 |
| cell_rise | 1500.00 | 0.50 | 594.41 | 75.33 | 78.97 |
| cell_rise | 1500.00 | 551.16 | 1652.22 | 76.82 | 80.32 |
| cell_fall | 5.00 | 0.50 | 463.54 | 10.31 | 11.03 |
| cell_fall | 5.00 | 551.16 | 1025.09 | 17.39 | 18.09 |
| cell_fall | 1500.00 | 0.50 | 679.84 | 73.98 | 77.73 |
| cell_fall | 1500.00 | 551.16 | 1241.34 | 75.33 | 79.01 |
| rise_transition | 5.00 | 0.50 | 40.46 | 1.36 | 1.75 |
| rise_transition | 5.00 | 551.16 | 1465.24 | 16.25 | 16.42 |
| rise_transition | 1500.00 | 0.50 | 40.50 | 1.36 | 1.75 |
| rise_transition | 1500.00 | 551.16 | 1465.24 | 16.25 | 16.42 |
| fall_transition | 5.00 | 0.50 | 53.32 | 1.53 | 1.66 |
| fall_transition | 5.00 | 551.16 | 613.68 | 12.28 | 12.45 |
| fall_transition | 1500.00 | 0.50 | 53.35 | 1.53 | 1.71 |
| fall_transition | 1500.00 | 551.16 | 613.68 | 12.28 | 12.45 |
| Q_RESET_B_cell_fall | 5.00 | 0.50 | 274.24 | 9.02 | 9.79 |
| Q_RESET_B_cell_fall | 5.00 | 551.16 | 818.19 | 16.04 | 16.51 |
| Q_RESET_B_cell_fall | 1500.00 | 0.50 | 913.37 | 24.81 | 25.81 |
| Q_RESET_B_cell_fall | 1500.00 | 551.16 | 1482.45 | 28.04 | 28.83 |
| Q_RESET_B_fall_transition | 5.00 | 0.50 | 55.38 | 1.75 | 1.88 |
| Q_RESET_B_fall_transition | 5.00 | 551.16 | 596.85 | 12.38 | 12.55 |
| Q_RESET_B_fall_transition | 1500.00 | 0.50 | 83.35 | 1.54 | 1.03 |
| Q_RESET_B_fall_transition | 1500.00 | 551.16 | 597.46 | 12.31 | 12.48 |

## Largest contributors

Share of the response variance, s_k^2 x_k^2 + c_k^2 x_k^4 / 2 over the sum with x_k the shift, of the five largest parameters of each table: the mean over the 49 points run and the range.

### cell_rise

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X2 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 49.3% | 3.0 to 76.9% |
| X31 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 37.8% | 5.7 to 96.3% |
| X15 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 4.7% | 0.2 to 8.6% |
| X14 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 3.6% | 0.4 to 6.2% |
| X9 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 1.1% | 0.0 to 8.7% |

### cell_fall

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X31 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 45.7% | 7.0 to 98.3% |
| X20 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 37.9% | 1.2 to 65.6% |
| X23 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 3.3% | 0.2 to 6.6% |
| X25 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 2.7% | 0.0 to 11.2% |
| X33 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 2.7% | 0.0 to 11.2% |

### rise_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X2 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 44.5% | 0.0 to 78.0% |
| X15 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 17.4% | 0.0 to 31.0% |
| X9 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 9.4% | 0.1 to 25.0% |
| X10 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 9.4% | 0.1 to 25.0% |
| X21 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 9.4% | 0.2 to 25.0% |

### fall_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X20 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 67.8% | 0.7 to 94.8% |
| X25 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 7.4% | 0.5 to 24.8% |
| X26 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 7.4% | 0.5 to 24.8% |
| X33 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 7.4% | 0.5 to 24.8% |
| X12 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 7.4% | 0.4 to 24.8% |

### Q_RESET_B_cell_fall

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X24 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 80.0% | 45.8 to 92.6% |
| X25 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 4.2% | 1.1 to 12.4% |
| X33 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 4.2% | 1.1 to 12.4% |
| X26 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 4.2% | 1.1 to 12.4% |
| X12 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 4.2% | 1.1 to 12.4% |

### Q_RESET_B_fall_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X24 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 42.2% | 0.0 to 81.5% |
| X29 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 30.9% | 0.0 to 92.5% |
| X33 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 5.3% | 0.0 to 25.0% |
| X25 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 5.3% | 0.0 to 25.0% |
| X26 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 5.3% | 0.0 to 25.0% |

## Second simulation

100 samples of the kit's own mismatch (models with MC_MM_SWITCH=1, one deck a sample, seeds derived from 1, the cell name and the sample index) at slew 86.60 ps and load 16.60 fF. The plain standard deviation of the samples is compared with that of the response; the bound is 35%. Each sample's drawn shifts are read from the deck, and the response evaluated at them gives the last two columns.

| Table | Monte Carlo sigma (ps) | Sensitivity sigma (ps) | Early (ps) | Late (ps) | Error | Within 35% | q at the drawn shifts, sigma (ps) | Correlation of q with the samples |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 16.17 | 16.67 | 15.68 | 17.61 | +3.1% | yes | 16.07 | 1.000 |
| cell_fall | 12.95 | 12.48 | 12.10 | 12.85 | -3.7% | yes | 12.91 | 1.000 |
| rise_transition | 1.71 | 1.82 | 1.68 | 1.96 | +6.2% | yes | 1.76 | 0.988 |
| fall_transition | 1.78 | 1.88 | 1.80 | 1.97 | +5.7% | yes | 1.80 | 0.996 |
| Q_RESET_B_cell_fall | 10.61 | 10.85 | 10.42 | 11.27 | +2.3% | yes | 10.63 | 0.995 |
| Q_RESET_B_fall_transition | 2.14 | 2.29 | 2.21 | 2.37 | +6.7% | yes | 2.25 | 0.876 |

The drawn spread of each parameter over the samples, divided by its shift, lies between 0.92 and 1.19 (median 1.03).

## Constraint sigma

Written by `vela --cache /work/cache-40 build --cells sky130_fd_sc_hd__dfrtp_4 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit bc19f20. At each point the nominal constraint is searched again in the sensitivity deck from the table's value, and each shifted parameter is searched against the shifted cell's own reference delay, measured in the same deck, by the same search, so that every change is taken against a nominal found the same way. Where the pushout decides, the search is a regula falsi (Illinois) on the output voltage at the pushout limit time, with a secant point within a quarter of the bracket of either end replaced by the midpoint; where the glitch limit decides, it is a bisection. Each search starts from the nominal plus the parameter's change at the previous point of the row, or else its screening estimate, with a bracket of plus or minus 0.5 ps that widens until it holds, and stops when its ends lie within 0.5 ps.

Where the pushout sets the nominal constraint, two transients a shift (the reference and the delay at the nominal constraint) give the signed linear change (delta_delay - 1.1 delta_reference) / slope, with the slope taken across the boundary from the final ends of the nominal search. A parameter whose changes are both below 0.25 ps in size counts as unchanged, as long as the dropped bounds together move the sigma by less than 1%. The signed changes stand in for the search where both are below 0.1 of the point's screened sigma and agree in size within 25% or 0.1 ps. The screen runs at the corners and the centre of each subgrid; the other points either screen too or search every parameter that one of those five kept, whichever the five points' counts make cheaper. At the point of each table with the steepest slope every parameter is also searched, and early and late must agree within 1% of sigma or 0.25 ps.

| Step | Transients |
|---|---|
| nominal search, reference and slope | 350 |
| screening, 2 a shift | 6216 |
| search | 7160 |
| every parameter searched at the check point | 1417 |
| all, 54 points, 1208 s wall | 15143 |

| Table | Other points | Mode | Transients a point, screen | Transients a point, search | Dropped everywhere | Check point | Early, built / searched (ps) | Late, built / searched (ps) | Limit (ps) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | 4 | skip | 257 | 224 | 24 | (2, 0) | 76.163 / 76.187 | 71.387 / 71.375 | 0.738 | pass |
| setup_fall | 4 | screen | 261 | 274 | 22 | (2, 0) | 77.400 / 77.379 | 74.140 / 74.166 | 0.758 | pass |
| hold_rise | 4 | skip | 286 | 204 | 26 | (2, 0) | 69.428 / 69.416 | 73.876 / 73.891 | 0.717 | pass |
| hold_fall | 4 | screen | 259 | 261 | 22 | (2, 0) | 69.375 / 69.398 | 74.114 / 74.123 | 0.718 | pass |
| recovery_rise | 4 | screen | 258 | 321 | 20 | (2, 0) | 81.049 / 81.047 | 78.285 / 78.290 | 0.797 | pass |
| removal_rise | 4 | screen | none | none | 0 | none, every parameter searched | | | |  |

At 9 of the 54 points the glitch limit or the final state sets the nominal constraint. No output edge exists there, so no parameter is screened (0 screened) and every shift is searched by bisection.

| Table | Subgrid place | Related slew (ps) | Constrained slew (ps) | Nominal (ps) | Set by | Screen | Dropped | Stand-in | Searched | Dropped move of sigma | Early (ps) | Late (ps) | Transients | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | (0, 0) | 5.00 | 5.00 | 72.43 | pushout | yes | 34 | 2 | 6 | 0.50% | 5.10 | 5.80 | 226 | 46 |
| setup_rise | (0, 2) | 5.00 | 1500.00 | 264.60 | pushout | yes | 30 | 5 | 7 | 0.00% | 74.63 | 77.38 | 267 | 131 |
| setup_rise | (1, 1) | 309.88 | 309.88 | 90.91 | pushout | yes | 36 | 4 | 2 | 0.04% | 24.93 | 24.13 | 228 | 54 |
| setup_rise | (2, 0) | 1500.00 | 5.00 | -7.39 | pushout | yes | 29 | 5 | 8 | 0.00% | 76.16 | 71.39 | 267 | 105 |
| setup_rise | (2, 2) | 1500.00 | 1500.00 | 150.27 | pushout | yes | 26 | 5 | 11 | 0.00% | 106.35 | 105.91 | 298 | 159 |
| setup_rise | (0, 1) | 5.00 | 309.88 | 156.77 | pushout | no | 24 | 0 | 18 | none | 17.56 | 18.62 | 185 | 52 |
| setup_rise | (1, 0) | 309.88 | 5.00 | 10.73 | pushout | no | 24 | 0 | 18 | none | 18.36 | 17.37 | 196 | 50 |
| setup_rise | (1, 2) | 309.88 | 1500.00 | 183.59 | pushout | no | 24 | 0 | 18 | none | 76.24 | 78.98 | 190 | 99 |
| setup_rise | (2, 1) | 1500.00 | 309.88 | 67.69 | pushout | no | 24 | 0 | 18 | none | 78.42 | 73.98 | 172 | 73 |
| setup_fall | (0, 0) | 5.00 | 5.00 | 109.91 | pushout | yes | 31 | 6 | 5 | 0.46% | 8.66 | 8.52 | 226 | 40 |
| setup_fall | (0, 2) | 5.00 | 1500.00 | 666.08 | pushout | yes | 26 | 10 | 6 | 0.03% | 25.66 | 26.08 | 270 | 119 |
| setup_fall | (1, 1) | 309.88 | 309.88 | 170.58 | pushout | yes | 32 | 5 | 5 | 0.10% | 20.31 | 18.94 | 248 | 55 |
| setup_fall | (2, 0) | 1500.00 | 5.00 | -60.27 | pushout | yes | 30 | 4 | 8 | 0.01% | 77.40 | 74.14 | 274 | 101 |
| setup_fall | (2, 2) | 1500.00 | 1500.00 | 474.15 | pushout | yes | 27 | 7 | 8 | 0.00% | 82.76 | 78.84 | 285 | 159 |
| setup_fall | (0, 1) | 5.00 | 309.88 | 249.00 | pushout | yes | 30 | 7 | 5 | 0.28% | 9.45 | 10.34 | 222 | 55 |
| setup_fall | (1, 0) | 309.88 | 5.00 | 33.26 | pushout | yes | 32 | 5 | 5 | 0.10% | 19.40 | 18.18 | 246 | 62 |
| setup_fall | (1, 2) | 309.88 | 1500.00 | 579.40 | pushout | yes | 29 | 7 | 6 | 0.03% | 31.20 | 30.73 | 265 | 122 |
| setup_fall | (2, 1) | 1500.00 | 309.88 | 76.19 | pushout | yes | 30 | 4 | 8 | 0.01% | 77.81 | 74.19 | 251 | 124 |
| hold_rise | (0, 0) | 5.00 | 5.00 | -37.86 | pushout | yes | 36 | 1 | 5 | 0.96% | 3.73 | 3.78 | 228 | 53 |
| hold_rise | (0, 2) | 5.00 | 1500.00 | -192.43 | pushout | yes | 30 | 2 | 10 | 0.00% | 76.62 | 73.40 | 299 | 126 |
| hold_rise | (1, 1) | 309.88 | 309.88 | -63.71 | pushout | yes | 33 | 0 | 9 | 0.02% | 23.87 | 24.29 | 287 | 83 |
| hold_rise | (2, 0) | 1500.00 | 5.00 | 26.54 | pushout | yes | 28 | 2 | 12 | 0.00% | 69.43 | 73.88 | 329 | 160 |
| hold_rise | (2, 2) | 1500.00 | 1500.00 | -115.07 | pushout | yes | 28 | 5 | 9 | 0.00% | 103.49 | 103.31 | 286 | 194 |
| hold_rise | (0, 1) | 5.00 | 309.88 | -116.39 | pushout | no | 26 | 0 | 16 | none | 17.31 | 17.35 | 162 | 51 |
| hold_rise | (1, 0) | 309.88 | 5.00 | 11.47 | pushout | no | 26 | 0 | 16 | none | 16.87 | 17.60 | 185 | 54 |
| hold_rise | (1, 2) | 309.88 | 1500.00 | -133.88 | pushout | no | 26 | 0 | 16 | none | 78.96 | 74.70 | 172 | 100 |
| hold_rise | (2, 1) | 1500.00 | 309.88 | -45.26 | pushout | no | 26 | 0 | 16 | none | 72.23 | 75.57 | 151 | 119 |
| hold_fall | (0, 0) | 5.00 | 5.00 | -29.87 | pushout | yes | 30 | 5 | 7 | 0.36% | 4.65 | 4.40 | 232 | 53 |
| hold_fall | (0, 2) | 5.00 | 1500.00 | -484.77 | pushout | yes | 27 | 9 | 6 | 0.02% | 26.43 | 23.20 | 274 | 123 |
| hold_fall | (1, 1) | 309.88 | 309.88 | -84.44 | pushout | yes | 30 | 9 | 3 | 0.06% | 17.77 | 16.85 | 218 | 63 |
| hold_fall | (2, 0) | 1500.00 | 5.00 | 137.81 | pushout | yes | 26 | 5 | 11 | 0.00% | 69.37 | 74.11 | 295 | 154 |
| hold_fall | (2, 2) | 1500.00 | 1500.00 | -343.88 | pushout | yes | 27 | 9 | 6 | 0.00% | 70.91 | 74.83 | 276 | 191 |
| hold_fall | (0, 1) | 5.00 | 309.88 | -162.32 | pushout | yes | 29 | 7 | 6 | 0.11% | 7.19 | 6.21 | 233 | 75 |
| hold_fall | (1, 0) | 309.88 | 5.00 | 48.40 | pushout | yes | 28 | 11 | 3 | 0.05% | 17.08 | 16.76 | 215 | 62 |
| hold_fall | (1, 2) | 309.88 | 1500.00 | -430.28 | pushout | yes | 27 | 9 | 6 | 0.02% | 29.22 | 28.27 | 265 | 150 |
| hold_fall | (2, 1) | 1500.00 | 309.88 | 6.72 | pushout | yes | 25 | 7 | 10 | 0.00% | 69.03 | 73.88 | 270 | 193 |
| recovery_rise | (0, 0) | 5.00 | 5.00 | -175.48 | pushout | yes | 33 | 1 | 8 | 0.28% | 6.22 | 6.43 | 245 | 42 |
| recovery_rise | (0, 2) | 5.00 | 1500.00 | 363.49 | pushout | yes | 32 | 5 | 5 | 0.01% | 74.37 | 71.89 | 277 | 114 |
| recovery_rise | (1, 1) | 309.88 | 309.88 | -228.33 | pushout | yes | 35 | 3 | 4 | 0.02% | 25.20 | 24.67 | 221 | 49 |
| recovery_rise | (2, 0) | 1500.00 | 5.00 | -410.28 | pushout | yes | 31 | 2 | 9 | 0.00% | 81.05 | 78.29 | 276 | 107 |
| recovery_rise | (2, 2) | 1500.00 | 1500.00 | 22.99 | pushout | yes | 27 | 12 | 3 | 0.00% | 131.85 | 131.47 | 271 | 143 |
| recovery_rise | (0, 1) | 5.00 | 309.88 | -119.00 | pushout | yes | 35 | 2 | 5 | 0.08% | 16.13 | 15.56 | 257 | 63 |
| recovery_rise | (1, 0) | 309.88 | 5.00 | -275.06 | pushout | yes | 33 | 5 | 4 | 0.04% | 19.26 | 19.26 | 223 | 58 |
| recovery_rise | (1, 2) | 309.88 | 1500.00 | 211.90 | pushout | yes | 30 | 7 | 5 | 0.00% | 80.91 | 78.75 | 271 | 129 |
| recovery_rise | (2, 1) | 1500.00 | 309.88 | -373.40 | pushout | yes | 32 | 8 | 2 | 0.00% | 88.25 | 84.50 | 221 | 104 |
| removal_rise | (0, 0) | 5.00 | 5.00 | 289.63 | glitch or final state | no | 0 | 0 | 42 | none | 11.35 | 11.95 | 311 | 63 |
| removal_rise | (0, 2) | 5.00 | 1500.00 | 704.55 | glitch or final state | no | 0 | 0 | 42 | none | 27.06 | 30.51 | 309 | 137 |
| removal_rise | (1, 1) | 309.88 | 309.88 | 453.35 | glitch or final state | no | 0 | 0 | 42 | none | 20.49 | 20.44 | 331 | 101 |
| removal_rise | (2, 0) | 1500.00 | 5.00 | 514.42 | glitch or final state | no | 0 | 0 | 42 | none | 75.35 | 78.42 | 335 | 177 |
| removal_rise | (2, 2) | 1500.00 | 1500.00 | 907.46 | glitch or final state | no | 0 | 0 | 42 | none | 79.66 | 82.80 | 309 | 245 |
| removal_rise | (0, 1) | 5.00 | 309.88 | 361.09 | glitch or final state | no | 0 | 0 | 42 | none | 11.43 | 11.44 | 277 | 87 |
| removal_rise | (1, 0) | 309.88 | 5.00 | 382.19 | glitch or final state | no | 0 | 0 | 42 | none | 20.48 | 20.97 | 323 | 147 |
| removal_rise | (1, 2) | 309.88 | 1500.00 | 791.51 | glitch or final state | no | 0 | 0 | 42 | none | 32.63 | 34.76 | 301 | 151 |
| removal_rise | (2, 1) | 1500.00 | 309.88 | 582.44 | glitch or final state | no | 0 | 0 | 42 | none | 74.74 | 78.63 | 275 | 102 |

### Largest contributors, setup_rise at (0, 0)

| Parameter | Model | W/L (um) | Change at +sigma (ps) | Change at -sigma (ps) | Share of variance |
|---|---|---|---|---|---|
| X18 delvto | nfet_01v8 | 0.42/0.15 | +4.104 | -2.917 | 43.7% |
| X31 delvto | nfet_01v8 | 0.42/0.15 | -3.451 | +3.326 | 38.6% |
| X32 delvto | pfet_01v8_hvt | 0.84/0.15 | -1.387 | +1.503 | 7.0% |
| X16 toxe | special_nfet_01v8 | 0.36/0.15 | +1.293 | -1.249 | 5.4% |
| X16 vth0 | special_nfet_01v8 | 0.36/0.15 | +1.087 | -1.038 | 3.8% |

### Screened parameters, setup_rise at (0, 0)

| Parameter | Bound at +sigma (ps) | Bound at -sigma (ps) | Estimate at +sigma (ps) | Estimate at -sigma (ps) |
|---|---|---|---|---|
| X0 delvto | 0.027 | 0.014 | +0.027 | -0.014 |
| X1 vth0 | 0.013 | 0.014 | -0.013 | +0.014 |
| X1 voff | 0.011 | 0.008 | -0.011 | +0.008 |
| X1 toxe | 0.009 | 0.003 | +0.009 | -0.003 |
| X3 delvto | 0.214 | 0.215 | +0.214 | -0.215 |
| X4 vth0 | 0.012 | 0.000 | +0.012 | -0.000 |
| X4 voff | 0.014 | 0.006 | +0.014 | +0.006 |
| X4 toxe | 0.002 | 0.004 | +0.002 | -0.004 |
| X5 delvto | 0.048 | 0.034 | +0.048 | -0.034 |
| X6 delvto | 0.028 | 0.022 | +0.028 | -0.022 |
| X7 delvto | 0.049 | 0.059 | -0.049 | +0.059 |
| X8 delvto | 0.022 | 0.015 | +0.022 | -0.015 |
| X9 delvto | 0.021 | 0.009 | +0.021 | -0.009 |
| X10 delvto | 0.022 | 0.017 | +0.022 | -0.017 |
| X11 delvto | 0.013 | 0.026 | -0.013 | +0.026 |
| X12 delvto | 0.007 | 0.006 | +0.007 | -0.006 |
| X13 delvto | 0.145 | 0.136 | +0.145 | -0.136 |
| X16 voff | 0.063 | 0.036 | +0.063 | -0.036 |
| X17 delvto | 0.070 | 0.081 | -0.070 | +0.081 |
| X19 delvto | 0.007 | 0.013 | -0.007 | +0.013 |
| X20 delvto | 0.012 | 0.024 | -0.012 | +0.024 |
| X21 delvto | 0.029 | 0.014 | +0.029 | -0.014 |
| X22 delvto | 0.005 | 0.006 | -0.005 | +0.006 |
| X23 delvto | 0.194 | 0.203 | -0.194 | +0.203 |
| X24 delvto | 0.001 | 0.000 | +0.001 | -0.000 |
| X25 delvto | 0.017 | 0.005 | +0.017 | -0.005 |
| X26 delvto | 0.019 | 0.005 | +0.019 | -0.005 |
| X27 delvto | 0.080 | 0.067 | +0.080 | -0.067 |
| X28 vth0 | 0.112 | 0.097 | +0.112 | -0.097 |
| X28 voff | 0.021 | 0.001 | +0.021 | -0.001 |
| X28 toxe | 0.104 | 0.110 | +0.104 | -0.110 |
| X29 delvto | 0.006 | 0.002 | +0.006 | +0.002 |
| X30 delvto | 0.000 | 0.000 | +0.000 | +0.000 |
| X33 delvto | 0.016 | 0.005 | +0.016 | -0.005 |

### Against Monte Carlo

200 samples of the kit's mismatch, seeds from --seed 1, the cell and the sample index as for the delay samples. Each sample deck measures the delays at the four delay table corners and bisects every validation point from q at the sample's drawn shifts with a bracket of plus or minus 4 ps or a tenth of the point's sigma, whichever is larger (4.0 to 13.2 ps), that widens until it holds. 20194 transients in 2264 s wall with 0 of the 200 sample decks from the result cache, 7.75 transients a bisection, 27 of 2400 bisections widened. The prediction from q lay 0.99 ps from the bisected value in the median, 19.75 ps at most. The bound is 20% of the reference or 2 ps, whichever is larger.

The drawn shifts of the 42 parameters have variance ratios to the kit's sigmas from 0.828 to 1.288, each inside its bounds at 0.1% for the whole run (from 0.589 to 1.563).

| Table | Sigma | Related slew (ns) | Constrained slew (ns) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | early | 0.005 | 0.005 | 5.098 | 5.766 | 0.196 | 6.313 | 0.474 | 0.993 | 2.000 | -11.6% | pass |
| setup_rising rise_constraint | late | 0.005 | 0.005 | 5.804 | 5.742 | 0.174 | 5.074 | 0.383 | 0.993 | 2.000 | +1.1% | pass |
| setup_rising rise_constraint | early | 1.5 | 1.5 | 106.350 | 109.042 | 0.892 | 117.964 | 9.019 | 1.000 | 21.808 | -2.5% | pass |
| setup_rising rise_constraint | late | 1.5 | 1.5 | 105.908 | 108.079 | 0.882 | 98.918 | 7.939 | 1.000 | 21.616 | -2.0% | pass |
| setup_rising fall_constraint | early | 0.005 | 0.005 | 8.655 | 8.385 | 0.237 | 9.382 | 0.772 | 0.995 | 2.000 | +3.2% | pass |
| setup_rising fall_constraint | late | 0.005 | 0.005 | 8.525 | 9.423 | 0.227 | 9.225 | 0.736 | 0.995 | 2.000 | -9.5% | pass |
| setup_rising fall_constraint | early | 1.5 | 1.5 | 82.764 | 83.499 | 1.060 | 92.297 | 7.846 | 1.000 | 16.700 | -0.9% | pass |
| setup_rising fall_constraint | late | 1.5 | 1.5 | 78.844 | 80.927 | 1.109 | 76.465 | 5.340 | 1.000 | 16.185 | -2.6% | pass |
| hold_rising rise_constraint | early | 0.005 | 0.005 | 3.730 | 3.595 | 0.135 | 3.344 | 0.278 | 0.984 | 2.000 | +3.7% | pass |
| hold_rising rise_constraint | late | 0.005 | 0.005 | 3.785 | 3.593 | 0.149 | 3.724 | 0.278 | 0.984 | 2.000 | +5.4% | pass |
| hold_rising rise_constraint | early | 1.5 | 1.5 | 103.487 | 106.044 | 0.862 | 96.864 | 7.965 | 1.000 | 21.209 | -2.4% | pass |
| hold_rising rise_constraint | late | 1.5 | 1.5 | 103.306 | 105.387 | 0.858 | 113.083 | 8.835 | 1.000 | 21.077 | -2.0% | pass |
| hold_rising fall_constraint | early | 0.005 | 0.005 | 4.651 | 4.679 | 0.162 | 4.443 | 0.320 | 0.993 | 2.000 | -0.6% | pass |
| hold_rising fall_constraint | late | 0.005 | 0.005 | 4.401 | 4.990 | 0.158 | 5.405 | 0.497 | 0.993 | 2.000 | -11.8% | pass |
| hold_rising fall_constraint | early | 1.5 | 1.5 | 70.908 | 71.473 | 0.884 | 69.201 | 5.160 | 1.000 | 14.295 | -0.8% | pass |
| hold_rising fall_constraint | late | 1.5 | 1.5 | 74.825 | 77.838 | 0.847 | 84.171 | 7.349 | 1.000 | 15.568 | -3.9% | pass |
| recovery_rising rise_constraint | early | 0.005 | 0.005 | 6.223 | 7.313 | 0.268 | 7.828 | 0.625 | 0.990 | 2.000 | -14.9% | pass |
| recovery_rising rise_constraint | late | 0.005 | 0.005 | 6.434 | 6.467 | 0.203 | 5.898 | 0.423 | 0.990 | 2.000 | -0.5% | pass |
| recovery_rising rise_constraint | early | 1.5 | 1.5 | 131.851 | 134.659 | 1.018 | 146.577 | 11.092 | 1.000 | 26.932 | -2.1% | pass |
| recovery_rising rise_constraint | late | 1.5 | 1.5 | 131.470 | 134.151 | 1.037 | 118.855 | 9.693 | 1.000 | 26.830 | -2.0% | pass |
| removal_rising rise_constraint | early | 0.005 | 0.005 | 11.346 | 12.049 | 0.334 | 11.888 | 0.875 | 0.997 | 2.410 | -5.8% | pass |
| removal_rising rise_constraint | late | 0.005 | 0.005 | 11.947 | 12.038 | 0.348 | 12.918 | 1.203 | 0.997 | 2.408 | -0.8% | pass |
| removal_rising rise_constraint | early | 1.5 | 1.5 | 79.655 | 81.267 | 1.096 | 78.615 | 6.945 | 1.000 | 16.253 | -2.0% | pass |
| removal_rising rise_constraint | late | 1.5 | 1.5 | 82.800 | 84.795 | 1.064 | 95.656 | 8.377 | 1.000 | 16.959 | -2.4% | pass |

The reference resolves early and late at 4.79 standard errors of their difference at 0 of the 12 points, and the order check judges none of them.

| Table | Point | Early - late (ps) | Standard errors | Resolved |
|---|---|---|---|---|
| setup_rise | (0, 0) | +0.02 | +0.07 | no |
| setup_rise | (2, 2) | +0.96 | +0.61 | no |
| setup_fall | (0, 0) | -1.04 | -2.38 | no |
| setup_fall | (2, 2) | +2.57 | +1.28 | no |
| hold_rise | (0, 0) | +0.00 | +0.01 | no |
| hold_rise | (2, 2) | +0.66 | +0.43 | no |
| hold_fall | (0, 0) | -0.31 | -1.03 | no |
| hold_fall | (2, 2) | -6.37 | -4.03 | no |
| recovery_rise | (0, 0) | +0.85 | +1.99 | no |
| recovery_rise | (2, 2) | +0.51 | +0.29 | no |
| removal_rise | (0, 0) | +0.01 | +0.02 | no |
| removal_rise | (2, 2) | -3.53 | -1.75 | no |
