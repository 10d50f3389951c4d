# Device variation (vela pelgrom)

Command: `vela pelgrom --device sky130_fd_pr__nfet_01v8 --device sky130_fd_pr__pfet_01v8 --seed 11 --mc 200 --jobs 8`

Commit: 8cb8cf8 with uncommitted changes. Corner tt_025C_1v80, seed 11, 8 parallel ngspice runs, full geometry grid, 200 instances a fit deck, 200 die samples.

## Method

Each deck is an array of instances of one device and geometry that share gate and source, each with its own drain source. A 5 mV DC sweep of the gate at |Vds| = 50 mV gives the constant-current threshold at 100 nA x W/L, an operating point at |Vgs| = |Vds| = Vdd gives Ion, and a 1 MHz AC run at Vgs = Vdd, Vds = 0 gives the gate-to-channel capacitance of each instance. A length change is the capacitance change divided by dC/dL, taken from the nominal deck at L and at L plus or minus 10 nm inside the same bin.

| Part | Source | Deck |
|---|---|---|
| nominal | corner section, no switch | one deck a device, one instance a geometry |
| correlated | process switch of section mc, drawn once a die | one deck a device and die, one instance a geometry; spread across dies |
| uncorrelated | mismatch switch of section tt_mm | one deck a geometry; spread across its instances |

ngspice draws a `.param` that holds AGAUSS anew wherever it is used, so the process section as shipped gives every instance its own process sample. Each die deck therefore takes the process parameters from a separate draw deck (one `.csparam` reference each, one draw) and writes them as plain numbers into its own copy of the parameter files.

| Device | Geometry | sigma(Vth) within one deck, section mc as shipped (mV) | sigma(Vth) across dies, drawn once a die (mV) |
|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.42/0.15 | 4.08 (200 instances) | 4.20 |
| sky130_fd_pr__pfet_01v8 | 0.42/0.15 | 7.10 (200 instances) | 7.81 |
| sky130_fd_pr__pfet_01v8_hvt | 0.42/0.15 | 5.28 (200 instances) | 5.48 |
| sky130_fd_pr__special_nfet_01v8 | 0.36/0.15 | 0.00 (200 instances) | 0.00 |

## Fitted threshold mismatch

sigma(Vth) = A_vt / sqrt(W L) x (1 + a/L)(1 + b/W)(1 + c/(W L)), W and L in um, fitted on sigma by least squares weighted by each sample sigma's standard error sigma / sqrt(2 (n - 1)). The errors are one standard error from the fit's covariance.

| Device | A_vt (mV um) | a (um) | b (um) | c (um2) | chi2 / dof | plain line A_vt (mV um) | plain line intercept (mV2) |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 3.242 +- 0.136 | 0.0500 +- 0.0142 | 0.2390 +- 0.0532 | 0.0665 +- 0.0156 | 24.0 / 21 | 5.136 | -3.13 +- 0.27 |
| sky130_fd_pr__pfet_01v8 | 5.839 +- 0.178 | -0.0114 +- 0.0071 | 0.0061 +- 0.0251 | 0.0003 +- 0.0062 | 15.0 / 20 | 5.566 | 0.45 +- 0.49 |
| sky130_fd_pr__pfet_01v8_hvt | 5.955 +- 0.174 | -0.0185 +- 0.0065 | -0.0201 +- 0.0230 | -0.0031 +- 0.0058 | 23.6 / 22 | 5.156 | 1.46 +- 0.45 |
| sky130_fd_pr__special_nfet_01v8 | 6.016 +- 0.099 | not fitted | not fitted | not fitted | 20.0 / 8 | 5.972 | -6.66 +- 15.37 |

The same form fitted to the sigma of each instance's drawn delvto, the parameter that the sensitivity path shifts and the playback draws:

| Device | A (mV um) | a (um) | b (um) | c (um2) | chi2 / dof |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 3.247 +- 0.137 | 0.0532 +- 0.0141 | 0.2521 +- 0.0529 | 0.0596 +- 0.0144 | 23.0 / 21 |
| sky130_fd_pr__pfet_01v8 | 5.662 +- 0.179 | 0.0045 +- 0.0081 | 0.0162 +- 0.0257 | 0.0001 +- 0.0062 | 16.3 / 20 |
| sky130_fd_pr__pfet_01v8_hvt | 5.727 +- 0.175 | -0.0028 +- 0.0075 | -0.0117 +- 0.0236 | -0.0021 +- 0.0059 | 15.3 / 22 |
| sky130_fd_pr__special_nfet_01v8 | draws no delvto | | | | |

A threshold follows its delvto with the slope in the dVth/ddelvto column of the split below; where that slope is not 1 the two fits differ.

sky130_fd_pr__special_nfet_01v8 is fitted with its area term only: its bins hold W/nf from 0.36 to 0.42 um and L from 0.15 to 0.18 um, which cannot separate three geometry factors. The sensitivity path shifts its three kit terms (vth0, voff, toxe) separately at their own sigmas, listed under the kit's own sigmas below.

