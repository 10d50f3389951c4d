# Delay and transition sigma of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80

Written by `vela --build /work/wt-lib/build build --cells dfxtp_1 --corners tt_025C_1v80 --jobs 4` at commit f9473ac, from the netlist build/extracted/sky130_fd_sc_hd__dfxtp_1.spice and the fit reports/pelgrom/tt_025C_1v80/fit.json (sha256 c32b079a75d4).

## Method

Each of the 24 transistors of the extracted netlist is shifted by plus and minus its own sigma, one parameter at a time, 32 parameters in all. nfet_01v8 and pfet_01v8_hvt shift the BSIM4 instance parameter delvto: the deck reads each instance's delvto after parsing, sets the read value plus or minus the shift with `alter` and restores the read value. sigma_k is the fitted sigma of the constant-current threshold at the device's W and L. delvto does not move that threshold one for one, because BSIM4's mobility depends on the threshold, so the shift is sigma_k divided by the gain of the threshold per volt of delvto, measured for each geometry before the run (central difference at plus and minus sigma_k, |Vds| = 50 mV, I = 100 nA x W/L). Where the fit file also holds a fit of the kit's drawn delvto, the shift must agree with it within 3%.

| Device and geometry (um) | sigma_k (mV) | Threshold per volt of delvto | Shift (mV) | delvto fit (mV) | Shift against the delvto fit |
|---|---|---|---|---|---|
| nfet_01v8 0.65/0.15 nf=1 | 31.84 | 1.0112 | 31.48 | 31.50 | -0.05% |
| pfet_01v8_hvt 0.42/0.15 nf=1 | 18.84 | 0.9019 | 20.89 | 21.03 | -0.65% |
| pfet_01v8_hvt 0.64/0.15 nf=1 | 15.80 | 0.9022 | 17.52 | 17.41 | +0.60% |
| pfet_01v8_hvt 1/0.15 nf=1 | 12.94 | 0.9130 | 14.17 | 14.14 | +0.27% |
| nfet_01v8 0.42/0.15 nf=1 | 55.52 | 1.0223 | 54.31 | 54.56 | -0.46% |
| nfet_01v8 0.64/0.15 nf=1 | 32.42 | 1.0115 | 32.06 | 32.07 | -0.05% |
| pfet_01v8_hvt 0.75/0.15 nf=1 | 14.74 | 0.9062 | 16.26 | 16.18 | +0.51% |

special_nfet_01v8 carries its mismatch in its model card, so ngspice gives each instance of the kit's subcircuit its own copy of the cards, named xdut.X:CARD (vth0 of X1 reads as `@xdut.x1:sky130_fd_pr__special_nfet_01v8__model.1[vth0]`). The deck reads vth0, voff and toxe of that copy after parsing, sets each in turn to the read value plus or minus its sigma with `altermod` on that copy alone, and restores it. The sigma of each term is the kit's own expression in the card the geometry bins to, MC_MM_SWITCH x AGAUSS(0,1,1) x (slope / sqrt(l w mult)), evaluated at the device's W and L with mult = 1. ngspice re-derives toxp from toxe on `altermod`, as it does when the card is parsed.

A run with every parameter restored closes each deck and must repeat the opening nominal run exactly. Early and late sigma are the lower and upper semi-deviations about the median of the diagonal quadratic response, sampled with 100,000 normal draws (seed 20261222, antithetic pairs whitened to unit sample covariance).

## Runs

| Step | ngspice runs | Transients | Wall time (s) |
|---|---|---|---|
| sensitivity, 49 points of the 7 x 7 grid | 11 | 3234 | 3 |
| kit mismatch Monte Carlo, one point | 100 | 100 | 1 |

11 of the 11 sensitivity decks and 100 of the 100 Monte Carlo decks came from the result cache.

## Screening

Every parameter runs at (0, 0), (0, 6), (6, 0), (6, 6), (3, 3), the four corners and the centre of each table. A parameter whose share of the variance is below 0.05% at all of them in every table is dropped at every other point, as long as the dropped shares add to less than 0.5% at each of them in every table. Otherwise every parameter is kept. A dropped parameter's plus and minus runs are not simulated off these points, and it contributes nothing there. No parameter is below the limit, so every parameter is kept. The nearest is X16 vth0, whose share reaches 0.0594% in rise_transition at (0, 0).

