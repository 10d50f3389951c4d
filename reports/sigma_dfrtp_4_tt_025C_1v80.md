# Delay and transition sigma of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80

Written by `vela --build /work/wt-lib/build build --cells dfrtp_4 --corners tt_025C_1v80 --jobs 7` at commit faafb2f, from the netlist build/extracted/sky130_fd_sc_hd__dfrtp_4.spice and the fit reports/pelgrom/tt_025C_1v80/fit.json (sha256 c32b079a75d4).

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
| sensitivity, 49 points of the 7 x 7 grid | 22 | 6708 | 4 |
| kit mismatch Monte Carlo, one point | 100 | 200 | 1 |

22 of the 22 sensitivity decks and 100 of the 100 Monte Carlo decks came from the result cache.

## Screening

Every parameter runs at (0, 0), (0, 6), (6, 0), (6, 6), (3, 3), the four corners and the centre of each table. A parameter whose share of the variance is below 0.05% at all of them in every table is dropped at every other point, as long as the dropped shares add to less than 0.5% at each of them in every table. Otherwise every parameter is kept. A dropped parameter's plus and minus runs are not simulated off these points, and it contributes nothing there. 10 of the 42 parameters are dropped, and their shares add to at most 0.201%.

| Device | Model | Term | Largest share at the five points |
|---|---|---|---|
| X0 | nfet_01v8 | delvto | 0.0252% |
| X1 | special_nfet_01v8 | vth0 | 0.0345% |
| X3 | pfet_01v8_hvt | delvto | 0.0245% |
| X5 | nfet_01v8 | delvto | 0.0357% |
| X16 | special_nfet_01v8 | vth0 | 0.0282% |
| X16 | special_nfet_01v8 | voff | 0.0479% |
| X16 | special_nfet_01v8 | toxe | 0.0104% |
| X28 | special_nfet_01v8 | voff | 0.0194% |
| X28 | special_nfet_01v8 | toxe | 0.0423% |
| X30 | pfet_01v8_hvt | delvto | 0.0281% |

The check point (2, 4) runs every parameter as well. Its screened early and late sigma must agree with those of every parameter within 1%, or the command fails before the screened runs. The table holds the screened value there.

| Table | Early, every parameter (ps) | Early, screened (ps) | Late, every parameter (ps) | Late, screened (ps) | Largest difference |
|---|---|---|---|---|---|
| cell_rise | 15.7468 | 15.7520 | 17.9028 | 17.8962 | 0.037% |
| cell_fall | 12.1913 | 12.1872 | 13.0166 | 13.0204 | 0.033% |
| rise_transition | 2.0696 | 2.0687 | 2.2032 | 2.2035 | 0.045% |
| fall_transition | 2.0841 | 2.0855 | 2.2858 | 2.2835 | 0.101% |
| Q_RESET_B_cell_fall | 11.2148 | 11.2146 | 12.1803 | 12.1805 | 0.002% |
| Q_RESET_B_fall_transition | 5.3865 | 5.3871 | 3.6007 | 3.5994 | 0.037% |

| Runs | Transients |
|---|---|
| screened | 6708 |
| every parameter at every point | 8428 |

## Early and late at the table corners