## Held-out geometries

Each held-out geometry gets a fresh array of 1000 instances with its own seed under the kit's mismatch, and the fit's prediction must lie within 10% of its sigma(Vth). The playback array runs the same geometry under nominal models, each instance's delvto shifted by AGAUSS of the fitted delvto sigma from the written include, and its sigma(Vth) must lie within 10% of the prediction.

A 1000-sample sigma has a standard error of 2.2%; with the fit's own prediction error the median combined standard error is 2.8%, so the bound is about 3.6 standard errors wide and a correct fit misses it at one geometry or more of the 14 with a probability of about 0.8%.

| Device | Geometry | fit (mV) | 1000 instances (mV) | error | result | playback (mV) | playback against fit | playback against kit | playback delvto drawn / include (mV) | halves r |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.5/0.18 | 35.48 +- 0.78 | 35.41 +- 0.79 | +0.2% | pass | 34.25 | -3.5% pass | -3.3% | 34.03 / 35.06 | +0.098 |
| sky130_fd_pr__nfet_01v8 | 0.8/0.35 | 11.25 +- 0.13 | 11.42 +- 0.26 | -1.5% | pass | 11.53 | +2.5% pass | +1.0% | 11.59 / 11.27 | -0.081 |
| sky130_fd_pr__nfet_01v8 | 1.5/0.2 | 10.48 +- 0.14 | 11.17 +- 0.25 | -6.2% | pass | 10.46 | -0.2% pass | -6.3% | 10.43 / 10.51 | -0.010 |
| sky130_fd_pr__nfet_01v8 | 3/0.7 | 2.67 +- 0.05 | 2.68 +- 0.06 | -0.5% | pass | 2.70 | +1.0% pass | +0.5% | 2.71 / 2.69 | -0.054 |
| sky130_fd_pr__pfet_01v8 | 0.5/0.18 | 18.52 +- 0.44 | 17.28 +- 0.39 | +7.2% | pass | 18.38 | -0.7% pass | +6.4% | 19.94 / 19.98 | -0.043 |
| sky130_fd_pr__pfet_01v8 | 0.8/0.35 | 10.77 +- 0.12 | 10.99 +- 0.25 | -2.0% | pass | 11.18 | +3.8% pass | +1.8% | 11.34 / 11.06 | -0.062 |
| sky130_fd_pr__pfet_01v8 | 1.5/0.2 | 10.10 +- 0.14 | 10.05 +- 0.22 | +0.6% | pass | 10.06 | -0.5% pass | +0.1% | 10.51 / 10.68 | +0.079 |
| sky130_fd_pr__pfet_01v8 | 3/0.7 | 3.97 +- 0.07 | 4.03 +- 0.09 | -1.5% | pass | 4.00 | +0.8% pass | -0.8% | 4.01 / 3.95 | -0.025 |
| sky130_fd_pr__pfet_01v8_hvt | 0.5/0.18 | 16.51 +- 0.36 | 16.58 +- 0.37 | -0.4% | pass | 16.34 | -1.1% pass | -1.4% | 17.89 / 17.92 | -0.015 |
| sky130_fd_pr__pfet_01v8_hvt | 0.8/0.35 | 10.28 +- 0.11 | 10.36 +- 0.23 | -0.8% | pass | 10.80 | +5.0% pass | +4.2% | 10.83 / 10.50 | +0.072 |
| sky130_fd_pr__pfet_01v8_hvt | 1.5/0.2 | 9.64 +- 0.12 | 9.46 +- 0.21 | +1.9% | pass | 10.07 | +4.5% pass | +6.5% | 10.36 / 10.16 | +0.013 |
| sky130_fd_pr__pfet_01v8_hvt | 3/0.7 | 3.97 +- 0.07 | 3.90 +- 0.09 | +1.8% | pass | 3.91 | -1.4% pass | +0.4% | 3.92 / 3.92 | +0.116 |
| sky130_fd_pr__special_nfet_01v8 | 0.38/0.16 | 24.40 +- 0.40 | 24.16 +- 0.54 | +1.0% | pass | 25.43 | +4.2% pass | +5.3% | 24.98 / 24.40 | -0.002 |
| sky130_fd_pr__special_nfet_01v8 | 1.1/0.16 nf=3 | 14.34 +- 0.24 | 13.58 +- 0.30 | +5.6% | pass | 14.28 | -0.4% pass | +5.1% | 14.01 / 14.34 | +0.007 |

The halves r column is the correlation between the thresholds of the first and second 500 instances, for reading only; its 3/sqrt(N) limit is 0.095.

## Split of the variation

