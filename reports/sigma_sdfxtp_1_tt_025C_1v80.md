# Delay and transition sigma of sky130_fd_sc_hd__sdfxtp_1 at tt_025C_1v80

Written by `vela --cache build/cache build --cells sky130_fd_sc_hd__sdfxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 4cd54ce, from the netlist build/extracted/sky130_fd_sc_hd__sdfxtp_1.spice and the fit reports/pelgrom/tt_025C_1v80/fit.json (sha256 c32b079a75d4).

## Method

Each of the 32 transistors of the extracted netlist is shifted by plus and minus its own sigma, one parameter at a time, 40 parameters in all. nfet_01v8 and pfet_01v8_hvt shift the BSIM4 instance parameter delvto: the deck reads each instance's delvto after parsing, sets the read value plus or minus the shift with `alter` and restores the read value. sigma_k is the fitted sigma of the constant-current threshold at the device's W and L. delvto does not move that threshold one for one, because BSIM4's mobility depends on the threshold, so the shift is sigma_k divided by the gain of the threshold per volt of delvto, measured for each geometry before the run (central difference at plus and minus sigma_k, |Vds| = 50 mV, I = 100 nA x W/L). Where the fit file also holds a fit of the kit's drawn delvto, the shift must agree with it within 3%.

| Device and geometry (um) | sigma_k (mV) | Threshold per volt of delvto | Shift (mV) | delvto fit (mV) | Shift against the delvto fit |
|---|---|---|---|---|---|
| pfet_01v8_hvt 0.64/0.15 nf=1 | 15.80 | 0.9022 | 17.52 | 17.41 | +0.60% |
| pfet_01v8_hvt 0.42/0.15 nf=1 | 18.84 | 0.9019 | 20.89 | 21.03 | -0.65% |
| nfet_01v8 0.64/0.15 nf=1 | 32.42 | 1.0115 | 32.06 | 32.07 | -0.05% |
| pfet_01v8_hvt 1/0.15 nf=1 | 12.94 | 0.9130 | 14.17 | 14.14 | +0.27% |
| nfet_01v8 0.42/0.15 nf=1 | 55.52 | 1.0223 | 54.31 | 54.56 | -0.46% |
| nfet_01v8 0.65/0.15 nf=1 | 31.84 | 1.0112 | 31.48 | 31.50 | -0.05% |
| pfet_01v8_hvt 0.75/0.15 nf=1 | 14.74 | 0.9062 | 16.26 | 16.18 | +0.51% |

special_nfet_01v8 carries its mismatch in its model card, so ngspice gives each instance of the kit's subcircuit its own copy of the cards, named xdut.X:CARD (vth0 of X3 reads as `@xdut.x3:sky130_fd_pr__special_nfet_01v8__model.1[vth0]`). The deck reads vth0, voff and toxe of that copy after parsing, sets each in turn to the read value plus or minus its sigma with `altermod` on that copy alone, and restores it. The sigma of each term is the kit's own expression in the card the geometry bins to, MC_MM_SWITCH x AGAUSS(0,1,1) x (slope / sqrt(l w mult)), evaluated at the device's W and L with mult = 1. ngspice re-derives toxp from toxe on `altermod`, as it does when the card is parsed.

A run with every parameter restored closes each deck and must repeat the opening nominal run exactly. Early and late sigma are the lower and upper semi-deviations about the median of the diagonal quadratic response, sampled with 100,000 normal draws (seed 20261222, antithetic pairs whitened to unit sample covariance).

## Runs

| Step | ngspice runs | Transients | Wall time (s) |
|---|---|---|---|
| sensitivity, 49 points of the 7 x 7 grid | 11 | 3072 | 5 |
| kit mismatch Monte Carlo, one point | 100 | 100 | 3 |

11 of the 11 sensitivity decks and 100 of the 100 Monte Carlo decks came from the result cache.

## Screening

Every parameter runs at (0, 0), (0, 6), (6, 0), (6, 6), (3, 3), the four corners and the centre of each table. A parameter whose share of the variance is below 0.05% at all of them in every table is dropped at every other point, as long as the dropped shares add to less than 0.5% at each of them in every table. Otherwise every parameter is kept. A dropped parameter's plus and minus runs are not simulated off these points, and it contributes nothing there. 11 of the 40 parameters are dropped, and their shares add to at most 0.098%.

| Device | Model | Term | Largest share at the five points |
|---|---|---|---|
| X0 | pfet_01v8_hvt | delvto | 0.0063% |
| X9 | pfet_01v8_hvt | delvto | 0.0091% |
| X10 | pfet_01v8_hvt | delvto | 0.0451% |
| X11 | nfet_01v8 | delvto | 0.0058% |
| X14 | special_nfet_01v8 | vth0 | 0.0179% |
| X14 | special_nfet_01v8 | voff | 0.0357% |
| X19 | nfet_01v8 | delvto | 0.0318% |
| X21 | pfet_01v8_hvt | delvto | 0.0072% |
| X23 | nfet_01v8 | delvto | 0.0183% |
| X27 | nfet_01v8 | delvto | 0.0031% |
| X29 | special_nfet_01v8 | voff | 0.0285% |

The check point (2, 4) runs every parameter as well. Its screened early and late sigma must agree with those of every parameter within 1%, or the command fails before the screened runs. The table holds the screened value there.

| Table | Early, every parameter (ps) | Early, screened (ps) | Late, every parameter (ps) | Late, screened (ps) | Largest difference |
|---|---|---|---|---|---|
| cell_rise | 9.2760 | 9.2768 | 9.9819 | 9.9809 | 0.009% |
| cell_fall | 7.8335 | 7.8338 | 8.4645 | 8.4623 | 0.026% |
| rise_transition | 5.6394 | 5.6395 | 6.0832 | 6.0831 | 0.001% |
| fall_transition | 4.0897 | 4.0899 | 4.5765 | 4.5757 | 0.017% |

| Runs | Transients |
|---|---|
| screened | 3072 |
| every parameter at every point | 4018 |

## Early and late at the table corners

| Table | Slew (ps) | Load (fF) | Nominal (ps) | Early (ps) | Late (ps) |
|---|---|---|---|---|---|
| cell_rise | 5.00 | 0.50 | 269.28 | 7.57 | 8.43 |
| cell_rise | 5.00 | 162.97 | 1471.71 | 28.93 | 31.01 |
| cell_rise | 1500.00 | 0.50 | 492.59 | 74.16 | 77.89 |
| cell_rise | 1500.00 | 162.97 | 1694.86 | 79.63 | 83.06 |
| cell_fall | 5.00 | 0.50 | 284.08 | 6.02 | 6.62 |
| cell_fall | 5.00 | 162.97 | 820.73 | 23.08 | 25.81 |
| cell_fall | 1500.00 | 0.50 | 498.69 | 73.38 | 77.18 |
| cell_fall | 1500.00 | 162.97 | 1035.33 | 77.07 | 80.73 |
| rise_transition | 5.00 | 0.50 | 25.36 | 0.37 | 0.41 |
| rise_transition | 5.00 | 162.97 | 1724.62 | 37.14 | 40.07 |
| rise_transition | 1500.00 | 0.50 | 25.48 | 0.34 | 0.40 |
| rise_transition | 1500.00 | 162.97 | 1724.62 | 37.14 | 40.07 |
| fall_transition | 5.00 | 0.50 | 18.10 | 0.30 | 0.31 |
| fall_transition | 5.00 | 162.97 | 695.90 | 27.81 | 31.63 |
| fall_transition | 1500.00 | 0.50 | 18.12 | 0.29 | 0.31 |
| fall_transition | 1500.00 | 162.97 | 695.90 | 27.82 | 31.62 |

## Largest contributors

Share of the response variance, s_k^2 x_k^2 + c_k^2 x_k^4 / 2 over the sum with x_k the shift, of the five largest parameters of each table: the mean over the 49 points run and the range.

### cell_rise

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X30 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 54.3% | 2.7 to 99.1% |
| X7 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 19.7% | 0.0 to 93.0% |
| X26 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 14.4% | 0.3 to 34.2% |
| X25 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 10.9% | 0.4 to 25.5% |
| X24 | pfet_01v8_hvt | 0.75/0.15 | delvto | 14.74 mV | 16.26 mV | 0.3% | 0.0 to 0.7% |

### cell_fall

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X30 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 62.5% | 3.6 to 99.6% |
| X13 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 22.9% | 0.1 to 93.7% |
| X28 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 7.2% | 0.2 to 19.0% |
| X5 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 2.5% | 0.0 to 6.5% |
| X29 | special_nfet_01v8 | 0.36/0.15 | toxe | 0.06146 nm | 0.06146 nm | 2.2% | 0.0 to 5.9% |

### rise_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X7 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 91.9% | 60.8 to 100.0% |
| X26 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 5.7% | 0.0 to 28.3% |
| X25 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 1.1% | 0.0 to 6.0% |
| X13 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 0.3% | 0.0 to 1.8% |
| X24 | pfet_01v8_hvt | 0.75/0.15 | delvto | 14.74 mV | 16.26 mV | 0.1% | 0.0 to 1.0% |

### fall_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X13 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 85.6% | 46.6 to 100.0% |
| X5 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 13.0% | 0.0 to 49.6% |
| X17 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 0.6% | 0.0 to 2.3% |
| X7 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 0.2% | 0.0 to 1.1% |
| X4 | nfet_01v8 | 0.64/0.15 | delvto | 32.42 mV | 32.06 mV | 0.1% | 0.0 to 0.5% |

## Second simulation

100 samples of the kit's own mismatch (models with MC_MM_SWITCH=1, one deck a sample, seeds derived from 1, the cell name and the sample index) at slew 86.60 ps and load 9.03 fF. The plain standard deviation of the samples is compared with that of the response; the bound is 35%. Each sample's drawn shifts are read from the deck, and the response evaluated at them gives the last two columns.

| Table | Monte Carlo sigma (ps) | Sensitivity sigma (ps) | Early (ps) | Late (ps) | Error | Within 35% | q at the drawn shifts, sigma (ps) | Correlation of q with the samples |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 8.54 | 9.65 | 9.22 | 10.07 | +13.0% | yes | 8.56 | 0.996 |
| cell_fall | 8.03 | 8.32 | 7.98 | 8.65 | +3.6% | yes | 8.01 | 1.000 |
| rise_transition | 2.58 | 2.40 | 2.32 | 2.48 | -7.0% | yes | 2.59 | 0.999 |
| fall_transition | 1.59 | 1.66 | 1.52 | 1.79 | +4.0% | yes | 1.60 | 0.999 |

The drawn spread of each parameter over the samples, divided by its shift, lies between 0.85 and 1.14 (median 1.02).

## Constraint sigma

Written by `vela --cache build/cache build --cells sky130_fd_sc_hd__sdfxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 4cd54ce. At each point the nominal constraint is searched again in the sensitivity deck from the table's value, and each shifted parameter is searched against the shifted cell's own reference delay, measured in the same deck, by the same search, so that every change is taken against a nominal found the same way. Where the pushout decides, the search is a regula falsi (Illinois) on the output voltage at the pushout limit time, with a secant point within a quarter of the bracket of either end replaced by the midpoint; where the glitch limit decides, it is a bisection. Each search starts from the nominal plus the parameter's change at the previous point of the row, or else its screening estimate, with a bracket of plus or minus 0.5 ps that widens until it holds, and stops when its ends lie within 0.5 ps.

