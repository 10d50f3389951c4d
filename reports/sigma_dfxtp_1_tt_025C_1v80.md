# Delay and transition sigma of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80

Written by `vela --cache /work/cache-40 build --cells sky130_fd_sc_hd__dfxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit bc19f20, from the netlist build/extracted/sky130_fd_sc_hd__dfxtp_1.spice and the fit reports/pelgrom/tt_025C_1v80/fit.json (sha256 c32b079a75d4).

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
| sensitivity, 49 points of the 7 x 7 grid | 11 | 2718 | 4 |
| kit mismatch Monte Carlo, one point | 100 | 100 | 2 |

0 of the 11 sensitivity decks and 0 of the 100 Monte Carlo decks came from the result cache.

## Screening

Every parameter runs at (0, 0), (0, 6), (6, 0), (6, 6), (3, 3), the four corners and the centre of each table. A parameter whose share of the variance is below 0.05% at all of them in every table is dropped at every other point, as long as the dropped shares add to less than 0.5% at each of them in every table. Otherwise every parameter is kept. A dropped parameter's plus and minus runs are not simulated off these points, and it contributes nothing there. 6 of the 32 parameters are dropped, and their shares add to at most 0.142%.

| Device | Model | Term | Largest share at the five points |
|---|---|---|---|
| X1 | special_nfet_01v8 | voff | 0.0253% |
| X8 | pfet_01v8_hvt | delvto | 0.0466% |
| X9 | pfet_01v8_hvt | delvto | 0.0349% |
| X16 | special_nfet_01v8 | toxe | 0.0298% |
| X20 | special_nfet_01v8 | vth0 | 0.0277% |
| X22 | nfet_01v8 | delvto | 0.0162% |

The check point (2, 4) runs every parameter as well. Its screened early and late sigma must agree with those of every parameter within 1%, or the command fails before the screened runs. The table holds the screened value there.

| Table | Early, every parameter (ps) | Early, screened (ps) | Late, every parameter (ps) | Late, screened (ps) | Largest difference |
|---|---|---|---|---|---|
| cell_rise | 9.3338 | 9.3344 | 10.0493 | 10.0483 | 0.010% |
| cell_fall | 7.8211 | 7.8172 | 8.4030 | 8.4052 | 0.051% |
| rise_transition | 5.6364 | 5.6361 | 6.0417 | 6.0420 | 0.006% |
| fall_transition | 4.0446 | 4.0443 | 4.5740 | 4.5736 | 0.008% |

| Runs | Transients |
|---|---|
| screened | 2718 |
| every parameter at every point | 3234 |

## Early and late at the table corners

| Table | Slew (ps) | Load (fF) | Nominal (ps) | Early (ps) | Late (ps) |
|---|---|---|---|---|---|
| cell_rise | 5.00 | 0.50 | 270.06 | 7.67 | 8.49 |
| cell_rise | 5.00 | 162.06 | 1465.85 | 28.84 | 30.85 |
| cell_rise | 1500.00 | 0.50 | 494.09 | 74.27 | 77.89 |
| cell_rise | 1500.00 | 162.06 | 1689.70 | 79.63 | 83.06 |
| cell_fall | 5.00 | 0.50 | 285.25 | 5.98 | 6.60 |
| cell_fall | 5.00 | 162.06 | 819.09 | 22.95 | 25.70 |
| cell_fall | 1500.00 | 0.50 | 499.25 | 73.33 | 77.17 |
| cell_fall | 1500.00 | 162.06 | 1033.06 | 76.97 | 80.71 |
| rise_transition | 5.00 | 0.50 | 25.65 | 0.41 | 0.39 |
| rise_transition | 5.00 | 162.06 | 1715.18 | 36.94 | 39.85 |
| rise_transition | 1500.00 | 0.50 | 25.79 | 0.35 | 0.40 |
| rise_transition | 1500.00 | 162.06 | 1715.18 | 36.94 | 39.85 |
| fall_transition | 5.00 | 0.50 | 18.27 | 0.29 | 0.31 |
| fall_transition | 5.00 | 162.06 | 692.12 | 27.65 | 31.47 |
| fall_transition | 1500.00 | 0.50 | 18.30 | 0.30 | 0.31 |
| fall_transition | 1500.00 | 162.06 | 692.12 | 27.66 | 31.46 |

## Largest contributors

Share of the response variance, s_k^2 x_k^2 + c_k^2 x_k^4 / 2 over the sum with x_k the shift, of the five largest parameters of each table: the mean over the 49 points run and the range.

### cell_rise

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X23 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 54.1% | 2.7 to 99.0% |
| X4 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 19.6% | 0.0 to 92.8% |
| X21 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 14.7% | 0.3 to 34.8% |
| X15 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 10.9% | 0.4 to 25.3% |
| X11 | pfet_01v8_hvt | 0.75/0.15 | delvto | 14.74 mV | 16.26 mV | 0.3% | 0.0 to 0.6% |

### cell_fall

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X23 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 62.2% | 3.6 to 99.6% |
| X0 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 23.0% | 0.1 to 93.7% |
| X19 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 7.3% | 0.2 to 19.2% |
| X7 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 2.6% | 0.0 to 6.7% |
| X1 | special_nfet_01v8 | 0.36/0.15 | toxe | 0.06146 nm | 0.06146 nm | 2.2% | 0.0 to 5.9% |

### rise_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X4 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 91.7% | 58.8 to 100.0% |
| X21 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 5.8% | 0.0 to 26.9% |
| X15 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 1.3% | 0.0 to 7.2% |
| X0 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 0.3% | 0.0 to 1.6% |
| X11 | pfet_01v8_hvt | 0.75/0.15 | delvto | 14.74 mV | 16.26 mV | 0.2% | 0.0 to 0.9% |

### fall_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X0 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 85.5% | 45.0 to 100.0% |
| X7 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 13.3% | 0.0 to 50.7% |
| X13 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 0.7% | 0.0 to 2.5% |
| X4 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 0.2% | 0.0 to 1.0% |
| X10 | nfet_01v8 | 0.64/0.15 | delvto | 32.42 mV | 32.06 mV | 0.1% | 0.0 to 0.4% |

## Second simulation

100 samples of the kit's own mismatch (models with MC_MM_SWITCH=1, one deck a sample, seeds derived from 1, the cell name and the sample index) at slew 86.60 ps and load 9.00 fF. The plain standard deviation of the samples is compared with that of the response; the bound is 35%. Each sample's drawn shifts are read from the deck, and the response evaluated at them gives the last two columns.

| Table | Monte Carlo sigma (ps) | Sensitivity sigma (ps) | Early (ps) | Late (ps) | Error | Within 35% | q at the drawn shifts, sigma (ps) | Correlation of q with the samples |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 10.97 | 9.70 | 9.30 | 10.09 | -11.6% | yes | 10.98 | 0.998 |
| cell_fall | 8.88 | 8.30 | 7.97 | 8.61 | -6.6% | yes | 8.81 | 1.000 |
| rise_transition | 2.82 | 2.41 | 2.32 | 2.49 | -14.5% | yes | 2.81 | 1.000 |
| fall_transition | 1.69 | 1.67 | 1.49 | 1.83 | -1.1% | yes | 1.71 | 0.999 |

The drawn spread of each parameter over the samples, divided by its shift, lies between 0.82 and 1.18 (median 1.01).

## Constraint sigma

Written by `vela --cache /work/cache-40 build --cells sky130_fd_sc_hd__dfxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit bc19f20. At each point the nominal constraint is searched again in the sensitivity deck from the table's value, and each shifted parameter is searched against the shifted cell's own reference delay, measured in the same deck, by the same search, so that every change is taken against a nominal found the same way. Where the pushout decides, the search is a regula falsi (Illinois) on the output voltage at the pushout limit time, with a secant point within a quarter of the bracket of either end replaced by the midpoint; where the glitch limit decides, it is a bisection. Each search starts from the nominal plus the parameter's change at the previous point of the row, or else its screening estimate, with a bracket of plus or minus 0.5 ps that widens until it holds, and stops when its ends lie within 0.5 ps.

