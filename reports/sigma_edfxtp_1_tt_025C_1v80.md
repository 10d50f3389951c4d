# Delay and transition sigma of sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80

Written by `vela --cache build/cache build --cells sky130_fd_sc_hd__edfxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 227efa5, from the netlist build/extracted/sky130_fd_sc_hd__edfxtp_1.spice and the fit reports/pelgrom/tt_025C_1v80/fit.json (sha256 c32b079a75d4).

## Method

Each of the 34 transistors of the extracted netlist is shifted by plus and minus its own sigma, one parameter at a time, 42 parameters in all. nfet_01v8 and pfet_01v8_hvt shift the BSIM4 instance parameter delvto: the deck reads each instance's delvto after parsing, sets the read value plus or minus the shift with `alter` and restores the read value. sigma_k is the fitted sigma of the constant-current threshold at the device's W and L. delvto does not move that threshold one for one, because BSIM4's mobility depends on the threshold, so the shift is sigma_k divided by the gain of the threshold per volt of delvto, measured for each geometry before the run (central difference at plus and minus sigma_k, |Vds| = 50 mV, I = 100 nA x W/L). Where the fit file also holds a fit of the kit's drawn delvto, the shift must agree with it within 3%.

| Device and geometry (um) | sigma_k (mV) | Threshold per volt of delvto | Shift (mV) | delvto fit (mV) | Shift against the delvto fit |
|---|---|---|---|---|---|
| pfet_01v8_hvt 0.64/0.15 nf=1 | 15.80 | 0.9022 | 17.52 | 17.41 | +0.60% |
| nfet_01v8 0.42/0.15 nf=1 | 55.52 | 1.0223 | 54.31 | 54.56 | -0.46% |
| pfet_01v8_hvt 0.42/0.15 nf=1 | 18.84 | 0.9019 | 20.89 | 21.03 | -0.65% |
| pfet_01v8_hvt 1/0.15 nf=1 | 12.94 | 0.9130 | 14.17 | 14.14 | +0.27% |
| nfet_01v8 0.65/0.15 nf=1 | 31.84 | 1.0112 | 31.48 | 31.50 | -0.05% |
| pfet_01v8_hvt 0.75/0.15 nf=1 | 14.74 | 0.9062 | 16.26 | 16.18 | +0.51% |
| nfet_01v8 0.64/0.15 nf=1 | 32.42 | 1.0115 | 32.06 | 32.07 | -0.05% |

special_nfet_01v8 carries its mismatch in its model card, so ngspice gives each instance of the kit's subcircuit its own copy of the cards, named xdut.X:CARD (vth0 of X4 reads as `@xdut.x4:sky130_fd_pr__special_nfet_01v8__model.1[vth0]`). The deck reads vth0, voff and toxe of that copy after parsing, sets each in turn to the read value plus or minus its sigma with `altermod` on that copy alone, and restores it. The sigma of each term is the kit's own expression in the card the geometry bins to, MC_MM_SWITCH x AGAUSS(0,1,1) x (slope / sqrt(l w mult)), evaluated at the device's W and L with mult = 1. ngspice re-derives toxp from toxe on `altermod`, as it does when the card is parsed.

A run with every parameter restored closes each deck and must repeat the opening nominal run exactly. Early and late sigma are the lower and upper semi-deviations about the median of the diagonal quadratic response, sampled with 100,000 normal draws (seed 20261222, antithetic pairs whitened to unit sample covariance).

## Runs

| Step | ngspice runs | Transients | Wall time (s) |
|---|---|---|---|
| sensitivity, 49 points of the 7 x 7 grid | 11 | 2580 | 842 |
| kit mismatch Monte Carlo, one point | 100 | 100 | 19 |

0 of the 11 sensitivity decks and 0 of the 100 Monte Carlo decks came from the result cache.

## Screening

Every parameter runs at (0, 0), (0, 6), (6, 0), (6, 6), (3, 3), the four corners and the centre of each table. A parameter whose share of the variance is below 0.05% at all of them in every table is dropped at every other point, as long as the dropped shares add to less than 0.5% at each of them in every table. Otherwise every parameter is kept. A dropped parameter's plus and minus runs are not simulated off these points, and it contributes nothing there. 19 of the 42 parameters are dropped, and their shares add to at most 0.164%.

| Device | Model | Term | Largest share at the five points |
|---|---|---|---|
| X0 | pfet_01v8_hvt | delvto | 0.0090% |
| X2 | pfet_01v8_hvt | delvto | 0.0040% |
| X5 | pfet_01v8_hvt | delvto | 0.0178% |
| X7 | nfet_01v8 | delvto | 0.0106% |
| X9 | special_nfet_01v8 | vth0 | 0.0330% |
| X11 | pfet_01v8_hvt | delvto | 0.0447% |
| X14 | nfet_01v8 | delvto | 0.0088% |
| X15 | pfet_01v8_hvt | delvto | 0.0052% |
| X16 | pfet_01v8_hvt | delvto | 0.0192% |
| X17 | pfet_01v8_hvt | delvto | 0.0163% |
| X19 | nfet_01v8 | delvto | 0.0109% |
| X21 | nfet_01v8 | delvto | 0.0240% |
| X23 | pfet_01v8_hvt | delvto | 0.0174% |
| X24 | special_nfet_01v8 | toxe | 0.0037% |
| X25 | pfet_01v8_hvt | delvto | 0.0225% |
| X26 | special_nfet_01v8 | vth0 | 0.0319% |
| X26 | special_nfet_01v8 | toxe | 0.0061% |
| X27 | pfet_01v8_hvt | delvto | 0.0337% |
| X28 | nfet_01v8 | delvto | 0.0320% |

The check point (2, 4) runs every parameter as well. Its screened early and late sigma must agree with those of every parameter within 1%, or the command fails before the screened runs. The table holds the screened value there.

| Table | Early, every parameter (ps) | Early, screened (ps) | Late, every parameter (ps) | Late, screened (ps) | Largest difference |
|---|---|---|---|---|---|
| cell_rise | 9.3633 | 9.3611 | 9.9669 | 9.9658 | 0.023% |
| cell_fall | 15.7309 | 15.7355 | 16.2632 | 16.2559 | 0.045% |
| rise_transition | 5.7738 | 5.7761 | 6.2343 | 6.2319 | 0.041% |
| fall_transition | 3.8141 | 3.8143 | 4.0744 | 4.0717 | 0.067% |

| Runs | Transients |
|---|---|
| screened | 2580 |
| every parameter at every point | 4214 |

## Early and late at the table corners

| Table | Slew (ps) | Load (fF) | Nominal (ps) | Early (ps) | Late (ps) |
|---|---|---|---|---|---|
| cell_rise | 5.00 | 0.50 | 301.91 | 7.15 | 7.83 |
| cell_rise | 5.00 | 171.21 | 1576.95 | 30.40 | 32.59 |
| cell_rise | 1500.00 | 0.50 | 532.91 | 74.38 | 77.96 |
| cell_rise | 1500.00 | 171.21 | 1808.04 | 80.34 | 83.85 |
| cell_fall | 5.00 | 0.50 | 322.98 | 11.44 | 12.05 |
| cell_fall | 5.00 | 171.21 | 1009.97 | 29.95 | 32.83 |
| cell_fall | 1500.00 | 0.50 | 556.06 | 75.35 | 78.94 |
| cell_fall | 1500.00 | 171.21 | 1242.84 | 80.69 | 84.35 |
| rise_transition | 5.00 | 0.50 | 32.54 | 0.59 | 0.61 |
| rise_transition | 5.00 | 171.21 | 1812.78 | 39.02 | 42.10 |
| rise_transition | 1500.00 | 0.50 | 32.67 | 0.59 | 0.63 |
| rise_transition | 1500.00 | 171.21 | 1812.78 | 39.02 | 42.10 |
| fall_transition | 5.00 | 0.50 | 54.04 | 1.91 | 1.96 |
| fall_transition | 5.00 | 171.21 | 746.88 | 28.33 | 32.45 |
| fall_transition | 1500.00 | 0.50 | 54.54 | 1.86 | 1.79 |
| fall_transition | 1500.00 | 171.21 | 746.93 | 28.32 | 32.46 |

## Largest contributors

Share of the response variance, s_k^2 x_k^2 + c_k^2 x_k^4 / 2 over the sum with x_k the shift, of the five largest parameters of each table: the mean over the 49 points run and the range.

### cell_rise

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X31 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 57.2% | 2.6 to 99.4% |
| X6 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 21.0% | 0.0 to 93.9% |
| X22 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 8.8% | 0.2 to 22.5% |
| X4 | special_nfet_01v8 | 0.36/0.15 | toxe | 0.06146 nm | 0.06146 nm | 4.7% | 0.1 to 11.4% |
| X10 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 3.9% | 0.1 to 10.0% |

### cell_fall

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X31 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 40.9% | 2.8 to 97.8% |
| X18 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 40.0% | 1.1 to 88.0% |
| X13 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 13.6% | 0.9 to 24.4% |
| X8 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 3.1% | 0.1 to 5.7% |
| X1 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 2.3% | 0.0 to 6.9% |

### rise_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X6 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 80.6% | 35.7 to 100.0% |
| X10 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 15.2% | 0.0 to 49.3% |
| X4 | special_nfet_01v8 | 0.36/0.15 | toxe | 0.06146 nm | 0.06146 nm | 1.7% | 0.0 to 7.3% |
| X4 | special_nfet_01v8 | 0.36/0.15 | vth0 | 14.44 mV | 14.44 mV | 1.5% | 0.0 to 5.2% |
| X18 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 0.3% | 0.0 to 1.2% |

### fall_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X18 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 58.1% | 24.0 to 100.0% |
| X1 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 22.4% | 0.0 to 42.0% |
| X13 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 13.7% | 0.0 to 28.7% |
| X8 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 5.0% | 0.0 to 8.4% |
| X4 | special_nfet_01v8 | 0.36/0.15 | toxe | 0.06146 nm | 0.06146 nm | 0.2% | 0.0 to 0.7% |

## Second simulation

100 samples of the kit's own mismatch (models with MC_MM_SWITCH=1, one deck a sample, seeds derived from 1, the cell name and the sample index) at slew 86.60 ps and load 9.25 fF. The plain standard deviation of the samples is compared with that of the response; the bound is 35%. Each sample's drawn shifts are read from the deck, and the response evaluated at them gives the last two columns.

| Table | Monte Carlo sigma (ps) | Sensitivity sigma (ps) | Early (ps) | Late (ps) | Error | Within 35% | q at the drawn shifts, sigma (ps) | Correlation of q with the samples |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 10.05 | 9.53 | 9.16 | 9.89 | -5.2% | yes | 9.99 | 1.000 |
| cell_fall | 15.93 | 15.13 | 14.75 | 15.51 | -5.0% | yes | 15.89 | 1.000 |
| rise_transition | 2.36 | 2.49 | 2.43 | 2.56 | +5.4% | yes | 2.36 | 0.999 |
| fall_transition | 3.57 | 3.47 | 3.51 | 3.44 | -2.7% | yes | 3.71 | 0.997 |

The drawn spread of each parameter over the samples, divided by its shift, lies between 0.87 and 1.16 (median 1.00).

## Constraint sigma

Written by `vela --cache build/cache build --cells sky130_fd_sc_hd__edfxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 227efa5. At each point the nominal constraint is searched again in the sensitivity deck from the table's value, and each shifted parameter is searched against the shifted cell's own reference delay, measured in the same deck, by the same search, so that every change is taken against a nominal found the same way. Where the pushout decides, the search is a regula falsi (Illinois) on the output voltage at the pushout limit time, with a secant point within a quarter of the bracket of either end replaced by the midpoint; where the glitch limit decides, it is a bisection. Each search starts from the nominal plus the parameter's change at the previous point of the row, or else its screening estimate, with a bracket of plus or minus 0.5 ps that widens until it holds, and stops when its ends lie within 0.5 ps.

