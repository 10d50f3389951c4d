# Delay and transition sigma of sky130_fd_sc_hd__dlclkp_2 at tt_025C_1v80

Written by `vela --cache /work/build-gate/build/cache build --cells sky130_fd_sc_hd__dlclkp_2 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 364d0dc, from the netlist build/extracted/sky130_fd_sc_hd__dlclkp_2.spice and the fit reports/pelgrom/tt_025C_1v80/fit.json (sha256 c32b079a75d4).

## Method

Each of the 22 transistors of the extracted netlist is shifted by plus and minus its own sigma, one parameter at a time, 24 parameters in all. nfet_01v8 and pfet_01v8_hvt shift the BSIM4 instance parameter delvto: the deck reads each instance's delvto after parsing, sets the read value plus or minus the shift with `alter` and restores the read value. sigma_k is the fitted sigma of the constant-current threshold at the device's W and L. delvto does not move that threshold one for one, because BSIM4's mobility depends on the threshold, so the shift is sigma_k divided by the gain of the threshold per volt of delvto, measured for each geometry before the run (central difference at plus and minus sigma_k, |Vds| = 50 mV, I = 100 nA x W/L). Where the fit file also holds a fit of the kit's drawn delvto, the shift must agree with it within 3%.

| Device and geometry (um) | sigma_k (mV) | Threshold per volt of delvto | Shift (mV) | delvto fit (mV) | Shift against the delvto fit |
|---|---|---|---|---|---|
| pfet_01v8_hvt 0.64/0.15 nf=1 | 15.80 | 0.9022 | 17.52 | 17.41 | +0.60% |
| pfet_01v8_hvt 0.42/0.15 nf=1 | 18.84 | 0.9019 | 20.89 | 21.03 | -0.65% |
| nfet_01v8 0.42/0.15 nf=1 | 55.52 | 1.0223 | 54.31 | 54.56 | -0.46% |
| pfet_01v8_hvt 1/0.15 nf=1 | 12.94 | 0.9130 | 14.17 | 14.14 | +0.27% |
| nfet_01v8 0.65/0.15 nf=1 | 31.84 | 1.0112 | 31.48 | 31.50 | -0.05% |

special_nfet_01v8 carries its mismatch in its model card, so ngspice gives each instance of the kit's subcircuit its own copy of the cards, named xdut.X:CARD (vth0 of X11 reads as `@xdut.x11:sky130_fd_pr__special_nfet_01v8__model.0[vth0]`). The deck reads vth0, voff and toxe of that copy after parsing, sets each in turn to the read value plus or minus its sigma with `altermod` on that copy alone, and restores it. The sigma of each term is the kit's own expression in the card the geometry bins to, MC_MM_SWITCH x AGAUSS(0,1,1) x (slope / sqrt(l w mult)), evaluated at the device's W and L with mult = 1. ngspice re-derives toxp from toxe on `altermod`, as it does when the card is parsed.

A run with every parameter restored closes each deck and must repeat the opening nominal run exactly. Early and late sigma are the lower and upper semi-deviations about the median of the diagonal quadratic response, sampled with 100,000 normal draws (seed 20261222, antithetic pairs whitened to unit sample covariance).

## Runs

| Step | ngspice runs | Transients | Wall time (s) |
|---|---|---|---|
| sensitivity, 49 points of the 7 x 7 grid | 11 | 1848 | 3 |
| kit mismatch Monte Carlo, one point | 100 | 100 | 2 |

0 of the 11 sensitivity decks and 0 of the 100 Monte Carlo decks came from the result cache.

## Screening

Every parameter runs at (0, 0), (0, 6), (6, 0), (6, 6), (3, 3), the four corners and the centre of each table. A parameter whose share of the variance is below 0.05% at all of them in every table is dropped at every other point, as long as the dropped shares add to less than 0.5% at each of them in every table. Otherwise every parameter is kept. A dropped parameter's plus and minus runs are not simulated off these points, and it contributes nothing there. 7 of the 24 parameters are dropped, and their shares add to at most 0.076%.

| Device | Model | Term | Largest share at the five points |
|---|---|---|---|
| X0 | pfet_01v8_hvt | delvto | 0.0000% |
| X3 | nfet_01v8 | delvto | 0.0157% |
| X6 | pfet_01v8_hvt | delvto | 0.0268% |
| X11 | special_nfet_01v8 | voff | 0.0063% |
| X16 | nfet_01v8 | delvto | 0.0271% |
| X19 | pfet_01v8_hvt | delvto | 0.0039% |
| X20 | nfet_01v8 | delvto | 0.0204% |

The check point (2, 4) runs every parameter as well. Its screened early and late sigma must agree with those of every parameter within 1%, or the command fails before the screened runs. The table holds the screened value there.

| Table | Early, every parameter (ps) | Early, screened (ps) | Late, every parameter (ps) | Late, screened (ps) | Largest difference |
|---|---|---|---|---|---|
| cell_rise | 6.8543 | 6.8547 | 7.7328 | 7.7325 | 0.006% |
| cell_fall | 4.7251 | 4.7243 | 4.9022 | 4.9029 | 0.016% |
| rise_transition | 3.0016 | 3.0016 | 3.1184 | 3.1183 | 0.003% |
| fall_transition | 2.1471 | 2.1427 | 2.2325 | 2.2356 | 0.207% |

| Runs | Transients |
|---|---|
| screened | 1848 |
| every parameter at every point | 2450 |

## Early and late at the table corners

| Table | Slew (ps) | Load (fF) | Nominal (ps) | Early (ps) | Late (ps) |
|---|---|---|---|---|---|
| cell_rise | 5.00 | 0.50 | 107.72 | 4.93 | 5.91 |
| cell_rise | 5.00 | 295.73 | 1212.95 | 19.39 | 19.91 |
| cell_rise | 1500.00 | 0.50 | 292.23 | 73.09 | 77.24 |
| cell_rise | 1500.00 | 295.73 | 1422.45 | 76.31 | 80.33 |
| cell_fall | 5.00 | 0.50 | 116.04 | 3.25 | 3.39 |
| cell_fall | 5.00 | 295.73 | 623.78 | 15.78 | 16.32 |
| cell_fall | 1500.00 | 0.50 | 584.39 | 20.36 | 21.66 |
| cell_fall | 1500.00 | 295.73 | 1142.42 | 26.04 | 26.96 |
| rise_transition | 5.00 | 0.50 | 26.52 | 0.69 | 0.84 |
| rise_transition | 5.00 | 295.73 | 1565.68 | 24.40 | 25.06 |
| rise_transition | 1500.00 | 0.50 | 50.83 | 0.81 | 0.92 |
| rise_transition | 1500.00 | 295.73 | 1566.83 | 24.39 | 25.05 |
| fall_transition | 5.00 | 0.50 | 22.86 | 0.49 | 0.52 |
| fall_transition | 5.00 | 295.73 | 634.44 | 18.68 | 19.48 |
| fall_transition | 1500.00 | 0.50 | 54.48 | 1.33 | 0.97 |
| fall_transition | 1500.00 | 295.73 | 637.87 | 18.50 | 19.34 |

## Largest contributors

Share of the response variance, s_k^2 x_k^2 + c_k^2 x_k^4 / 2 over the sum with x_k the shift, of the five largest parameters of each table: the mean over the 49 points run and the range.

### cell_rise

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X9 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 59.2% | 3.2 to 99.7% |
| X5 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 25.5% | 0.2 to 72.4% |
| X7 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 7.6% | 0.0 to 44.7% |
| X8 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 7.6% | 0.0 to 44.7% |
| X12 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 0.0% | 0.0 to 0.0% |

### cell_fall

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X13 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 58.7% | 5.1 to 86.4% |
| X12 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 19.1% | 2.9 to 47.4% |
| X15 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 19.1% | 2.9 to 47.4% |
| X9 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 2.2% | 0.0 to 17.5% |
| X5 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 0.8% | 0.1 to 1.6% |

### rise_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X7 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 28.7% | 0.3 to 50.0% |
| X8 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 28.6% | 0.3 to 50.0% |
| X5 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 20.6% | 0.0 to 75.9% |
| X9 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 19.8% | 0.0 to 83.4% |
| X21 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 0.6% | 0.0 to 5.9% |

### fall_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X13 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 31.0% | 0.0 to 86.5% |
| X15 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 27.0% | 0.6 to 50.0% |
| X12 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 26.8% | 0.7 to 50.0% |
| X9 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 7.6% | 0.0 to 74.2% |
| X5 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 6.9% | 0.0 to 43.2% |

## Second simulation

100 samples of the kit's own mismatch (models with MC_MM_SWITCH=1, one deck a sample, seeds derived from 1, the cell name and the sample index) at slew 86.60 ps and load 12.16 fF. The plain standard deviation of the samples is compared with that of the response; the bound is 35%. Each sample's drawn shifts are read from the deck, and the response evaluated at them gives the last two columns.

| Table | Monte Carlo sigma (ps) | Sensitivity sigma (ps) | Early (ps) | Late (ps) | Error | Within 35% | q at the drawn shifts, sigma (ps) | Correlation of q with the samples |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 8.23 | 8.02 | 7.65 | 8.38 | -2.5% | yes | 8.17 | 1.000 |
| cell_fall | 4.30 | 4.19 | 4.09 | 4.29 | -2.5% | yes | 4.29 | 1.000 |
| rise_transition | 1.22 | 1.32 | 1.32 | 1.32 | +8.4% | yes | 1.22 | 0.994 |
| fall_transition | 0.94 | 0.90 | 0.86 | 0.93 | -4.6% | yes | 0.94 | 0.997 |

The drawn spread of each parameter over the samples, divided by its shift, lies between 0.88 and 1.24 (median 1.01).

## Constraint sigma

Written by `vela --cache /work/build-gate/build/cache build --cells sky130_fd_sc_hd__dlclkp_2 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 364d0dc. At each point the nominal constraint is searched again in the sensitivity deck from the table's value, and each shifted parameter is searched against the shifted cell's own reference delay, measured in the same deck, by the same search, so that every change is taken against a nominal found the same way. Where the pushout decides, the search is a regula falsi (Illinois) on the output voltage at the pushout limit time, with a secant point within a quarter of the bracket of either end replaced by the midpoint; where the glitch limit decides, it is a bisection. Each search starts from the nominal plus the parameter's change at the previous point of the row, or else its screening estimate, with a bracket of plus or minus 0.5 ps that widens until it holds, and stops when its ends lie within 0.5 ps.