Where the pushout sets the nominal constraint, two transients a shift (the reference and the delay at the nominal constraint) give the signed linear change (delta_delay - 1.1 delta_reference) / slope, with the slope taken across the boundary from the final ends of the nominal search. A parameter whose changes are both below 0.25 ps in size counts as unchanged, as long as the dropped bounds together move the sigma by less than 1%. The signed changes stand in for the search where both are below 0.1 of the point's screened sigma and agree in size within 25% or 0.1 ps. The screen runs at the corners and the centre of each subgrid; the other points either screen too or search every parameter that one of those five kept, whichever the five points' counts make cheaper. At the point of each table with the steepest slope every parameter is also searched, and early and late must agree within 1% of sigma or 0.25 ps.

| Step | Transients |
|---|---|
| nominal search, reference and slope | 779 |
| screening, 2 a shift | 12160 |
| search | 14104 |
| every parameter searched at the check point | 2866 |
| all, 108 points, 818 s wall | 29909 |

| Table | Other points | Mode | Transients a point, screen | Transients a point, search | Dropped everywhere | Check point | Early, built / searched (ps) | Late, built / searched (ps) | Limit (ps) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | 4 | skip | 256 | 252 | 18 | (1, 0) | 18.474 / 18.470 | 18.755 / 18.760 | 0.250 | pass |
| setup_fall | 4 | skip | 253 | 241 | 21 | (2, 1) | 78.345 / 78.358 | 75.063 / 75.070 | 0.767 | pass |
| hold_rise | 4 | skip | 287 | 208 | 24 | (2, 0) | 69.242 / 69.234 | 73.633 / 73.642 | 0.715 | pass |
| hold_fall | 4 | skip | 274 | 247 | 18 | (2, 0) | 65.958 / 65.935 | 71.980 / 72.007 | 0.690 | pass |
| SCD_CLK_setup_rise | 4 | skip | 252 | 225 | 21 | (2, 0) | 77.897 / 77.918 | 73.332 / 73.323 | 0.756 | pass |
| SCD_CLK_setup_fall | 4 | skip | 265 | 247 | 20 | (2, 0) | 78.174 / 78.198 | 74.860 / 74.838 | 0.765 | pass |
| SCD_CLK_hold_rise | 4 | skip | 296 | 214 | 23 | (2, 0) | 69.499 / 69.497 | 73.641 / 73.647 | 0.716 | pass |
| SCD_CLK_hold_fall | 4 | skip | 274 | 258 | 17 | (2, 0) | 65.164 / 65.195 | 71.363 / 71.342 | 0.683 | pass |
| SCE_CLK_setup_rise | 4 | screen | 291 | 375 | 12 | (2, 1) | 80.298 / 80.282 | 76.989 / 77.020 | 0.787 | pass |
| SCE_CLK_setup_fall | 4 | screen | 254 | 309 | 15 | (1, 2) | 28.161 / 28.247 | 29.232 / 29.280 | 0.288 | pass |
| SCE_CLK_hold_rise | 4 | screen | 283 | 309 | 14 | (1, 0) | 17.108 / 17.133 | 17.727 / 17.713 | 0.250 | pass |
| SCE_CLK_hold_fall | 4 | screen | 265 | 268 | 17 | (2, 0) | 65.445 / 65.447 | 71.741 / 71.750 | 0.686 | pass |