Where the pushout sets the nominal constraint, two transients a shift (the reference and the delay at the nominal constraint) give the signed linear change (delta_delay - 1.1 delta_reference) / slope, with the slope taken across the boundary from the final ends of the nominal search. A parameter whose changes are both below 0.25 ps in size counts as unchanged, as long as the dropped bounds together move the sigma by less than 1%. The signed changes stand in for the search where both are below 0.1 of the point's screened sigma and agree in size within 25% or 0.1 ps. The screen runs at the corners and the centre of each subgrid; the other points either screen too or search every parameter that one of those five kept, whichever the five points' counts make cheaper. At the point of each table with the steepest slope every parameter is also searched, and early and late must agree within 1% of sigma or 0.25 ps.

| Step | Transients |
|---|---|
| nominal search, reference and slope | 439 |
| screening, 2 a shift | 6384 |
| search | 12955 |
| every parameter searched at the check point | 1408 |
| all, 72 points, 2974 s wall | 21186 |

| Table | Other points | Mode | Transients a point, screen | Transients a point, search | Dropped everywhere | Check point | Early, built / searched (ps) | Late, built / searched (ps) | Limit (ps) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | 4 | skip | 313 | 245 | 23 | (2, 0) | 74.613 / 74.597 | 71.045 / 71.063 | 0.728 | pass |
| setup_fall | 4 | skip | 258 | 208 | 24 | (1, 2) | 30.168 / 30.188 | 29.655 / 29.653 | 0.299 | pass |
| hold_rise | 4 | skip | 288 | 239 | 24 | (2, 0) | 70.049 / 70.067 | 74.412 / 74.398 | 0.723 | pass |
| hold_fall | 4 | skip | 294 | 270 | 20 | (2, 1) | 72.107 / 72.100 | 76.506 / 76.513 | 0.743 | pass |
| DE_CLK_setup_rise | 4 | screen | 279 | 354 | 14 | (2, 2) | 105.739 / 105.744 | 105.224 / 105.228 | 1.055 | pass |
| DE_CLK_setup_fall | 4 | screen | none | none | 0 | none, every parameter searched | | | |  |
| DE_CLK_hold_rise | 4 | screen | none | none | 0 | none, every parameter searched | | | |  |
| DE_CLK_hold_fall | 4 | screen | 316 | 417 | 14 | (2, 2) | 74.447 / 74.445 | 78.625 / 78.628 | 0.766 | pass |

