# Sigma against Monte Carlo at tt_025C_1v80

Written by `vela --cache build/cache build --cells sky130_fd_sc_hd__edfxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 227efa5. Each sample is one ngspice deck of the extracted cell with the corner's mismatch models (MC_MM_SWITCH=1), its seed derived from --seed, the cell and the sample index; it measures every delay and transition at the four corners of the tables and records each drawn delvto less its nominal and each drawn vth0, voff and toxe of special_nfet_01v8 less its nominal.

The reference is the sensitivity path's quadratic response q under the kit's own sigmas (reports/pelgrom/tt_025C_1v80/kit_sigma.json, sha256 ded10e21a03f) plus the plain semi-deviation of the samples less that of q at their recorded shifts. Standard errors are bootstrap over the samples (2000 resamples, seed 20261223), with the kit sigmas' own error added. The correlation of q at the recorded shifts with the measured values shows how much of the sampling error the control removes. The bound is 20% of the reference or 1 ps, whichever is larger.

## edfxtp_1

200 samples, --seed 1, 800 transients in 268 s wall (vela montecarlo).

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
| cell_rise | early | 0.005 | 0.0005 | 7.154 | 7.202 | 0.054 | 7.051 | 0.449 | 0.9999 | 1.440 | -0.7% | pass |
| cell_rise | late | 0.005 | 0.0005 | 7.831 | 8.043 | 0.055 | 7.688 | 0.604 | 0.9999 | 1.609 | -2.6% | pass |
| cell_rise | early | 0.005 | 0.171214 | 30.402 | 30.378 | 0.215 | 31.289 | 2.610 | 1.0000 | 6.076 | +0.1% | pass |
| cell_rise | late | 0.005 | 0.171214 | 32.586 | 32.622 | 0.229 | 30.179 | 2.438 | 1.0000 | 6.524 | -0.1% | pass |
| cell_rise | early | 1.5 | 0.0005 | 74.379 | 75.929 | 0.542 | 67.848 | 5.355 | 1.0000 | 15.186 | -2.0% | pass |
| cell_rise | late | 1.5 | 0.0005 | 77.958 | 79.653 | 0.568 | 75.521 | 5.824 | 1.0000 | 15.931 | -2.1% | pass |
| cell_rise | early | 1.5 | 0.171214 | 80.338 | 81.768 | 0.527 | 78.369 | 6.874 | 1.0000 | 16.354 | -1.7% | pass |
| cell_rise | late | 1.5 | 0.171214 | 83.850 | 85.399 | 0.547 | 73.111 | 7.504 | 1.0000 | 17.080 | -1.8% | pass |
| cell_fall | early | 0.005 | 0.0005 | 11.436 | 11.791 | 0.190 | 11.713 | 0.893 | 0.9994 | 2.358 | -3.0% | pass |
| cell_fall | late | 0.005 | 0.0005 | 12.052 | 12.645 | 0.211 | 13.998 | 1.636 | 0.9994 | 2.529 | -4.7% | pass |
| cell_fall | early | 0.005 | 0.171214 | 29.951 | 30.690 | 0.228 | 30.841 | 2.277 | 1.0000 | 6.138 | -2.4% | pass |
| cell_fall | late | 0.005 | 0.171214 | 32.830 | 33.752 | 0.256 | 36.780 | 3.474 | 1.0000 | 6.750 | -2.7% | pass |
| cell_fall | early | 1.5 | 0.0005 | 75.351 | 76.833 | 0.580 | 71.649 | 6.057 | 1.0000 | 15.367 | -1.9% | pass |
| cell_fall | late | 1.5 | 0.0005 | 78.941 | 80.894 | 0.605 | 75.031 | 6.383 | 1.0000 | 16.179 | -2.4% | pass |
| cell_fall | early | 1.5 | 0.171214 | 80.688 | 82.497 | 0.528 | 73.259 | 6.233 | 1.0000 | 16.499 | -2.2% | pass |
| cell_fall | late | 1.5 | 0.171214 | 84.355 | 86.217 | 0.549 | 86.900 | 7.058 | 1.0000 | 17.243 | -2.2% | pass |
| rise_transition | early | 0.005 | 0.0005 | 0.593 | 0.574 | 0.019 | 0.556 | 0.044 | 0.9905 | 1.000 | +3.3% | pass |
| rise_transition | late | 0.005 | 0.0005 | 0.615 | 0.640 | 0.020 | 0.575 | 0.047 | 0.9905 | 1.000 | -3.9% | pass |
| rise_transition | early | 0.005 | 0.171214 | 39.023 | 38.977 | 0.276 | 40.622 | 3.574 | 1.0000 | 7.795 | +0.1% | pass |
| rise_transition | late | 0.005 | 0.171214 | 42.100 | 42.028 | 0.297 | 41.222 | 3.186 | 1.0000 | 8.406 | +0.2% | pass |
| rise_transition | early | 1.5 | 0.0005 | 0.589 | 0.560 | 0.024 | 0.543 | 0.043 | 0.9867 | 1.000 | +5.2% | pass |
| rise_transition | late | 1.5 | 0.0005 | 0.631 | 0.647 | 0.024 | 0.580 | 0.047 | 0.9867 | 1.000 | -2.5% | pass |
| rise_transition | early | 1.5 | 0.171214 | 39.021 | 38.980 | 0.276 | 40.621 | 3.574 | 1.0000 | 7.796 | +0.1% | pass |
| rise_transition | late | 1.5 | 0.171214 | 42.102 | 42.028 | 0.297 | 41.222 | 3.186 | 1.0000 | 8.406 | +0.2% | pass |
| fall_transition | early | 0.005 | 0.0005 | 1.913 | 1.830 | 0.040 | 1.760 | 0.123 | 0.9973 | 1.000 | +4.5% | pass |
| fall_transition | late | 0.005 | 0.0005 | 1.955 | 2.125 | 0.047 | 2.320 | 0.212 | 0.9973 | 1.000 | -8.0% | pass |
| fall_transition | early | 0.005 | 0.171214 | 28.328 | 28.924 | 0.207 | 31.740 | 2.294 | 1.0000 | 5.785 | -2.1% | pass |
| fall_transition | late | 0.005 | 0.171214 | 32.452 | 33.175 | 0.244 | 32.750 | 3.048 | 1.0000 | 6.635 | -2.2% | pass |
| fall_transition | early | 1.5 | 0.0005 | 1.862 | 1.776 | 0.055 | 1.683 | 0.119 | 0.9926 | 1.000 | +4.8% | pass |
| fall_transition | late | 1.5 | 0.0005 | 1.794 | 2.036 | 0.068 | 2.252 | 0.206 | 0.9926 | 1.000 | -11.9% | pass |
| fall_transition | early | 1.5 | 0.171214 | 28.320 | 28.936 | 0.208 | 31.742 | 2.294 | 1.0000 | 5.787 | -2.1% | pass |
| fall_transition | late | 1.5 | 0.171214 | 32.459 | 33.158 | 0.244 | 32.739 | 3.047 | 1.0000 | 6.632 | -2.1% | pass |

### Early and late order

Resolved where the reference early and late differ by more than 4.79 standard errors of their difference (three, or more to hold 0.1% over the run's 588 order tests).

| Table | Slew index | Load index | Reference early - late (ps) | Standard error (ps) | Standard errors | Sensitivity early - late (ps) | Resolved | Order |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 0 | 0 | -0.841 | 0.096 | -8.76 | -0.677 | yes | agrees |
| cell_rise | 0 | 6 | -2.244 | 0.331 | -6.78 | -2.184 | yes | agrees |
| cell_rise | 6 | 0 | -3.724 | 0.789 | -4.72 | -3.578 | no | agrees |
| cell_rise | 6 | 6 | -3.631 | 0.783 | -4.64 | -3.512 | no | agrees |
| cell_fall | 0 | 0 | -0.854 | 0.373 | -2.29 | -0.616 | no | agrees |
| cell_fall | 0 | 6 | -3.062 | 0.382 | -8.02 | -2.879 | yes | agrees |
| cell_fall | 6 | 0 | -4.060 | 0.888 | -4.57 | -3.591 | no | agrees |
| cell_fall | 6 | 6 | -3.720 | 0.784 | -4.75 | -3.667 | no | agrees |
| rise_transition | 0 | 0 | -0.066 | 0.038 | -1.75 | -0.022 | no | agrees |
| rise_transition | 0 | 6 | -3.051 | 0.405 | -7.53 | -3.077 | yes | agrees |
| rise_transition | 6 | 0 | -0.087 | 0.046 | -1.88 | -0.042 | no | agrees |
| rise_transition | 6 | 6 | -3.048 | 0.405 | -7.52 | -3.081 | yes | agrees |
| fall_transition | 0 | 0 | -0.295 | 0.080 | -3.66 | -0.043 | no | agrees |
| fall_transition | 0 | 6 | -4.250 | 0.321 | -13.24 | -4.124 | yes | agrees |
| fall_transition | 6 | 0 | -0.260 | 0.110 | -2.37 | +0.068 | no | agrees |
| fall_transition | 6 | 6 | -4.222 | 0.321 | -13.14 | -4.138 | yes | agrees |