The check point (2, 4) runs every parameter as well. Its screened early and late sigma must agree with those of every parameter within 1%, or the command fails before the screened runs. The table holds the screened value there.

| Table | Early, every parameter (ps) | Early, screened (ps) | Late, every parameter (ps) | Late, screened (ps) | Largest difference |
|---|---|---|---|---|---|
| cell_rise | 9.3669 | 9.3669 | 10.1733 | 10.1733 | 0.000% |
| cell_fall | 7.7988 | 7.7988 | 8.4243 | 8.4243 | 0.000% |
| rise_transition | 5.6410 | 5.6410 | 6.0493 | 6.0493 | 0.000% |
| fall_transition | 4.0151 | 4.0151 | 4.5693 | 4.5693 | 0.000% |

| Runs | Transients |
|---|---|
| screened | 3234 |
| every parameter at every point | 3234 |

## Early and late at the table corners

| Table | Slew (ps) | Load (fF) | Nominal (ps) | Early (ps) | Late (ps) |
|---|---|---|---|---|---|
| cell_rise | 5.00 | 0.50 | 269.68 | 7.79 | 8.84 |
| cell_rise | 5.00 | 162.06 | 1465.78 | 28.84 | 30.86 |
| cell_rise | 1500.00 | 0.50 | 493.98 | 74.27 | 77.90 |
| cell_rise | 1500.00 | 162.06 | 1689.63 | 79.64 | 83.05 |
| cell_fall | 5.00 | 0.50 | 284.74 | 6.01 | 6.63 |
| cell_fall | 5.00 | 162.06 | 819.07 | 22.95 | 25.69 |
| cell_fall | 1500.00 | 0.50 | 499.26 | 73.34 | 77.17 |
| cell_fall | 1500.00 | 162.06 | 1033.05 | 76.96 | 80.72 |
| rise_transition | 5.00 | 0.50 | 25.65 | 0.39 | 0.40 |
| rise_transition | 5.00 | 162.06 | 1715.18 | 36.94 | 39.84 |
| rise_transition | 1500.00 | 0.50 | 25.81 | 0.38 | 0.39 |
| rise_transition | 1500.00 | 162.06 | 1715.18 | 36.94 | 39.84 |
| fall_transition | 5.00 | 0.50 | 18.26 | 0.29 | 0.32 |
| fall_transition | 5.00 | 162.06 | 692.11 | 27.65 | 31.47 |
| fall_transition | 1500.00 | 0.50 | 18.29 | 0.29 | 0.32 |
| fall_transition | 1500.00 | 162.06 | 692.11 | 27.64 | 31.47 |

## Largest contributors

Share of the response variance, s_k^2 x_k^2 + c_k^2 x_k^4 / 2 over the sum with x_k the shift, of the five largest parameters of each table: the mean over the 49 points run and the range.

### cell_rise

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X23 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 53.5% | 2.7 to 99.0% |
| X4 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 19.5% | 0.0 to 92.8% |
| X21 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 15.2% | 0.4 to 35.8% |
| X15 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 10.5% | 0.4 to 23.9% |
| X11 | pfet_01v8_hvt | 0.75/0.15 | delvto | 14.74 mV | 16.26 mV | 0.3% | 0.0 to 0.6% |

### cell_fall

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X23 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 62.4% | 3.6 to 99.6% |
| X0 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 23.0% | 0.1 to 93.7% |
| X19 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 7.1% | 0.2 to 18.2% |
| X7 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 2.6% | 0.0 to 6.7% |
| X1 | special_nfet_01v8 | 0.36/0.15 | toxe | 0.06146 nm | 0.06146 nm | 2.2% | 0.0 to 5.8% |

### rise_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X4 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 91.6% | 56.0 to 100.0% |
| X21 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 5.6% | 0.0 to 25.9% |
| X15 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 1.3% | 0.0 to 6.2% |
| X0 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 0.2% | 0.0 to 1.6% |
| X11 | pfet_01v8_hvt | 0.75/0.15 | delvto | 14.74 mV | 16.26 mV | 0.2% | 0.0 to 1.3% |