At 18 of the 72 points the glitch limit or the final state sets the nominal constraint. No output edge exists there, so no parameter is screened (0 screened) and every shift is searched by bisection.

| Table | Subgrid place | Related slew (ps) | Constrained slew (ps) | Nominal (ps) | Set by | Screen | Dropped | Stand-in | Searched | Dropped move of sigma | Early (ps) | Late (ps) | Transients | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | (0, 0) | 5.00 | 5.00 | 119.74 | pushout | yes | 33 | 0 | 9 | 0.30% | 7.27 | 8.77 | 273 | 164 |
| setup_rise | (0, 2) | 5.00 | 1500.00 | 395.91 | pushout | yes | 27 | 6 | 9 | 0.00% | 74.80 | 77.21 | 289 | 336 |
| setup_rise | (1, 1) | 309.88 | 309.88 | 171.11 | pushout | yes | 32 | 1 | 9 | 0.03% | 23.97 | 24.38 | 305 | 224 |
| setup_rise | (2, 0) | 1500.00 | 5.00 | 57.11 | pushout | yes | 28 | 1 | 13 | 0.00% | 74.61 | 71.05 | 359 | 396 |
| setup_rise | (2, 2) | 1500.00 | 1500.00 | 317.64 | pushout | yes | 27 | 0 | 15 | 0.00% | 104.66 | 104.70 | 338 | 383 |
| setup_rise | (0, 1) | 5.00 | 309.88 | 221.33 | pushout | no | 23 | 0 | 19 | none | 18.40 | 17.51 | 180 | 66 |
| setup_rise | (1, 0) | 309.88 | 5.00 | 71.29 | pushout | no | 23 | 0 | 19 | none | 18.51 | 18.39 | 218 | 84 |
| setup_rise | (1, 2) | 309.88 | 1500.00 | 336.93 | pushout | no | 23 | 0 | 19 | none | 76.48 | 78.82 | 196 | 239 |
| setup_rise | (2, 1) | 1500.00 | 309.88 | 156.12 | pushout | no | 23 | 0 | 19 | none | 76.36 | 72.30 | 177 | 188 |
| setup_fall | (0, 0) | 5.00 | 5.00 | 314.82 | pushout | yes | 28 | 6 | 8 | 0.05% | 13.19 | 13.22 | 241 | 133 |
| setup_fall | (0, 2) | 5.00 | 1500.00 | 864.97 | pushout | yes | 28 | 7 | 7 | 0.01% | 25.46 | 25.48 | 272 | 302 |
| setup_fall | (1, 1) | 309.88 | 309.88 | 342.97 | pushout | yes | 29 | 7 | 6 | 0.02% | 22.15 | 21.02 | 232 | 157 |
| setup_fall | (2, 0) | 1500.00 | 5.00 | 121.61 | pushout | yes | 24 | 9 | 9 | 0.00% | 85.66 | 83.15 | 280 | 304 |
| setup_fall | (2, 2) | 1500.00 | 1500.00 | 675.54 | pushout | yes | 29 | 6 | 7 | 0.00% | 87.42 | 85.77 | 263 | 397 |
| setup_fall | (0, 1) | 5.00 | 309.88 | 434.15 | pushout | no | 24 | 0 | 18 | none | 13.49 | 14.24 | 170 | 95 |
| setup_fall | (1, 0) | 309.88 | 5.00 | 223.05 | pushout | no | 24 | 0 | 18 | none | 22.01 | 20.86 | 226 | 58 |
| setup_fall | (1, 2) | 309.88 | 1500.00 | 776.39 | pushout | no | 24 | 0 | 18 | none | 30.17 | 29.65 | 193 | 109 |
| setup_fall | (2, 1) | 1500.00 | 309.88 | 242.32 | pushout | no | 24 | 0 | 18 | none | 85.30 | 83.96 | 169 | 126 |
| hold_rise | (0, 0) | 5.00 | 5.00 | -101.75 | pushout | yes | 33 | 4 | 5 | 0.26% | 7.11 | 6.51 | 232 | 150 |
| hold_rise | (0, 2) | 5.00 | 1500.00 | -350.06 | pushout | yes | 28 | 4 | 10 | 0.00% | 76.25 | 73.36 | 307 | 355 |
| hold_rise | (1, 1) | 309.88 | 309.88 | -154.37 | pushout | yes | 32 | 1 | 9 | 0.03% | 23.61 | 24.20 | 291 | 237 |
| hold_rise | (2, 0) | 1500.00 | 5.00 | -42.85 | pushout | yes | 28 | 5 | 9 | 0.00% | 70.05 | 74.41 | 309 | 384 |
| hold_rise | (2, 2) | 1500.00 | 1500.00 | -296.36 | pushout | yes | 29 | 2 | 11 | 0.00% | 102.97 | 103.75 | 303 | 380 |
| hold_rise | (0, 1) | 5.00 | 309.88 | -200.16 | pushout | no | 24 | 0 | 18 | none | 18.43 | 16.89 | 169 | 66 |
| hold_rise | (1, 0) | 309.88 | 5.00 | -56.84 | pushout | no | 24 | 0 | 18 | none | 17.43 | 18.63 | 212 | 107 |
| hold_rise | (1, 2) | 309.88 | 1500.00 | -306.40 | pushout | no | 24 | 0 | 18 | none | 78.69 | 74.90 | 196 | 240 |
| hold_rise | (2, 1) | 1500.00 | 309.88 | -139.61 | pushout | no | 24 | 0 | 18 | none | 71.80 | 75.98 | 182 | 201 |
| hold_fall | (0, 0) | 5.00 | 5.00 | -200.99 | pushout | yes | 23 | 9 | 10 | 0.08% | 9.12 | 8.69 | 270 | 193 |
| hold_fall | (0, 2) | 5.00 | 1500.00 | -735.84 | pushout | yes | 21 | 14 | 7 | 0.00% | 24.88 | 23.22 | 278 | 339 |
| hold_fall | (1, 1) | 309.88 | 309.88 | -249.05 | pushout | yes | 25 | 7 | 10 | 0.04% | 19.61 | 19.15 | 297 | 263 |
| hold_fall | (2, 0) | 1500.00 | 5.00 | -36.12 | pushout | yes | 23 | 8 | 11 | 0.00% | 72.05 | 76.41 | 315 | 393 |
| hold_fall | (2, 2) | 1500.00 | 1500.00 | -582.41 | pushout | yes | 22 | 8 | 12 | 0.00% | 75.50 | 79.49 | 312 | 369 |
| hold_fall | (0, 1) | 5.00 | 309.88 | -320.91 | pushout | no | 20 | 0 | 22 | none | 10.30 | 9.50 | 189 | 81 |
| hold_fall | (1, 0) | 309.88 | 5.00 | -128.84 | pushout | no | 20 | 0 | 22 | none | 19.38 | 18.86 | 263 | 194 |
| hold_fall | (1, 2) | 309.88 | 1500.00 | -671.25 | pushout | no | 20 | 0 | 22 | none | 29.27 | 27.44 | 229 | 282 |
| hold_fall | (2, 1) | 1500.00 | 309.88 | -157.52 | pushout | no | 20 | 0 | 22 | none | 72.11 | 76.51 | 201 | 231 |
| DE_CLK_setup_rise in DE_CLK_setup_rise_D0 | (0, 0) | 5.00 | 5.00 | 348.92 | pushout | yes | 28 | 5 | 9 | 0.06% | 13.37 | 13.35 | 251 | 163 |
| DE_CLK_setup_rise in DE_CLK_setup_rise_D0 | (0, 2) | 5.00 | 1500.00 | 450.31 | pushout | yes | 26 | 13 | 3 | 0.00% | 68.11 | 73.62 | 231 | 279 |
| DE_CLK_setup_rise in DE_CLK_setup_rise_D0 | (1, 1) | 309.88 | 309.88 | 323.05 | pushout | yes | 28 | 8 | 6 | 0.01% | 27.45 | 26.77 | 241 | 177 |
| DE_CLK_setup_rise in DE_CLK_setup_rise_D0 | (2, 0) | 1500.00 | 5.00 | 156.77 | pushout | yes | 23 | 9 | 10 | 0.00% | 86.14 | 83.10 | 280 | 308 |
| DE_CLK_setup_rise in DE_CLK_setup_rise_D1 | (2, 2) | 1500.00 | 1500.00 | 294.32 | pushout | yes | 27 | 1 | 14 | 0.00% | 105.74 | 105.22 | 393 | 530 |
| DE_CLK_setup_rise in DE_CLK_setup_rise_D0 | (0, 1) | 5.00 | 309.88 | 414.62 | pushout | yes | 28 | 7 | 7 | 0.02% | 21.42 | 21.08 | 249 | 90 |
| DE_CLK_setup_rise in DE_CLK_setup_rise_D0 | (1, 0) | 309.88 | 5.00 | 257.38 | pushout | yes | 28 | 7 | 7 | 0.02% | 21.58 | 21.25 | 241 | 83 |
| DE_CLK_setup_rise in DE_CLK_setup_rise_D0 | (1, 2) | 309.88 | 1500.00 | 358.70 | pushout | yes | 26 | 8 | 8 | 0.00% | 70.89 | 74.61 | 277 | 320 |
| DE_CLK_setup_rise in DE_CLK_setup_rise_D0 | (2, 1) | 1500.00 | 309.88 | 222.21 | pushout | yes | 24 | 10 | 8 | 0.00% | 87.05 | 85.01 | 261 | 281 |
| DE_CLK_setup_fall in DE_CLK_setup_fall_D1 | (0, 0) | 5.00 | 5.00 | 228.50 | glitch or final state | no | 0 | 0 | 42 | none | 9.26 | 10.17 | 321 | 207 |
| DE_CLK_setup_fall in DE_CLK_setup_fall_D1 | (0, 2) | 5.00 | 1500.00 | 716.67 | glitch or final state | no | 0 | 0 | 42 | none | 22.21 | 22.97 | 297 | 354 |
| DE_CLK_setup_fall in DE_CLK_setup_fall_D1 | (1, 1) | 309.88 | 309.88 | 263.74 | glitch or final state | no | 0 | 0 | 42 | none | 20.00 | 20.30 | 337 | 258 |
| DE_CLK_setup_fall in DE_CLK_setup_fall_D0 | (2, 0) | 1500.00 | 5.00 | 117.03 | glitch or final state | no | 0 | 0 | 42 | none | 74.38 | 71.24 | 343 | 377 |
| DE_CLK_setup_fall in DE_CLK_setup_fall_D1 | (2, 2) | 1500.00 | 1500.00 | 539.69 | glitch or final state | no | 0 | 0 | 42 | none | 80.21 | 77.22 | 395 | 398 |
| DE_CLK_setup_fall in DE_CLK_setup_fall_D1 | (0, 1) | 5.00 | 309.88 | 343.09 | glitch or final state | no | 0 | 0 | 42 | none | 10.00 | 10.51 | 265 | 155 |
| DE_CLK_setup_fall in DE_CLK_setup_fall_D1 | (1, 0) | 309.88 | 5.00 | 149.57 | glitch or final state | no | 0 | 0 | 42 | none | 20.05 | 19.53 | 331 | 225 |
| DE_CLK_setup_fall in DE_CLK_setup_fall_D1 | (1, 2) | 309.88 | 1500.00 | 640.42 | glitch or final state | no | 0 | 0 | 42 | none | 28.46 | 28.20 | 287 | 311 |
| DE_CLK_setup_fall in DE_CLK_setup_fall_D0 | (2, 1) | 1500.00 | 309.88 | 240.90 | glitch or final state | no | 0 | 0 | 42 | none | 75.24 | 71.29 | 265 | 239 |
| DE_CLK_hold_rise in DE_CLK_hold_rise_D1 | (0, 0) | 5.00 | 5.00 | -113.74 | glitch or final state | no | 0 | 0 | 42 | none | 7.86 | 6.67 | 287 | 221 |
| DE_CLK_hold_rise in DE_CLK_hold_rise_D1 | (0, 2) | 5.00 | 1500.00 | -353.11 | glitch or final state | no | 0 | 0 | 42 | none | 79.10 | 76.74 | 293 | 361 |
| DE_CLK_hold_rise in DE_CLK_hold_rise_D1 | (1, 1) | 309.88 | 309.88 | -151.64 | glitch or final state | no | 0 | 0 | 42 | none | 24.55 | 24.40 | 317 | 276 |
| DE_CLK_hold_rise in DE_CLK_hold_rise_D1 | (2, 0) | 1500.00 | 5.00 | -58.13 | glitch or final state | no | 0 | 0 | 42 | none | 70.35 | 74.40 | 335 | 465 |
| DE_CLK_hold_rise in DE_CLK_hold_rise_D0 | (2, 2) | 1500.00 | 1500.00 | -182.71 | glitch or final state | no | 0 | 0 | 42 | none | 102.59 | 102.54 | 405 | 482 |
| DE_CLK_hold_rise in DE_CLK_hold_rise_D1 | (0, 1) | 5.00 | 309.88 | -198.17 | glitch or final state | no | 0 | 0 | 42 | none | 18.55 | 18.57 | 279 | 215 |
| DE_CLK_hold_rise in DE_CLK_hold_rise_D1 | (1, 0) | 309.88 | 5.00 | -69.02 | glitch or final state | no | 0 | 0 | 42 | none | 17.67 | 18.20 | 307 | 222 |
| DE_CLK_hold_rise in DE_CLK_hold_rise_D0 | (1, 2) | 309.88 | 1500.00 | -283.87 | glitch or final state | no | 0 | 0 | 42 | none | 74.51 | 70.24 | 397 | 373 |
| DE_CLK_hold_rise in DE_CLK_hold_rise_D1 | (2, 1) | 1500.00 | 309.88 | -140.32 | glitch or final state | no | 0 | 0 | 42 | none | 72.67 | 75.56 | 277 | 217 |
| DE_CLK_hold_fall in DE_CLK_hold_fall_D0 | (0, 0) | 5.00 | 5.00 | -174.56 | pushout | yes | 32 | 5 | 5 | 0.20% | 9.13 | 7.54 | 240 | 175 |
| DE_CLK_hold_fall in DE_CLK_hold_fall_D0 | (0, 2) | 5.00 | 1500.00 | -565.82 | pushout | yes | 31 | 2 | 9 | 0.02% | 28.01 | 24.25 | 301 | 375 |
| DE_CLK_hold_fall in DE_CLK_hold_fall_D0 | (1, 1) | 309.88 | 309.88 | -252.63 | pushout | yes | 31 | 3 | 8 | 0.05% | 19.48 | 19.33 | 297 | 265 |
| DE_CLK_hold_fall in DE_CLK_hold_fall_D1 | (2, 0) | 1500.00 | 5.00 | -40.71 | pushout | yes | 25 | 6 | 11 | 0.00% | 72.24 | 76.49 | 319 | 440 |
| DE_CLK_hold_fall in DE_CLK_hold_fall_D0 | (2, 2) | 1500.00 | 1500.00 | -503.59 | pushout | yes | 23 | 4 | 15 | 0.00% | 74.45 | 78.63 | 421 | 509 |
| DE_CLK_hold_fall in DE_CLK_hold_fall_D0 | (0, 1) | 5.00 | 309.88 | -299.44 | pushout | yes | 32 | 3 | 7 | 0.15% | 11.07 | 9.48 | 247 | 194 |
| DE_CLK_hold_fall in DE_CLK_hold_fall_D0 | (1, 0) | 309.88 | 5.00 | -128.84 | pushout | yes | 32 | 1 | 9 | 0.06% | 18.16 | 19.14 | 289 | 226 |
| DE_CLK_hold_fall in DE_CLK_hold_fall_D0 | (1, 2) | 309.88 | 1500.00 | -518.92 | pushout | yes | 30 | 2 | 10 | 0.02% | 32.20 | 29.51 | 307 | 325 |
| DE_CLK_hold_fall in DE_CLK_hold_fall_D1 | (2, 1) | 1500.00 | 309.88 | -156.99 | pushout | yes | 25 | 8 | 9 | 0.00% | 72.34 | 76.35 | 259 | 224 |

