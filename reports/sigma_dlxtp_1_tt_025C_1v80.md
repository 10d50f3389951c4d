# Delay and transition sigma of sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80

Written by `vela --cache build/cache build --cells sky130_fd_sc_hd__dlxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 227efa5, from the netlist build/extracted/sky130_fd_sc_hd__dlxtp_1.spice and the fit reports/pelgrom/tt_025C_1v80/fit.json (sha256 c32b079a75d4).

## Method

Each of the 18 transistors of the extracted netlist is shifted by plus and minus its own sigma, one parameter at a time, 24 parameters in all. nfet_01v8 and pfet_01v8_hvt shift the BSIM4 instance parameter delvto: the deck reads each instance's delvto after parsing, sets the read value plus or minus the shift with `alter` and restores the read value. sigma_k is the fitted sigma of the constant-current threshold at the device's W and L. delvto does not move that threshold one for one, because BSIM4's mobility depends on the threshold, so the shift is sigma_k divided by the gain of the threshold per volt of delvto, measured for each geometry before the run (central difference at plus and minus sigma_k, |Vds| = 50 mV, I = 100 nA x W/L). Where the fit file also holds a fit of the kit's drawn delvto, the shift must agree with it within 3%.

| Device and geometry (um) | sigma_k (mV) | Threshold per volt of delvto | Shift (mV) | delvto fit (mV) | Shift against the delvto fit |
|---|---|---|---|---|---|
| pfet_01v8_hvt 0.64/0.15 nf=1 | 15.80 | 0.9022 | 17.52 | 17.41 | +0.60% |
| nfet_01v8 0.65/0.15 nf=1 | 31.84 | 1.0112 | 31.48 | 31.50 | -0.05% |
| nfet_01v8 0.42/0.15 nf=1 | 55.52 | 1.0223 | 54.31 | 54.56 | -0.46% |
| pfet_01v8_hvt 0.42/0.15 nf=1 | 18.84 | 0.9019 | 20.89 | 21.03 | -0.65% |
| pfet_01v8_hvt 1/0.15 nf=1 | 12.94 | 0.9130 | 14.17 | 14.14 | +0.27% |

special_nfet_01v8 carries its mismatch in its model card, so ngspice gives each instance of the kit's subcircuit its own copy of the cards, named xdut.X:CARD (vth0 of X1 reads as `@xdut.x1:sky130_fd_pr__special_nfet_01v8__model.1[vth0]`). The deck reads vth0, voff and toxe of that copy after parsing, sets each in turn to the read value plus or minus its sigma with `altermod` on that copy alone, and restores it. The sigma of each term is the kit's own expression in the card the geometry bins to, MC_MM_SWITCH x AGAUSS(0,1,1) x (slope / sqrt(l w mult)), evaluated at the device's W and L with mult = 1. ngspice re-derives toxp from toxe on `altermod`, as it does when the card is parsed.

A run with every parameter restored closes each deck and must repeat the opening nominal run exactly. Early and late sigma are the lower and upper semi-deviations about the median of the diagonal quadratic response, sampled with 100,000 normal draws (seed 20261222, antithetic pairs whitened to unit sample covariance).

## Runs

| Step | ngspice runs | Transients | Wall time (s) |
|---|---|---|---|
| sensitivity, 49 points of the 7 x 7 grid | 22 | 4900 | 363 |
| kit mismatch Monte Carlo, one point | 100 | 200 | 16 |

8 of the 22 sensitivity decks and 0 of the 100 Monte Carlo decks came from the result cache.

## Screening

Every parameter runs at (0, 0), (0, 6), (6, 0), (6, 6), (3, 3), the four corners and the centre of each table. A parameter whose share of the variance is below 0.05% at all of them in every table is dropped at every other point, as long as the dropped shares add to less than 0.5% at each of them in every table. Otherwise every parameter is kept. A dropped parameter's plus and minus runs are not simulated off these points, and it contributes nothing there. No parameter is below the limit, so every parameter is kept. The nearest is X5 delvto, whose share reaches 0.0775% in Q_GATE_cell_fall at (6, 0).

The check point (2, 4) runs every parameter as well. Its screened early and late sigma must agree with those of every parameter within 1%, or the command fails before the screened runs. The table holds the screened value there.

| Table | Early, every parameter (ps) | Early, screened (ps) | Late, every parameter (ps) | Late, screened (ps) | Largest difference |
|---|---|---|---|---|---|
| cell_rise | 9.0407 | 9.0407 | 9.3914 | 9.3914 | 0.000% |
| cell_fall | 6.9016 | 6.9016 | 7.4289 | 7.4289 | 0.000% |
| rise_transition | 5.5633 | 5.5633 | 6.0257 | 6.0257 | 0.000% |
| fall_transition | 4.0258 | 4.0258 | 4.5343 | 4.5343 | 0.000% |
| Q_GATE_cell_rise | 9.0441 | 9.0441 | 9.5554 | 9.5554 | 0.000% |
| Q_GATE_cell_fall | 7.0937 | 7.0937 | 7.5324 | 7.5324 | 0.000% |
| Q_GATE_rise_transition | 5.5823 | 5.5823 | 5.9976 | 5.9976 | 0.000% |
| Q_GATE_fall_transition | 4.0375 | 4.0375 | 4.5240 | 4.5240 | 0.000% |

| Runs | Transients |
|---|---|
| screened | 4900 |
| every parameter at every point | 4900 |

## Early and late at the table corners

| Table | Slew (ps) | Load (fF) | Nominal (ps) | Early (ps) | Late (ps) |
|---|---|---|---|---|---|
| cell_rise | 5.00 | 0.50 | 308.86 | 7.50 | 7.87 |
| cell_rise | 5.00 | 160.23 | 1490.82 | 28.49 | 30.44 |
| cell_rise | 1500.00 | 0.50 | 400.99 | 67.24 | 71.91 |
| cell_rise | 1500.00 | 160.23 | 1582.95 | 73.06 | 77.29 |
| cell_fall | 5.00 | 0.50 | 209.39 | 5.37 | 5.86 |
| cell_fall | 5.00 | 160.23 | 737.07 | 22.54 | 25.21 |
| cell_fall | 1500.00 | 0.50 | 592.26 | 23.96 | 26.97 |
| cell_fall | 1500.00 | 160.23 | 1119.96 | 32.99 | 35.94 |
| rise_transition | 5.00 | 0.50 | 25.82 | 0.32 | 0.36 |
| rise_transition | 5.00 | 160.23 | 1695.69 | 36.53 | 39.39 |
| rise_transition | 1500.00 | 0.50 | 25.83 | 0.33 | 0.35 |
| rise_transition | 1500.00 | 160.23 | 1695.69 | 36.52 | 39.39 |
| fall_transition | 5.00 | 0.50 | 17.57 | 0.30 | 0.30 |
| fall_transition | 5.00 | 160.23 | 684.19 | 27.35 | 31.08 |
| fall_transition | 1500.00 | 0.50 | 17.67 | 0.29 | 0.30 |
| fall_transition | 1500.00 | 160.23 | 684.19 | 27.36 | 31.08 |
| Q_GATE_cell_rise | 5.00 | 0.50 | 281.98 | 7.32 | 8.00 |
| Q_GATE_cell_rise | 5.00 | 160.23 | 1464.23 | 28.49 | 30.44 |
| Q_GATE_cell_rise | 1500.00 | 0.50 | 453.27 | 71.71 | 75.96 |
| Q_GATE_cell_rise | 1500.00 | 160.23 | 1635.31 | 77.13 | 81.14 |
| Q_GATE_cell_fall | 5.00 | 0.50 | 257.60 | 5.22 | 5.60 |
| Q_GATE_cell_fall | 5.00 | 160.23 | 785.01 | 22.46 | 25.22 |
| Q_GATE_cell_fall | 1500.00 | 0.50 | 418.85 | 70.55 | 74.89 |
| Q_GATE_cell_fall | 1500.00 | 160.23 | 946.28 | 74.23 | 78.46 |
| Q_GATE_rise_transition | 5.00 | 0.50 | 25.83 | 0.37 | 0.38 |
| Q_GATE_rise_transition | 5.00 | 160.23 | 1695.69 | 36.53 | 39.39 |
| Q_GATE_rise_transition | 1500.00 | 0.50 | 25.87 | 0.37 | 0.37 |
| Q_GATE_rise_transition | 1500.00 | 160.23 | 1695.69 | 36.52 | 39.39 |
| Q_GATE_fall_transition | 5.00 | 0.50 | 17.85 | 0.26 | 0.29 |
| Q_GATE_fall_transition | 5.00 | 160.23 | 684.19 | 27.35 | 31.09 |
| Q_GATE_fall_transition | 1500.00 | 0.50 | 17.88 | 0.26 | 0.29 |
| Q_GATE_fall_transition | 1500.00 | 160.23 | 684.19 | 27.35 | 31.09 |

## Largest contributors

Share of the response variance, s_k^2 x_k^2 + c_k^2 x_k^4 / 2 over the sum with x_k the shift, of the five largest parameters of each table: the mean over the 49 points run and the range.

### cell_rise

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X13 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 41.1% | 0.6 to 98.7% |
| X12 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 20.1% | 0.0 to 93.1% |
| X7 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 18.7% | 0.5 to 43.6% |
| X16 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 16.9% | 0.4 to 40.1% |
| X15 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 2.9% | 0.2 to 6.5% |

### cell_fall

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X4 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 40.9% | 4.0 to 69.9% |
| X3 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 30.6% | 0.5 to 94.7% |
| X0 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 16.3% | 0.4 to 45.2% |
| X13 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 5.5% | 0.0 to 37.5% |
| X10 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 4.1% | 0.3 to 7.9% |

### rise_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X12 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 91.7% | 55.9 to 100.0% |
| X7 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 5.4% | 0.0 to 29.0% |
| X16 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 1.7% | 0.0 to 9.9% |
| X3 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 0.4% | 0.0 to 2.7% |
| X15 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 0.4% | 0.0 to 2.2% |

### fall_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X3 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 87.1% | 43.7 to 100.0% |
| X10 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 11.2% | 0.0 to 45.6% |
| X4 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 0.5% | 0.0 to 2.8% |
| X12 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 0.2% | 0.0 to 1.5% |
| X2 | special_nfet_01v8 | 0.36/0.15 | toxe | 0.06146 nm | 0.06146 nm | 0.1% | 0.0 to 1.1% |

### Q_GATE_cell_rise

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X17 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 46.7% | 1.4 to 98.9% |
| X12 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 19.9% | 0.0 to 93.1% |
| X7 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 17.2% | 0.4 to 40.2% |
| X16 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 14.4% | 0.5 to 34.2% |
| X15 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 1.1% | 0.0 to 2.7% |

### Q_GATE_cell_fall

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X17 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 56.0% | 1.9 to 99.5% |
| X3 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 25.0% | 0.1 to 95.2% |
| X11 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 4.9% | 0.1 to 13.7% |
| X4 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 4.2% | 0.1 to 11.6% |
| X1 | special_nfet_01v8 | 0.36/0.15 | toxe | 0.06146 nm | 0.06146 nm | 3.5% | 0.1 to 9.8% |

### Q_GATE_rise_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X12 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 91.3% | 55.9 to 100.0% |
| X7 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 5.6% | 0.0 to 30.4% |
| X16 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 1.5% | 0.0 to 8.3% |
| X15 | pfet_01v8_hvt | 0.64/0.15 | delvto | 15.8 mV | 17.52 mV | 0.3% | 0.0 to 1.3% |
| X3 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 0.2% | 0.0 to 1.7% |

### Q_GATE_fall_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X3 | nfet_01v8 | 0.65/0.15 | delvto | 31.84 mV | 31.48 mV | 84.8% | 38.3 to 100.0% |
| X10 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 13.8% | 0.0 to 56.5% |
| X4 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 0.7% | 0.0 to 3.1% |
| X12 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 0.2% | 0.0 to 1.2% |
| X2 | special_nfet_01v8 | 0.36/0.15 | vth0 | 14.44 mV | 14.44 mV | 0.1% | 0.0 to 0.4% |

## Second simulation

100 samples of the kit's own mismatch (models with MC_MM_SWITCH=1, one deck a sample, seeds derived from 1, the cell name and the sample index) at slew 86.60 ps and load 8.95 fF. The plain standard deviation of the samples is compared with that of the response; the bound is 35%. Each sample's drawn shifts are read from the deck, and the response evaluated at them gives the last two columns.

| Table | Monte Carlo sigma (ps) | Sensitivity sigma (ps) | Early (ps) | Late (ps) | Error | Within 35% | q at the drawn shifts, sigma (ps) | Correlation of q with the samples |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 9.52 | 9.23 | 9.10 | 9.35 | -3.1% | yes | 9.52 | 1.000 |
| cell_fall | 5.66 | 6.19 | 5.92 | 6.45 | +9.4% | yes | 5.63 | 1.000 |
| rise_transition | 2.50 | 2.38 | 2.26 | 2.49 | -4.9% | yes | 2.50 | 1.000 |
| fall_transition | 1.66 | 1.66 | 1.52 | 1.79 | +0.2% | yes | 1.66 | 0.999 |
| Q_GATE_cell_rise | 9.48 | 9.26 | 8.99 | 9.53 | -2.3% | yes | 9.49 | 0.997 |
| Q_GATE_cell_fall | 7.82 | 7.42 | 7.25 | 7.59 | -5.1% | yes | 7.76 | 1.000 |
| Q_GATE_rise_transition | 2.50 | 2.38 | 2.29 | 2.47 | -4.6% | yes | 2.51 | 0.999 |
| Q_GATE_fall_transition | 1.64 | 1.64 | 1.49 | 1.78 | +0.0% | yes | 1.64 | 0.997 |

The drawn spread of each parameter over the samples, divided by its shift, lies between 0.90 and 1.12 (median 1.01).

## Constraint sigma

Written by `vela --cache build/cache build --cells sky130_fd_sc_hd__dlxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 227efa5. At each point the nominal constraint is searched again in the sensitivity deck from the table's value, and each shifted parameter is searched against the shifted cell's own reference delay, measured in the same deck, by the same search, so that every change is taken against a nominal found the same way. Where the pushout decides, the search is a regula falsi (Illinois) on the output voltage at the pushout limit time, with a secant point within a quarter of the bracket of either end replaced by the midpoint; where the glitch limit decides, it is a bisection. Each search starts from the nominal plus the parameter's change at the previous point of the row, or else its screening estimate, with a bracket of plus or minus 0.5 ps that widens until it holds, and stops when its ends lie within 0.5 ps.