### fall_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X0 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 85.4% | 45.9 to 100.0% |
| X7 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 13.1% | 0.0 to 50.1% |
| X13 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 0.6% | 0.0 to 2.4% |
| X4 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 0.2% | 0.0 to 1.0% |
| X10 | nfet_01v8 | 0.64/0.15 | delvto | 32.42 mV | 32.06 mV | 0.1% | 0.0 to 0.5% |

## Second simulation

100 samples of the kit's own mismatch (models with MC_MM_SWITCH=1, one deck a sample, seeds derived from 1, the cell name and the sample index) at slew 86.60 ps and load 9.00 fF. The plain standard deviation of the samples is compared with that of the response; the bound is 35%. Each sample's drawn shifts are read from the deck, and the response evaluated at them gives the last two columns.

| Table | Monte Carlo sigma (ps) | Sensitivity sigma (ps) | Early (ps) | Late (ps) | Error | Within 35% | q at the drawn shifts, sigma (ps) | Correlation of q with the samples |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 10.99 | 9.80 | 9.35 | 10.24 | -10.8% | yes | 11.08 | 0.994 |
| cell_fall | 8.89 | 8.30 | 8.00 | 8.60 | -6.6% | yes | 8.81 | 1.000 |
| rise_transition | 2.82 | 2.39 | 2.30 | 2.48 | -15.1% | yes | 2.81 | 1.000 |
| fall_transition | 1.69 | 1.65 | 1.52 | 1.77 | -2.0% | yes | 1.69 | 1.000 |

The drawn spread of each parameter over the samples, divided by its shift, lies between 0.82 and 1.18 (median 1.01).

## Constraint sigma

Written by `vela --build /work/wt-lib/build build --cells dfxtp_1 --corners tt_025C_1v80 --jobs 4` at commit f9473ac. Each shifted parameter is re-bisected against the shifted cell's own reference delay, measured in the same deck, from the nominal constraint with a secant step and a bracket of plus or minus 12 ps that widens until it holds, to 0.5 ps. Where the pushout sets the nominal constraint, two transients a shift (the reference and the delay at the nominal constraint) bound the change by abs(delta_delay - 1.1 delta_reference) / slope, with the slope taken over the 1 ps after the nominal constraint. A parameter whose bounds at plus and minus sigma are both below 0.25 ps is not re-bisected and counts as unchanged, as long as the screened bounds together move the sigma by less than 1%; otherwise the largest go back to re-bisection. Where the glitch limit or the final state sets the nominal constraint, every parameter is re-bisected from the nominal.

| Step | Transients |
|---|---|
| nominal reference, pass check and slope, 5 a point | 180 |
| screening, 2 a shift | 4608 |
| re-bisection | 8284 |
| all, 36 points, 11 s wall | 13072 |

