# Delay and transition sigma of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80

Written by `vela char --cells cells/seq6.txt --netlist extracted --sigma sens --sigma mc --mc 200 --seed 1 --corner tt_025C_1v80 -o out --fit reports/pelgrom/tt_025C_1v80/fit.json --rows reports/validation --reports reports --jobs 8` at commit ad9eb0a with uncommitted changes, from the netlist build/extracted/sky130_fd_sc_hd__dfxtp_1.spice and the fit reports/pelgrom/tt_025C_1v80/fit.json (sha256 b345d01c5567).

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
| sensitivity, 7 x 7 grid | 7 | 3234 | 2 |
| kit mismatch Monte Carlo, one point | 100 | 100 | 1 |

7 of the 7 sensitivity decks and 100 of the 100 Monte Carlo decks came from the result cache.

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

Share of the response variance, s_k^2 x_k^2 + c_k^2 x_k^4 / 2 over the sum with x_k the shift, of the five largest parameters of each table: the mean over the 49 points and the range.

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