Where the pushout sets the nominal constraint, two transients a shift (the reference and the delay at the nominal constraint) give the signed linear change (delta_delay - 1.1 delta_reference) / slope, with the slope taken across the boundary from the final ends of the nominal search. A parameter whose changes are both below 0.25 ps in size counts as unchanged, as long as the dropped bounds together move the sigma by less than 1%. The signed changes stand in for the search where both are below 0.1 of the point's screened sigma and agree in size within 25% or 0.1 ps. The screen runs at the corners and the centre of each subgrid; the other points either screen too or search every parameter that one of those five kept, whichever the five points' counts make cheaper. At the point of each table with the steepest slope every parameter is also searched, and early and late must agree within 1% of sigma or 0.25 ps.

| Step | Transients |
|---|---|
| nominal search, reference and slope | 180 |
| screening, 2 a shift | 1536 |
| search | 5179 |
| every parameter searched at the check point | 274 |
| all, 36 points, 8 s wall | 7169 |

| Table | Other points | Mode | Transients a point, screen | Transients a point, search | Dropped everywhere | Check point | Early, built / searched (ps) | Late, built / searched (ps) | Limit (ps) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | 4 | screen | 160 | 226 | 8 | (0, 0) | 4.779 / 4.852 | 5.988 / 6.023 | 0.250 | pass |
| setup_fall | 4 | screen | none | none | 0 | none, every parameter searched | | | |  |
| hold_rise | 4 | screen | none | none | 0 | none, every parameter searched | | | |  |
| hold_fall | 4 | screen | 226 | 239 | 7 | (2, 0) | 61.687 / 61.725 | 73.895 / 73.864 | 0.680 | pass |