| Table | Subgrid place | Related slew (ps) | Constrained slew (ps) | Nominal (ps) | Set by | Screened | Re-bisected | Screened move of sigma | Early (ps) | Late (ps) | Transients | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | (0, 0) | 5.00 | 5.00 | 73.66 | pushout | 25 | 7 | 0.42% | 5.52 | 5.43 | 259 | 0 |
| setup_rise | (0, 1) | 5.00 | 309.88 | 156.13 | pushout | 25 | 7 | 0.04% | 17.91 | 17.78 | 259 | 0 |
| setup_rise | (0, 2) | 5.00 | 1500.00 | 257.11 | pushout | 23 | 9 | 0.00% | 74.47 | 77.19 | 301 | 0 |
| setup_rise | (1, 0) | 309.88 | 5.00 | 9.63 | pushout | 25 | 7 | 0.04% | 18.01 | 17.47 | 259 | 0 |
| setup_rise | (1, 1) | 309.88 | 309.88 | 86.71 | pushout | 25 | 7 | 0.03% | 24.48 | 24.44 | 259 | 0 |
| setup_rise | (1, 2) | 309.88 | 1500.00 | 171.80 | pushout | 22 | 10 | 0.00% | 76.19 | 78.77 | 321 | 0 |
| setup_rise | (2, 0) | 1500.00 | 5.00 | -7.69 | pushout | 16 | 16 | 0.00% | 77.71 | 73.00 | 427 | 0 |
| setup_rise | (2, 1) | 1500.00 | 309.88 | 63.63 | pushout | 17 | 15 | 0.00% | 80.17 | 75.77 | 409 | 0 |
| setup_rise | (2, 2) | 1500.00 | 1500.00 | 135.95 | pushout | 14 | 18 | 0.00% | 108.85 | 106.76 | 469 | 0 |
| setup_fall | (0, 0) | 5.00 | 5.00 | 114.52 | pushout | 19 | 13 | 0.17% | 8.80 | 9.28 | 367 | 0 |
| setup_fall | (0, 1) | 5.00 | 309.88 | 254.39 | pushout | 18 | 14 | 0.13% | 10.15 | 9.89 | 385 | 0 |
| setup_fall | (0, 2) | 5.00 | 1500.00 | 668.76 | pushout | 16 | 16 | 0.01% | 24.90 | 26.32 | 421 | 0 |
| setup_fall | (1, 0) | 309.88 | 5.00 | 34.73 | pushout | 20 | 12 | 0.05% | 19.26 | 18.89 | 349 | 0 |
| setup_fall | (1, 1) | 309.88 | 309.88 | 173.20 | pushout | 19 | 13 | 0.04% | 20.08 | 19.45 | 367 | 0 |
| setup_fall | (1, 2) | 309.88 | 1500.00 | 582.17 | pushout | 20 | 12 | 0.02% | 30.49 | 31.14 | 349 | 0 |
| setup_fall | (2, 0) | 1500.00 | 5.00 | -63.94 | pushout | 20 | 12 | 0.00% | 78.03 | 74.78 | 357 | 0 |
| setup_fall | (2, 1) | 1500.00 | 309.88 | 75.29 | pushout | 18 | 14 | 0.00% | 78.68 | 74.88 | 393 | 0 |
| setup_fall | (2, 2) | 1500.00 | 1500.00 | 476.03 | pushout | 20 | 12 | 0.00% | 82.80 | 79.22 | 357 | 0 |
| hold_rise | (0, 0) | 5.00 | 5.00 | -31.40 | pushout | 23 | 9 | 0.71% | 3.31 | 3.54 | 295 | 0 |
| hold_rise | (0, 1) | 5.00 | 309.88 | -105.71 | pushout | 23 | 9 | 0.04% | 17.20 | 17.05 | 295 | 0 |
| hold_rise | (0, 2) | 5.00 | 1500.00 | -166.02 | pushout | 19 | 13 | 0.00% | 76.43 | 72.10 | 375 | 0 |
| hold_rise | (1, 0) | 309.88 | 5.00 | 16.64 | pushout | 20 | 12 | 0.03% | 16.61 | 17.41 | 349 | 0 |
| hold_rise | (1, 1) | 309.88 | 309.88 | -54.05 | pushout | 21 | 11 | 0.02% | 24.45 | 23.21 | 331 | 0 |
| hold_rise | (1, 2) | 309.88 | 1500.00 | -112.74 | pushout | 20 | 12 | 0.00% | 77.99 | 74.33 | 357 | 0 |
| hold_rise | (2, 0) | 1500.00 | 5.00 | 27.15 | pushout | 18 | 14 | 0.00% | 69.13 | 73.50 | 393 | 0 |
| hold_rise | (2, 1) | 1500.00 | 309.88 | -40.38 | pushout | 18 | 14 | 0.00% | 71.93 | 75.25 | 393 | 0 |
| hold_rise | (2, 2) | 1500.00 | 1500.00 | -98.91 | pushout | 17 | 15 | 0.00% | 102.56 | 102.64 | 419 | 0 |
| hold_fall | (0, 0) | 5.00 | 5.00 | -33.55 | pushout | 21 | 11 | 0.69% | 4.43 | 4.44 | 331 | 0 |
| hold_fall | (0, 1) | 5.00 | 309.88 | -168.19 | pushout | 21 | 11 | 0.36% | 6.47 | 6.57 | 331 | 0 |
| hold_fall | (0, 2) | 5.00 | 1500.00 | -500.32 | pushout | 16 | 16 | 0.02% | 25.35 | 23.66 | 421 | 0 |
| hold_fall | (1, 0) | 309.88 | 5.00 | 41.38 | pushout | 19 | 13 | 0.06% | 15.87 | 16.98 | 367 | 0 |
| hold_fall | (1, 1) | 309.88 | 309.88 | -94.11 | pushout | 20 | 12 | 0.06% | 16.39 | 17.50 | 349 | 0 |
| hold_fall | (1, 2) | 309.88 | 1500.00 | -448.09 | pushout | 17 | 15 | 0.01% | 28.82 | 27.47 | 403 | 0 |
| hold_fall | (2, 0) | 1500.00 | 5.00 | 130.78 | pushout | 14 | 18 | 0.00% | 68.06 | 72.71 | 465 | 0 |
| hold_fall | (2, 1) | 1500.00 | 309.88 | -4.20 | pushout | 15 | 17 | 0.00% | 67.39 | 72.65 | 445 | 0 |
| hold_fall | (2, 2) | 1500.00 | 1500.00 | -365.68 | pushout | 15 | 17 | 0.00% | 67.70 | 73.80 | 445 | 0 |