| Table | Subgrid place | Related slew (ps) | Constrained slew (ps) | Nominal (ps) | Set by | Screen | Dropped | Stand-in | Searched | Dropped move of sigma | Early (ps) | Late (ps) | Transients | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | (0, 0) | 5.00 | 5.00 | 135.72 | pushout | yes | 32 | 1 | 7 | 0.22% | 7.62 | 8.43 | 223 | 5 |
| setup_rise | (0, 2) | 5.00 | 1500.00 | 390.47 | pushout | yes | 29 | 4 | 7 | 0.00% | 73.74 | 76.27 | 259 | 5 |
| setup_rise | (1, 1) | 309.88 | 309.88 | 157.68 | pushout | yes | 32 | 5 | 3 | 0.03% | 24.40 | 24.65 | 213 | 5 |
| setup_rise | (2, 0) | 1500.00 | 5.00 | 51.00 | pushout | yes | 23 | 6 | 11 | 0.00% | 77.69 | 73.02 | 286 | 5 |
| setup_rise | (2, 2) | 1500.00 | 1500.00 | 271.81 | pushout | yes | 20 | 8 | 12 | 0.00% | 105.96 | 106.43 | 301 | 5 |
| setup_rise | (0, 1) | 5.00 | 309.88 | 231.85 | pushout | no | 18 | 0 | 22 | none | 18.01 | 17.96 | 201 | 3 |
| setup_rise | (1, 0) | 309.88 | 5.00 | 64.27 | pushout | no | 18 | 0 | 22 | none | 18.47 | 18.76 | 254 | 3 |
| setup_rise | (1, 2) | 309.88 | 1500.00 | 304.34 | pushout | no | 18 | 0 | 22 | none | 75.29 | 78.42 | 237 | 3 |
| setup_rise | (2, 1) | 1500.00 | 309.88 | 140.90 | pushout | no | 18 | 0 | 22 | none | 79.28 | 74.98 | 210 | 130 |
| setup_fall | (0, 0) | 5.00 | 5.00 | 208.22 | pushout | yes | 24 | 9 | 7 | 0.11% | 10.27 | 10.50 | 231 | 5 |
| setup_fall | (0, 2) | 5.00 | 1500.00 | 734.58 | pushout | yes | 23 | 13 | 4 | 0.01% | 23.52 | 23.88 | 240 | 5 |
| setup_fall | (1, 1) | 309.88 | 309.88 | 247.82 | pushout | yes | 25 | 7 | 8 | 0.03% | 20.98 | 19.43 | 257 | 5 |
| setup_fall | (2, 0) | 1500.00 | 5.00 | 30.82 | pushout | yes | 25 | 7 | 8 | 0.00% | 78.06 | 75.17 | 267 | 4 |
| setup_fall | (2, 2) | 1500.00 | 1500.00 | 552.87 | pushout | yes | 27 | 5 | 8 | 0.00% | 81.81 | 78.03 | 272 | 5 |
| setup_fall | (0, 1) | 5.00 | 309.88 | 329.65 | pushout | no | 21 | 0 | 19 | none | 11.38 | 11.11 | 168 | 2 |
| setup_fall | (1, 0) | 309.88 | 5.00 | 125.94 | pushout | no | 21 | 0 | 19 | none | 19.90 | 19.76 | 228 | 3 |
| setup_fall | (1, 2) | 309.88 | 1500.00 | 651.70 | pushout | no | 21 | 0 | 19 | none | 28.58 | 29.07 | 198 | 4 |
| setup_fall | (2, 1) | 1500.00 | 309.88 | 153.85 | pushout | no | 21 | 0 | 19 | none | 78.34 | 75.06 | 177 | 176 |
| hold_rise | (0, 0) | 5.00 | 5.00 | -76.87 | pushout | yes | 31 | 3 | 6 | 0.41% | 5.65 | 5.14 | 227 | 6 |
| hold_rise | (0, 2) | 5.00 | 1500.00 | -288.13 | pushout | yes | 27 | 2 | 11 | 0.00% | 75.72 | 71.34 | 306 | 5 |
| hold_rise | (1, 1) | 309.88 | 309.88 | -123.95 | pushout | yes | 30 | 3 | 7 | 0.03% | 23.74 | 24.22 | 263 | 5 |
| hold_rise | (2, 0) | 1500.00 | 5.00 | -27.56 | pushout | yes | 26 | 2 | 12 | 0.00% | 69.24 | 73.63 | 333 | 5 |
| hold_rise | (2, 2) | 1500.00 | 1500.00 | -234.33 | pushout | yes | 26 | 2 | 12 | 0.00% | 102.51 | 101.65 | 308 | 5 |
| hold_rise | (0, 1) | 5.00 | 309.88 | -169.25 | pushout | no | 24 | 0 | 16 | none | 17.93 | 16.78 | 150 | 3 |
| hold_rise | (1, 0) | 309.88 | 5.00 | -33.57 | pushout | no | 24 | 0 | 16 | none | 16.85 | 17.87 | 194 | 3 |
| hold_rise | (1, 2) | 309.88 | 1500.00 | -244.82 | pushout | no | 24 | 0 | 16 | none | 77.06 | 73.62 | 174 | 2 |
| hold_rise | (2, 1) | 1500.00 | 309.88 | -115.69 | pushout | no | 24 | 0 | 16 | none | 71.60 | 75.30 | 152 | 112 |
| hold_fall | (0, 0) | 5.00 | 5.00 | -91.92 | pushout | yes | 25 | 4 | 11 | 0.78% | 4.24 | 4.19 | 256 | 6 |
| hold_fall | (0, 2) | 5.00 | 1500.00 | -512.46 | pushout | yes | 23 | 9 | 8 | 0.01% | 24.00 | 21.86 | 281 | 5 |
| hold_fall | (1, 1) | 309.88 | 309.88 | -149.16 | pushout | yes | 25 | 11 | 4 | 0.07% | 16.11 | 16.24 | 209 | 5 |
| hold_fall | (2, 0) | 1500.00 | 5.00 | 52.53 | pushout | yes | 20 | 4 | 16 | 0.00% | 65.96 | 71.98 | 336 | 6 |
| hold_fall | (2, 2) | 1500.00 | 1500.00 | -439.60 | pushout | yes | 22 | 8 | 10 | 0.00% | 65.50 | 73.37 | 289 | 5 |
| hold_fall | (0, 1) | 5.00 | 309.88 | -212.19 | pushout | no | 18 | 0 | 22 | none | 5.68 | 5.63 | 208 | 4 |
| hold_fall | (1, 0) | 309.88 | 5.00 | -28.77 | pushout | no | 18 | 0 | 22 | none | 15.41 | 16.47 | 236 | 4 |
| hold_fall | (1, 2) | 309.88 | 1500.00 | -500.04 | pushout | no | 18 | 0 | 22 | none | 25.87 | 25.19 | 248 | 2 |
| hold_fall | (2, 1) | 1500.00 | 309.88 | -71.29 | pushout | no | 18 | 0 | 22 | none | 66.41 | 71.37 | 190 | 226 |
| SCD_CLK_setup_rise | (0, 0) | 5.00 | 5.00 | 163.98 | pushout | yes | 32 | 2 | 6 | 0.20% | 8.89 | 10.53 | 215 | 5 |
| SCD_CLK_setup_rise | (0, 2) | 5.00 | 1500.00 | 419.40 | pushout | yes | 27 | 6 | 7 | 0.00% | 78.18 | 79.73 | 258 | 5 |
| SCD_CLK_setup_rise | (1, 1) | 309.88 | 309.88 | 176.15 | pushout | yes | 32 | 5 | 3 | 0.03% | 25.69 | 25.21 | 218 | 5 |
| SCD_CLK_setup_rise | (2, 0) | 1500.00 | 5.00 | 77.90 | pushout | yes | 25 | 5 | 10 | 0.01% | 77.90 | 73.33 | 275 | 6 |
| SCD_CLK_setup_rise | (2, 2) | 1500.00 | 1500.00 | 316.40 | pushout | yes | 23 | 6 | 11 | 0.00% | 109.27 | 108.41 | 295 | 5 |
| SCD_CLK_setup_rise | (0, 1) | 5.00 | 309.88 | 248.69 | pushout | no | 21 | 0 | 19 | none | 18.97 | 20.05 | 205 | 3 |
| SCD_CLK_setup_rise | (1, 0) | 309.88 | 5.00 | 91.97 | pushout | no | 21 | 0 | 19 | none | 19.12 | 19.05 | 231 | 4 |
| SCD_CLK_setup_rise | (1, 2) | 309.88 | 1500.00 | 337.84 | pushout | no | 21 | 0 | 19 | none | 79.69 | 81.72 | 190 | 3 |
| SCD_CLK_setup_rise | (2, 1) | 1500.00 | 309.88 | 161.65 | pushout | no | 21 | 0 | 19 | none | 79.02 | 75.73 | 203 | 278 |
| SCD_CLK_setup_fall | (0, 0) | 5.00 | 5.00 | 271.20 | pushout | yes | 23 | 8 | 9 | 0.10% | 11.69 | 12.67 | 247 | 6 |
| SCD_CLK_setup_fall | (0, 2) | 5.00 | 1500.00 | 753.33 | pushout | yes | 21 | 15 | 4 | 0.01% | 24.46 | 24.83 | 241 | 4 |
| SCD_CLK_setup_fall | (1, 1) | 309.88 | 309.88 | 302.73 | pushout | yes | 23 | 10 | 7 | 0.03% | 20.95 | 20.92 | 253 | 5 |
| SCD_CLK_setup_fall | (2, 0) | 1500.00 | 5.00 | 100.83 | pushout | yes | 23 | 7 | 10 | 0.00% | 78.17 | 74.86 | 286 | 5 |
| SCD_CLK_setup_fall | (2, 2) | 1500.00 | 1500.00 | 587.21 | pushout | yes | 22 | 7 | 11 | 0.00% | 81.81 | 77.97 | 299 | 5 |
| SCD_CLK_setup_fall | (0, 1) | 5.00 | 309.88 | 383.77 | pushout | no | 20 | 0 | 20 | none | 12.49 | 13.33 | 195 | 3 |
| SCD_CLK_setup_fall | (1, 0) | 309.88 | 5.00 | 189.81 | pushout | no | 20 | 0 | 20 | none | 20.55 | 20.48 | 245 | 3 |
| SCD_CLK_setup_fall | (1, 2) | 309.88 | 1500.00 | 674.14 | pushout | no | 20 | 0 | 20 | none | 29.15 | 28.93 | 208 | 2 |
| SCD_CLK_setup_fall | (2, 1) | 1500.00 | 309.88 | 214.52 | pushout | no | 20 | 0 | 20 | none | 78.33 | 75.05 | 179 | 59 |
| SCD_CLK_hold_rise | (0, 0) | 5.00 | 5.00 | -102.98 | pushout | yes | 31 | 3 | 6 | 0.41% | 7.39 | 6.47 | 233 | 4 |
| SCD_CLK_hold_rise | (0, 2) | 5.00 | 1500.00 | -332.93 | pushout | yes | 26 | 4 | 10 | 0.00% | 79.16 | 76.34 | 290 | 5 |
| SCD_CLK_hold_rise | (1, 1) | 309.88 | 309.88 | -143.44 | pushout | yes | 28 | 3 | 9 | 0.02% | 24.54 | 24.84 | 284 | 6 |
| SCD_CLK_hold_rise | (2, 0) | 1500.00 | 5.00 | -53.55 | pushout | yes | 25 | 1 | 14 | 0.00% | 69.50 | 73.64 | 355 | 6 |
| SCD_CLK_hold_rise | (2, 2) | 1500.00 | 1500.00 | -284.89 | pushout | yes | 24 | 2 | 14 | 0.00% | 104.94 | 105.67 | 318 | 7 |
| SCD_CLK_hold_rise | (0, 1) | 5.00 | 309.88 | -186.71 | pushout | no | 23 | 0 | 17 | none | 18.56 | 18.31 | 180 | 3 |
| SCD_CLK_hold_rise | (1, 0) | 309.88 | 5.00 | -60.16 | pushout | no | 23 | 0 | 17 | none | 17.56 | 18.17 | 208 | 3 |
| SCD_CLK_hold_rise | (1, 2) | 309.88 | 1500.00 | -290.73 | pushout | no | 23 | 0 | 17 | none | 81.21 | 77.77 | 179 | 313 |
| SCD_CLK_hold_rise | (2, 1) | 1500.00 | 309.88 | -136.47 | pushout | no | 23 | 0 | 17 | none | 71.55 | 75.57 | 175 | 265 |
| SCD_CLK_hold_fall | (0, 0) | 5.00 | 5.00 | -126.33 | pushout | yes | 26 | 4 | 10 | 0.72% | 4.32 | 4.56 | 255 | 6 |
| SCD_CLK_hold_fall | (0, 2) | 5.00 | 1500.00 | -534.22 | pushout | yes | 21 | 8 | 11 | 0.02% | 22.49 | 20.30 | 306 | 5 |
| SCD_CLK_hold_fall | (1, 1) | 309.88 | 309.88 | -185.58 | pushout | yes | 22 | 12 | 6 | 0.03% | 15.88 | 16.72 | 226 | 5 |
| SCD_CLK_hold_fall | (2, 0) | 1500.00 | 5.00 | -8.00 | pushout | yes | 22 | 5 | 13 | 0.00% | 65.16 | 71.36 | 301 | 6 |
| SCD_CLK_hold_fall | (2, 2) | 1500.00 | 1500.00 | -471.89 | pushout | yes | 19 | 12 | 9 | 0.00% | 65.83 | 72.32 | 283 | 5 |
| SCD_CLK_hold_fall | (0, 1) | 5.00 | 309.88 | -238.53 | pushout | no | 17 | 0 | 23 | none | 5.97 | 6.14 | 226 | 3 |
| SCD_CLK_hold_fall | (1, 0) | 309.88 | 5.00 | -73.45 | pushout | no | 17 | 0 | 23 | none | 15.71 | 15.51 | 250 | 4 |
| SCD_CLK_hold_fall | (1, 2) | 309.88 | 1500.00 | -516.21 | pushout | no | 17 | 0 | 23 | none | 25.14 | 24.18 | 241 | 194 |
| SCD_CLK_hold_fall | (2, 1) | 1500.00 | 309.88 | -121.44 | pushout | no | 17 | 0 | 23 | none | 65.69 | 70.80 | 203 | 363 |
| SCE_CLK_setup_rise in SCE_CLK_setup_rise_D1_SCD0 | (0, 0) | 5.00 | 5.00 | 275.50 | pushout | yes | 20 | 10 | 10 | 0.07% | 11.22 | 12.24 | 257 | 6 |
| SCE_CLK_setup_rise in SCE_CLK_setup_rise_D0_SCD1 | (0, 2) | 5.00 | 1500.00 | 423.17 | pushout | yes | 27 | 7 | 6 | 0.00% | 75.35 | 77.53 | 267 | 5 |
| SCE_CLK_setup_rise in SCE_CLK_setup_rise_D1_SCD0 | (1, 1) | 309.88 | 309.88 | 261.64 | pushout | yes | 23 | 7 | 10 | 0.03% | 27.46 | 26.80 | 295 | 5 |
| SCE_CLK_setup_rise in SCE_CLK_setup_rise_D1_SCD0 | (2, 0) | 1500.00 | 5.00 | 100.21 | pushout | yes | 22 | 8 | 10 | 0.00% | 78.42 | 75.08 | 284 | 6 |
| SCE_CLK_setup_rise in SCE_CLK_setup_rise_D0_SCD1 | (2, 2) | 1500.00 | 1500.00 | 308.72 | pushout | yes | 20 | 9 | 11 | 0.00% | 107.27 | 105.99 | 351 | 6 |
| SCE_CLK_setup_rise in SCE_CLK_setup_rise_D1_SCD0 | (0, 1) | 5.00 | 309.88 | 343.52 | pushout | yes | 21 | 14 | 5 | 0.03% | 20.79 | 21.55 | 228 | 6 |
| SCE_CLK_setup_rise in SCE_CLK_setup_rise_D1_SCD0 | (1, 0) | 309.88 | 5.00 | 193.88 | pushout | yes | 22 | 9 | 9 | 0.04% | 20.82 | 19.92 | 265 | 4 |
| SCE_CLK_setup_rise in SCE_CLK_setup_rise_D0_SCD1 | (1, 2) | 309.88 | 1500.00 | 337.67 | pushout | yes | 27 | 8 | 5 | 0.00% | 76.15 | 80.18 | 272 | 3 |
| SCE_CLK_setup_rise in SCE_CLK_setup_rise_D1_SCD0 | (2, 1) | 1500.00 | 309.88 | 168.89 | pushout | yes | 23 | 6 | 11 | 0.00% | 80.30 | 76.99 | 276 | 212 |
| SCE_CLK_setup_fall in SCE_CLK_setup_fall_D0_SCD1 | (0, 0) | 5.00 | 5.00 | 218.66 | pushout | yes | 24 | 9 | 7 | 0.12% | 10.06 | 10.63 | 231 | 6 |
| SCE_CLK_setup_fall in SCE_CLK_setup_fall_D0_SCD1 | (0, 2) | 5.00 | 1500.00 | 683.58 | pushout | yes | 23 | 13 | 4 | 0.01% | 23.52 | 23.25 | 238 | 4 |
| SCE_CLK_setup_fall in SCE_CLK_setup_fall_D1_SCD0 | (1, 1) | 309.88 | 309.88 | 268.23 | pushout | yes | 31 | 3 | 6 | 0.05% | 20.18 | 19.38 | 235 | 6 |
| SCE_CLK_setup_fall in SCE_CLK_setup_fall_D1_SCD0 | (2, 0) | 1500.00 | 5.00 | 127.11 | pushout | yes | 25 | 4 | 11 | 0.01% | 78.00 | 72.67 | 287 | 5 |
| SCE_CLK_setup_fall in SCE_CLK_setup_fall_D1_SCD0 | (2, 2) | 1500.00 | 1500.00 | 533.56 | pushout | yes | 20 | 12 | 8 | 0.00% | 81.33 | 77.46 | 281 | 5 |
| SCE_CLK_setup_fall in SCE_CLK_setup_fall_D1_SCD0 | (0, 1) | 5.00 | 309.88 | 340.39 | pushout | yes | 30 | 3 | 7 | 0.12% | 11.12 | 10.83 | 271 | 5 |
| SCE_CLK_setup_fall in SCE_CLK_setup_fall_D1_SCD0 | (1, 0) | 309.88 | 5.00 | 141.81 | pushout | yes | 31 | 4 | 5 | 0.04% | 19.55 | 18.81 | 224 | 5 |
| SCE_CLK_setup_fall in SCE_CLK_setup_fall_D0_SCD1 | (1, 2) | 309.88 | 1500.00 | 601.09 | pushout | yes | 25 | 8 | 7 | 0.02% | 28.16 | 29.23 | 288 | 398 |
| SCE_CLK_setup_fall in SCE_CLK_setup_fall_D1_SCD0 | (2, 1) | 1500.00 | 309.88 | 252.84 | pushout | yes | 24 | 6 | 10 | 0.01% | 77.92 | 73.19 | 262 | 235 |
| SCE_CLK_hold_rise in SCE_CLK_hold_rise_D0_SCD1 | (0, 0) | 5.00 | 5.00 | -86.70 | pushout | yes | 31 | 3 | 6 | 0.41% | 6.28 | 5.79 | 230 | 6 |
| SCE_CLK_hold_rise in SCE_CLK_hold_rise_D1_SCD0 | (0, 2) | 5.00 | 1500.00 | -262.93 | pushout | yes | 22 | 15 | 3 | 0.00% | 74.44 | 69.85 | 233 | 4 |
| SCE_CLK_hold_rise in SCE_CLK_hold_rise_D0_SCD1 | (1, 1) | 309.88 | 309.88 | -137.43 | pushout | yes | 27 | 3 | 10 | 0.02% | 22.48 | 23.92 | 293 | 6 |
| SCE_CLK_hold_rise in SCE_CLK_hold_rise_D1_SCD0 | (2, 0) | 1500.00 | 5.00 | -9.53 | pushout | yes | 19 | 6 | 15 | 0.00% | 65.93 | 71.90 | 318 | 5 |
| SCE_CLK_hold_rise in SCE_CLK_hold_rise_D1_SCD0 | (2, 2) | 1500.00 | 1500.00 | -131.09 | pushout | yes | 19 | 5 | 16 | 0.00% | 99.69 | 100.23 | 343 | 6 |
| SCE_CLK_hold_rise in SCE_CLK_hold_rise_D0_SCD1 | (0, 1) | 5.00 | 309.88 | -180.88 | pushout | yes | 29 | 4 | 7 | 0.05% | 16.50 | 16.96 | 242 | 6 |
| SCE_CLK_hold_rise in SCE_CLK_hold_rise_D0_SCD1 | (1, 0) | 309.88 | 5.00 | -45.02 | pushout | yes | 28 | 2 | 10 | 0.04% | 17.11 | 17.73 | 289 | 5 |
| SCE_CLK_hold_rise in SCE_CLK_hold_rise_D1_SCD0 | (1, 2) | 309.88 | 1500.00 | -203.97 | pushout | yes | 21 | 12 | 7 | 0.00% | 75.83 | 71.53 | 309 | 347 |
| SCE_CLK_hold_rise in SCE_CLK_hold_rise_D1_SCD0 | (2, 1) | 1500.00 | 309.88 | -83.56 | pushout | yes | 19 | 9 | 12 | 0.00% | 68.79 | 74.30 | 294 | 314 |
| SCE_CLK_hold_fall in SCE_CLK_hold_fall_D0_SCD1 | (0, 0) | 5.00 | 5.00 | -99.30 | pushout | yes | 27 | 3 | 10 | 0.83% | 4.12 | 4.35 | 250 | 6 |
| SCE_CLK_hold_fall in SCE_CLK_hold_fall_D0_SCD1 | (0, 2) | 5.00 | 1500.00 | -489.19 | pushout | yes | 21 | 11 | 8 | 0.02% | 21.72 | 20.12 | 282 | 4 |
| SCE_CLK_hold_fall in SCE_CLK_hold_fall_D0_SCD1 | (1, 1) | 309.88 | 309.88 | -145.19 | pushout | yes | 26 | 10 | 4 | 0.05% | 15.61 | 16.70 | 210 | 5 |
| SCE_CLK_hold_fall in SCE_CLK_hold_fall_D0_SCD1 | (2, 0) | 1500.00 | 5.00 | 47.33 | pushout | yes | 23 | 3 | 14 | 0.00% | 65.45 | 71.74 | 314 | 6 |
| SCE_CLK_hold_fall in SCE_CLK_hold_fall_D0_SCD1 | (2, 2) | 1500.00 | 1500.00 | -393.23 | pushout | yes | 23 | 10 | 7 | 0.00% | 66.24 | 72.39 | 269 | 5 |
| SCE_CLK_hold_fall in SCE_CLK_hold_fall_D0_SCD1 | (0, 1) | 5.00 | 309.88 | -209.24 | pushout | yes | 28 | 4 | 8 | 0.55% | 6.49 | 5.38 | 244 | 6 |
| SCE_CLK_hold_fall in SCE_CLK_hold_fall_D0_SCD1 | (1, 0) | 309.88 | 5.00 | -34.68 | pushout | yes | 25 | 8 | 7 | 0.05% | 15.77 | 15.58 | 236 | 4 |
| SCE_CLK_hold_fall in SCE_CLK_hold_fall_D0_SCD1 | (1, 2) | 309.88 | 1500.00 | -459.70 | pushout | yes | 22 | 10 | 8 | 0.01% | 25.98 | 24.37 | 271 | 3 |
| SCE_CLK_hold_fall in SCE_CLK_hold_fall_D0_SCD1 | (2, 1) | 1500.00 | 309.88 | -65.70 | pushout | yes | 23 | 6 | 11 | 0.00% | 65.81 | 71.24 | 266 | 254 |

