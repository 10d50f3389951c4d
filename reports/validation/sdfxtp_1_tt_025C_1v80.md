# Sigma against Monte Carlo at tt_025C_1v80

Written by `vela --cache build/cache build --cells sdfxtp_1 edfxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 42805fa. Each sample is one ngspice deck of the extracted cell with the corner's mismatch models (MC_MM_SWITCH=1), its seed derived from --seed, the cell and the sample index; it measures every delay and transition at the four corners of the tables and records each drawn delvto less its nominal and each drawn vth0, voff and toxe of special_nfet_01v8 less its nominal.

The reference is the sensitivity path's quadratic response q under the kit's own sigmas (reports/pelgrom/tt_025C_1v80/kit_sigma.json, sha256 ded10e21a03f) plus the plain semi-deviation of the samples less that of q at their recorded shifts. Standard errors are bootstrap over the samples (2000 resamples, seed 20261223), with the kit sigmas' own error added. The correlation of q at the recorded shifts with the measured values shows how much of the sampling error the control removes. The bound is 20% of the reference or 1 ps, whichever is larger.

## sdfxtp_1

200 samples, --seed 1, 800 transients in 110 s wall (vela montecarlo).

### Recorded shifts

Variance ratio mean(x^2) / kit sigma^2, bounds at 0.1% for the whole run divided among 612 tested parameters.

| Parameter | Model | W/L (um) | Kit sigma | Drawn rms | Variance ratio | Bounds | Result |
|---|---|---|---|---|---|---|---|
| X0 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 18.95 mV | 1.170 | 0.589 to 1.563 | pass |
| X1 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 22.11 mV | 1.014 | 0.589 to 1.563 | pass |
| X2 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.42 mV | 0.988 | 0.589 to 1.563 | pass |
| X3 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 14.49 mV | 1.004 | 0.589 to 1.563 | pass |
| X3 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 28.85 mV | 0.934 | 0.589 to 1.563 | pass |
| X3 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.05994 nm | 0.955 | 0.589 to 1.563 | pass |
| X4 delvto | nfet_01v8 | 0.64/0.15 | 32.51 mV | 33.3 mV | 1.050 | 0.589 to 1.563 | pass |
| X5 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 14.01 mV | 0.982 | 0.589 to 1.563 | pass |
| X6 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 18.19 mV | 1.077 | 0.589 to 1.563 | pass |
| X7 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 13.88 mV | 0.964 | 0.589 to 1.563 | pass |
| X8 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.08 mV | 0.950 | 0.589 to 1.563 | pass |
| X9 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.73 mV | 1.023 | 0.589 to 1.563 | pass |
| X10 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 20.38 mV | 0.861 | 0.589 to 1.563 | pass |
| X11 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 57.95 mV | 1.087 | 0.589 to 1.563 | pass |
| X12 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 21.29 mV | 0.940 | 0.589 to 1.563 | pass |
| X13 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 31.75 mV | 0.982 | 0.589 to 1.563 | pass |
| X14 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 14.06 mV | 0.945 | 0.589 to 1.563 | pass |
| X14 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 29.9 mV | 1.003 | 0.589 to 1.563 | pass |
| X14 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.06257 nm | 1.041 | 0.589 to 1.563 | pass |
| X15 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 22.19 mV | 1.021 | 0.589 to 1.563 | pass |
| X16 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 55.8 mV | 1.008 | 0.589 to 1.563 | pass |
| X17 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 58.28 mV | 1.099 | 0.589 to 1.563 | pass |
| X18 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 55.75 mV | 1.006 | 0.589 to 1.563 | pass |
| X19 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 57.42 mV | 1.067 | 0.589 to 1.563 | pass |
| X20 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 14.47 mV | 1.001 | 0.589 to 1.563 | pass |
| X20 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 29.93 mV | 1.005 | 0.589 to 1.563 | pass |
| X20 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.05962 nm | 0.945 | 0.589 to 1.563 | pass |
| X21 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.72 mV | 1.022 | 0.589 to 1.563 | pass |
| X22 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 20.8 mV | 0.897 | 0.589 to 1.563 | pass |
| X23 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 57.2 mV | 1.059 | 0.589 to 1.563 | pass |
| X24 delvto | pfet_01v8_hvt | 0.75/0.15 | 16.58 mV | 17.8 mV | 1.153 | 0.589 to 1.563 | pass |
| X25 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 20.97 mV | 0.911 | 0.589 to 1.563 | pass |
| X26 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 33.09 mV | 1.066 | 0.589 to 1.563 | pass |
| X27 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 61.44 mV | 1.222 | 0.589 to 1.563 | pass |
| X28 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 16.36 mV | 0.871 | 0.589 to 1.563 | pass |
| X29 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 13.81 mV | 0.912 | 0.589 to 1.563 | pass |
| X29 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 26.42 mV | 0.783 | 0.589 to 1.563 | pass |
| X29 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.06197 nm | 1.021 | 0.589 to 1.563 | pass |
| X30 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 55.08 mV | 0.982 | 0.589 to 1.563 | pass |
| X31 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 58.34 mV | 1.102 | 0.589 to 1.563 | pass |

### Gate

| Table | Sigma | Slew (ns) | Load (pF) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | early | 0.005 | 0.0005 | 7.679 | 7.618 | 0.375 | 7.341 | 0.640 | 0.9812 | 1.524 | +0.8% | pass |
| cell_rise | late | 0.005 | 0.0005 | 8.743 | 8.650 | 0.375 | 8.984 | 0.707 | 0.9812 | 1.730 | +1.1% | pass |
| cell_rise | early | 0.005 | 0.162974 | 28.935 | 28.576 | 0.419 | 28.519 | 2.282 | 0.9998 | 5.715 | +1.3% | pass |
| cell_rise | late | 0.005 | 0.162974 | 31.015 | 31.362 | 0.421 | 26.184 | 2.245 | 0.9998 | 6.272 | -1.1% | pass |
| cell_rise | early | 1.5 | 0.0005 | 74.182 | 74.997 | 0.699 | 78.798 | 6.973 | 1.0000 | 14.999 | -1.1% | pass |
| cell_rise | late | 1.5 | 0.0005 | 77.889 | 80.238 | 0.713 | 75.640 | 7.069 | 1.0000 | 16.048 | -2.9% | pass |
| cell_rise | early | 1.5 | 0.162974 | 79.623 | 80.819 | 0.586 | 78.583 | 6.007 | 1.0000 | 16.164 | -1.5% | pass |
| cell_rise | late | 1.5 | 0.162974 | 83.080 | 84.843 | 0.605 | 75.333 | 6.505 | 1.0000 | 16.969 | -2.1% | pass |
| cell_fall | early | 0.005 | 0.0005 | 5.911 | 6.063 | 0.077 | 5.398 | 0.442 | 0.9997 | 1.213 | -2.5% | pass |
| cell_fall | late | 0.005 | 0.0005 | 6.495 | 6.608 | 0.079 | 5.811 | 0.475 | 0.9997 | 1.322 | -1.7% | pass |
| cell_fall | early | 0.005 | 0.162974 | 23.049 | 23.491 | 0.185 | 21.165 | 1.543 | 1.0000 | 4.698 | -1.9% | pass |
| cell_fall | late | 0.005 | 0.162974 | 25.841 | 26.414 | 0.202 | 25.950 | 1.871 | 1.0000 | 5.283 | -2.2% | pass |
| cell_fall | early | 1.5 | 0.0005 | 73.380 | 74.815 | 0.541 | 78.006 | 7.751 | 1.0000 | 14.963 | -1.9% | pass |
| cell_fall | late | 1.5 | 0.0005 | 77.181 | 78.890 | 0.567 | 73.148 | 7.923 | 1.0000 | 15.778 | -2.2% | pass |
| cell_fall | early | 1.5 | 0.162974 | 77.073 | 78.787 | 0.528 | 80.172 | 5.464 | 1.0000 | 15.757 | -2.2% | pass |
| cell_fall | late | 1.5 | 0.162974 | 80.727 | 82.330 | 0.549 | 77.936 | 6.454 | 1.0000 | 16.466 | -1.9% | pass |
| rise_transition | early | 0.005 | 0.0005 | 0.394 | 0.414 | 0.018 | 0.386 | 0.025 | 0.9509 | 1.000 | -4.7% | pass |
| rise_transition | late | 0.005 | 0.0005 | 0.393 | 0.374 | 0.018 | 0.294 | 0.025 | 0.9509 | 1.000 | +4.9% | pass |
| rise_transition | early | 0.005 | 0.162974 | 37.145 | 37.082 | 0.262 | 38.584 | 2.840 | 1.0000 | 7.416 | +0.2% | pass |
| rise_transition | late | 0.005 | 0.162974 | 40.065 | 40.004 | 0.283 | 36.761 | 3.087 | 1.0000 | 8.001 | +0.2% | pass |
| rise_transition | early | 1.5 | 0.0005 | 0.384 | 0.393 | 0.019 | 0.383 | 0.025 | 0.9491 | 1.000 | -2.3% | pass |
| rise_transition | late | 1.5 | 0.0005 | 0.386 | 0.367 | 0.018 | 0.280 | 0.025 | 0.9491 | 1.000 | +5.1% | pass |
| rise_transition | early | 1.5 | 0.162974 | 37.143 | 37.074 | 0.262 | 38.583 | 2.840 | 1.0000 | 7.415 | +0.2% | pass |
| rise_transition | late | 1.5 | 0.162974 | 40.067 | 40.014 | 0.283 | 36.761 | 3.087 | 1.0000 | 8.003 | +0.1% | pass |
| fall_transition | early | 0.005 | 0.0005 | 0.289 | 0.292 | 0.010 | 0.275 | 0.018 | 0.9890 | 1.000 | -1.0% | pass |
| fall_transition | late | 0.005 | 0.0005 | 0.317 | 0.309 | 0.009 | 0.267 | 0.027 | 0.9890 | 1.000 | +2.5% | pass |
| fall_transition | early | 0.005 | 0.162974 | 27.818 | 28.375 | 0.201 | 27.560 | 2.119 | 1.0000 | 5.675 | -2.0% | pass |
| fall_transition | late | 0.005 | 0.162974 | 31.618 | 32.291 | 0.230 | 32.329 | 2.526 | 1.0000 | 6.458 | -2.1% | pass |
| fall_transition | early | 1.5 | 0.0005 | 0.303 | 0.306 | 0.010 | 0.277 | 0.018 | 0.9847 | 1.000 | -1.0% | pass |
| fall_transition | late | 1.5 | 0.0005 | 0.313 | 0.297 | 0.010 | 0.267 | 0.027 | 0.9847 | 1.000 | +5.4% | pass |
| fall_transition | early | 1.5 | 0.162974 | 27.820 | 28.365 | 0.201 | 27.561 | 2.119 | 1.0000 | 5.673 | -1.9% | pass |
| fall_transition | late | 1.5 | 0.162974 | 31.615 | 32.303 | 0.229 | 32.329 | 2.527 | 1.0000 | 6.461 | -2.1% | pass |

### Early and late order

Resolved where the reference early and late differ by more than 4.79 standard errors of their difference (three, or more to hold 0.1% over the run's 588 order tests).

| Table | Slew index | Load index | Reference early - late (ps) | Standard error (ps) | Standard errors | Sensitivity early - late (ps) | Resolved | Order |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 0 | 0 | -1.033 | 0.710 | -1.45 | -1.064 | no | agrees |
| cell_rise | 0 | 6 | -2.786 | 0.790 | -3.53 | -2.080 | no | agrees |
| cell_rise | 6 | 0 | -5.240 | 1.175 | -4.46 | -3.708 | no | agrees |
| cell_rise | 6 | 6 | -4.024 | 0.935 | -4.30 | -3.457 | no | agrees |
| cell_fall | 0 | 0 | -0.546 | 0.149 | -3.65 | -0.584 | no | agrees |
| cell_fall | 0 | 6 | -2.924 | 0.308 | -9.51 | -2.792 | yes | agrees |
| cell_fall | 6 | 0 | -4.075 | 0.791 | -5.15 | -3.801 | yes | agrees |
| cell_fall | 6 | 6 | -3.543 | 0.776 | -4.56 | -3.654 | no | agrees |
| rise_transition | 0 | 0 | +0.039 | 0.032 | +1.23 | +0.001 | no | agrees |
| rise_transition | 0 | 6 | -2.922 | 0.386 | -7.57 | -2.920 | yes | agrees |
| rise_transition | 6 | 0 | +0.026 | 0.035 | +0.73 | -0.002 | no | agrees |
| rise_transition | 6 | 6 | -2.940 | 0.386 | -7.62 | -2.924 | yes | agrees |
| fall_transition | 0 | 0 | -0.017 | 0.018 | -0.93 | -0.028 | no | agrees |
| fall_transition | 0 | 6 | -3.916 | 0.306 | -12.80 | -3.801 | yes | agrees |
| fall_transition | 6 | 0 | +0.009 | 0.018 | +0.50 | -0.010 | no | agrees |
| fall_transition | 6 | 6 | -3.938 | 0.305 | -12.89 | -3.795 | yes | agrees |