Nominal values from the nominal deck; correlated sigma across die samples; uncorrelated sigma across the instances of one fit deck. sigma(Ion) is relative. The length columns give the capacitance length spread as measured and, after `|`, with a quadratic in the instance's own threshold removed. Residuals are of the factor fit and of the plain line, on sigma. Alpha is the slope of ln(Ion) against ln(Vdd - Vth) over the instances of the fit deck, and dVth/ddelvto the slope of each instance's threshold against its drawn delvto.

### sky130_fd_pr__nfet_01v8

| W/L (um) | Vth (mV) | Ion (uA) | sigma Vth corr. (mV) | sigma Vth unc. (mV) | sigma Ion corr. | sigma Ion unc. | sigma L corr. (pm) | sigma L unc. (pm) | residual factor / plain | alpha | dVth/ddelvto |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 701.1 | 185.4 | 4.20 | 56.29 | 2.77% | 7.56% | 19.6 \| 8.1 | 189.3 \| 0.6 | -1.4% / -63.8% | 1.483 | 1.022 |
| 0.42/0.25 | 599.5 | 159.4 | 0.96 | 28.76 | 2.17% | 4.01% | 31.2 \| 1.7 | 169.9 \| 0.1 | +6.9% / -45.2% | 1.686 | 1.003 |
| 0.42/0.5 | 591.7 | 91.8 | 1.28 | 15.42 | 2.29% | 2.41% | 123.0 \| 19.5 | 202.8 \| 0.2 | +4.2% / -28.2% | 1.890 | 0.994 |
| 0.42/1 | 555.9 | 56.7 | 0.69 | 9.88 | 2.26% | 1.66% | 112.5 \| 2.5 | 251.2 \| 0.4 | -3.3% / -21.8% | 2.097 | 0.992 |
| 0.64/0.15 | 694.1 | 290.8 | 4.72 | 34.05 | 2.24% | 4.44% | 1.6 \| 0.8 | 116.1 \| 0.1 | -4.8% / -51.6% | 1.439 | 1.012 |
| 0.64/0.25 | 619.7 | 227.6 | 0.92 | 18.83 | 1.32% | 2.69% | 31.8 \| 4.9 | 113.2 \| 0.1 | +0.4% / -32.5% | 1.688 | 1.000 |
| 0.64/0.5 | 594.8 | 139.8 | 0.50 | 10.86 | 1.74% | 1.76% | 24.3 \| 3.0 | 152.7 \| 0.2 | -3.7% / -18.0% | 1.952 | 0.991 |
| 0.64/1 | 559.3 | 79.4 | 0.83 | 6.55 | 1.63% | 1.09% | 67.5 \| 8.3 | 175.9 \| 0.4 | -1.5% / -5.7% | 2.070 | 0.997 |
| 0.65/0.15 | 693.7 | 296.2 | 4.58 | 32.73 | 2.22% | 4.24% | 2.0 \| 0.7 | 110.9 \| 0.1 | -2.7% / -50.0% | 1.436 | 1.011 |
| 1/0.15 | 694.1 | 476.9 | 2.32 | 20.64 | 2.07% | 2.58% | 13.2 \| 3.3 | 70.8 \| 0.1 | -3.3% / -36.3% | 1.383 | 1.006 |
| 1/0.25 | 652.3 | 335.4 | 1.54 | 10.93 | 1.22% | 1.60% | 19.3 \| 3.9 | 62.1 \| 0.1 | +11.7% / -7.4% | 1.683 | 1.002 |
| 1/0.5 | 601.2 | 220.6 | 0.63 | 6.85 | 1.20% | 1.09% | 7.3 \| 7.0 | 93.3 \| 0.2 | +3.4% / +2.9% | 1.910 | 0.991 |
| 1/1 | 560.5 | 126.0 | 0.57 | 4.76 | 1.15% | 0.79% | 19.2 \| 14.6 | 134.2 \| 0.5 | -5.5% / +1.3% | 2.066 | 0.996 |
| 2/0.15 | 677.4 | 988.1 | 0.43 | 10.80 | 1.77% | 1.30% | 3.0 \| 1.9 | 36.1 \| 0.1 | -0.1% / -14.8% | 1.350 | 1.005 |
| 2/0.15 nf=2 | 694.1 | 953.8 | 2.32 | 10.94 | 2.07% | 1.37% | 13.2 \| 3.3 | 37.6 \| 0.1 | -1.4% / -15.8% | 1.383 | 1.006 |
| 2/0.25 | 647.5 | 692.5 | 1.19 | 7.06 | 0.85% | 1.03% | 13.9 \| 1.6 | 41.9 \| 0.1 | -1.1% / -0.2% | 1.677 | 0.987 |
| 2/0.5 | 595.6 | 454.4 | 0.31 | 3.88 | 0.70% | 0.63% | 4.0 \| 3.8 | 51.9 \| 0.2 | +9.7% / +24.3% | 1.942 | 0.992 |
| 2/0.5 nf=2 | 601.2 | 441.1 | 0.63 | 3.88 | 1.20% | 0.62% | 7.3 \| 7.0 | 52.8 \| 0.2 | +9.8% / +24.3% | 1.909 | 0.991 |
| 2/1 | 557.8 | 265.0 | 0.25 | 3.03 | 0.60% | 0.50% | 15.5 \| 15.5 | 83.3 \| 0.5 | -8.0% / +4.7% | 2.058 | 0.996 |
| 5/0.15 | 670.9 | 2539.7 | 0.60 | 5.59 | 2.83% | 0.69% | 0.4 \| 0.0 | 18.6 \| 0.1 | +1.8% / +1.2% | 1.384 | 0.974 |
| 5/0.25 | 643.8 | 1765.6 | 1.47 | 3.94 | 0.72% | 0.55% | 20.2 \| 1.9 | 23.9 \| 0.1 | -2.6% / +7.6% | 1.626 | 0.982 |
| 5/0.25 nf=4 | 649.3 | 1695.5 | 1.35 | 3.94 | 1.03% | 0.58% | 17.2 \| 2.8 | 22.7 \| 0.1 | -2.5% / +7.7% | 1.682 | 0.997 |
| 5/0.5 | 587.1 | 1173.1 | 0.10 | 2.28 | 0.61% | 0.36% | 18.8 \| 18.2 | 32.3 \| 0.2 | +6.2% / +19.2% | 1.931 | 0.994 |
| 5/1 | 555.7 | 689.6 | 0.10 | 1.66 | 0.33% | 0.29% | 5.0 \| 4.9 | 43.0 \| 0.4 | -2.6% / -11.8% | 2.154 | 0.993 |
| 5/1 nf=4 | 559.1 | 642.3 | 0.44 | 1.67 | 0.92% | 0.28% | 16.3 \| 15.0 | 46.6 \| 0.5 | -3.5% / -12.6% | 2.059 | 0.998 |