### Largest contributors, setup_rise at (0, 0)

| Parameter | Model | W/L (um) | Change at +sigma (ps) | Change at -sigma (ps) | Share of variance |
|---|---|---|---|---|---|
| X31 delvto | nfet_01v8 | 0.42/0.15 | +5.893 | -5.082 | 47.2% |
| X30 delvto | nfet_01v8 | 0.42/0.15 | -4.018 | +3.842 | 24.0% |
| X19 delvto | nfet_01v8 | 0.42/0.15 | +3.708 | -2.903 | 17.4% |
| X24 delvto | pfet_01v8_hvt | 0.75/0.15 | -1.958 | +2.133 | 6.5% |
| X14 toxe | special_nfet_01v8 | 0.36/0.15 | +1.281 | -1.192 | 2.4% |

### Screened parameters, setup_rise at (0, 0)

| Parameter | Bound at +sigma (ps) | Bound at -sigma (ps) | Estimate at +sigma (ps) | Estimate at -sigma (ps) |
|---|---|---|---|---|
| X0 delvto | 0.000 | 0.003 | +0.000 | -0.003 |
| X1 delvto | 0.070 | 0.070 | -0.070 | +0.070 |
| X2 delvto | 0.062 | 0.070 | +0.062 | -0.070 |
| X3 vth0 | 0.093 | 0.110 | +0.093 | -0.110 |
| X3 voff | 0.007 | 0.009 | +0.007 | -0.009 |
| X3 toxe | 0.100 | 0.103 | +0.100 | -0.103 |
| X4 delvto | 0.071 | 0.068 | -0.071 | +0.068 |
| X5 delvto | 0.020 | 0.006 | -0.020 | +0.006 |
| X6 delvto | 0.010 | 0.004 | +0.010 | -0.004 |
| X7 delvto | 0.062 | 0.072 | +0.062 | -0.072 |
| X8 delvto | 0.052 | 0.048 | -0.052 | +0.048 |
| X9 delvto | 0.001 | 0.003 | -0.001 | -0.003 |
| X10 delvto | 0.105 | 0.117 | +0.105 | -0.117 |
| X11 delvto | 0.003 | 0.001 | +0.003 | -0.001 |
| X12 delvto | 0.014 | 0.001 | -0.014 | -0.001 |
| X13 delvto | 0.005 | 0.001 | -0.005 | -0.001 |
| X14 voff | 0.085 | 0.049 | +0.085 | -0.049 |
| X15 delvto | 0.103 | 0.104 | +0.103 | -0.104 |
| X16 delvto | 0.010 | 0.008 | +0.010 | +0.008 |
| X17 delvto | 0.085 | 0.009 | -0.085 | +0.009 |
| X18 delvto | 0.128 | 0.132 | +0.128 | -0.132 |
| X20 vth0 | 0.034 | 0.043 | -0.034 | -0.043 |
| X20 voff | 0.082 | 0.006 | -0.082 | +0.006 |
| X20 toxe | 0.065 | 0.073 | -0.065 | -0.073 |
| X21 delvto | 0.004 | 0.001 | -0.004 | -0.001 |
| X22 delvto | 0.004 | 0.059 | -0.004 | -0.059 |
| X23 delvto | 0.002 | 0.008 | +0.002 | -0.008 |
| X27 delvto | 0.003 | 0.003 | +0.003 | +0.003 |
| X28 delvto | 0.206 | 0.191 | -0.206 | +0.191 |
| X29 vth0 | 0.008 | 0.026 | +0.008 | -0.026 |
| X29 voff | 0.009 | 0.016 | +0.009 | -0.016 |
| X29 toxe | 0.013 | 0.022 | +0.013 | -0.022 |