| Table | Slew (ps) | Load (fF) | Nominal (ps) | Early (ps) | Late (ps) |
|---|---|---|---|---|---|
| cell_rise | 5.00 | 0.50 | 368.34 | 13.94 | 15.80 |
| cell_rise | 5.00 | 551.16 | 1426.68 | 20.25 | 21.73 |
| cell_rise | 1500.00 | 0.50 | 594.31 | 75.34 | 78.98 |
| cell_rise | 1500.00 | 551.16 | 1652.19 | 76.81 | 80.32 |
| cell_fall | 5.00 | 0.50 | 462.38 | 10.33 | 11.05 |
| cell_fall | 5.00 | 551.16 | 1025.04 | 17.41 | 18.07 |
| cell_fall | 1500.00 | 0.50 | 679.83 | 73.98 | 77.73 |
| cell_fall | 1500.00 | 551.16 | 1241.30 | 75.35 | 78.98 |
| rise_transition | 5.00 | 0.50 | 40.49 | 1.40 | 1.71 |
| rise_transition | 5.00 | 551.16 | 1465.24 | 16.25 | 16.42 |
| rise_transition | 1500.00 | 0.50 | 40.50 | 1.36 | 1.75 |
| rise_transition | 1500.00 | 551.16 | 1465.24 | 16.25 | 16.42 |
| fall_transition | 5.00 | 0.50 | 53.27 | 1.49 | 1.68 |
| fall_transition | 5.00 | 551.16 | 613.68 | 12.28 | 12.45 |
| fall_transition | 1500.00 | 0.50 | 53.32 | 1.51 | 1.69 |
| fall_transition | 1500.00 | 551.16 | 613.68 | 12.28 | 12.47 |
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
| X2 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 49.3% | 3.0 to 76.8% |
| X31 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 37.8% | 5.7 to 96.3% |
| X15 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 4.7% | 0.2 to 8.6% |
| X14 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 3.6% | 0.4 to 6.2% |
| X21 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 1.1% | 0.0 to 8.7% |

### cell_fall

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X31 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 45.8% | 7.0 to 98.3% |
| X20 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 37.8% | 1.2 to 65.6% |
| X23 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 3.2% | 0.2 to 6.2% |
| X26 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 2.7% | 0.0 to 11.2% |
| X25 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 2.7% | 0.0 to 11.2% |

### rise_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X2 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 44.4% | 0.0 to 77.3% |
| X15 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 17.6% | 0.0 to 32.9% |
| X21 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 9.4% | 0.1 to 25.0% |
| X6 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 9.4% | 0.2 to 25.0% |
| X9 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 9.4% | 0.2 to 25.0% |

### fall_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X20 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 67.8% | 0.7 to 95.2% |
| X25 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 7.4% | 0.5 to 24.8% |
| X26 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 7.4% | 0.4 to 24.8% |
| X12 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 7.4% | 0.4 to 24.8% |
| X33 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 7.4% | 0.4 to 24.9% |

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
| cell_rise | 16.17 | 16.67 | 15.69 | 17.62 | +3.1% | yes | 16.08 | 1.000 |
| cell_fall | 12.95 | 12.47 | 12.07 | 12.86 | -3.7% | yes | 12.90 | 1.000 |
| rise_transition | 1.71 | 1.80 | 1.70 | 1.90 | +5.4% | yes | 1.71 | 0.995 |
| fall_transition | 1.78 | 1.88 | 1.80 | 1.96 | +5.8% | yes | 1.80 | 0.996 |
| Q_RESET_B_cell_fall | 10.61 | 10.85 | 10.42 | 11.27 | +2.3% | yes | 10.63 | 0.995 |
| Q_RESET_B_fall_transition | 2.14 | 2.29 | 2.21 | 2.37 | +6.7% | yes | 2.25 | 0.876 |

The drawn spread of each parameter over the samples, divided by its shift, lies between 0.92 and 1.19 (median 1.03).

## Constraint sigma

Written by `vela --build /work/wt-lib/build build --cells dfrtp_4 --corners tt_025C_1v80 --jobs 7` at commit faafb2f. Each shifted parameter is re-bisected against the shifted cell's own reference delay, measured in the same deck, from the nominal constraint with a secant step and a bracket of plus or minus 12 ps that widens until it holds, to 0.5 ps. Where the pushout sets the nominal constraint, two transients a shift (the reference and the delay at the nominal constraint) bound the change by abs(delta_delay - 1.1 delta_reference) / slope, with the slope taken over the 1 ps after the nominal constraint. A parameter whose bounds at plus and minus sigma are both below 0.25 ps is not re-bisected and counts as unchanged, as long as the screened bounds together move the sigma by less than 1%; otherwise the largest go back to re-bisection. Where the glitch limit or the final state sets the nominal constraint, every parameter is re-bisected from the nominal.

| Step | Transients |
|---|---|
| nominal reference, pass check and slope, 5 a point | 243 |
| screening, 2 a shift | 7560 |
| re-bisection | 16034 |
| all, 54 points, 18 s wall | 23837 |