sigma(L)^2 against 1/W from the capacitance as measured: A_L^2 = 0.00605 +- 0.0002 nm2 um (A_L = 0.0778 nm um^0.5), not consistent with zero at two standard errors. That spread follows each instance's own threshold, which moves the inversion charge: with a quadratic in the threshold removed, what is left is below 0.6 pm at every geometry (A_L^2 = 5.6e-09 +- 4e-10 nm2 um, a deterministic remainder of the fit rather than sampling noise), so the capacitance shows no length mismatch of its own, as expected of a kit whose mismatch sections carry no local length term. The correlated capacitance length spread stays below 123 pm against the 1.5 nm sigma of sw_polycd, because the capacitance length offset dlc is a constant of the model cards; sw_polycd moves lint, which shows in the correlated Vth and Ion columns instead.

Alpha, median over the geometries: 1.688 (range 1.350 to 2.154), beside the 1.3 of equation (1) of A Wide Range Spatial Frequency Analysis of Intra-Die Variations with 4-mm 4000 x 1 Transistor Arrays in 90nm CMOS (section III), as a comparison only.

![sky130_fd_pr__nfet_01v8](pelgrom_nfet_01v8.png)

### sky130_fd_pr__pfet_01v8

| W/L (um) | Vth (mV) | Ion (uA) | sigma Vth corr. (mV) | sigma Vth unc. (mV) | sigma Ion corr. | sigma Ion unc. | sigma L corr. (pm) | sigma L unc. (pm) | residual factor / plain | alpha | dVth/ddelvto |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 744.6 | 75.9 | 7.81 | 21.08 | 3.28% | 3.40% | 75.0 \| 40.7 | 85.5 \| 0.1 | +4.0% / +5.3% | 1.700 | 0.918 |
| 0.42/0.25 | 834.9 | 41.8 | 2.21 | 17.86 | 1.18% | 3.67% | 131.4 \| 131.4 | 134.8 \| 0.1 | -2.0% / -3.8% | 1.979 | 0.934 |
| 0.42/0.5 | 884.4 | 23.1 | 1.32 | 13.14 | 1.88% | 2.87% | 43.6 \| 6.0 | 287.2 \| 0.2 | -3.7% / -7.4% | 2.004 | 0.980 |
| 0.42/1 | 916.0 | 11.6 | 1.22 | 8.88 | 2.13% | 2.02% | 177.8 \| 26.5 | 422.8 \| 0.5 | +1.8% / -3.0% | 2.017 | 0.995 |
| 0.64/0.15 | 744.9 | 119.5 | 8.78 | 17.81 | 3.47% | 2.53% | 59.2 \| 10.8 | 61.5 \| 0.0 | -1.0% / +0.9% | 1.500 | 0.908 |
| 0.64/0.25 | 866.1 | 57.7 | 3.05 | 14.70 | 2.00% | 3.06% | 110.7 \| 110.9 | 114.8 \| 0.1 | -4.1% / -5.2% | 1.942 | 0.957 |
| 0.64/0.5 | 905.2 | 32.1 | 0.89 | 9.61 | 1.40% | 2.14% | 39.2 \| 38.2 | 212.2 \| 0.2 | +6.1% / +2.6% | 1.990 | 0.984 |
| 0.64/1 | 933.5 | 16.3 | 0.32 | 7.01 | 1.41% | 1.65% | 101.0 \| 95.4 | 331.3 \| 0.5 | +4.0% / -0.2% | 2.045 | 0.991 |
| 1/0.15 | 766.2 | 183.0 | 7.30 | 13.67 | 1.77% | 1.77% | 103.6 \| 14.3 | 45.3 \| 0.0 | +2.8% / +5.3% | 1.340 | 0.906 |
| 1/0.25 | 864.4 | 96.8 | 3.14 | 11.54 | 2.02% | 2.22% | 42.8 \| 13.8 | 112.8 \| 0.1 | -2.7% / -3.3% | 1.792 | 0.980 |
| 1/0.5 | 928.8 | 47.2 | 0.88 | 8.30 | 1.14% | 1.89% | 36.8 \| 31.9 | 191.1 \| 0.2 | -2.1% / -4.8% | 1.987 | 0.997 |
| 1/1 | 957.5 | 23.1 | 0.29 | 5.96 | 1.16% | 1.38% | 9.9 \| 9.8 | 303.2 \| 0.5 | -2.5% / -5.9% | 1.957 | 1.005 |
| 2/0.15 | 792.4 | 370.5 | 7.81 | 10.73 | 1.97% | 1.41% | 97.5 \| 5.8 | 39.7 \| 0.0 | -7.8% / -5.0% | 1.323 | 0.921 |
| 2/0.15 nf=2 | 766.2 | 365.9 | 7.30 | 10.13 | 1.77% | 1.31% | 103.6 \| 14.3 | 33.6 \| 0.0 | -2.3% / +0.6% | 1.341 | 0.907 |
| 2/0.25 | 895.9 | 192.3 | 3.19 | 7.46 | 1.69% | 1.51% | 64.9 \| 1.4 | 69.7 \| 0.1 | +6.1% / +6.0% | 1.836 | 0.973 |
| 2/0.5 | 964.5 | 89.0 | 0.93 | 5.64 | 0.87% | 1.32% | 11.6 \| 9.9 | 141.4 \| 0.2 | +1.6% / -0.5% | 1.959 | 0.998 |
| 2/0.5 nf=2 | 928.8 | 94.4 | 0.88 | 5.51 | 1.14% | 1.26% | 36.8 \| 31.9 | 127.1 \| 0.2 | +3.9% / +1.8% | 1.987 | 0.997 |
| 2/1 | 993.9 | 43.4 | 0.36 | 4.30 | 0.57% | 1.09% | 2.6 \| 2.0 | 223.6 \| 0.5 | -4.8% / -7.2% | 2.038 | 1.000 |
| 5/0.15 | 811.1 | 950.6 | 8.14 | 5.76 | 3.24% | 0.79% | 96.8 \| 1.9 | 22.3 \| 0.0 | +8.3% / +12.1% | 1.359 | 0.925 |
| 5/0.25 | 921.7 | 478.2 | 3.11 | 5.09 | 1.49% | 1.06% | 72.6 \| 3.5 | 48.0 \| 0.1 | -1.9% / -1.3% | 1.827 | 0.971 |
| 5/0.25 nf=4 | 877.2 | 481.5 | 3.16 | 4.98 | 1.85% | 0.98% | 51.3 \| 5.9 | 47.7 \| 0.1 | +0.2% / +0.9% | 1.813 | 0.977 |
| 5/0.5 | 987.2 | 217.8 | 0.89 | 3.73 | 0.73% | 0.89% | 6.4 \| 3.0 | 98.1 \| 0.3 | -3.2% / -4.0% | 1.944 | 0.997 |
| 5/1 | 1017.5 | 102.7 | 0.35 | 2.48 | 0.42% | 0.63% | 19.6 \| 6.3 | 137.0 \| 0.5 | +4.2% / +4.0% | 1.984 | 1.005 |
| 5/1 nf=4 | 972.0 | 115.0 | 0.32 | 2.61 | 0.82% | 0.63% | 6.4 \| 5.7 | 134.2 \| 0.5 | -1.1% / -1.4% | 2.008 | 1.004 |