### Largest contributors, setup_rise at (0, 0)

| Parameter | Model | W/L (um) | Change at +sigma (ps) | Change at -sigma (ps) | Share of variance |
|---|---|---|---|---|---|
| X28 delvto | nfet_01v8 | 0.42/0.15 | +6.981 | -5.885 | 65.0% |
| X32 delvto | nfet_01v8 | 0.42/0.15 | +4.000 | -2.992 | 19.7% |
| X31 delvto | nfet_01v8 | 0.42/0.15 | -2.345 | +2.199 | 8.0% |
| X26 toxe | special_nfet_01v8 | 0.36/0.15 | +1.690 | -0.820 | 3.0% |
| X26 vth0 | special_nfet_01v8 | 0.36/0.15 | +1.359 | -0.729 | 2.0% |

### Screened parameters, setup_rise at (0, 0)

| Parameter | Bound at +sigma (ps) | Bound at -sigma (ps) | Estimate at +sigma (ps) | Estimate at -sigma (ps) |
|---|---|---|---|---|
| X0 delvto | 0.068 | 0.060 | +0.068 | -0.060 |
| X1 delvto | 0.003 | 0.002 | +0.003 | -0.002 |
| X2 delvto | 0.000 | 0.000 | -0.000 | -0.000 |
| X3 delvto | 0.060 | 0.063 | -0.060 | +0.063 |
| X4 vth0 | 0.101 | 0.108 | -0.101 | +0.108 |
| X4 voff | 0.025 | 0.015 | -0.025 | +0.015 |
| X4 toxe | 0.109 | 0.117 | -0.109 | +0.117 |
| X5 delvto | 0.051 | 0.058 | -0.051 | +0.058 |
| X6 delvto | 0.012 | 0.009 | +0.012 | -0.009 |
| X7 delvto | 0.003 | 0.003 | +0.003 | +0.003 |
| X8 delvto | 0.016 | 0.013 | +0.016 | -0.013 |
| X9 vth0 | 0.030 | 0.026 | +0.030 | -0.026 |
| X9 voff | 0.000 | 0.008 | +0.000 | +0.008 |
| X9 toxe | 0.036 | 0.033 | +0.036 | -0.033 |
| X11 delvto | 0.006 | 0.009 | -0.006 | +0.009 |
| X12 delvto | 0.032 | 0.033 | -0.032 | +0.033 |
| X13 delvto | 0.009 | 0.006 | -0.009 | +0.006 |
| X14 delvto | 0.002 | 0.001 | +0.002 | +0.001 |
| X15 delvto | 0.000 | 0.000 | +0.000 | +0.000 |
| X16 delvto | 0.230 | 0.202 | +0.230 | -0.202 |
| X17 delvto | 0.000 | 0.004 | +0.000 | +0.004 |
| X18 delvto | 0.000 | 0.002 | +0.000 | -0.002 |
| X19 delvto | 0.001 | 0.003 | +0.001 | +0.003 |
| X20 delvto | 0.001 | 0.003 | +0.001 | +0.003 |
| X21 delvto | 0.002 | 0.003 | +0.002 | +0.003 |
| X22 delvto | 0.178 | 0.170 | +0.178 | -0.170 |
| X23 delvto | 0.219 | 0.189 | +0.219 | -0.189 |
| X24 vth0 | 0.001 | 0.003 | +0.001 | +0.003 |
| X24 voff | 0.004 | 0.006 | -0.004 | +0.006 |
| X24 toxe | 0.000 | 0.000 | +0.000 | -0.000 |
| X26 voff | 0.117 | 0.056 | +0.117 | -0.056 |
| X27 delvto | 0.177 | 0.158 | +0.177 | -0.158 |
| X30 delvto | 0.001 | 0.001 | +0.001 | +0.001 |

