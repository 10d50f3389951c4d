# Sigma against Monte Carlo at tt_025C_1v80

Written by `vela --cache build/cache build --cells sky130_fd_sc_hd__dlxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 7584592. Each sample is one ngspice deck of the extracted cell with the corner's mismatch models (MC_MM_SWITCH=1), its seed derived from --seed, the cell and the sample index; it measures every delay and transition at the four corners of the tables and records each drawn delvto less its nominal and each drawn vth0, voff and toxe of special_nfet_01v8 less its nominal.

The reference is the sensitivity path's quadratic response q under the kit's own sigmas (reports/pelgrom/tt_025C_1v80/kit_sigma.json, sha256 ded10e21a03f) plus the plain semi-deviation of the samples less that of q at their recorded shifts. Standard errors are bootstrap over the samples (2000 resamples, seed 20261223), with the kit sigmas' own error added. The correlation of q at the recorded shifts with the measured values shows how much of the sampling error the control removes. The bound is 20% of the reference or 1 ps, whichever is larger.

## dlxtp_1

200 samples, --seed 1, 1600 transients in 235 s wall (vela montecarlo).

### Recorded shifts

Variance ratio mean(x^2) / kit sigma^2, bounds at 0.1% for the whole run divided among 612 tested parameters.

| Parameter | Model | W/L (um) | Kit sigma | Drawn rms | Variance ratio | Bounds | Result |
|---|---|---|---|---|---|---|---|
| X0 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 18.2 mV | 1.078 | 0.589 to 1.563 | pass |
| X1 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 13.52 mV | 0.873 | 0.589 to 1.563 | pass |
| X1 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 30.04 mV | 1.013 | 0.589 to 1.563 | pass |
| X1 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.05962 nm | 0.945 | 0.589 to 1.563 | pass |
| X2 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 13.37 mV | 0.855 | 0.589 to 1.563 | pass |
| X2 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 32.57 mV | 1.190 | 0.589 to 1.563 | pass |
| X2 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.0594 nm | 0.938 | 0.589 to 1.563 | pass |
| X3 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 30.39 mV | 0.899 | 0.589 to 1.563 | pass |
| X4 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 57.97 mV | 1.088 | 0.589 to 1.563 | pass |
| X5 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.52 mV | 1.000 | 0.589 to 1.563 | pass |
| X6 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 14.64 mV | 1.024 | 0.589 to 1.563 | pass |
| X6 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 31 mV | 1.078 | 0.589 to 1.563 | pass |
| X6 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.06843 nm | 1.245 | 0.589 to 1.563 | pass |
| X7 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 32.77 mV | 1.046 | 0.589 to 1.563 | pass |
| X8 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 21.07 mV | 0.921 | 0.589 to 1.563 | pass |
| X9 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 52.39 mV | 0.888 | 0.589 to 1.563 | pass |
| X10 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 14.32 mV | 1.025 | 0.589 to 1.563 | pass |
| X11 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 16.61 mV | 0.898 | 0.589 to 1.563 | pass |
| X12 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 14.61 mV | 1.067 | 0.589 to 1.563 | pass |
| X13 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 57.71 mV | 1.078 | 0.589 to 1.563 | pass |
| X14 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 22.57 mV | 1.056 | 0.589 to 1.563 | pass |
| X15 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.18 mV | 0.961 | 0.589 to 1.563 | pass |
| X16 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 19.23 mV | 0.766 | 0.589 to 1.563 | pass |
| X17 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 55.3 mV | 0.990 | 0.589 to 1.563 | pass |

### Gate

| Table | Sigma | Slew (ns) | Load (pF) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D combinational cell_rise | early | 0.005 | 0.0005 | 7.501 | 7.646 | 0.047 | 7.591 | 0.593 | 0.9999 | 1.529 | -1.9% | pass |
| D combinational cell_rise | late | 0.005 | 0.0005 | 7.870 | 8.212 | 0.048 | 7.688 | 0.580 | 0.9999 | 1.642 | -4.2% | pass |
| D combinational cell_rise | early | 0.005 | 0.160227 | 28.493 | 28.537 | 0.191 | 26.667 | 2.092 | 1.0000 | 5.707 | -0.2% | pass |
| D combinational cell_rise | late | 0.005 | 0.160227 | 30.442 | 30.425 | 0.203 | 32.155 | 2.486 | 1.0000 | 6.085 | +0.1% | pass |
| D combinational cell_rise | early | 1.5 | 0.0005 | 67.244 | 68.839 | 0.493 | 67.042 | 6.047 | 1.0000 | 13.768 | -2.3% | pass |
| D combinational cell_rise | late | 1.5 | 0.0005 | 71.905 | 73.674 | 0.536 | 81.461 | 6.097 | 1.0000 | 14.735 | -2.4% | pass |
| D combinational cell_rise | early | 1.5 | 0.160227 | 73.059 | 74.634 | 0.493 | 81.315 | 6.011 | 1.0000 | 14.927 | -2.1% | pass |
| D combinational cell_rise | late | 1.5 | 0.160227 | 77.286 | 78.805 | 0.527 | 85.764 | 6.414 | 1.0000 | 15.761 | -1.9% | pass |
| D combinational cell_fall | early | 0.005 | 0.0005 | 5.373 | 5.467 | 0.057 | 5.637 | 0.475 | 0.9998 | 1.093 | -1.7% | pass |
| D combinational cell_fall | late | 0.005 | 0.0005 | 5.857 | 6.066 | 0.061 | 5.550 | 0.500 | 0.9998 | 1.213 | -3.5% | pass |
| D combinational cell_fall | early | 0.005 | 0.160227 | 22.541 | 22.977 | 0.168 | 22.634 | 1.753 | 1.0000 | 4.595 | -1.9% | pass |
| D combinational cell_fall | late | 0.005 | 0.160227 | 25.206 | 25.745 | 0.185 | 23.066 | 1.860 | 1.0000 | 5.149 | -2.1% | pass |
| D combinational cell_fall | early | 1.5 | 0.0005 | 23.957 | 25.412 | 0.462 | 25.126 | 2.084 | 0.9989 | 5.082 | -5.7% | pass |
| D combinational cell_fall | late | 1.5 | 0.0005 | 26.966 | 26.655 | 0.450 | 25.501 | 1.766 | 0.9989 | 5.331 | +1.2% | pass |
| D combinational cell_fall | early | 1.5 | 0.160227 | 32.992 | 34.267 | 0.394 | 33.406 | 2.756 | 0.9993 | 6.853 | -3.7% | pass |
| D combinational cell_fall | late | 1.5 | 0.160227 | 35.936 | 36.142 | 0.400 | 31.534 | 2.408 | 0.9993 | 7.228 | -0.6% | pass |
| D combinational rise_transition | early | 0.005 | 0.0005 | 0.323 | 0.333 | 0.010 | 0.323 | 0.026 | 0.9904 | 1.000 | -3.1% | pass |
| D combinational rise_transition | late | 0.005 | 0.0005 | 0.361 | 0.357 | 0.009 | 0.318 | 0.023 | 0.9904 | 1.000 | +1.2% | pass |
| D combinational rise_transition | early | 0.005 | 0.160227 | 36.526 | 36.473 | 0.258 | 34.611 | 2.607 | 1.0000 | 7.295 | +0.1% | pass |
| D combinational rise_transition | late | 0.005 | 0.160227 | 39.389 | 39.326 | 0.278 | 43.335 | 3.359 | 1.0000 | 7.865 | +0.2% | pass |
| D combinational rise_transition | early | 1.5 | 0.0005 | 0.327 | 0.331 | 0.013 | 0.322 | 0.026 | 0.9831 | 1.000 | -1.1% | pass |
| D combinational rise_transition | late | 1.5 | 0.0005 | 0.348 | 0.365 | 0.013 | 0.319 | 0.024 | 0.9831 | 1.000 | -4.6% | pass |
| D combinational rise_transition | early | 1.5 | 0.160227 | 36.519 | 36.471 | 0.258 | 34.610 | 2.607 | 1.0000 | 7.294 | +0.1% | pass |
| D combinational rise_transition | late | 1.5 | 0.160227 | 39.393 | 39.331 | 0.278 | 43.335 | 3.359 | 1.0000 | 7.866 | +0.2% | pass |
| D combinational fall_transition | early | 0.005 | 0.0005 | 0.297 | 0.311 | 0.019 | 0.317 | 0.019 | 0.9531 | 1.000 | -4.6% | pass |
| D combinational fall_transition | late | 0.005 | 0.0005 | 0.300 | 0.311 | 0.018 | 0.278 | 0.022 | 0.9531 | 1.000 | -3.6% | pass |
| D combinational fall_transition | early | 0.005 | 0.160227 | 27.354 | 27.847 | 0.197 | 29.364 | 2.451 | 1.0000 | 5.569 | -1.8% | pass |
| D combinational fall_transition | late | 0.005 | 0.160227 | 31.083 | 31.765 | 0.226 | 27.346 | 2.646 | 1.0000 | 6.353 | -2.1% | pass |
| D combinational fall_transition | early | 1.5 | 0.0005 | 0.292 | 0.300 | 0.017 | 0.311 | 0.019 | 0.9554 | 1.000 | -2.6% | pass |
| D combinational fall_transition | late | 1.5 | 0.0005 | 0.303 | 0.308 | 0.017 | 0.267 | 0.021 | 0.9554 | 1.000 | -1.7% | pass |
| D combinational fall_transition | early | 1.5 | 0.160227 | 27.360 | 27.850 | 0.197 | 29.365 | 2.451 | 1.0000 | 5.570 | -1.8% | pass |
| D combinational fall_transition | late | 1.5 | 0.160227 | 31.076 | 31.766 | 0.226 | 27.344 | 2.646 | 1.0000 | 6.353 | -2.2% | pass |
| cell_rise | early | 0.005 | 0.0005 | 7.283 | 7.848 | 0.345 | 7.279 | 0.582 | 0.9777 | 1.570 | -7.2% | pass |
| cell_rise | late | 0.005 | 0.0005 | 8.115 | 7.778 | 0.349 | 7.912 | 0.614 | 0.9777 | 1.556 | +4.3% | pass |
| cell_rise | early | 0.005 | 0.160227 | 28.514 | 28.174 | 0.296 | 27.532 | 1.917 | 0.9999 | 5.635 | +1.2% | pass |
| cell_rise | late | 0.005 | 0.160227 | 30.409 | 30.608 | 0.304 | 31.198 | 2.387 | 0.9999 | 6.122 | -0.6% | pass |
| cell_rise | early | 1.5 | 0.0005 | 71.708 | 72.727 | 0.748 | 69.968 | 6.033 | 0.9999 | 14.545 | -1.4% | pass |
| cell_rise | late | 1.5 | 0.0005 | 75.971 | 78.233 | 0.780 | 80.803 | 6.298 | 0.9999 | 15.647 | -2.9% | pass |
| cell_rise | early | 1.5 | 0.160227 | 77.130 | 78.993 | 0.566 | 79.081 | 5.188 | 1.0000 | 15.799 | -2.4% | pass |
| cell_rise | late | 1.5 | 0.160227 | 81.140 | 82.366 | 0.590 | 85.177 | 5.516 | 1.0000 | 16.473 | -1.5% | pass |
| cell_fall | early | 0.005 | 0.0005 | 5.210 | 5.256 | 0.049 | 5.484 | 0.491 | 0.9999 | 1.051 | -0.9% | pass |
| cell_fall | late | 0.005 | 0.0005 | 5.620 | 5.753 | 0.047 | 5.113 | 0.540 | 0.9999 | 1.151 | -2.3% | pass |
| cell_fall | early | 0.005 | 0.160227 | 22.482 | 22.901 | 0.161 | 22.809 | 1.486 | 1.0000 | 4.580 | -1.8% | pass |
| cell_fall | late | 0.005 | 0.160227 | 25.197 | 25.719 | 0.179 | 21.957 | 1.748 | 1.0000 | 5.144 | -2.0% | pass |
| cell_fall | early | 1.5 | 0.0005 | 70.551 | 72.411 | 0.523 | 73.117 | 5.792 | 1.0000 | 14.482 | -2.6% | pass |
| cell_fall | late | 1.5 | 0.0005 | 74.893 | 76.461 | 0.553 | 75.251 | 6.075 | 1.0000 | 15.292 | -2.1% | pass |
| cell_fall | early | 1.5 | 0.160227 | 74.233 | 76.097 | 0.520 | 69.288 | 5.555 | 1.0000 | 15.219 | -2.5% | pass |
| cell_fall | late | 1.5 | 0.160227 | 78.456 | 80.130 | 0.547 | 76.890 | 5.398 | 1.0000 | 16.026 | -2.1% | pass |
| rise_transition | early | 0.005 | 0.0005 | 0.396 | 0.366 | 0.020 | 0.333 | 0.028 | 0.9279 | 1.000 | +8.1% | pass |
| rise_transition | late | 0.005 | 0.0005 | 0.387 | 0.387 | 0.019 | 0.339 | 0.025 | 0.9279 | 1.000 | -0.2% | pass |
| rise_transition | early | 0.005 | 0.160227 | 36.524 | 36.474 | 0.258 | 34.611 | 2.607 | 1.0000 | 7.295 | +0.1% | pass |
| rise_transition | late | 0.005 | 0.160227 | 39.392 | 39.327 | 0.278 | 43.334 | 3.359 | 1.0000 | 7.865 | +0.2% | pass |
| rise_transition | early | 1.5 | 0.0005 | 0.356 | 0.348 | 0.014 | 0.328 | 0.027 | 0.9746 | 1.000 | +2.1% | pass |
| rise_transition | late | 1.5 | 0.0005 | 0.373 | 0.383 | 0.013 | 0.334 | 0.024 | 0.9746 | 1.000 | -2.4% | pass |
| rise_transition | early | 1.5 | 0.160227 | 36.527 | 36.472 | 0.258 | 34.610 | 2.607 | 1.0000 | 7.294 | +0.2% | pass |
| rise_transition | late | 1.5 | 0.160227 | 39.388 | 39.328 | 0.278 | 43.335 | 3.359 | 1.0000 | 7.866 | +0.2% | pass |
| fall_transition | early | 0.005 | 0.0005 | 0.260 | 0.268 | 0.008 | 0.301 | 0.019 | 0.9946 | 1.000 | -3.3% | pass |
| fall_transition | late | 0.005 | 0.0005 | 0.293 | 0.288 | 0.008 | 0.262 | 0.021 | 0.9946 | 1.000 | +1.7% | pass |
| fall_transition | early | 0.005 | 0.160227 | 27.350 | 27.833 | 0.197 | 29.366 | 2.451 | 1.0000 | 5.567 | -1.7% | pass |
| fall_transition | late | 0.005 | 0.160227 | 31.088 | 31.775 | 0.226 | 27.343 | 2.646 | 1.0000 | 6.355 | -2.2% | pass |
| fall_transition | early | 1.5 | 0.0005 | 0.266 | 0.273 | 0.007 | 0.298 | 0.019 | 0.9970 | 1.000 | -2.4% | pass |
| fall_transition | late | 1.5 | 0.0005 | 0.288 | 0.292 | 0.007 | 0.263 | 0.020 | 0.9970 | 1.000 | -1.2% | pass |
| fall_transition | early | 1.5 | 0.160227 | 27.351 | 27.845 | 0.197 | 29.366 | 2.451 | 1.0000 | 5.569 | -1.8% | pass |
| fall_transition | late | 1.5 | 0.160227 | 31.084 | 31.768 | 0.226 | 27.343 | 2.646 | 1.0000 | 6.354 | -2.2% | pass |

### Early and late order

Resolved where the reference early and late differ by more than 4.79 standard errors of their difference (three, or more to hold 0.1% over the run's 588 order tests).

| Table | Slew index | Load index | Reference early - late (ps) | Standard error (ps) | Standard errors | Sensitivity early - late (ps) | Resolved | Order |
|---|---|---|---|---|---|---|---|---|
| D combinational cell_rise | 0 | 0 | -0.565 | 0.079 | -7.12 | -0.368 | yes | agrees |
| D combinational cell_rise | 0 | 6 | -1.888 | 0.284 | -6.66 | -1.949 | yes | agrees |
| D combinational cell_rise | 6 | 0 | -4.835 | 0.738 | -6.55 | -4.661 | yes | agrees |
| D combinational cell_rise | 6 | 6 | -4.171 | 0.764 | -5.46 | -4.227 | yes | agrees |
| D combinational cell_fall | 0 | 0 | -0.599 | 0.107 | -5.59 | -0.484 | yes | agrees |
| D combinational cell_fall | 0 | 6 | -2.768 | 0.266 | -10.40 | -2.666 | yes | agrees |
| D combinational cell_fall | 6 | 0 | -1.242 | 0.865 | -1.44 | -3.009 | no | agrees |
| D combinational cell_fall | 6 | 6 | -1.875 | 0.739 | -2.54 | -2.944 | no | agrees |
| D combinational rise_transition | 0 | 0 | -0.024 | 0.018 | -1.30 | -0.038 | no | agrees |
| D combinational rise_transition | 0 | 6 | -2.853 | 0.379 | -7.52 | -2.863 | yes | agrees |
| D combinational rise_transition | 6 | 0 | -0.034 | 0.025 | -1.36 | -0.021 | no | agrees |
| D combinational rise_transition | 6 | 6 | -2.860 | 0.379 | -7.54 | -2.874 | yes | agrees |
| D combinational fall_transition | 0 | 0 | +0.001 | 0.034 | +0.02 | -0.002 | no | agrees |
| D combinational fall_transition | 0 | 6 | -3.918 | 0.300 | -13.06 | -3.729 | yes | agrees |
| D combinational fall_transition | 6 | 0 | -0.008 | 0.032 | -0.25 | -0.011 | no | agrees |
| D combinational fall_transition | 6 | 6 | -3.916 | 0.300 | -13.04 | -3.716 | yes | agrees |
| cell_rise | 0 | 0 | +0.070 | 0.647 | +0.11 | -0.831 | no | agrees |
| cell_rise | 0 | 6 | -2.434 | 0.530 | -4.59 | -1.895 | no | agrees |
| cell_rise | 6 | 0 | -5.506 | 1.322 | -4.16 | -4.263 | no | agrees |
| cell_rise | 6 | 6 | -3.373 | 0.904 | -3.73 | -4.010 | no | agrees |
| cell_fall | 0 | 0 | -0.497 | 0.091 | -5.48 | -0.410 | yes | agrees |
| cell_fall | 0 | 6 | -2.817 | 0.248 | -11.35 | -2.715 | yes | agrees |
| cell_fall | 6 | 0 | -4.050 | 0.766 | -5.29 | -4.342 | yes | agrees |
| cell_fall | 6 | 6 | -4.033 | 0.784 | -5.14 | -4.223 | yes | agrees |
| rise_transition | 0 | 0 | -0.021 | 0.035 | -0.60 | +0.009 | no | agrees |
| rise_transition | 0 | 6 | -2.853 | 0.379 | -7.52 | -2.868 | yes | agrees |
| rise_transition | 6 | 0 | -0.034 | 0.025 | -1.38 | -0.018 | no | agrees |
| rise_transition | 6 | 6 | -2.856 | 0.379 | -7.53 | -2.861 | yes | agrees |
| fall_transition | 0 | 0 | -0.020 | 0.016 | -1.24 | -0.034 | no | agrees |
| fall_transition | 0 | 6 | -3.942 | 0.300 | -13.14 | -3.738 | yes | agrees |
| fall_transition | 6 | 0 | -0.019 | 0.013 | -1.42 | -0.022 | no | agrees |
| fall_transition | 6 | 6 | -3.923 | 0.300 | -13.09 | -3.733 | yes | agrees |