Where the pushout sets the nominal constraint, two transients a shift (the reference and the delay at the nominal constraint) give the signed linear change (delta_delay - 1.1 delta_reference) / slope, with the slope taken across the boundary from the final ends of the nominal search. A parameter whose changes are both below 0.25 ps in size counts as unchanged, as long as the dropped bounds together move the sigma by less than 1%. The signed changes stand in for the search where both are below 0.1 of the point's screened sigma and agree in size within 25% or 0.1 ps. The screen runs at the corners and the centre of each subgrid; the other points either screen too or search every parameter that one of those five kept, whichever the five points' counts make cheaper. At the point of each table with the steepest slope every parameter is also searched, and early and late must agree within 1% of sigma or 0.25 ps.

| Step | Transients |
|---|---|
| nominal search, reference and slope | 187 |
| screening, 2 a shift | 1344 |
| search | 4905 |
| every parameter searched at the check point | 244 |
| all, 36 points, 464 s wall | 6680 |

| Table | Other points | Mode | Transients a point, screen | Transients a point, search | Dropped everywhere | Check point | Early, built / searched (ps) | Late, built / searched (ps) | Limit (ps) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | 4 | screen | 166 | 185 | 11 | (0, 2) | 66.141 / 66.149 | 70.684 / 70.687 | 0.684 | pass |
| setup_fall | 4 | skip | 203 | 168 | 12 | (1, 2) | 25.315 / 25.377 | 27.424 / 27.433 | 0.264 | pass |
| hold_rise | 4 | screen | none | none | 0 | none, every parameter searched | | | |  |
| hold_fall | 4 | screen | none | none | 0 | none, every parameter searched | | | |  |

