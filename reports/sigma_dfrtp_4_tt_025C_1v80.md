# Delay and transition sigma of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80

Written by `vela char --cells cells/seq6.txt --netlist extracted --sigma sens --sigma mc --mc 200 --seed 1 --corner tt_025C_1v80 -o out --fit reports/pelgrom/tt_025C_1v80/fit.json --rows reports/validation --reports reports --jobs 8` at commit 4c6dd0a, from the netlist build/extracted/sky130_fd_sc_hd__dfrtp_4.spice and the fit reports/pelgrom/tt_025C_1v80/fit.json (sha256 b345d01c5567).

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
| sensitivity, 7 x 7 grid | 14 | 8428 | 1386 |
| kit mismatch Monte Carlo, one point | 100 | 200 | 15 |

0 of the 14 sensitivity decks and 0 of the 100 Monte Carlo decks came from the result cache.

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

Share of the response variance, s_k^2 x_k^2 + c_k^2 x_k^4 / 2 over the sum with x_k the shift, of the five largest parameters of each table: the mean over the 49 points and the range.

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
| X15 | nfet_01v8 | 0.42/0.15 | delvto | 55.52 mV | 54.31 mV | 17.5% | 0.0 to 32.8% |
| X21 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 9.4% | 0.1 to 25.0% |
| X6 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 9.4% | 0.2 to 25.0% |
| X9 | pfet_01v8_hvt | 1/0.15 | delvto | 12.94 mV | 14.17 mV | 9.4% | 0.2 to 25.0% |

### fall_transition

| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |
|---|---|---|---|---|---|---|---|
| X20 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 67.7% | 0.7 to 95.2% |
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
| X24 | pfet_01v8_hvt | 0.42/0.15 | delvto | 18.84 mV | 20.89 mV | 42.2% | 0.0 to 81.4% |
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