Where the pushout sets the nominal constraint, two transients a shift (the reference and the delay at the nominal constraint) give the signed linear change (delta_delay - 1.1 delta_reference) / slope, with the slope taken across the boundary from the final ends of the nominal search. A parameter whose changes are both below 0.25 ps in size counts as unchanged, as long as the dropped bounds together move the sigma by less than 1%. The signed changes stand in for the search where both are below 0.1 of the point's screened sigma and agree in size within 25% or 0.1 ps. The screen runs at the corners and the centre of each subgrid; the other points either screen too or search every parameter that one of those five kept, whichever the five points' counts make cheaper. At the point of each table with the steepest slope every parameter is also searched, and early and late must agree within 1% of sigma or 0.25 ps.

| Step | Transients |
|---|---|
| nominal search, reference and slope | 258 |
| screening, 2 a shift | 4096 |
| search | 3365 |
| every parameter searched at the check point | 801 |
| all, 36 points, 94 s wall | 8520 |

| Table | Other points | Mode | Transients a point, screen | Transients a point, search | Dropped everywhere | Check point | Early, built / searched (ps) | Late, built / searched (ps) | Limit (ps) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | 4 | screen | 223 | 237 | 12 | (1, 0) | 17.575 / 17.589 | 17.587 / 17.591 | 0.250 | pass |
| setup_fall | 4 | screen | 221 | 227 | 15 | (2, 0) | 78.110 / 78.116 | 74.827 / 74.854 | 0.765 | pass |
| hold_rise | 4 | skip | 251 | 192 | 17 | (2, 0) | 69.179 / 69.187 | 73.509 / 73.503 | 0.714 | pass |
| hold_fall | 4 | screen | 232 | 239 | 12 | (2, 0) | 67.995 / 67.974 | 72.549 / 72.577 | 0.703 | pass |