At 18 of the 36 points the glitch limit or the final state sets the nominal constraint. No output edge exists there, so no parameter is screened (0 screened) and every shift is searched by bisection.

| Table | Subgrid place | Related slew (ps) | Constrained slew (ps) | Nominal (ps) | Set by | Screen | Dropped | Stand-in | Searched | Dropped move of sigma | Early (ps) | Late (ps) | Transients | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rise | (0, 0) | 5.00 | 5.00 | 203.61 | pushout | yes | 13 | 7 | 4 | 0.30% | 6.96 | 7.46 | 154 | 35 |
| setup_rise | (0, 2) | 5.00 | 1500.00 | 293.97 | pushout | yes | 12 | 6 | 6 | 0.00% | 66.14 | 70.68 | 191 | 60 |
| setup_rise | (1, 1) | 309.88 | 309.88 | 181.06 | pushout | yes | 16 | 2 | 6 | 0.06% | 17.44 | 17.75 | 176 | 37 |
| setup_rise | (2, 0) | 1500.00 | 5.00 | 35.41 | pushout | yes | 17 | 4 | 3 | 0.01% | 35.62 | 31.55 | 146 | 45 |
| setup_rise | (2, 2) | 1500.00 | 1500.00 | 106.23 | pushout | yes | 16 | 4 | 4 | 0.00% | 64.84 | 68.32 | 164 | 72 |
| setup_rise | (0, 1) | 5.00 | 309.88 | 264.79 | pushout | yes | 13 | 6 | 5 | 0.05% | 17.27 | 18.07 | 161 | 34 |
| setup_rise | (1, 0) | 309.88 | 5.00 | 121.14 | pushout | yes | 16 | 2 | 6 | 0.25% | 7.45 | 8.05 | 153 | 24 |
| setup_rise | (1, 2) | 309.88 | 1500.00 | 208.49 | pushout | yes | 14 | 3 | 7 | 0.00% | 64.52 | 69.02 | 199 | 60 |
| setup_rise | (2, 1) | 1500.00 | 309.88 | 86.57 | pushout | yes | 17 | 3 | 4 | 0.01% | 37.49 | 33.56 | 156 | 46 |
| setup_fall | (0, 0) | 5.00 | 5.00 | 36.80 | pushout | yes | 16 | 2 | 6 | 0.21% | 7.17 | 6.54 | 165 | 37 |
| setup_fall | (0, 2) | 5.00 | 1500.00 | 412.08 | pushout | yes | 14 | 0 | 10 | 0.02% | 24.07 | 27.00 | 231 | 74 |
| setup_fall | (1, 1) | 309.88 | 309.88 | 28.24 | pushout | yes | 14 | 4 | 6 | 0.10% | 10.19 | 9.80 | 187 | 40 |
| setup_fall | (2, 0) | 1500.00 | 5.00 | -374.82 | pushout | yes | 14 | 6 | 4 | 0.02% | 26.46 | 24.08 | 189 | 58 |
| setup_fall | (2, 2) | 1500.00 | 1500.00 | -8.72 | pushout | yes | 13 | 0 | 11 | 0.01% | 35.63 | 36.26 | 242 | 103 |
| setup_fall | (0, 1) | 5.00 | 309.88 | 156.19 | pushout | no | 12 | 0 | 12 | none | 8.94 | 8.49 | 119 | 28 |
| setup_fall | (1, 0) | 309.88 | 5.00 | -91.91 | pushout | no | 12 | 0 | 12 | none | 9.13 | 8.62 | 156 | 25 |
| setup_fall | (1, 2) | 309.88 | 1500.00 | 280.89 | pushout | no | 12 | 0 | 12 | none | 25.31 | 27.42 | 153 | 47 |
| setup_fall | (2, 1) | 1500.00 | 309.88 | -256.52 | pushout | no | 12 | 0 | 12 | none | 27.05 | 24.93 | 119 | 30 |
| hold_rise | (0, 0) | 5.00 | 5.00 | -192.08 | glitch or final state | no | 0 | 0 | 24 | none | 7.60 | 7.13 | 185 | 43 |
| hold_rise | (0, 2) | 5.00 | 1500.00 | -284.01 | glitch or final state | no | 0 | 0 | 24 | none | 71.86 | 67.06 | 187 | 55 |
| hold_rise | (1, 1) | 309.88 | 309.88 | -164.19 | glitch or final state | no | 0 | 0 | 24 | none | 18.23 | 18.31 | 207 | 42 |
| hold_rise | (2, 0) | 1500.00 | 5.00 | 61.39 | glitch or final state | no | 0 | 0 | 24 | none | 24.48 | 29.85 | 217 | 84 |
| hold_rise | (2, 2) | 1500.00 | 1500.00 | -29.27 | glitch or final state | no | 0 | 0 | 24 | none | 76.35 | 72.62 | 190 | 93 |
| hold_rise | (0, 1) | 5.00 | 309.88 | -254.29 | glitch or final state | no | 0 | 0 | 24 | none | 18.72 | 17.20 | 163 | 31 |
| hold_rise | (1, 0) | 309.88 | 5.00 | -101.52 | glitch or final state | no | 0 | 0 | 24 | none | 7.81 | 8.61 | 193 | 38 |
| hold_rise | (1, 2) | 309.88 | 1500.00 | -192.38 | glitch or final state | no | 0 | 0 | 24 | none | 71.77 | 67.80 | 181 | 39 |
| hold_rise | (2, 1) | 1500.00 | 309.88 | -1.44 | glitch or final state | no | 0 | 0 | 24 | none | 29.30 | 33.43 | 163 | 36 |
| hold_fall | (0, 0) | 5.00 | 5.00 | -22.80 | glitch or final state | no | 0 | 0 | 24 | none | 6.37 | 6.78 | 179 | 38 |
| hold_fall | (0, 2) | 5.00 | 1500.00 | -400.59 | glitch or final state | no | 0 | 0 | 24 | none | 26.89 | 24.86 | 193 | 57 |
| hold_fall | (1, 1) | 309.88 | 309.88 | -15.62 | glitch or final state | no | 0 | 0 | 24 | none | 9.90 | 10.44 | 197 | 38 |
| hold_fall | (2, 0) | 1500.00 | 5.00 | 390.62 | glitch or final state | no | 0 | 0 | 24 | none | 24.16 | 26.91 | 221 | 79 |
| hold_fall | (2, 2) | 1500.00 | 1500.00 | 17.74 | glitch or final state | no | 0 | 0 | 24 | none | 36.49 | 36.54 | 193 | 90 |
| hold_fall | (0, 1) | 5.00 | 309.88 | -143.69 | glitch or final state | no | 0 | 0 | 24 | none | 8.61 | 9.02 | 161 | 25 |
| hold_fall | (1, 0) | 309.88 | 5.00 | 106.74 | glitch or final state | no | 0 | 0 | 24 | none | 8.67 | 8.85 | 189 | 37 |
| hold_fall | (1, 2) | 309.88 | 1500.00 | -269.47 | glitch or final state | no | 0 | 0 | 24 | none | 28.21 | 25.08 | 193 | 49 |
| hold_fall | (2, 1) | 1500.00 | 309.88 | 269.18 | glitch or final state | no | 0 | 0 | 24 | none | 25.64 | 26.86 | 163 | 36 |