### Largest contributors, setup_rise at (0, 0)

| Parameter | Model | W/L (um) | Change at +sigma (ps) | Change at -sigma (ps) | Share of variance |
|---|---|---|---|---|---|
| X23 delvto | nfet_01v8 | 0.42/0.15 | -4.008 | +3.441 | 46.8% |
| X22 delvto | nfet_01v8 | 0.42/0.15 | +3.458 | -2.927 | 34.5% |
| X11 delvto | pfet_01v8_hvt | 0.75/0.15 | -1.643 | +1.782 | 9.8% |
| X20 toxe | special_nfet_01v8 | 0.36/0.15 | +1.218 | -1.124 | 4.6% |
| X20 vth0 | special_nfet_01v8 | 0.36/0.15 | +0.994 | -0.926 | 3.1% |

### Screened parameters, setup_rise at (0, 0)

| Parameter | Bound at +sigma (ps) | Bound at -sigma (ps) | Estimate at +sigma (ps) | Estimate at -sigma (ps) |
|---|---|---|---|---|
| X0 delvto | 0.001 | 0.003 | -0.001 | -0.003 |
| X1 vth0 | 0.024 | 0.034 | +0.024 | -0.034 |
| X1 voff | 0.023 | 0.047 | +0.023 | -0.047 |
| X1 toxe | 0.033 | 0.046 | +0.033 | -0.046 |
| X2 delvto | 0.118 | 0.127 | +0.118 | -0.127 |
| X3 delvto | 0.052 | 0.049 | -0.052 | +0.049 |
| X4 delvto | 0.055 | 0.064 | +0.055 | -0.064 |
| X5 delvto | 0.014 | 0.021 | +0.014 | -0.021 |
| X6 delvto | 0.003 | 0.014 | -0.003 | +0.014 |
| X7 delvto | 0.023 | 0.016 | -0.023 | +0.016 |
| X8 delvto | 0.073 | 0.073 | -0.073 | +0.073 |
| X9 delvto | 0.099 | 0.104 | +0.099 | -0.104 |
| X10 delvto | 0.009 | 0.006 | +0.009 | -0.006 |
| X12 delvto | 0.002 | 0.080 | +0.002 | -0.080 |
| X13 delvto | 0.095 | 0.005 | -0.095 | +0.005 |
| X14 delvto | 0.176 | 0.178 | +0.176 | -0.178 |
| X16 vth0 | 0.056 | 0.077 | +0.056 | -0.077 |
| X16 voff | 0.003 | 0.005 | +0.003 | -0.005 |
| X16 toxe | 0.063 | 0.068 | +0.063 | -0.068 |
| X17 delvto | 0.083 | 0.005 | -0.083 | +0.005 |
| X18 vth0 | 0.034 | 0.020 | -0.034 | +0.020 |
| X18 voff | 0.088 | 0.003 | -0.088 | -0.003 |
| X18 toxe | 0.081 | 0.005 | -0.081 | -0.005 |
| X19 delvto | 0.189 | 0.152 | -0.189 | +0.152 |
| X20 voff | 0.046 | 0.033 | +0.046 | -0.033 |

### Against Monte Carlo

200 samples of the kit's mismatch, seeds from --seed 1, the cell and the sample index as for the delay samples. Each sample deck measures the delays at the four delay table corners and bisects every validation point from q at the sample's drawn shifts with a bracket of plus or minus 16 ps. 15203 transients in 3 s wall with 200 of the 200 sample decks from the result cache, 9.00 transients a bisection, 0 of 1600 bisections widened. The prediction from q lay 1.00 ps from the bisected value in the median, 15.00 ps at most. The bound is 20% of the reference or 2 ps, whichever is larger.