sigma(L)^2 against 1/W from the capacitance as measured: A_L^2 = 0.00297 +- 0.00015 nm2 um (A_L = 0.0545 nm um^0.5), not consistent with zero at two standard errors. That spread follows each instance's own threshold, which moves the inversion charge: with a quadratic in the threshold removed, what is left is below 0.5 pm at every geometry (A_L^2 = 8e-10 +- 1e-10 nm2 um, a deterministic remainder of the fit rather than sampling noise), so the capacitance shows no length mismatch of its own, as expected of a kit whose mismatch sections carry no local length term. The correlated capacitance length spread stays below 178 pm against the 1.5 nm sigma of sw_polycd, because the capacitance length offset dlc is a constant of the model cards; sw_polycd moves lint, which shows in the correlated Vth and Ion columns instead.

Alpha, median over the geometries: 1.950 (range 1.323 to 2.045), beside the 1.3 of equation (1) of A Wide Range Spatial Frequency Analysis of Intra-Die Variations with 4-mm 4000 x 1 Transistor Arrays in 90nm CMOS (section III), as a comparison only.

![sky130_fd_pr__pfet_01v8](pelgrom_pfet_01v8.png)

### sky130_fd_pr__pfet_01v8_hvt

| W/L (um) | Vth (mV) | Ion (uA) | sigma Vth corr. (mV) | sigma Vth unc. (mV) | sigma Ion corr. | sigma Ion unc. | sigma L corr. (pm) | sigma L unc. (pm) | residual factor / plain | alpha | dVth/ddelvto |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 869.7 | 55.4 | 5.48 | 19.36 | 2.11% | 3.60% | 19.8 \| 4.2 | 96.5 \| 0.1 | -2.6% / +6.3% | 1.725 | 0.902 |
| 0.42/0.25 | 912.3 | 39.5 | 2.48 | 14.86 | 1.60% | 3.45% | 73.0 \| 28.4 | 136.8 \| 0.1 | +5.9% / +7.4% | 2.064 | 0.925 |
| 0.42/0.5 | 968.5 | 18.8 | 60.60 | 11.59 | 31.91% | 2.81% | 116.7 \| 110.7 | 340.8 \| 0.3 | +1.3% / -2.4% | 2.020 | 0.987 |
| 0.42/1 | 990.0 | 9.5 | 0.55 | 8.66 | 1.96% | 2.18% | 219.1 \| 59.7 | 505.3 \| 0.6 | -1.5% / -7.0% | 2.041 | 0.998 |
| 0.64/0.15 | 868.0 | 85.2 | 6.39 | 15.98 | 2.43% | 2.86% | 17.0 \| 6.9 | 79.3 \| 0.0 | -1.1% / +4.4% | 1.666 | 0.902 |
| 0.64/0.25 | 952.3 | 50.8 | 2.55 | 13.02 | 1.82% | 2.87% | 90.5 \| 89.4 | 134.3 \| 0.1 | +0.6% / -0.5% | 1.864 | 0.966 |
| 0.64/0.5 | 988.8 | 26.4 | 0.90 | 10.38 | 1.34% | 2.54% | 41.4 \| 39.9 | 297.2 \| 0.3 | -6.3% / -11.4% | 1.983 | 1.003 |
| 0.64/1 | 1013.3 | 13.0 | 0.42 | 6.72 | 1.25% | 1.72% | 38.3 \| 31.8 | 356.5 \| 0.5 | +4.9% / -2.4% | 2.012 | 1.000 |
| 0.75/0.15 | 877.6 | 100.5 | 5.49 | 14.18 | 1.93% | 2.53% | 5.5 \| 5.3 | 71.3 \| 0.0 | +4.0% / +8.8% | 1.647 | 0.906 |
| 0.84/0.15 | 885.2 | 112.7 | 4.90 | 13.33 | 1.59% | 2.39% | 9.3 \| 4.4 | 67.8 \| 0.0 | +5.1% / +9.3% | 1.636 | 0.909 |
| 1/0.15 | 897.0 | 133.7 | 4.16 | 13.69 | 1.21% | 2.45% | 20.7 \| 1.0 | 70.4 \| 0.0 | -5.5% / -2.3% | 1.619 | 0.912 |
| 1/0.25 | 958.4 | 79.2 | 3.02 | 11.80 | 1.99% | 2.48% | 34.0 \| 10.9 | 146.3 \| 0.1 | -9.5% / -12.0% | 1.768 | 0.996 |
| 1/0.5 | 1010.5 | 38.7 | 0.88 | 7.57 | 0.98% | 1.89% | 9.8 \| 6.1 | 204.5 \| 0.2 | +4.3% / -2.4% | 1.969 | 1.000 |
| 1/1 | 1031.7 | 18.9 | 0.29 | 5.88 | 0.95% | 1.52% | 72.0 \| 72.0 | 327.7 \| 0.5 | -2.9% / -9.9% | 1.990 | 1.007 |
| 2/0.15 | 914.9 | 272.0 | 3.80 | 9.29 | 0.67% | 1.68% | 16.8 \| 0.8 | 49.9 \| 0.0 | +0.5% / +2.1% | 1.600 | 0.914 |
| 2/0.15 nf=2 | 898.2 | 266.9 | 4.16 | 8.57 | 1.22% | 1.54% | 20.7 \| 1.0 | 44.4 \| 0.0 | +9.0% / +10.8% | 1.622 | 0.913 |
| 2/0.25 | 987.1 | 157.5 | 2.81 | 8.27 | 1.91% | 1.79% | 43.2 \| 0.7 | 96.3 \| 0.1 | -7.3% / -10.7% | 1.758 | 0.992 |
| 2/0.5 | 1033.8 | 73.1 | 0.90 | 5.66 | 0.83% | 1.43% | 25.0 \| 9.0 | 174.1 \| 0.3 | -0.1% / -6.5% | 1.937 | 0.991 |
| 2/0.5 nf=2 | 1010.9 | 77.4 | 0.88 | 5.81 | 0.98% | 1.45% | 9.9 \| 6.1 | 156.8 \| 0.2 | -2.6% / -8.9% | 1.969 | 1.000 |
| 2/1 | 1062.6 | 35.3 | 0.38 | 3.93 | 0.60% | 1.06% | 20.3 \| 20.0 | 243.1 \| 0.6 | +3.9% / -2.3% | 1.995 | 1.006 |
| 5/0.15 | 926.1 | 693.7 | 3.57 | 5.79 | 3.12% | 1.05% | 22.2 \| 15.6 | 32.5 \| 0.0 | +3.2% / +4.9% | 1.586 | 0.913 |
| 5/0.25 | 1004.3 | 396.6 | 3.02 | 5.15 | 1.64% | 1.16% | 66.9 \| 4.5 | 56.2 \| 0.1 | -4.9% / -7.5% | 1.791 | 0.985 |
| 5/0.25 nf=4 | 970.8 | 393.4 | 2.96 | 5.11 | 1.94% | 1.09% | 37.2 \| 4.9 | 61.7 \| 0.1 | -4.1% / -6.7% | 1.765 | 0.994 |
| 5/0.5 | 1061.9 | 180.8 | 0.81 | 3.50 | 0.73% | 0.94% | 25.9 \| 12.7 | 99.1 \| 0.3 | +3.2% / -0.5% | 1.988 | 1.001 |
| 5/1 | 1084.6 | 85.7 | 0.32 | 2.59 | 0.41% | 0.73% | 23.7 \| 9.0 | 167.9 \| 0.7 | +0.4% / +0.5% | 2.010 | 1.012 |
| 5/1 nf=4 | 1044.4 | 92.1 | 0.36 | 2.41 | 0.81% | 0.64% | 48.2 \| 46.9 | 140.2 \| 0.5 | +7.8% / +7.9% | 1.993 | 1.007 |