### Against Monte Carlo

200 samples of the kit's mismatch, seeds from --seed 1, the cell and the sample index as for the delay samples. Each sample deck measures the delays at the four delay table corners and bisects every validation point from q at the sample's drawn shifts with a bracket of plus or minus 4 ps or a tenth of the point's sigma, whichever is larger (4.0 to 10.9 ps), that widens until it holds. 38015 transients in 4994 s wall with 0 of the 200 sample decks from the result cache, 7.75 transients a bisection, 57 of 4800 bisections widened. The prediction from q lay 1.00 ps from the bisected value in the median, 13.03 ps at most. The bound is 20% of the reference or 2 ps, whichever is larger.

The drawn shifts of the 40 parameters have variance ratios to the kit's sigmas from 0.783 to 1.222, each inside its bounds at 0.1% for the whole run (from 0.589 to 1.563).

| Table | Sigma | Related slew (ns) | Constrained slew (ns) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | early | 0.005 | 0.005 | 7.624 | 7.697 | 0.244 | 7.644 | 0.663 | 0.997 | 2.000 | -0.9% | pass |
| setup_rising rise_constraint | late | 0.005 | 0.005 | 8.427 | 8.647 | 0.228 | 9.594 | 0.869 | 0.997 | 2.000 | -2.5% | pass |
| setup_rising rise_constraint | early | 1.5 | 1.5 | 105.960 | 108.873 | 1.214 | 104.942 | 8.230 | 1.000 | 21.775 | -2.7% | pass |
| setup_rising rise_constraint | late | 1.5 | 1.5 | 106.431 | 108.834 | 1.180 | 119.195 | 10.849 | 1.000 | 21.767 | -2.2% | pass |
| setup_rising fall_constraint | early | 0.005 | 0.005 | 10.271 | 10.250 | 0.245 | 10.836 | 0.791 | 0.997 | 2.050 | +0.2% | pass |
| setup_rising fall_constraint | late | 0.005 | 0.005 | 10.505 | 10.774 | 0.239 | 9.983 | 0.780 | 0.997 | 2.155 | -2.5% | pass |
| setup_rising fall_constraint | early | 1.5 | 1.5 | 81.808 | 82.985 | 0.822 | 83.129 | 7.023 | 1.000 | 16.597 | -1.4% | pass |
| setup_rising fall_constraint | late | 1.5 | 1.5 | 78.027 | 80.790 | 0.816 | 77.837 | 6.585 | 1.000 | 16.158 | -3.4% | pass |
| hold_rising rise_constraint | early | 0.005 | 0.005 | 5.654 | 6.324 | 0.253 | 6.743 | 0.572 | 0.991 | 2.000 | -10.6% | pass |
| hold_rising rise_constraint | late | 0.005 | 0.005 | 5.143 | 5.217 | 0.238 | 4.579 | 0.418 | 0.991 | 2.000 | -1.4% | pass |
| hold_rising rise_constraint | early | 1.5 | 1.5 | 102.513 | 103.899 | 1.075 | 114.635 | 10.500 | 1.000 | 20.780 | -1.3% | pass |
| hold_rising rise_constraint | late | 1.5 | 1.5 | 101.653 | 104.864 | 1.063 | 100.572 | 8.172 | 1.000 | 20.973 | -3.1% | pass |
| hold_rising fall_constraint | early | 0.005 | 0.005 | 4.237 | 4.038 | 0.163 | 4.212 | 0.386 | 0.993 | 2.000 | +4.9% | pass |
| hold_rising fall_constraint | late | 0.005 | 0.005 | 4.192 | 4.553 | 0.158 | 3.817 | 0.329 | 0.993 | 2.000 | -7.9% | pass |
| hold_rising fall_constraint | early | 1.5 | 1.5 | 65.503 | 66.963 | 0.882 | 63.787 | 4.589 | 0.999 | 13.393 | -2.2% | pass |
| hold_rising fall_constraint | late | 1.5 | 1.5 | 73.368 | 73.897 | 0.862 | 74.259 | 5.380 | 0.999 | 14.779 | -0.7% | pass |
| setup_rising rise_constraint | early | 0.005 | 0.005 | 8.887 | 9.239 | 0.212 | 9.616 | 0.799 | 0.998 | 2.000 | -3.8% | pass |
| setup_rising rise_constraint | late | 0.005 | 0.005 | 10.527 | 10.159 | 0.202 | 10.855 | 0.928 | 0.998 | 2.032 | +3.6% | pass |
| setup_rising rise_constraint | early | 1.5 | 1.5 | 109.271 | 112.305 | 0.843 | 109.394 | 9.463 | 1.000 | 22.461 | -2.7% | pass |
| setup_rising rise_constraint | late | 1.5 | 1.5 | 108.414 | 110.333 | 0.847 | 125.838 | 8.993 | 1.000 | 22.067 | -1.7% | pass |
| setup_rising fall_constraint | early | 0.005 | 0.005 | 11.691 | 12.284 | 0.337 | 12.624 | 1.052 | 0.996 | 2.457 | -4.8% | pass |
| setup_rising fall_constraint | late | 0.005 | 0.005 | 12.669 | 12.614 | 0.338 | 12.214 | 1.019 | 0.996 | 2.523 | +0.4% | pass |
| setup_rising fall_constraint | early | 1.5 | 1.5 | 81.813 | 84.162 | 0.966 | 74.888 | 6.977 | 1.000 | 16.832 | -2.8% | pass |
| setup_rising fall_constraint | late | 1.5 | 1.5 | 77.971 | 78.806 | 1.009 | 84.870 | 7.117 | 1.000 | 15.761 | -1.1% | pass |
| hold_rising rise_constraint | early | 0.005 | 0.005 | 7.394 | 7.916 | 0.200 | 8.183 | 0.778 | 0.994 | 2.000 | -6.6% | pass |
| hold_rising rise_constraint | late | 0.005 | 0.005 | 6.471 | 6.714 | 0.207 | 7.242 | 0.531 | 0.994 | 2.000 | -3.6% | pass |
| hold_rising rise_constraint | early | 1.5 | 1.5 | 104.940 | 106.426 | 0.961 | 121.999 | 9.106 | 1.000 | 21.285 | -1.4% | pass |
| hold_rising rise_constraint | late | 1.5 | 1.5 | 105.668 | 108.979 | 0.936 | 106.025 | 9.495 | 1.000 | 21.796 | -3.0% | pass |
| hold_rising fall_constraint | early | 0.005 | 0.005 | 4.320 | 4.428 | 0.155 | 4.171 | 0.407 | 0.981 | 2.000 | -2.4% | pass |
| hold_rising fall_constraint | late | 0.005 | 0.005 | 4.560 | 4.354 | 0.197 | 4.488 | 0.384 | 0.981 | 2.000 | +4.7% | pass |
| hold_rising fall_constraint | early | 1.5 | 1.5 | 65.827 | 67.149 | 0.864 | 71.414 | 5.700 | 1.000 | 13.430 | -2.0% | pass |
| hold_rising fall_constraint | late | 1.5 | 1.5 | 72.323 | 72.975 | 0.805 | 65.589 | 6.109 | 1.000 | 14.595 | -0.9% | pass |
| setup_rising rise_constraint | early | 0.005 | 0.005 | 11.219 | 11.488 | 0.351 | 11.330 | 0.990 | 0.994 | 2.298 | -2.3% | pass |
| setup_rising rise_constraint | late | 0.005 | 0.005 | 12.239 | 12.111 | 0.351 | 12.213 | 0.982 | 0.994 | 2.422 | +1.1% | pass |
| setup_rising rise_constraint | early | 1.5 | 1.5 | 107.268 | 109.402 | 1.402 | 100.808 | 10.724 | 1.000 | 21.880 | -2.0% | pass |
| setup_rising rise_constraint | late | 1.5 | 1.5 | 105.995 | 109.616 | 1.387 | 103.151 | 10.080 | 1.000 | 21.923 | -3.3% | pass |
| setup_rising fall_constraint | early | 0.005 | 0.005 | 10.060 | 10.104 | 0.221 | 10.750 | 0.767 | 0.998 | 2.021 | -0.4% | pass |
| setup_rising fall_constraint | late | 0.005 | 0.005 | 10.627 | 11.057 | 0.222 | 10.090 | 0.749 | 0.998 | 2.211 | -3.9% | pass |
| setup_rising fall_constraint | early | 1.5 | 1.5 | 81.327 | 82.226 | 1.091 | 83.117 | 6.684 | 1.000 | 16.445 | -1.1% | pass |
| setup_rising fall_constraint | late | 1.5 | 1.5 | 77.462 | 80.138 | 1.076 | 84.408 | 6.446 | 1.000 | 16.028 | -3.3% | pass |
| hold_rising rise_constraint | early | 0.005 | 0.005 | 6.280 | 6.819 | 0.212 | 6.924 | 0.653 | 0.991 | 2.000 | -7.9% | pass |
| hold_rising rise_constraint | late | 0.005 | 0.005 | 5.788 | 5.788 | 0.200 | 6.155 | 0.429 | 0.991 | 2.000 | -0.0% | pass |
| hold_rising rise_constraint | early | 1.5 | 1.5 | 99.690 | 102.047 | 0.765 | 99.834 | 10.320 | 1.000 | 20.409 | -2.3% | pass |
| hold_rising rise_constraint | late | 1.5 | 1.5 | 100.228 | 102.950 | 0.779 | 104.424 | 10.347 | 1.000 | 20.590 | -2.6% | pass |
| hold_rising fall_constraint | early | 0.005 | 0.005 | 4.122 | 4.250 | 0.142 | 4.159 | 0.343 | 0.992 | 2.000 | -3.0% | pass |
| hold_rising fall_constraint | late | 0.005 | 0.005 | 4.346 | 4.322 | 0.140 | 3.848 | 0.297 | 0.992 | 2.000 | +0.6% | pass |
| hold_rising fall_constraint | early | 1.5 | 1.5 | 66.238 | 68.188 | 1.049 | 68.554 | 5.725 | 1.000 | 13.638 | -2.9% | pass |
| hold_rising fall_constraint | late | 1.5 | 1.5 | 72.391 | 72.771 | 1.021 | 73.137 | 6.230 | 1.000 | 14.554 | -0.5% | pass |