At 20 of the 36 points the glitch limit or the final state sets the nominal constraint. No output edge exists there, so no parameter is screened (7 screened) and every shift is searched by bisection.

| Table | Subgrid place | Related slew (ps) | Constrained slew (ps) | Nominal (ps) | Set by | Screen | Dropped | Stand-in | Searched | Dropped move of sigma | Early (ps) | Late (ps) | Transients | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | (0, 0) | 5.00 | 5.00 | 142.48 | pushout | yes | 19 | 0 | 5 | 0.27% | 4.78 | 5.99 | 144 | 1 |
| setup_rise | (0, 2) | 5.00 | 1500.00 | 329.58 | pushout | yes | 16 | 7 | 1 | 0.00% | 74.78 | 77.55 | 141 | 1 |
| setup_rise | (1, 1) | 309.88 | 309.88 | 161.99 | pushout | yes | 18 | 2 | 4 | 0.02% | 26.43 | 27.17 | 151 | 1 |
| setup_rise | (2, 0) | 1500.00 | 5.00 | 173.88 | pushout | yes | 12 | 9 | 3 | 0.00% | 69.64 | 92.06 | 144 | 1 |
| setup_rise | (2, 2) | 1500.00 | 1500.00 | 342.35 | pushout | yes | 9 | 7 | 8 | 0.00% | 112.84 | 120.74 | 222 | 1 |
| setup_rise | (0, 1) | 5.00 | 309.88 | 220.28 | pushout | yes | 19 | 2 | 3 | 0.03% | 17.67 | 17.64 | 151 | 1 |
| setup_rise | (1, 0) | 309.88 | 5.00 | 84.95 | pushout | yes | 18 | 1 | 5 | 0.03% | 18.81 | 21.33 | 147 | 1 |
| setup_rise | (1, 2) | 309.88 | 1500.00 | 266.03 | pushout | yes | 15 | 6 | 3 | 0.00% | 77.08 | 80.71 | 154 | 0 |
| setup_rise | (2, 1) | 1500.00 | 309.88 | 246.12 | pushout | yes | 12 | 8 | 4 | 0.00% | 76.82 | 94.77 | 170 | 0 |
| setup_fall | (0, 0) | 5.00 | 5.00 | 155.38 | glitch or final state | no | 0 | 0 | 24 | none | 8.92 | 9.22 | 193 | 1 |
| setup_fall | (0, 2) | 5.00 | 1500.00 | 555.62 | glitch or final state | no | 0 | 0 | 24 | none | 21.97 | 23.29 | 213 | 1 |
| setup_fall | (1, 1) | 309.88 | 309.88 | 189.68 | glitch or final state | no | 0 | 0 | 24 | none | 18.27 | 20.03 | 219 | 1 |
| setup_fall | (2, 0) | 1500.00 | 5.00 | 5.45 | glitch or final state | no | 0 | 0 | 24 | none | 37.68 | 111.00 | 241 | 1 |
| setup_fall | (2, 2) | 1500.00 | 1500.00 | 414.40 | glitch or final state | no | 0 | 0 | 24 | none | 45.05 | 111.33 | 211 | 1 |
| setup_fall | (0, 1) | 5.00 | 309.88 | 259.75 | glitch or final state | no | 0 | 0 | 24 | none | 9.44 | 9.78 | 157 | 1 |
| setup_fall | (1, 0) | 309.88 | 5.00 | 86.43 | glitch or final state | no | 0 | 0 | 24 | none | 17.85 | 19.75 | 215 | 1 |
| setup_fall | (1, 2) | 309.88 | 1500.00 | 486.93 | glitch or final state | no | 0 | 0 | 24 | none | 25.38 | 28.70 | 199 | 1 |
| setup_fall | (2, 1) | 1500.00 | 309.88 | 113.18 | glitch or final state | no | 0 | 0 | 24 | none | 37.41 | 108.67 | 161 | 1 |
| hold_rise | (0, 0) | 5.00 | 5.00 | -54.75 | glitch or final state | no | 0 | 0 | 24 | none | 5.50 | 4.80 | 167 | 1 |
| hold_rise | (0, 2) | 5.00 | 1500.00 | -227.42 | glitch or final state | no | 0 | 0 | 24 | none | 77.44 | 73.46 | 181 | 1 |
| hold_rise | (1, 1) | 309.88 | 309.88 | -91.08 | glitch or final state | no | 0 | 0 | 24 | none | 24.08 | 24.76 | 197 | 0 |
| hold_rise | (2, 0) | 1500.00 | 5.00 | -50.18 | glitch or final state | no | 0 | 0 | 24 | none | 68.12 | 71.94 | 205 | 1 |
| hold_rise | (2, 2) | 1500.00 | 1500.00 | -184.71 | glitch or final state | no | 0 | 0 | 24 | none | 102.57 | 102.19 | 183 | 1 |
| hold_rise | (0, 1) | 5.00 | 309.88 | -131.09 | glitch or final state | no | 0 | 0 | 24 | none | 17.92 | 17.13 | 169 | 1 |
| hold_rise | (1, 0) | 309.88 | 5.00 | -21.39 | glitch or final state | no | 0 | 0 | 24 | none | 17.31 | 17.86 | 185 | 0 |
| hold_rise | (1, 2) | 309.88 | 1500.00 | -174.78 | glitch or final state | no | 0 | 0 | 24 | none | 79.38 | 74.90 | 185 | 1 |
| hold_rise | (2, 1) | 1500.00 | 309.88 | -112.70 | glitch or final state | no | 0 | 0 | 24 | none | 70.23 | 73.85 | 165 | 1 |
| hold_fall | (0, 0) | 5.00 | 5.00 | -128.79 | pushout | yes | 17 | 1 | 6 | 0.22% | 8.09 | 9.70 | 171 | 1 |
| hold_fall | (0, 2) | 5.00 | 1500.00 | -518.18 | pushout | yes | 16 | 4 | 4 | 0.03% | 24.39 | 22.44 | 185 | 1 |
| hold_fall | (1, 1) | 309.88 | 309.88 | -156.26 | glitch or final state | no | 0 | 0 | 24 | none | 13.07 | 22.54 | 274 | 1 |
| hold_fall | (2, 0) | 1500.00 | 5.00 | 18.29 | pushout | yes | 9 | 2 | 13 | 0.00% | 61.69 | 73.90 | 267 | 1 |
| hold_fall | (2, 2) | 1500.00 | 1500.00 | -386.60 | pushout | yes | 7 | 4 | 13 | 0.00% | 65.45 | 72.65 | 281 | 1 |
| hold_fall | (0, 1) | 5.00 | 309.88 | -231.24 | pushout | yes | 16 | 2 | 6 | 0.20% | 9.97 | 9.96 | 166 | 1 |
| hold_fall | (1, 0) | 309.88 | 5.00 | -53.51 | glitch or final state | no | 7 | 0 | 17 | none | 12.63 | 21.35 | 213 | 1 |
| hold_fall | (1, 2) | 309.88 | 1500.00 | -458.00 | pushout | yes | 10 | 7 | 7 | 0.01% | 26.51 | 30.48 | 238 | 1 |
| hold_fall | (2, 1) | 1500.00 | 309.88 | -88.40 | pushout | yes | 8 | 2 | 14 | 0.00% | 61.62 | 73.95 | 230 | 0 |