sigma(L)^2 against 1/W from the capacitance as measured: A_L^2 = 0.00421 +- 0.00021 nm2 um (A_L = 0.0649 nm um^0.5), not consistent with zero at two standard errors. That spread follows each instance's own threshold, which moves the inversion charge: with a quadratic in the threshold removed, what is left is below 0.7 pm at every geometry (A_L^2 = 5.6e-10 +- 1e-10 nm2 um, a deterministic remainder of the fit rather than sampling noise), so the capacitance shows no length mismatch of its own, as expected of a kit whose mismatch sections carry no local length term. The correlated capacitance length spread stays below 219 pm against the 1.5 nm sigma of sw_polycd, because the capacitance length offset dlc is a constant of the model cards; sw_polycd moves lint, which shows in the correlated Vth and Ion columns instead.

Alpha, median over the geometries: 1.900 (range 1.586 to 2.064), beside the 1.3 of equation (1) of A Wide Range Spatial Frequency Analysis of Intra-Die Variations with 4-mm 4000 x 1 Transistor Arrays in 90nm CMOS (section III), as a comparison only.

![sky130_fd_pr__pfet_01v8_hvt](pelgrom_pfet_01v8_hvt.png)

### sky130_fd_pr__special_nfet_01v8

| W/L (um) | Vth (mV) | Ion (uA) | sigma Vth corr. (mV) | sigma Vth unc. (mV) | sigma Ion corr. | sigma Ion unc. | sigma L corr. (pm) | sigma L unc. (pm) | residual factor / plain | alpha | dVth/ddelvto |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.36/0.15 | 667.1 | 184.0 | 0.00 | 28.64 | 0.00% | 3.21% | 0.0 \| 0.0 | 2064.7 \| 1669.1 | -9.6% / -10.7% | 1.018 |  |
| 0.36/0.17 | 689.1 | 154.2 | 0.00 | 22.61 | 0.00% | 3.13% | 0.0 \| 0.0 | 2065.1 \| 1572.5 | +7.5% / +6.1% | 1.337 |  |
| 0.39/0.15 | 668.8 | 198.3 | 0.00 | 26.19 | 0.00% | 2.85% | 0.0 \| 0.0 | 1947.8 \| 1718.8 | -5.0% / -6.2% | 0.813 |  |
| 0.41/0.15 | 690.5 | 197.7 | 0.00 | 24.65 | 0.00% | 2.93% | 0.0 \| 0.0 | 1963.2 \| 1624.9 | -1.6% / -2.9% | 0.948 |  |
| 0.41/0.17 | 678.9 | 177.6 | 0.00 | 20.66 | 0.00% | 2.98% | 0.0 \| 0.0 | 2005.0 \| 1480.5 | +10.3% / +8.8% | 1.427 |  |
| 0.72/0.15 nf=2 | 667.1 | 368.0 | 0.00 | 20.28 | 0.00% | 2.40% | 0.0 \| 0.0 | 1502.2 \| 1198.2 | -9.7% / -11.3% | 1.093 |  |
| 0.82/0.17 nf=2 | 678.9 | 355.3 | 0.00 | 14.61 | 0.00% | 2.06% | 0.0 \| 0.0 | 1389.8 \| 1046.5 | +10.3% / +8.0% | 1.387 |  |
| 1.44/0.15 nf=4 | 667.1 | 736.0 | 0.00 | 12.98 | 0.00% | 1.50% | 0.0 \| 0.0 | 990.6 \| 828.8 | -0.3% / -3.0% | 0.924 |  |
| 1.64/0.17 nf=4 | 678.9 | 710.5 | 0.00 | 11.06 | 0.00% | 1.53% | 0.0 \| 0.0 | 910.7 \| 731.1 | +3.0% / -0.4% | 1.350 |  |