The drawn shifts of the 32 parameters have variance ratios to the kit's sigmas from 0.802 to 1.310, each inside its bounds at 0.1% for the whole run (from 0.589 to 1.563).

| Table | Sigma | Related slew (ns) | Constrained slew (ns) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | early | 0.005 | 0.005 | 5.525 | 5.775 | 0.142 | 5.667 | 0.443 | 0.997 | 2.000 | -4.3% | pass |
| setup_rising rise_constraint | late | 0.005 | 0.005 | 5.428 | 5.686 | 0.143 | 5.814 | 0.384 | 0.997 | 2.000 | -4.5% | pass |
| setup_rising rise_constraint | early | 1.5 | 1.5 | 108.846 | 110.749 | 1.567 | 109.963 | 9.739 | 1.000 | 22.150 | -1.7% | pass |
| setup_rising rise_constraint | late | 1.5 | 1.5 | 106.757 | 109.448 | 1.622 | 101.529 | 8.342 | 1.000 | 21.890 | -2.5% | pass |
| setup_rising fall_constraint | early | 0.005 | 0.005 | 8.800 | 8.697 | 0.183 | 9.622 | 0.734 | 0.998 | 2.000 | +1.2% | pass |
| setup_rising fall_constraint | late | 0.005 | 0.005 | 9.276 | 9.852 | 0.185 | 8.035 | 0.760 | 0.998 | 2.000 | -5.8% | pass |
| setup_rising fall_constraint | early | 1.5 | 1.5 | 82.804 | 84.369 | 1.120 | 78.042 | 6.998 | 1.000 | 16.874 | -1.9% | pass |
| setup_rising fall_constraint | late | 1.5 | 1.5 | 79.221 | 82.090 | 1.173 | 72.084 | 5.799 | 1.000 | 16.418 | -3.5% | pass |
| hold_rising rise_constraint | early | 0.005 | 0.005 | 3.313 | 3.380 | 0.256 | 3.531 | 0.253 | 0.963 | 2.000 | -2.0% | pass |
| hold_rising rise_constraint | late | 0.005 | 0.005 | 3.540 | 3.250 | 0.231 | 3.136 | 0.270 | 0.963 | 2.000 | +9.0% | pass |
| hold_rising rise_constraint | early | 1.5 | 1.5 | 102.556 | 104.609 | 0.822 | 94.460 | 8.957 | 1.000 | 20.922 | -2.0% | pass |
| hold_rising rise_constraint | late | 1.5 | 1.5 | 102.643 | 105.260 | 0.793 | 106.675 | 10.084 | 1.000 | 21.052 | -2.5% | pass |
| hold_rising fall_constraint | early | 0.005 | 0.005 | 4.434 | 4.794 | 0.155 | 4.079 | 0.301 | 0.993 | 2.000 | -7.5% | pass |
| hold_rising fall_constraint | late | 0.005 | 0.005 | 4.440 | 4.674 | 0.157 | 4.316 | 0.366 | 0.993 | 2.000 | -5.0% | pass |
| hold_rising fall_constraint | early | 1.5 | 1.5 | 67.701 | 70.211 | 0.780 | 60.466 | 4.809 | 1.000 | 14.042 | -3.6% | pass |
| hold_rising fall_constraint | late | 1.5 | 1.5 | 73.802 | 74.618 | 0.805 | 69.952 | 6.287 | 1.000 | 14.924 | -1.1% | pass |

The reference resolves early and late at 4.79 standard errors of their difference at 0 of the 8 points, and the order check judges none of them.

| Table | Point | Early - late (ps) | Standard errors | Resolved |
|---|---|---|---|---|
| setup_rise | (0, 0) | +0.09 | +0.32 | no |
| setup_rise | (2, 2) | +1.30 | +0.42 | no |
| setup_fall | (0, 0) | -1.15 | -3.29 | no |
| setup_fall | (2, 2) | +2.28 | +1.06 | no |
| hold_rise | (0, 0) | +0.13 | +0.28 | no |
| hold_rise | (2, 2) | -0.65 | -0.46 | no |
| hold_fall | (0, 0) | +0.12 | +0.40 | no |
| hold_fall | (2, 2) | -4.41 | -3.10 | no |