| Table | Subgrid place | Related slew (ps) | Constrained slew (ps) | Nominal (ps) | Set by | Screen | Dropped | Stand-in | Searched | Dropped move of sigma | Early (ps) | Late (ps) | Transients | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | (0, 0) | 5.00 | 5.00 | 73.66 | pushout | yes | 25 | 1 | 6 | 0.36% | 6.00 | 5.43 | 184 | 1 |
| setup_rise | (0, 2) | 5.00 | 1500.00 | 257.11 | pushout | yes | 23 | 2 | 7 | 0.00% | 74.86 | 76.67 | 224 | 1 |
| setup_rise | (1, 1) | 309.88 | 309.88 | 86.71 | pushout | yes | 25 | 5 | 2 | 0.03% | 24.48 | 24.66 | 171 | 1 |
| setup_rise | (2, 0) | 1500.00 | 5.00 | -7.69 | pushout | yes | 16 | 5 | 11 | 0.00% | 78.31 | 72.81 | 256 | 1 |
| setup_rise | (2, 2) | 1500.00 | 1500.00 | 135.95 | pushout | yes | 14 | 6 | 12 | 0.00% | 108.76 | 106.70 | 278 | 1 |
| setup_rise | (0, 1) | 5.00 | 309.88 | 156.13 | pushout | yes | 25 | 4 | 3 | 0.04% | 18.23 | 17.78 | 176 | 1 |
| setup_rise | (1, 0) | 309.88 | 5.00 | 9.63 | pushout | yes | 25 | 5 | 2 | 0.04% | 17.58 | 17.59 | 166 | 1 |
| setup_rise | (1, 2) | 309.88 | 1500.00 | 171.80 | pushout | yes | 22 | 6 | 4 | 0.00% | 76.16 | 78.48 | 195 | 1 |
| setup_rise | (2, 1) | 1500.00 | 309.88 | 63.63 | pushout | yes | 17 | 4 | 11 | 0.00% | 80.56 | 75.35 | 246 | 18 |
| setup_fall | (0, 0) | 5.00 | 5.00 | 114.52 | pushout | yes | 20 | 6 | 6 | 0.21% | 8.58 | 9.17 | 193 | 1 |
| setup_fall | (0, 2) | 5.00 | 1500.00 | 668.76 | pushout | yes | 16 | 10 | 6 | 0.01% | 25.11 | 26.52 | 228 | 1 |
| setup_fall | (1, 1) | 309.88 | 309.88 | 173.20 | pushout | yes | 21 | 5 | 6 | 0.06% | 20.43 | 19.16 | 214 | 1 |
| setup_fall | (2, 0) | 1500.00 | 5.00 | -63.94 | pushout | yes | 22 | 3 | 7 | 0.01% | 78.11 | 74.83 | 222 | 1 |
| setup_fall | (2, 2) | 1500.00 | 1500.00 | 476.03 | pushout | yes | 20 | 4 | 8 | 0.00% | 83.20 | 79.45 | 246 | 1 |
| setup_fall | (0, 1) | 5.00 | 309.88 | 254.39 | pushout | yes | 20 | 7 | 5 | 0.17% | 9.99 | 10.01 | 181 | 1 |
| setup_fall | (1, 0) | 309.88 | 5.00 | 34.73 | pushout | yes | 22 | 4 | 6 | 0.07% | 19.63 | 18.45 | 212 | 1 |
| setup_fall | (1, 2) | 309.88 | 1500.00 | 582.17 | pushout | yes | 21 | 5 | 6 | 0.02% | 30.20 | 31.63 | 223 | 1 |
| setup_fall | (2, 1) | 1500.00 | 309.88 | 75.29 | pushout | yes | 20 | 5 | 7 | 0.00% | 78.29 | 75.03 | 200 | 1 |
| hold_rise | (0, 0) | 5.00 | 5.00 | -31.40 | pushout | yes | 25 | 2 | 5 | 0.95% | 3.38 | 3.15 | 185 | 1 |
| hold_rise | (0, 2) | 5.00 | 1500.00 | -166.02 | pushout | yes | 20 | 1 | 11 | 0.00% | 76.50 | 71.95 | 276 | 1 |
| hold_rise | (1, 1) | 309.88 | 309.88 | -54.05 | pushout | yes | 22 | 1 | 9 | 0.02% | 24.25 | 23.60 | 242 | 1 |
| hold_rise | (2, 0) | 1500.00 | 5.00 | 27.15 | pushout | yes | 18 | 2 | 12 | 0.00% | 69.18 | 73.51 | 290 | 1 |
| hold_rise | (2, 2) | 1500.00 | 1500.00 | -98.91 | pushout | yes | 17 | 5 | 10 | 0.00% | 102.88 | 102.17 | 261 | 1 |
| hold_rise | (0, 1) | 5.00 | 309.88 | -105.71 | pushout | no | 17 | 0 | 15 | none | 17.37 | 17.04 | 153 | 0 |
| hold_rise | (1, 0) | 309.88 | 5.00 | 16.64 | pushout | no | 17 | 0 | 15 | none | 16.22 | 17.28 | 175 | 1 |
| hold_rise | (1, 2) | 309.88 | 1500.00 | -112.74 | pushout | no | 17 | 0 | 15 | none | 78.11 | 74.52 | 167 | 21 |
| hold_rise | (2, 1) | 1500.00 | 309.88 | -40.38 | pushout | no | 17 | 0 | 15 | none | 72.08 | 75.03 | 147 | 30 |
| hold_fall | (0, 0) | 5.00 | 5.00 | -33.55 | pushout | yes | 22 | 2 | 8 | 0.73% | 4.16 | 4.74 | 204 | 1 |
| hold_fall | (0, 2) | 5.00 | 1500.00 | -500.32 | pushout | yes | 16 | 9 | 7 | 0.02% | 25.71 | 23.10 | 246 | 1 |
| hold_fall | (1, 1) | 309.88 | 309.88 | -94.11 | pushout | yes | 20 | 8 | 4 | 0.05% | 16.50 | 17.09 | 181 | 1 |
| hold_fall | (2, 0) | 1500.00 | 5.00 | 130.78 | pushout | yes | 16 | 2 | 14 | 0.00% | 67.99 | 72.55 | 274 | 1 |
| hold_fall | (2, 2) | 1500.00 | 1500.00 | -365.68 | pushout | yes | 15 | 8 | 9 | 0.00% | 67.71 | 73.66 | 257 | 1 |
| hold_fall | (0, 1) | 5.00 | 309.88 | -168.19 | pushout | yes | 21 | 2 | 9 | 0.31% | 6.85 | 6.60 | 218 | 1 |
| hold_fall | (1, 0) | 309.88 | 5.00 | 41.38 | pushout | yes | 19 | 10 | 3 | 0.06% | 16.00 | 17.05 | 172 | 1 |
| hold_fall | (1, 2) | 309.88 | 1500.00 | -448.09 | pushout | yes | 17 | 10 | 5 | 0.01% | 28.90 | 27.42 | 215 | 1 |
| hold_fall | (2, 1) | 1500.00 | 309.88 | -4.20 | pushout | yes | 15 | 5 | 12 | 0.00% | 67.55 | 72.86 | 241 | 47 |