At 9 of the 54 points the glitch limit or the final state sets the nominal constraint. No output edge exists there, so no parameter is screened (0 screened) and every shift is re-bisected.

| Table | Subgrid place | Related slew (ps) | Constrained slew (ps) | Nominal (ps) | Set by | Screened | Re-bisected | Screened move of sigma | Early (ps) | Late (ps) | Transients | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | (0, 0) | 5.00 | 5.00 | 72.43 | pushout | 34 | 8 | 0.54% | 5.34 | 5.66 | 317 | 1 |
| setup_rise | (0, 1) | 5.00 | 309.88 | 156.77 | pushout | 34 | 8 | 0.05% | 17.71 | 17.97 | 317 | 0 |
| setup_rise | (0, 2) | 5.00 | 1500.00 | 264.60 | pushout | 30 | 12 | 0.00% | 74.59 | 77.60 | 395 | 0 |
| setup_rise | (1, 0) | 309.88 | 5.00 | 10.73 | pushout | 37 | 5 | 0.08% | 18.04 | 17.30 | 263 | 0 |
| setup_rise | (1, 1) | 309.88 | 309.88 | 90.91 | pushout | 36 | 6 | 0.04% | 24.82 | 24.01 | 283 | 0 |
| setup_rise | (1, 2) | 309.88 | 1500.00 | 183.59 | pushout | 30 | 12 | 0.00% | 76.58 | 79.00 | 397 | 0 |
| setup_rise | (2, 0) | 1500.00 | 5.00 | -7.39 | pushout | 29 | 13 | 0.00% | 76.14 | 71.89 | 415 | 0 |
| setup_rise | (2, 1) | 1500.00 | 309.88 | 67.69 | pushout | 30 | 12 | 0.00% | 78.59 | 74.32 | 397 | 0 |
| setup_rise | (2, 2) | 1500.00 | 1500.00 | 150.27 | pushout | 26 | 16 | 0.00% | 106.03 | 106.01 | 477 | 0 |
| setup_fall | (0, 0) | 5.00 | 5.00 | 109.91 | pushout | 29 | 13 | 0.34% | 8.74 | 8.50 | 407 | 0 |
| setup_fall | (0, 1) | 5.00 | 309.88 | 249.00 | pushout | 29 | 13 | 0.26% | 9.35 | 10.18 | 407 | 0 |
| setup_fall | (0, 2) | 5.00 | 1500.00 | 666.08 | pushout | 26 | 16 | 0.04% | 25.28 | 26.19 | 461 | 0 |
| setup_fall | (1, 0) | 309.88 | 5.00 | 33.26 | pushout | 30 | 12 | 0.09% | 19.15 | 18.56 | 389 | 0 |
| setup_fall | (1, 1) | 309.88 | 309.88 | 170.58 | pushout | 29 | 13 | 0.07% | 20.12 | 19.11 | 407 | 1 |
| setup_fall | (1, 2) | 309.88 | 1500.00 | 579.40 | pushout | 27 | 15 | 0.02% | 31.38 | 30.93 | 443 | 0 |
| setup_fall | (2, 0) | 1500.00 | 5.00 | -60.27 | pushout | 29 | 13 | 0.01% | 77.61 | 73.96 | 415 | 0 |
| setup_fall | (2, 1) | 1500.00 | 309.88 | 76.19 | pushout | 27 | 15 | 0.00% | 77.87 | 74.16 | 451 | 0 |
| setup_fall | (2, 2) | 1500.00 | 1500.00 | 474.15 | pushout | 26 | 16 | 0.00% | 82.50 | 78.79 | 469 | 0 |
| hold_rise | (0, 0) | 5.00 | 5.00 | -37.86 | pushout | 34 | 8 | 0.72% | 3.78 | 3.55 | 317 | 0 |
| hold_rise | (0, 1) | 5.00 | 309.88 | -116.39 | pushout | 34 | 8 | 0.04% | 17.38 | 17.50 | 317 | 0 |
| hold_rise | (0, 2) | 5.00 | 1500.00 | -192.43 | pushout | 30 | 12 | 0.00% | 76.21 | 73.52 | 397 | 0 |
| hold_rise | (1, 0) | 309.88 | 5.00 | 11.47 | pushout | 33 | 9 | 0.06% | 16.44 | 17.48 | 335 | 0 |
| hold_rise | (1, 1) | 309.88 | 309.88 | -63.71 | pushout | 32 | 10 | 0.02% | 24.10 | 23.74 | 353 | 0 |
| hold_rise | (1, 2) | 309.88 | 1500.00 | -133.88 | pushout | 29 | 13 | 0.00% | 78.72 | 74.73 | 415 | 0 |
| hold_rise | (2, 0) | 1500.00 | 5.00 | 26.54 | pushout | 27 | 15 | 0.00% | 69.60 | 73.87 | 451 | 0 |
| hold_rise | (2, 1) | 1500.00 | 309.88 | -45.26 | pushout | 27 | 15 | 0.00% | 72.29 | 75.65 | 451 | 0 |
| hold_rise | (2, 2) | 1500.00 | 1500.00 | -115.07 | pushout | 27 | 15 | 0.00% | 103.30 | 103.07 | 459 | 1 |
| hold_fall | (0, 0) | 5.00 | 5.00 | -29.87 | pushout | 30 | 12 | 0.40% | 4.43 | 4.79 | 389 | 0 |
| hold_fall | (0, 1) | 5.00 | 309.88 | -162.32 | pushout | 29 | 13 | 0.13% | 6.90 | 6.45 | 407 | 0 |
| hold_fall | (0, 2) | 5.00 | 1500.00 | -484.77 | pushout | 27 | 15 | 0.02% | 26.28 | 23.53 | 443 | 0 |
| hold_fall | (1, 0) | 309.88 | 5.00 | 48.40 | pushout | 28 | 14 | 0.05% | 16.95 | 16.98 | 425 | 0 |
| hold_fall | (1, 1) | 309.88 | 309.88 | -84.44 | pushout | 29 | 13 | 0.05% | 17.85 | 17.14 | 407 | 0 |
| hold_fall | (1, 2) | 309.88 | 1500.00 | -430.28 | pushout | 27 | 15 | 0.02% | 29.36 | 28.19 | 443 | 1 |
| hold_fall | (2, 0) | 1500.00 | 5.00 | 137.81 | pushout | 25 | 17 | 0.00% | 69.32 | 73.81 | 487 | 0 |
| hold_fall | (2, 1) | 1500.00 | 309.88 | 6.72 | pushout | 25 | 17 | 0.00% | 69.09 | 74.12 | 487 | 0 |
| hold_fall | (2, 2) | 1500.00 | 1500.00 | -343.88 | pushout | 27 | 15 | 0.00% | 70.86 | 75.33 | 449 | 0 |
| recovery_rise | (0, 0) | 5.00 | 5.00 | -175.48 | pushout | 33 | 9 | 0.29% | 6.70 | 5.96 | 335 | 0 |
| recovery_rise | (0, 1) | 5.00 | 309.88 | -119.00 | pushout | 35 | 7 | 0.08% | 16.16 | 15.77 | 299 | 0 |
| recovery_rise | (0, 2) | 5.00 | 1500.00 | 363.49 | pushout | 32 | 10 | 0.01% | 74.54 | 72.00 | 353 | 0 |
| recovery_rise | (1, 0) | 309.88 | 5.00 | -275.06 | pushout | 32 | 10 | 0.02% | 19.01 | 19.13 | 353 | 0 |
| recovery_rise | (1, 1) | 309.88 | 309.88 | -228.33 | pushout | 35 | 7 | 0.02% | 25.34 | 24.85 | 299 | 0 |
| recovery_rise | (1, 2) | 309.88 | 1500.00 | 211.90 | pushout | 30 | 12 | 0.00% | 80.39 | 79.21 | 389 | 0 |
| recovery_rise | (2, 0) | 1500.00 | 5.00 | -410.28 | pushout | 31 | 11 | 0.00% | 80.87 | 78.51 | 379 | 0 |
| recovery_rise | (2, 1) | 1500.00 | 309.88 | -373.40 | pushout | 32 | 10 | 0.00% | 88.20 | 84.49 | 355 | 0 |
| recovery_rise | (2, 2) | 1500.00 | 1500.00 | 22.99 | pushout | 27 | 15 | 0.00% | 131.40 | 131.79 | 443 | 0 |
| removal_rise | (0, 0) | 5.00 | 5.00 | 289.63 | glitch or final state | 0 | 42 | 0.00% | 11.46 | 11.86 | 674 | 0 |
| removal_rise | (0, 1) | 5.00 | 309.88 | 361.09 | glitch or final state | 0 | 42 | 0.00% | 11.59 | 11.38 | 674 | 0 |
| removal_rise | (0, 2) | 5.00 | 1500.00 | 704.55 | glitch or final state | 0 | 42 | 0.00% | 27.29 | 30.31 | 674 | 0 |
| removal_rise | (1, 0) | 309.88 | 5.00 | 382.19 | glitch or final state | 0 | 42 | 0.00% | 20.65 | 20.59 | 674 | 0 |
| removal_rise | (1, 1) | 309.88 | 309.88 | 453.35 | glitch or final state | 0 | 42 | 0.00% | 20.58 | 20.60 | 674 | 0 |
| removal_rise | (1, 2) | 309.88 | 1500.00 | 791.51 | glitch or final state | 0 | 42 | 0.00% | 32.62 | 34.95 | 674 | 0 |
| removal_rise | (2, 0) | 1500.00 | 5.00 | 514.42 | glitch or final state | 0 | 42 | 0.00% | 75.24 | 78.81 | 682 | 0 |
| removal_rise | (2, 1) | 1500.00 | 309.88 | 582.44 | glitch or final state | 0 | 42 | 0.00% | 74.80 | 78.93 | 682 | 0 |
| removal_rise | (2, 2) | 1500.00 | 1500.00 | 907.46 | glitch or final state | 0 | 42 | 0.00% | 79.30 | 82.80 | 682 | 0 |