### Largest contributors, setup_rise at (0, 0)

| Parameter | Model | W/L (um) | Change at +sigma (ps) | Change at -sigma (ps) | Share of variance |
|---|---|---|---|---|---|
| X16 delvto | nfet_01v8 | 0.42/0.15 | +4.356 | -3.291 | 52.0% |
| X3 delvto | nfet_01v8 | 0.42/0.15 | +3.078 | -2.406 | 26.5% |
| X17 delvto | pfet_01v8_hvt | 1/0.15 | -1.817 | +1.891 | 11.8% |
| X9 delvto | nfet_01v8 | 0.42/0.15 | -1.242 | +1.586 | 7.0% |
| X5 delvto | nfet_01v8 | 0.42/0.15 | +0.888 | -0.875 | 2.7% |

### Screened parameters, setup_rise at (0, 0)

| Parameter | Bound at +sigma (ps) | Bound at -sigma (ps) | Estimate at +sigma (ps) | Estimate at -sigma (ps) |
|---|---|---|---|---|
| X0 delvto | 0.053 | 0.020 | +0.053 | -0.020 |
| X1 delvto | 0.161 | 0.131 | +0.161 | -0.131 |
| X2 delvto | 0.013 | 0.001 | +0.013 | +0.001 |
| X4 delvto | 0.005 | 0.032 | -0.005 | +0.032 |
| X6 delvto | 0.168 | 0.148 | +0.168 | -0.148 |
| X7 delvto | 0.072 | 0.059 | +0.072 | -0.059 |
| X8 delvto | 0.073 | 0.046 | +0.073 | -0.046 |
| X10 delvto | 0.011 | 0.012 | +0.011 | +0.012 |
| X11 vth0 | 0.004 | 0.027 | -0.004 | +0.027 |
| X11 voff | 0.009 | 0.029 | -0.009 | +0.029 |
| X11 toxe | 0.009 | 0.030 | +0.009 | +0.030 |
| X12 delvto | 0.021 | 0.004 | +0.021 | -0.004 |
| X13 delvto | 0.025 | 0.068 | -0.025 | +0.068 |
| X14 delvto | 0.021 | 0.012 | +0.021 | +0.012 |
| X15 delvto | 0.033 | 0.012 | +0.033 | -0.012 |
| X18 delvto | 0.085 | 0.107 | -0.085 | +0.107 |
| X19 delvto | 0.071 | 0.038 | +0.071 | -0.038 |
| X20 delvto | 0.030 | 0.000 | +0.030 | -0.000 |
| X21 delvto | 0.092 | 0.044 | +0.092 | -0.044 |