### Against Monte Carlo

200 samples of the kit's mismatch, seeds from --seed 1, the cell and the sample index as for the delay samples. Each sample deck measures the delays at the four delay table corners and bisects every validation point from q at the sample's drawn shifts with a bracket of plus or minus 4 ps or a tenth of the point's sigma, whichever is larger (4.0 to 10.5 ps), that widens until it holds. 25013 transients in 5769 s wall with 0 of the 200 sample decks from the result cache, 7.57 transients a bisection, 143 of 3200 bisections widened. The prediction from q lay 1.00 ps from the bisected value in the median, 17.71 ps at most. The bound is 20% of the reference or 2 ps, whichever is larger.

The drawn shifts of the 42 parameters have variance ratios to the kit's sigmas from 0.844 to 1.134, each inside its bounds at 0.1% for the whole run (from 0.589 to 1.563).

| Table | Sigma | Related slew (ns) | Constrained slew (ns) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | early | 0.005 | 0.005 | 7.270 | 7.425 | 0.249 | 6.821 | 0.554 | 0.992 | 2.000 | -2.1% | pass |
| setup_rising rise_constraint | late | 0.005 | 0.005 | 8.768 | 9.030 | 0.271 | 9.645 | 0.667 | 0.992 | 2.000 | -2.9% | pass |
| setup_rising rise_constraint | early | 1.5 | 1.5 | 104.656 | 106.429 | 0.665 | 95.724 | 8.265 | 1.000 | 21.286 | -1.7% | pass |
| setup_rising rise_constraint | late | 1.5 | 1.5 | 104.705 | 107.332 | 0.659 | 101.757 | 8.455 | 1.000 | 21.466 | -2.4% | pass |
| setup_rising fall_constraint | early | 0.005 | 0.005 | 13.193 | 13.134 | 0.221 | 13.536 | 1.231 | 0.999 | 2.627 | +0.5% | pass |
| setup_rising fall_constraint | late | 0.005 | 0.005 | 13.215 | 13.341 | 0.223 | 12.771 | 1.224 | 0.999 | 2.668 | -0.9% | pass |
| setup_rising fall_constraint | early | 1.5 | 1.5 | 87.419 | 89.272 | 0.870 | 83.717 | 6.676 | 1.000 | 17.854 | -2.1% | pass |
| setup_rising fall_constraint | late | 1.5 | 1.5 | 85.774 | 87.711 | 0.897 | 80.250 | 6.267 | 1.000 | 17.542 | -2.2% | pass |
| hold_rising rise_constraint | early | 0.005 | 0.005 | 7.113 | 7.789 | 0.209 | 8.152 | 0.596 | 0.994 | 2.000 | -8.7% | pass |
| hold_rising rise_constraint | late | 0.005 | 0.005 | 6.510 | 6.219 | 0.221 | 6.276 | 0.525 | 0.994 | 2.000 | +4.7% | pass |
| hold_rising rise_constraint | early | 1.5 | 1.5 | 102.973 | 105.621 | 0.995 | 100.760 | 8.409 | 1.000 | 21.124 | -2.5% | pass |
| hold_rising rise_constraint | late | 1.5 | 1.5 | 103.755 | 105.586 | 1.008 | 94.855 | 8.228 | 1.000 | 21.117 | -1.7% | pass |
| hold_rising fall_constraint | early | 0.005 | 0.005 | 9.122 | 9.231 | 0.313 | 8.895 | 0.740 | 0.996 | 2.000 | -1.2% | pass |
| hold_rising fall_constraint | late | 0.005 | 0.005 | 8.686 | 9.226 | 0.323 | 8.752 | 0.693 | 0.996 | 2.000 | -5.8% | pass |
| hold_rising fall_constraint | early | 1.5 | 1.5 | 75.503 | 77.870 | 0.878 | 70.728 | 5.664 | 1.000 | 15.574 | -3.0% | pass |
| hold_rising fall_constraint | late | 1.5 | 1.5 | 79.489 | 80.273 | 0.849 | 76.130 | 6.186 | 1.000 | 16.055 | -1.0% | pass |
| setup_rising rise_constraint | early | 0.005 | 0.005 | 13.367 | 13.583 | 0.270 | 14.366 | 1.252 | 0.999 | 2.717 | -1.6% | pass |
| setup_rising rise_constraint | late | 0.005 | 0.005 | 13.347 | 13.230 | 0.276 | 12.211 | 1.239 | 0.999 | 2.646 | +0.9% | pass |
| setup_rising rise_constraint | early | 1.5 | 1.5 | 105.739 | 107.220 | 1.065 | 119.902 | 10.442 | 1.000 | 21.444 | -1.4% | pass |
| setup_rising rise_constraint | late | 1.5 | 1.5 | 105.224 | 108.515 | 1.034 | 103.108 | 10.741 | 1.000 | 21.703 | -3.0% | pass |
| setup_rising fall_constraint | early | 0.005 | 0.005 | 9.263 | 9.392 | 0.416 | 9.337 | 0.843 | 0.987 | 2.000 | -1.4% | pass |
| setup_rising fall_constraint | late | 0.005 | 0.005 | 10.171 | 9.749 | 0.432 | 10.313 | 0.889 | 0.987 | 2.000 | +4.3% | pass |
| setup_rising fall_constraint | early | 1.5 | 1.5 | 80.214 | 81.014 | 1.183 | 79.073 | 6.413 | 1.000 | 16.203 | -1.0% | pass |
| setup_rising fall_constraint | late | 1.5 | 1.5 | 77.217 | 79.522 | 1.201 | 72.666 | 6.016 | 1.000 | 15.904 | -2.9% | pass |
| hold_rising rise_constraint | early | 0.005 | 0.005 | 7.859 | 8.345 | 0.249 | 8.730 | 0.629 | 0.994 | 2.000 | -5.8% | pass |
| hold_rising rise_constraint | late | 0.005 | 0.005 | 6.673 | 7.131 | 0.265 | 6.685 | 0.520 | 0.994 | 2.000 | -6.4% | pass |
| hold_rising rise_constraint | early | 1.5 | 1.5 | 102.587 | 105.347 | 1.101 | 95.445 | 8.267 | 1.000 | 21.069 | -2.6% | pass |
| hold_rising rise_constraint | late | 1.5 | 1.5 | 102.537 | 104.879 | 1.094 | 96.208 | 7.544 | 1.000 | 20.976 | -2.2% | pass |
| hold_rising fall_constraint | early | 0.005 | 0.005 | 9.126 | 9.118 | 0.255 | 8.695 | 0.645 | 0.996 | 2.000 | +0.1% | pass |
| hold_rising fall_constraint | late | 0.005 | 0.005 | 7.540 | 8.191 | 0.273 | 8.094 | 0.721 | 0.996 | 2.000 | -8.0% | pass |
| hold_rising fall_constraint | early | 1.5 | 1.5 | 74.447 | 74.727 | 1.033 | 64.254 | 5.812 | 1.000 | 14.945 | -0.4% | pass |
| hold_rising fall_constraint | late | 1.5 | 1.5 | 78.625 | 81.571 | 0.999 | 74.981 | 6.621 | 1.000 | 16.314 | -3.6% | pass |

