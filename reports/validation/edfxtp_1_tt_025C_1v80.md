# Sigma against Monte Carlo at tt_025C_1v80

Written by `vela --cache build/cache build --cells sdfxtp_1 edfxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 3ca7134. Each sample is one ngspice deck of the extracted cell with the corner's mismatch models (MC_MM_SWITCH=1), its seed derived from --seed, the cell and the sample index; it measures every delay and transition at the four corners of the tables and records each drawn delvto less its nominal and each drawn vth0, voff and toxe of special_nfet_01v8 less its nominal.

The reference is the sensitivity path's quadratic response q under the kit's own sigmas (reports/pelgrom/tt_025C_1v80/kit_sigma.json, sha256 ded10e21a03f) plus the plain semi-deviation of the samples less that of q at their recorded shifts. Standard errors are bootstrap over the samples (2000 resamples, seed 20261223), with the kit sigmas' own error added. The correlation of q at the recorded shifts with the measured values shows how much of the sampling error the control removes. The bound is 20% of the reference or 1 ps, whichever is larger.

## edfxtp_1

200 samples, --seed 1, 800 transients in 105 s wall (vela montecarlo).

### Recorded shifts

Variance ratio mean(x^2) / kit sigma^2, bounds at 0.1% for the whole run divided among 612 tested parameters.

| Parameter | Model | W/L (um) | Kit sigma | Drawn rms | Variance ratio | Bounds | Result |
|---|---|---|---|---|---|---|---|
| X0 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 18.16 mV | 1.074 | 0.589 to 1.563 | pass |
| X1 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 56.61 mV | 1.037 | 0.589 to 1.563 | pass |
| X2 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.77 mV | 1.028 | 0.589 to 1.563 | pass |
| X3 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.47 mV | 0.994 | 0.589 to 1.563 | pass |
| X4 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 13.29 mV | 0.844 | 0.589 to 1.563 | pass |
| X4 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 31.12 mV | 1.086 | 0.589 to 1.563 | pass |
| X4 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.05879 nm | 0.919 | 0.589 to 1.563 | pass |
| X5 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 22.01 mV | 1.004 | 0.589 to 1.563 | pass |
| X6 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 14.36 mV | 1.031 | 0.589 to 1.563 | pass |
| X7 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 52.39 mV | 0.888 | 0.589 to 1.563 | pass |
| X8 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 22.65 mV | 1.064 | 0.589 to 1.563 | pass |
| X9 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 13.8 mV | 0.910 | 0.589 to 1.563 | pass |
| X9 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 28.6 mV | 0.918 | 0.589 to 1.563 | pass |
| X9 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.06145 nm | 1.004 | 0.589 to 1.563 | pass |
| X10 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 53.22 mV | 0.917 | 0.589 to 1.563 | pass |
| X11 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 21.25 mV | 0.936 | 0.589 to 1.563 | pass |
| X12 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 54.23 mV | 0.952 | 0.589 to 1.563 | pass |
| X13 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 23.39 mV | 1.134 | 0.589 to 1.563 | pass |
| X14 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 52.85 mV | 0.904 | 0.589 to 1.563 | pass |
| X15 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.75 mV | 1.025 | 0.589 to 1.563 | pass |
| X16 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 22.06 mV | 1.009 | 0.589 to 1.563 | pass |
| X17 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 22.08 mV | 1.010 | 0.589 to 1.563 | pass |
| X18 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 33.59 mV | 1.099 | 0.589 to 1.563 | pass |
| X19 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 56.92 mV | 1.048 | 0.589 to 1.563 | pass |
| X20 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.6 mV | 1.009 | 0.589 to 1.563 | pass |
| X21 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 55.36 mV | 0.992 | 0.589 to 1.563 | pass |
| X22 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 16.58 mV | 0.895 | 0.589 to 1.563 | pass |
| X23 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 22.15 mV | 1.017 | 0.589 to 1.563 | pass |
| X24 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 13.75 mV | 0.903 | 0.589 to 1.563 | pass |
| X24 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 27.77 mV | 0.865 | 0.589 to 1.563 | pass |
| X24 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.05903 nm | 0.927 | 0.589 to 1.563 | pass |
| X25 delvto | pfet_01v8_hvt | 0.75/0.15 | 16.58 mV | 16.09 mV | 0.942 | 0.589 to 1.563 | pass |
| X26 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 14.75 mV | 1.040 | 0.589 to 1.563 | pass |
| X26 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 31.18 mV | 1.090 | 0.589 to 1.563 | pass |
| X26 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.06249 nm | 1.038 | 0.589 to 1.563 | pass |
| X27 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 16.64 mV | 0.902 | 0.589 to 1.563 | pass |
| X28 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 58.19 mV | 1.096 | 0.589 to 1.563 | pass |
| X29 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 51.35 mV | 0.854 | 0.589 to 1.563 | pass |
| X30 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 18 mV | 1.054 | 0.589 to 1.563 | pass |
| X31 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 51.13 mV | 0.846 | 0.589 to 1.563 | pass |
| X32 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 58.72 mV | 1.116 | 0.589 to 1.563 | pass |
| X33 delvto | nfet_01v8 | 0.64/0.15 | 32.51 mV | 33.01 mV | 1.031 | 0.589 to 1.563 | pass |

### Gate

| Table | Sigma | Slew (ns) | Load (pF) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | early | 0.005 | 0.0005 | 7.165 | 7.227 | 0.065 | 7.093 | 0.447 | 0.9998 | 1.445 | -0.9% | pass |
| cell_rise | late | 0.005 | 0.0005 | 7.805 | 8.006 | 0.066 | 7.634 | 0.605 | 0.9998 | 1.601 | -2.5% | pass |
| cell_rise | early | 0.005 | 0.171214 | 30.403 | 30.356 | 0.214 | 31.291 | 2.610 | 1.0000 | 6.071 | +0.2% | pass |
| cell_rise | late | 0.005 | 0.171214 | 32.586 | 32.642 | 0.228 | 30.178 | 2.438 | 1.0000 | 6.528 | -0.2% | pass |
| cell_rise | early | 1.5 | 0.0005 | 74.387 | 75.916 | 0.543 | 67.850 | 5.355 | 1.0000 | 15.183 | -2.0% | pass |
| cell_rise | late | 1.5 | 0.0005 | 77.954 | 79.674 | 0.568 | 75.525 | 5.824 | 1.0000 | 15.935 | -2.2% | pass |
| cell_rise | early | 1.5 | 0.171214 | 80.330 | 81.776 | 0.527 | 78.371 | 6.874 | 1.0000 | 16.355 | -1.8% | pass |
| cell_rise | late | 1.5 | 0.171214 | 83.859 | 85.393 | 0.547 | 73.113 | 7.504 | 1.0000 | 17.079 | -1.8% | pass |
| cell_fall | early | 0.005 | 0.0005 | 18.425 | 18.489 | 0.402 | 17.103 | 1.177 | 0.9978 | 3.698 | -0.3% | pass |
| cell_fall | late | 0.005 | 0.0005 | 19.107 | 19.707 | 0.385 | 20.052 | 1.676 | 0.9978 | 3.941 | -3.0% | pass |
| cell_fall | early | 0.005 | 0.171214 | 29.943 | 30.690 | 0.230 | 30.839 | 2.276 | 1.0000 | 6.138 | -2.4% | pass |
| cell_fall | late | 0.005 | 0.171214 | 32.843 | 33.752 | 0.258 | 36.783 | 3.473 | 1.0000 | 6.750 | -2.7% | pass |
| cell_fall | early | 1.5 | 0.0005 | 75.358 | 76.839 | 0.582 | 71.645 | 6.057 | 1.0000 | 15.368 | -1.9% | pass |
| cell_fall | late | 1.5 | 0.0005 | 78.934 | 80.892 | 0.607 | 75.039 | 6.383 | 1.0000 | 16.178 | -2.4% | pass |
| cell_fall | early | 1.5 | 0.171214 | 80.688 | 82.490 | 0.528 | 73.248 | 6.233 | 1.0000 | 16.498 | -2.2% | pass |
| cell_fall | late | 1.5 | 0.171214 | 84.357 | 86.226 | 0.549 | 86.915 | 7.058 | 1.0000 | 17.245 | -2.2% | pass |
| rise_transition | early | 0.005 | 0.0005 | 0.564 | 0.571 | 0.021 | 0.542 | 0.042 | 0.9907 | 1.000 | -1.4% | pass |
| rise_transition | late | 0.005 | 0.0005 | 0.648 | 0.684 | 0.020 | 0.592 | 0.046 | 0.9907 | 1.000 | -5.2% | pass |
| rise_transition | early | 0.005 | 0.171214 | 39.020 | 38.978 | 0.276 | 40.622 | 3.574 | 1.0000 | 7.796 | +0.1% | pass |
| rise_transition | late | 0.005 | 0.171214 | 42.104 | 42.025 | 0.297 | 41.221 | 3.186 | 1.0000 | 8.405 | +0.2% | pass |
| rise_transition | early | 1.5 | 0.0005 | 0.564 | 0.618 | 0.025 | 0.548 | 0.043 | 0.9883 | 1.000 | -8.7% | pass |
| rise_transition | late | 1.5 | 0.0005 | 0.649 | 0.619 | 0.024 | 0.573 | 0.047 | 0.9883 | 1.000 | +4.9% | pass |
| rise_transition | early | 1.5 | 0.171214 | 39.026 | 38.983 | 0.276 | 40.622 | 3.574 | 1.0000 | 7.797 | +0.1% | pass |
| rise_transition | late | 1.5 | 0.171214 | 42.099 | 42.023 | 0.297 | 41.222 | 3.186 | 1.0000 | 8.405 | +0.2% | pass |
| fall_transition | early | 0.005 | 0.0005 | 1.851 | 1.794 | 0.052 | 1.645 | 0.123 | 0.9915 | 1.000 | +3.2% | pass |
| fall_transition | late | 0.005 | 0.0005 | 1.807 | 2.036 | 0.078 | 2.234 | 0.201 | 0.9915 | 1.000 | -11.3% | pass |
| fall_transition | early | 0.005 | 0.171214 | 28.329 | 28.942 | 0.207 | 31.742 | 2.294 | 1.0000 | 5.788 | -2.1% | pass |
| fall_transition | late | 0.005 | 0.171214 | 32.451 | 33.158 | 0.244 | 32.749 | 3.048 | 1.0000 | 6.632 | -2.1% | pass |
| fall_transition | early | 1.5 | 0.0005 | 1.856 | 1.806 | 0.057 | 1.707 | 0.119 | 0.9936 | 1.000 | +2.7% | pass |
| fall_transition | late | 1.5 | 0.0005 | 1.824 | 1.965 | 0.064 | 2.230 | 0.205 | 0.9936 | 1.000 | -7.2% | pass |
| fall_transition | early | 1.5 | 0.171214 | 28.323 | 28.936 | 0.207 | 31.743 | 2.294 | 1.0000 | 5.787 | -2.1% | pass |
| fall_transition | late | 1.5 | 0.171214 | 32.453 | 33.153 | 0.244 | 32.737 | 3.047 | 1.0000 | 6.631 | -2.1% | pass |

### Early and late order

Resolved where the reference early and late differ by more than 4.79 standard errors of their difference (three, or more to hold 0.1% over the run's 588 order tests).

| Table | Slew index | Load index | Reference early - late (ps) | Standard error (ps) | Standard errors | Sensitivity early - late (ps) | Resolved | Order |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 0 | 0 | -0.779 | 0.120 | -6.49 | -0.640 | yes | agrees |
| cell_rise | 0 | 6 | -2.286 | 0.328 | -6.97 | -2.182 | yes | agrees |
| cell_rise | 6 | 0 | -3.758 | 0.790 | -4.76 | -3.567 | no | agrees |
| cell_rise | 6 | 6 | -3.616 | 0.781 | -4.63 | -3.529 | no | agrees |
| cell_fall | 0 | 0 | -1.218 | 0.750 | -1.62 | -0.683 | no | agrees |
| cell_fall | 0 | 6 | -3.062 | 0.387 | -7.91 | -2.899 | yes | agrees |
| cell_fall | 6 | 0 | -4.053 | 0.893 | -4.54 | -3.576 | no | agrees |
| cell_fall | 6 | 6 | -3.736 | 0.784 | -4.76 | -3.669 | no | agrees |
| rise_transition | 0 | 0 | -0.112 | 0.040 | -2.82 | -0.085 | no | agrees |
| rise_transition | 0 | 6 | -3.047 | 0.406 | -7.51 | -3.084 | yes | agrees |
| rise_transition | 6 | 0 | -0.002 | 0.048 | -0.03 | -0.085 | no | agrees |
| rise_transition | 6 | 6 | -3.040 | 0.405 | -7.50 | -3.073 | yes | agrees |
| fall_transition | 0 | 0 | -0.242 | 0.114 | -2.13 | +0.044 | no | agrees |
| fall_transition | 0 | 6 | -4.216 | 0.321 | -13.12 | -4.123 | yes | agrees |
| fall_transition | 6 | 0 | -0.158 | 0.110 | -1.44 | +0.032 | no | agrees |
| fall_transition | 6 | 6 | -4.216 | 0.321 | -13.14 | -4.131 | yes | agrees |