sigma(L)^2 against 1/W from the capacitance as measured: A_L^2 = 1.63 +- 0.094 nm2 um (A_L = 1.28 nm um^0.5), not consistent with zero at two standard errors. The kit varies this device's toxe in its model card, which changes the inversion capacitance directly: with a quadratic in the threshold removed the spread is still up to 1719 pm (A_L^2 = 1.01 +- 0.061 nm2 um), the toxe term read as a length, not a length term. Its model has no process terms, so its correlated columns are zero.

Alpha, median over the geometries: 1.093 (range 0.813 to 1.427), beside the 1.3 of equation (1) of A Wide Range Spatial Frequency Analysis of Intra-Die Variations with 4-mm 4000 x 1 Transistor Arrays in 90nm CMOS (section III), as a comparison only.

![sky130_fd_pr__special_nfet_01v8](pelgrom_special_nfet_01v8.png)

## The kit's own sigmas at the cells' geometries

10 decks of 1000 instances with their own seeds at each distinct geometry of the extracted cells. delvto is the drawn instance parameter of nfet_01v8 and pfet_01v8_hvt; vth0, voff and toxe are the drawn parameters of the special nfet's model card in use. The values are stored in build/pelgrom/tt_025C_1v80/kit_sigma.json for the Monte Carlo control variate.