### Largest contributors, setup_rise at (0, 0)

| Parameter | Model | W/L (um) | Change at +sigma (ps) | Change at -sigma (ps) | Share of variance |
|---|---|---|---|---|---|
| X23 delvto | nfet_01v8 | 0.42/0.15 | -4.391 | +3.714 | 50.9% |
| X22 delvto | nfet_01v8 | 0.42/0.15 | +3.221 | -3.331 | 32.8% |
| X11 delvto | pfet_01v8_hvt | 0.75/0.15 | -1.590 | +1.742 | 8.5% |
| X20 toxe | special_nfet_01v8 | 0.36/0.15 | +1.186 | -1.086 | 4.0% |
| X20 vth0 | special_nfet_01v8 | 0.36/0.15 | +0.969 | -0.892 | 2.7% |

### Screened parameters, setup_rise at (0, 0)

| Parameter | Bound at +sigma (ps) | Bound at -sigma (ps) | Estimate at +sigma (ps) | Estimate at -sigma (ps) |
|---|---|---|---|---|
| X0 delvto | 0.008 | 0.012 | +0.008 | +0.012 |
| X1 vth0 | 0.029 | 0.031 | +0.029 | -0.031 |
| X1 voff | 0.036 | 0.039 | +0.036 | -0.039 |
| X1 toxe | 0.029 | 0.032 | +0.029 | -0.032 |
| X2 delvto | 0.120 | 0.108 | +0.120 | -0.108 |
| X3 delvto | 0.042 | 0.054 | -0.042 | +0.054 |
| X4 delvto | 0.062 | 0.062 | +0.062 | -0.062 |
| X5 delvto | 0.025 | 0.022 | +0.025 | -0.022 |
| X6 delvto | 0.008 | 0.017 | +0.008 | +0.017 |
| X7 delvto | 0.015 | 0.025 | -0.015 | +0.025 |
| X8 delvto | 0.058 | 0.074 | -0.058 | +0.074 |
| X9 delvto | 0.096 | 0.098 | +0.096 | -0.098 |
| X10 delvto | 0.019 | 0.001 | +0.019 | +0.001 |
| X12 delvto | 0.007 | 0.074 | +0.007 | -0.074 |
| X13 delvto | 0.090 | 0.012 | -0.090 | +0.012 |
| X14 delvto | 0.182 | 0.166 | +0.182 | -0.166 |
| X16 vth0 | 0.066 | 0.061 | +0.066 | -0.061 |
| X16 voff | 0.003 | 0.007 | +0.003 | +0.007 |
| X16 toxe | 0.066 | 0.061 | +0.066 | -0.061 |
| X17 delvto | 0.079 | 0.006 | -0.079 | +0.006 |
| X18 vth0 | 0.024 | 0.029 | -0.024 | +0.029 |
| X18 voff | 0.085 | 0.012 | -0.085 | +0.012 |
| X18 toxe | 0.079 | 0.003 | -0.079 | +0.003 |
| X19 delvto | 0.175 | 0.152 | -0.175 | +0.152 |
| X20 voff | 0.041 | 0.020 | +0.041 | -0.020 |