### Largest contributors, setup_rise at (0, 0)

| Parameter | Model | W/L (um) | Change at +sigma (ps) | Change at -sigma (ps) | Share of variance |
|---|---|---|---|---|---|
| X16 delvto | pfet_01v8_hvt | 0.42/0.15 | -4.614 | +4.995 | 44.5% |
| X7 delvto | nfet_01v8 | 0.65/0.15 | +4.311 | -4.333 | 35.9% |
| X13 delvto | nfet_01v8 | 0.42/0.15 | +2.488 | -1.529 | 8.6% |
| X15 delvto | pfet_01v8_hvt | 0.64/0.15 | -1.393 | +2.312 | 7.4% |
| X5 delvto | pfet_01v8_hvt | 0.64/0.15 | +1.240 | -0.954 | 2.4% |

### Screened parameters, setup_rise at (0, 0)

| Parameter | Bound at +sigma (ps) | Bound at -sigma (ps) | Estimate at +sigma (ps) | Estimate at -sigma (ps) |
|---|---|---|---|---|
| X0 delvto | 0.024 | 0.022 | +0.024 | -0.022 |
| X1 vth0 | 0.233 | 0.225 | -0.233 | +0.225 |
| X1 voff | 0.081 | 0.034 | -0.081 | +0.034 |
| X2 vth0 | 0.129 | 0.148 | -0.129 | +0.148 |
| X2 voff | 0.056 | 0.031 | -0.056 | +0.031 |
| X2 toxe | 0.164 | 0.195 | -0.164 | +0.195 |
| X3 delvto | 0.047 | 0.058 | -0.047 | +0.058 |
| X4 delvto | 0.087 | 0.100 | +0.087 | -0.100 |
| X6 voff | 0.205 | 0.135 | -0.205 | +0.135 |
| X8 delvto | 0.030 | 0.030 | +0.030 | -0.030 |
| X11 delvto | 0.002 | 0.004 | -0.002 | +0.004 |
| X14 delvto | 0.004 | 0.000 | +0.004 | +0.000 |
| X17 delvto | 0.071 | 0.036 | +0.071 | -0.036 |