The reference resolves early and late at 4.79 standard errors of their difference at 0 of the 24 points, and the order check judges none of them.

| Table | Point | Early - late (ps) | Standard errors | Resolved |
|---|---|---|---|---|
| setup_rise | (0, 0) | -0.95 | -2.06 | no |
| setup_rise | (2, 2) | +0.04 | +0.02 | no |
| setup_fall | (0, 0) | -0.52 | -1.12 | no |
| setup_fall | (2, 2) | +2.20 | +1.54 | no |
| hold_rise | (0, 0) | +1.11 | +2.39 | no |
| hold_rise | (2, 2) | -0.96 | -0.49 | no |
| hold_fall | (0, 0) | -0.52 | -1.66 | no |
| hold_fall | (2, 2) | -6.93 | -4.44 | no |
| SCD_CLK_setup_rise | (0, 0) | -0.92 | -2.37 | no |
| SCD_CLK_setup_rise | (2, 2) | +1.97 | +1.34 | no |
| SCD_CLK_setup_fall | (0, 0) | -0.33 | -0.51 | no |
| SCD_CLK_setup_fall | (2, 2) | +5.36 | +2.97 | no |
| SCD_CLK_hold_rise | (0, 0) | +1.20 | +3.10 | no |
| SCD_CLK_hold_rise | (2, 2) | -2.55 | -1.48 | no |
| SCD_CLK_hold_fall | (0, 0) | +0.07 | +0.23 | no |
| SCD_CLK_hold_fall | (2, 2) | -5.83 | -3.93 | no |
| SCE_CLK_setup_rise | (0, 0) | -0.62 | -0.93 | no |
| SCE_CLK_setup_rise | (2, 2) | -0.21 | -0.08 | no |
| SCE_CLK_setup_fall | (0, 0) | -0.95 | -2.23 | no |
| SCE_CLK_setup_fall | (2, 2) | +2.09 | +1.03 | no |
| SCE_CLK_hold_rise | (0, 0) | +1.03 | +2.70 | no |
| SCE_CLK_hold_rise | (2, 2) | -0.90 | -0.68 | no |
| SCE_CLK_hold_fall | (0, 0) | -0.07 | -0.26 | no |
| SCE_CLK_hold_fall | (2, 2) | -4.58 | -2.37 | no |