### Largest contributors, setup_rise at (0, 0)

| Parameter | Model | W/L (um) | Change at +sigma (ps) | Change at -sigma (ps) | Share of variance |
|---|---|---|---|---|---|
| X18 delvto | nfet_01v8 | 0.42/0.15 | +3.939 | -3.077 | 41.9% |
| X31 delvto | nfet_01v8 | 0.42/0.15 | -3.635 | +3.238 | 39.3% |
| X32 delvto | pfet_01v8_hvt | 0.84/0.15 | -1.424 | +1.570 | 7.4% |
| X16 toxe | special_nfet_01v8 | 0.36/0.15 | +1.386 | -1.245 | 5.8% |
| X16 vth0 | special_nfet_01v8 | 0.36/0.15 | +1.145 | -1.038 | 4.0% |

### Screened parameters, setup_rise at (0, 0)

| Parameter | Bound at +sigma (ps) | Bound at -sigma (ps) | Estimate at +sigma (ps) | Estimate at -sigma (ps) |
|---|---|---|---|---|
| X0 delvto | 0.022 | 0.020 | +0.022 | -0.020 |
| X1 vth0 | 0.015 | 0.015 | -0.015 | +0.015 |
| X1 voff | 0.007 | 0.000 | -0.007 | -0.000 |
| X1 toxe | 0.006 | 0.004 | +0.006 | -0.004 |
| X3 delvto | 0.228 | 0.224 | +0.228 | -0.224 |
| X4 vth0 | 0.002 | 0.007 | -0.002 | -0.007 |
| X4 voff | 0.001 | 0.007 | +0.001 | -0.007 |
| X4 toxe | 0.001 | 0.005 | -0.001 | -0.005 |
| X5 delvto | 0.048 | 0.036 | +0.048 | -0.036 |
| X6 delvto | 0.023 | 0.018 | +0.023 | -0.018 |
| X7 delvto | 0.055 | 0.052 | -0.055 | +0.052 |
| X8 delvto | 0.015 | 0.023 | +0.015 | -0.023 |
| X9 delvto | 0.022 | 0.020 | +0.022 | -0.020 |
| X10 delvto | 0.021 | 0.025 | +0.021 | -0.025 |
| X11 delvto | 0.018 | 0.030 | -0.018 | +0.030 |
| X12 delvto | 0.008 | 0.011 | +0.008 | -0.011 |
| X13 delvto | 0.147 | 0.134 | +0.147 | -0.134 |
| X16 voff | 0.067 | 0.029 | +0.067 | -0.029 |
| X17 delvto | 0.078 | 0.082 | -0.078 | +0.082 |
| X19 delvto | 0.005 | 0.004 | -0.005 | +0.004 |
| X20 delvto | 0.019 | 0.017 | -0.019 | +0.017 |
| X21 delvto | 0.020 | 0.022 | +0.020 | -0.022 |
| X22 delvto | 0.001 | 0.007 | -0.001 | +0.007 |
| X23 delvto | 0.215 | 0.210 | -0.215 | +0.210 |
| X24 delvto | 0.004 | 0.004 | -0.004 | -0.004 |
| X25 delvto | 0.007 | 0.011 | +0.007 | -0.011 |
| X26 delvto | 0.004 | 0.014 | +0.004 | -0.014 |
| X27 delvto | 0.077 | 0.067 | +0.077 | -0.067 |
| X28 vth0 | 0.112 | 0.110 | +0.112 | -0.110 |
| X28 voff | 0.016 | 0.008 | +0.016 | -0.008 |
| X28 toxe | 0.113 | 0.119 | +0.113 | -0.119 |
| X29 delvto | 0.001 | 0.001 | -0.001 | +0.001 |
| X30 delvto | 0.003 | 0.001 | -0.003 | +0.001 |
| X33 delvto | 0.010 | 0.010 | +0.010 | -0.010 |