### Against Monte Carlo

200 samples of the kit's mismatch, seeds from --seed 1, the cell and the sample index as for the delay samples. Each sample deck measures the delays at the four delay table corners and bisects every validation point from q at the sample's drawn shifts with a bracket of plus or minus 4 ps or a tenth of the point's sigma, whichever is larger (4.0 to 7.5 ps), that widens until it holds. 12448 transients in 1135 s wall with 0 of the 200 sample decks from the result cache, 6.78 transients a bisection, 209 of 1600 bisections widened. The prediction from q lay 1.50 ps from the bisected value in the median, 12.50 ps at most. The bound is 20% of the reference or 2 ps, whichever is larger.

The drawn shifts of the 24 parameters have variance ratios to the kit's sigmas from 0.766 to 1.245, each inside its bounds at 0.1% for the whole run (from 0.589 to 1.563).

| Table | Sigma | Related slew (ns) | Constrained slew (ns) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_falling rise_constraint | early | 0.005 | 0.005 | 6.956 | 7.244 | 0.201 | 6.542 | 0.554 | 0.993 | 2.000 | -4.0% | pass |
| setup_falling rise_constraint | late | 0.005 | 0.005 | 7.462 | 7.662 | 0.188 | 7.765 | 0.537 | 0.993 | 2.000 | -2.6% | pass |
| setup_falling rise_constraint | early | 1.5 | 1.5 | 64.837 | 64.465 | 0.991 | 68.911 | 5.138 | 1.000 | 12.893 | +0.6% | pass |
| setup_falling rise_constraint | late | 1.5 | 1.5 | 68.323 | 70.306 | 0.984 | 69.724 | 4.947 | 1.000 | 14.061 | -2.8% | pass |
| setup_falling fall_constraint | early | 0.005 | 0.005 | 7.169 | 6.797 | 0.194 | 6.585 | 0.466 | 0.993 | 2.000 | +5.5% | pass |
| setup_falling fall_constraint | late | 0.005 | 0.005 | 6.540 | 6.795 | 0.203 | 6.659 | 0.478 | 0.993 | 2.000 | -3.8% | pass |
| setup_falling fall_constraint | early | 1.5 | 1.5 | 35.632 | 36.146 | 0.696 | 35.938 | 2.951 | 0.998 | 7.229 | -1.4% | pass |
| setup_falling fall_constraint | late | 1.5 | 1.5 | 36.255 | 37.132 | 0.676 | 37.943 | 2.823 | 0.998 | 7.426 | -2.4% | pass |
| hold_falling rise_constraint | early | 0.005 | 0.005 | 7.601 | 7.845 | 0.260 | 7.952 | 0.562 | 0.996 | 2.000 | -3.1% | pass |
| hold_falling rise_constraint | late | 0.005 | 0.005 | 7.126 | 6.949 | 0.256 | 6.525 | 0.583 | 0.996 | 2.000 | +2.6% | pass |
| hold_falling rise_constraint | early | 1.5 | 1.5 | 76.352 | 78.004 | 1.189 | 83.553 | 7.029 | 1.000 | 15.601 | -2.1% | pass |
| hold_falling rise_constraint | late | 1.5 | 1.5 | 72.620 | 73.429 | 1.171 | 73.824 | 7.510 | 1.000 | 14.686 | -1.1% | pass |
| hold_falling fall_constraint | early | 0.005 | 0.005 | 6.367 | 6.400 | 0.337 | 6.434 | 0.502 | 0.983 | 2.000 | -0.5% | pass |
| hold_falling fall_constraint | late | 0.005 | 0.005 | 6.782 | 7.289 | 0.338 | 6.798 | 0.515 | 0.983 | 2.000 | -7.0% | pass |
| hold_falling fall_constraint | early | 1.5 | 1.5 | 36.490 | 37.396 | 0.841 | 38.385 | 2.848 | 0.998 | 7.479 | -2.4% | pass |
| hold_falling fall_constraint | late | 1.5 | 1.5 | 36.537 | 36.607 | 0.823 | 36.236 | 2.991 | 0.998 | 7.321 | -0.2% | pass |

The reference resolves early and late at 4.79 standard errors of their difference at 0 of the 8 points, and the order check judges none of them.

| Table | Point | Early - late (ps) | Standard errors | Resolved |
|---|---|---|---|---|
| setup_rise | (0, 0) | -0.42 | -1.15 | no |
| setup_rise | (2, 2) | -5.84 | -3.13 | no |
| setup_fall | (0, 0) | +0.00 | +0.01 | no |
| setup_fall | (2, 2) | -0.99 | -0.75 | no |
| hold_rise | (0, 0) | +0.90 | +1.77 | no |
| hold_rise | (2, 2) | +4.58 | +2.04 | no |
| hold_fall | (0, 0) | -0.89 | -1.36 | no |
| hold_fall | (2, 2) | +0.79 | +0.49 | no |