### Against Monte Carlo

200 samples of the kit's mismatch, seeds from --seed 1, the cell and the sample index as for the delay samples. Each sample deck measures the delays at the four delay table corners and bisects every validation point from q at the sample's drawn shifts with a bracket of plus or minus 4 ps or a tenth of the point's sigma, whichever is larger (4.0 to 11.7 ps), that widens until it holds. 13076 transients in 5 s wall with 0 of the 200 sample decks from the result cache, 7.67 transients a bisection, 249 of 1600 bisections widened. The prediction from q lay 1.28 ps from the bisected value in the median, 303.50 ps at most. The bound is 20% of the reference or 2 ps, whichever is larger.

The drawn shifts of the 24 parameters have variance ratios to the kit's sigmas from 0.821 to 1.145, each inside its bounds at 0.1% for the whole run (from 0.589 to 1.563).

| Table | Sigma | Related slew (ns) | Constrained slew (ns) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | early | 0.005 | 0.005 | 4.779 | 5.153 | 0.209 | 5.156 | 0.395 | 0.992 | 2.000 | -7.3% | pass |
| setup_rising rise_constraint | late | 0.005 | 0.005 | 5.988 | 6.133 | 0.197 | 6.310 | 0.577 | 0.992 | 2.000 | -2.4% | pass |
| setup_rising rise_constraint | early | 1.5 | 1.5 | 112.843 | 103.348 | 4.767 | 102.511 | 8.059 | 0.982 | 20.670 | +9.2% | pass |
| setup_rising rise_constraint | late | 1.5 | 1.5 | 120.737 | 123.166 | 2.377 | 125.452 | 8.725 | 0.982 | 24.633 | -2.0% | pass |
| setup_rising fall_constraint | early | 0.005 | 0.005 | 8.918 | 8.553 | 0.367 | 8.488 | 0.810 | 0.993 | 2.000 | +4.3% | pass |
| setup_rising fall_constraint | late | 0.005 | 0.005 | 9.219 | 9.811 | 0.365 | 9.932 | 0.761 | 0.993 | 2.000 | -6.0% | pass |
| setup_rising fall_constraint | early | 1.5 | 1.5 | 45.049 | 61.480 | 4.729 | 61.186 | 4.474 | 0.856 | 12.296 | -26.7% | miss |
| setup_rising fall_constraint | late | 1.5 | 1.5 | 111.334 | 60.418 | 9.684 | 65.269 | 5.147 | 0.856 | 12.084 | +84.3% | miss |
| hold_rising rise_constraint | early | 0.005 | 0.005 | 5.497 | 5.948 | 0.185 | 6.060 | 0.541 | 0.992 | 2.000 | -7.6% | pass |
| hold_rising rise_constraint | late | 0.005 | 0.005 | 4.797 | 5.049 | 0.191 | 5.373 | 0.417 | 0.992 | 2.000 | -5.0% | pass |
| hold_rising rise_constraint | early | 1.5 | 1.5 | 102.569 | 105.645 | 0.747 | 113.858 | 9.245 | 1.000 | 21.129 | -2.9% | pass |
| hold_rising rise_constraint | late | 1.5 | 1.5 | 102.186 | 103.909 | 0.729 | 90.157 | 9.040 | 1.000 | 20.782 | -1.7% | pass |
| hold_rising fall_constraint | early | 0.005 | 0.005 | 8.093 | 9.760 | 0.576 | 9.954 | 0.624 | 0.966 | 2.000 | -17.1% | pass |
| hold_rising fall_constraint | late | 0.005 | 0.005 | 9.703 | 8.526 | 0.465 | 8.090 | 0.717 | 0.966 | 2.000 | +13.8% | pass |
| hold_rising fall_constraint | early | 1.5 | 1.5 | 65.446 | 70.284 | 3.098 | 63.433 | 6.025 | 0.991 | 14.057 | -6.9% | pass |
| hold_rising fall_constraint | late | 1.5 | 1.5 | 72.654 | 76.408 | 2.737 | 66.035 | 5.015 | 0.991 | 15.282 | -4.9% | pass |

The reference resolves early and late at 4.79 standard errors of their difference at 0 of the 8 points, and the order check judges none of them.

| Table | Point | Early - late (ps) | Standard errors | Resolved |
|---|---|---|---|---|
| setup_rise | (0, 0) | -0.98 | -2.50 | no |
| setup_rise | (2, 2) | -19.82 | -3.22 | no |
| setup_fall | (0, 0) | -1.26 | -1.77 | no |
| setup_fall | (2, 2) | +1.06 | +0.10 | no |
| hold_rise | (0, 0) | +0.90 | +2.49 | no |
| hold_rise | (2, 2) | +1.74 | +1.37 | no |
| hold_fall | (0, 0) | +1.23 | +1.25 | no |
| hold_fall | (2, 2) | -6.12 | -1.10 | no |