### Against Monte Carlo

200 samples of the kit's mismatch, seeds from --seed 1, the cell and the sample index as for the delay samples. Each sample deck measures the delays at the four delay table corners and bisects every validation point from q at the sample's drawn shifts with a bracket of plus or minus 16 ps. 22805 transients in 3 s wall with 200 of the 200 sample decks from the result cache, 8.84 transients a bisection, 1 of 2400 bisections widened. The prediction from q lay 0.50 ps from the bisected value in the median, 20.50 ps at most. The bound is 20% of the reference or 2 ps, whichever is larger.

The drawn shifts of the 42 parameters have variance ratios to the kit's sigmas from 0.828 to 1.288, each inside its bounds at 0.1% for the whole run (from 0.589 to 1.563).

| Table | Sigma | Related slew (ns) | Constrained slew (ns) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | early | 0.005 | 0.005 | 5.335 | 5.669 | 0.152 | 6.361 | 0.474 | 0.996 | 2.000 | -5.9% | pass |
| setup_rising rise_constraint | late | 0.005 | 0.005 | 5.661 | 5.611 | 0.158 | 4.999 | 0.392 | 0.996 | 2.000 | +0.9% | pass |
| setup_rising rise_constraint | early | 1.5 | 1.5 | 106.026 | 108.817 | 0.769 | 117.868 | 9.014 | 1.000 | 21.763 | -2.6% | pass |
| setup_rising rise_constraint | late | 1.5 | 1.5 | 106.011 | 108.732 | 0.747 | 99.009 | 7.930 | 1.000 | 21.746 | -2.5% | pass |
| setup_rising fall_constraint | early | 0.005 | 0.005 | 8.735 | 8.369 | 0.238 | 9.320 | 0.777 | 0.995 | 2.000 | +4.4% | pass |
| setup_rising fall_constraint | late | 0.005 | 0.005 | 8.501 | 9.353 | 0.244 | 9.324 | 0.737 | 0.995 | 2.000 | -9.1% | pass |
| setup_rising fall_constraint | early | 1.5 | 1.5 | 82.495 | 84.040 | 1.299 | 92.342 | 7.839 | 1.000 | 16.808 | -1.8% | pass |
| setup_rising fall_constraint | late | 1.5 | 1.5 | 78.792 | 80.831 | 1.381 | 76.454 | 5.335 | 1.000 | 16.166 | -2.5% | pass |
| hold_rising rise_constraint | early | 0.005 | 0.005 | 3.777 | 3.854 | 0.100 | 3.332 | 0.273 | 0.994 | 2.000 | -2.0% | pass |
| hold_rising rise_constraint | late | 0.005 | 0.005 | 3.547 | 3.626 | 0.097 | 3.717 | 0.278 | 0.994 | 2.000 | -2.2% | pass |
| hold_rising rise_constraint | early | 1.5 | 1.5 | 103.300 | 105.791 | 0.891 | 96.879 | 7.957 | 1.000 | 21.158 | -2.4% | pass |
| hold_rising rise_constraint | late | 1.5 | 1.5 | 103.071 | 105.674 | 0.882 | 113.068 | 8.832 | 1.000 | 21.135 | -2.5% | pass |
| hold_rising fall_constraint | early | 0.005 | 0.005 | 4.434 | 4.562 | 0.142 | 4.400 | 0.320 | 0.996 | 2.000 | -2.8% | pass |
| hold_rising fall_constraint | late | 0.005 | 0.005 | 4.787 | 4.722 | 0.145 | 5.424 | 0.500 | 0.996 | 2.000 | +1.4% | pass |
| hold_rising fall_constraint | early | 1.5 | 1.5 | 70.861 | 72.019 | 0.816 | 69.237 | 5.159 | 1.000 | 14.404 | -1.6% | pass |
| hold_rising fall_constraint | late | 1.5 | 1.5 | 75.334 | 77.054 | 0.791 | 84.136 | 7.350 | 1.000 | 15.411 | -2.2% | pass |
| recovery_rising rise_constraint | early | 0.005 | 0.005 | 6.701 | 7.197 | 0.187 | 7.896 | 0.623 | 0.996 | 2.000 | -6.9% | pass |
| recovery_rising rise_constraint | late | 0.005 | 0.005 | 5.962 | 5.995 | 0.186 | 5.855 | 0.420 | 0.996 | 2.000 | -0.6% | pass |
| recovery_rising rise_constraint | early | 1.5 | 1.5 | 131.400 | 134.522 | 1.079 | 146.503 | 11.088 | 1.000 | 26.904 | -2.3% | pass |
| recovery_rising rise_constraint | late | 1.5 | 1.5 | 131.787 | 134.975 | 1.141 | 118.920 | 9.699 | 1.000 | 26.995 | -2.4% | pass |
| removal_rising rise_constraint | early | 0.005 | 0.005 | 11.458 | 11.999 | 0.255 | 11.922 | 0.882 | 0.998 | 2.400 | -4.5% | pass |
| removal_rising rise_constraint | late | 0.005 | 0.005 | 11.857 | 12.171 | 0.283 | 12.904 | 1.214 | 0.998 | 2.434 | -2.6% | pass |
| removal_rising rise_constraint | early | 1.5 | 1.5 | 79.296 | 80.765 | 1.086 | 78.753 | 6.950 | 1.000 | 16.153 | -1.8% | pass |
| removal_rising rise_constraint | late | 1.5 | 1.5 | 82.798 | 85.281 | 1.039 | 95.522 | 8.380 | 1.000 | 17.056 | -2.9% | pass |

The reference resolves early and late at 4.79 standard errors of their difference at 0 of the 12 points, and the order check judges none of them.

| Table | Point | Early - late (ps) | Standard errors | Resolved |
|---|---|---|---|---|
| setup_rise | (0, 0) | +0.06 | +0.20 | no |
| setup_rise | (2, 2) | +0.09 | +0.07 | no |
| setup_fall | (0, 0) | -0.98 | -2.19 | no |
| setup_fall | (2, 2) | +3.21 | +1.26 | no |
| hold_rise | (0, 0) | +0.23 | +1.22 | no |
| hold_rise | (2, 2) | +0.12 | +0.07 | no |
| hold_fall | (0, 0) | -0.16 | -0.58 | no |
| hold_fall | (2, 2) | -5.03 | -3.48 | no |
| recovery_rise | (0, 0) | +1.20 | +3.33 | no |
| recovery_rise | (2, 2) | -0.45 | -0.23 | no |
| removal_rise | (0, 0) | -0.17 | -0.33 | no |
| removal_rise | (2, 2) | -4.52 | -2.28 | no |