| Device | W/L (um) | cells | sigma Vth (mV) | sigma delvto (mV) | sigma vth0 (mV) | sigma voff (mV) | sigma toxe (pm) |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.42/0.15 | 6 | 56.82 +- 0.40 | 55.59 |  |  |  |
| sky130_fd_pr__nfet_01v8 | 0.64/0.15 | 4 | 32.88 +- 0.23 | 32.51 |  |  |  |
| sky130_fd_pr__nfet_01v8 | 0.65/0.15 | 6 | 32.40 +- 0.23 | 32.05 |  |  |  |
| sky130_fd_pr__pfet_01v8_hvt | 0.42/0.15 | 6 | 19.81 +- 0.14 | 21.96 |  |  |  |
| sky130_fd_pr__pfet_01v8_hvt | 0.64/0.15 | 6 | 15.81 +- 0.11 | 17.53 |  |  |  |
| sky130_fd_pr__pfet_01v8_hvt | 0.75/0.15 | 3 | 15.02 +- 0.11 | 16.58 |  |  |  |
| sky130_fd_pr__pfet_01v8_hvt | 0.84/0.15 | 1 | 14.11 +- 0.10 | 15.52 |  |  |  |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 6 | 12.91 +- 0.09 | 14.14 |  |  |  |
| sky130_fd_pr__special_nfet_01v8 | 0.36/0.15 | 5 | 26.96 +- 0.19 |  | 14.46 | 29.85 | 61.32 |
| sky130_fd_pr__special_nfet_01v8 | 0.39/0.15 | 1 | 25.93 +- 0.18 |  | 13.80 | 28.99 | 58.65 |

## Cost

Wall times with 8 parallel ngspice runs on a machine shared with other runs; a cached deck is read from the result cache. The last column is wall time times parallel runs over the decks simulated, an upper bound on the core-seconds a deck.

| Stage | decks | cached | wall (s) | core-s a deck |
|---|---|---|---|---|
| nominal | 4 | 0 | 1.4 | 2.76 |
| die draws | 200 | 0 | 3.7 | 0.15 |
| die decks | 800 | 0 | 39.0 | 0.39 |
| fit decks | 84 | 0 | 18.5 | 1.76 |
| process section as shipped | 4 | 0 | 0.7 | 1.47 |
| held-out checks | 28 | 0 | 33.9 | 9.69 |
| kit sigmas | 100 | 0 | 116.6 | 9.33 |
| total | 1220 | 0 | 241.7 |  |