### Against Monte Carlo

200 samples of the kit's mismatch, seeds from --seed 1, the cell and the sample index as for the delay samples. Each sample deck measures the delays at the four delay table corners and bisects every validation point from q at the sample's drawn shifts with a bracket of plus or minus 4 ps or a tenth of the point's sigma, whichever is larger (4.0 to 10.8 ps), that widens until it holds. 13400 transients in 1237 s wall with 0 of the 200 sample decks from the result cache, 7.88 transients a bisection, 1 of 1600 bisections widened. The prediction from q lay 0.76 ps from the bisected value in the median, 11.78 ps at most. The bound is 20% of the reference or 2 ps, whichever is larger.

The drawn shifts of the 32 parameters have variance ratios to the kit's sigmas from 0.802 to 1.310, each inside its bounds at 0.1% for the whole run (from 0.589 to 1.563).

| Table | Sigma | Related slew (ns) | Constrained slew (ns) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | early | 0.005 | 0.005 | 6.000 | 5.828 | 0.169 | 5.580 | 0.455 | 0.994 | 2.000 | +2.9% | pass |
| setup_rising rise_constraint | late | 0.005 | 0.005 | 5.428 | 5.722 | 0.172 | 5.879 | 0.391 | 0.994 | 2.000 | -5.1% | pass |
| setup_rising rise_constraint | early | 1.5 | 1.5 | 108.759 | 109.865 | 1.234 | 109.935 | 9.747 | 1.000 | 21.973 | -1.0% | pass |
| setup_rising rise_constraint | late | 1.5 | 1.5 | 106.703 | 110.351 | 1.271 | 101.526 | 8.357 | 1.000 | 22.070 | -3.3% | pass |
| setup_rising fall_constraint | early | 0.005 | 0.005 | 8.584 | 9.020 | 0.234 | 9.577 | 0.739 | 0.997 | 2.000 | -4.8% | pass |
| setup_rising fall_constraint | late | 0.005 | 0.005 | 9.170 | 9.513 | 0.232 | 8.053 | 0.765 | 0.997 | 2.000 | -3.6% | pass |
| setup_rising fall_constraint | early | 1.5 | 1.5 | 83.200 | 85.082 | 0.823 | 78.143 | 7.003 | 1.000 | 17.016 | -2.2% | pass |
| setup_rising fall_constraint | late | 1.5 | 1.5 | 79.448 | 81.380 | 0.852 | 71.999 | 5.797 | 1.000 | 16.276 | -2.4% | pass |
| hold_rising rise_constraint | early | 0.005 | 0.005 | 3.384 | 3.536 | 0.120 | 3.554 | 0.237 | 0.993 | 2.000 | -4.3% | pass |
| hold_rising rise_constraint | late | 0.005 | 0.005 | 3.153 | 3.268 | 0.116 | 3.162 | 0.261 | 0.993 | 2.000 | -3.5% | pass |
| hold_rising rise_constraint | early | 1.5 | 1.5 | 102.876 | 105.243 | 1.178 | 94.579 | 8.949 | 1.000 | 21.049 | -2.2% | pass |
| hold_rising rise_constraint | late | 1.5 | 1.5 | 102.175 | 104.806 | 1.118 | 106.597 | 10.080 | 1.000 | 20.961 | -2.5% | pass |
| hold_rising fall_constraint | early | 0.005 | 0.005 | 4.159 | 4.345 | 0.172 | 4.011 | 0.300 | 0.985 | 2.000 | -4.3% | pass |
| hold_rising fall_constraint | late | 0.005 | 0.005 | 4.735 | 4.641 | 0.176 | 4.352 | 0.361 | 0.985 | 2.000 | +2.0% | pass |
| hold_rising fall_constraint | early | 1.5 | 1.5 | 67.709 | 69.930 | 0.935 | 60.492 | 4.817 | 1.000 | 13.986 | -3.2% | pass |
| hold_rising fall_constraint | late | 1.5 | 1.5 | 73.658 | 74.619 | 0.934 | 69.931 | 6.289 | 1.000 | 14.924 | -1.3% | pass |

The reference resolves early and late at 4.79 standard errors of their difference at 0 of the 8 points, and the order check judges none of them.

| Table | Point | Early - late (ps) | Standard errors | Resolved |
|---|---|---|---|---|
| setup_rise | (0, 0) | +0.11 | +0.33 | no |
| setup_rise | (2, 2) | -0.49 | -0.21 | no |
| setup_fall | (0, 0) | -0.49 | -1.09 | no |
| setup_fall | (2, 2) | +3.70 | +2.51 | no |
| hold_rise | (0, 0) | +0.27 | +1.17 | no |
| hold_rise | (2, 2) | +0.44 | +0.20 | no |
| hold_fall | (0, 0) | -0.30 | -0.92 | no |
| hold_fall | (2, 2) | -4.69 | -2.71 | no |