The reference resolves early and late at 4.79 standard errors of their difference at 0 of the 16 points, and the order check judges none of them.

| Table | Point | Early - late (ps) | Standard errors | Resolved |
|---|---|---|---|---|
| setup_rise | (0, 0) | -1.60 | -3.28 | no |
| setup_rise | (2, 2) | -0.90 | -0.84 | no |
| setup_fall | (0, 0) | -0.21 | -0.49 | no |
| setup_fall | (2, 2) | +1.56 | +1.02 | no |
| hold_rise | (0, 0) | +1.57 | +3.88 | no |
| hold_rise | (2, 2) | +0.04 | +0.02 | no |
| hold_fall | (0, 0) | +0.01 | +0.01 | no |
| hold_fall | (2, 2) | -2.40 | -1.56 | no |
| DE_CLK_setup_rise | (0, 0) | +0.35 | +0.66 | no |
| DE_CLK_setup_rise | (2, 2) | -1.30 | -0.67 | no |
| DE_CLK_setup_fall | (0, 0) | -0.36 | -0.44 | no |
| DE_CLK_setup_fall | (2, 2) | +1.49 | +0.67 | no |
| DE_CLK_hold_rise | (0, 0) | +1.21 | +2.47 | no |
| DE_CLK_hold_rise | (2, 2) | +0.47 | +0.23 | no |
| DE_CLK_hold_fall | (0, 0) | +0.93 | +1.84 | no |
| DE_CLK_hold_fall | (2, 2) | -6.84 | -3.63 | no |
