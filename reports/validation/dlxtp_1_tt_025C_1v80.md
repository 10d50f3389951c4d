# Sigma against Monte Carlo at tt_025C_1v80

Written by `vela --cache build/cache build --cells sky130_fd_sc_hd__dlxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 227efa5. Each sample is one ngspice deck of the extracted cell with the corner's mismatch models (MC_MM_SWITCH=1), its seed derived from --seed, the cell and the sample index; it measures every delay and transition at the four corners of the tables and records each drawn delvto less its nominal and each drawn vth0, voff and toxe of special_nfet_01v8 less its nominal.

The reference is the sensitivity path's quadratic response q under the kit's own sigmas (reports/pelgrom/tt_025C_1v80/kit_sigma.json, sha256 ded10e21a03f) plus the plain semi-deviation of the samples less that of q at their recorded shifts. Standard errors are bootstrap over the samples (2000 resamples, seed 20261223), with the kit sigmas' own error added. The correlation of q at the recorded shifts with the measured values shows how much of the sampling error the control removes. The bound is 20% of the reference or 1 ps, whichever is larger.

## dlxtp_1

200 samples, --seed 1, 1600 transients in 252 s wall (vela montecarlo).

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
| cell_rise | early | 0.005 | 0.0005 | 7.324 | 7.799 | 0.301 | 7.338 | 0.590 | 0.9923 | 1.560 | -6.1% | pass |
| cell_rise | late | 0.005 | 0.0005 | 8.002 | 7.937 | 0.293 | 7.870 | 0.619 | 0.9923 | 1.587 | +0.8% | pass |
| cell_rise | early | 0.005 | 0.160227 | 28.488 | 28.332 | 0.270 | 27.553 | 1.915 | 0.9999 | 5.666 | +0.5% | pass |
| cell_rise | late | 0.005 | 0.160227 | 30.438 | 30.514 | 0.278 | 31.180 | 2.387 | 0.9999 | 6.103 | -0.2% | pass |
| cell_rise | early | 1.5 | 0.0005 | 71.710 | 73.230 | 0.618 | 70.017 | 6.040 | 1.0000 | 14.646 | -2.1% | pass |
| cell_rise | late | 1.5 | 0.0005 | 75.959 | 77.816 | 0.651 | 80.752 | 6.305 | 1.0000 | 15.563 | -2.4% | pass |
| cell_rise | early | 1.5 | 0.160227 | 77.129 | 79.055 | 0.543 | 79.059 | 5.185 | 1.0000 | 15.811 | -2.4% | pass |
| cell_rise | late | 1.5 | 0.160227 | 81.143 | 82.356 | 0.567 | 85.196 | 5.512 | 1.0000 | 16.471 | -1.5% | pass |
| cell_fall | early | 0.005 | 0.0005 | 5.219 | 5.306 | 0.047 | 5.472 | 0.490 | 0.9999 | 1.061 | -1.6% | pass |
| cell_fall | late | 0.005 | 0.0005 | 5.601 | 5.725 | 0.047 | 5.124 | 0.540 | 0.9999 | 1.145 | -2.2% | pass |
| cell_fall | early | 0.005 | 0.160227 | 22.458 | 22.801 | 0.175 | 22.807 | 1.485 | 1.0000 | 4.560 | -1.5% | pass |
| cell_fall | late | 0.005 | 0.160227 | 25.221 | 25.798 | 0.189 | 21.957 | 1.747 | 1.0000 | 5.160 | -2.2% | pass |
| cell_fall | early | 1.5 | 0.0005 | 70.546 | 72.395 | 0.523 | 73.118 | 5.792 | 1.0000 | 14.479 | -2.6% | pass |
| cell_fall | late | 1.5 | 0.0005 | 74.894 | 76.467 | 0.553 | 75.243 | 6.075 | 1.0000 | 15.293 | -2.1% | pass |
| cell_fall | early | 1.5 | 0.160227 | 74.234 | 76.093 | 0.520 | 69.284 | 5.554 | 1.0000 | 15.219 | -2.4% | pass |
| cell_fall | late | 1.5 | 0.160227 | 78.459 | 80.131 | 0.547 | 76.892 | 5.397 | 1.0000 | 16.026 | -2.1% | pass |
| rise_transition | early | 0.005 | 0.0005 | 0.370 | 0.359 | 0.017 | 0.331 | 0.028 | 0.9627 | 1.000 | +3.1% | pass |
| rise_transition | late | 0.005 | 0.0005 | 0.383 | 0.387 | 0.016 | 0.339 | 0.025 | 0.9627 | 1.000 | -0.9% | pass |
| rise_transition | early | 0.005 | 0.160227 | 36.526 | 36.477 | 0.258 | 34.610 | 2.607 | 1.0000 | 7.295 | +0.1% | pass |
| rise_transition | late | 0.005 | 0.160227 | 39.389 | 39.322 | 0.278 | 43.335 | 3.359 | 1.0000 | 7.864 | +0.2% | pass |
| rise_transition | early | 1.5 | 0.0005 | 0.368 | 0.351 | 0.016 | 0.326 | 0.027 | 0.9627 | 1.000 | +4.8% | pass |
| rise_transition | late | 1.5 | 0.0005 | 0.373 | 0.379 | 0.015 | 0.337 | 0.024 | 0.9627 | 1.000 | -1.6% | pass |
| rise_transition | early | 1.5 | 0.160227 | 36.522 | 36.465 | 0.258 | 34.610 | 2.607 | 1.0000 | 7.293 | +0.2% | pass |
| rise_transition | late | 1.5 | 0.160227 | 39.394 | 39.337 | 0.278 | 43.335 | 3.359 | 1.0000 | 7.867 | +0.1% | pass |
| fall_transition | early | 0.005 | 0.0005 | 0.264 | 0.271 | 0.008 | 0.300 | 0.019 | 0.9960 | 1.000 | -2.6% | pass |
| fall_transition | late | 0.005 | 0.0005 | 0.287 | 0.291 | 0.008 | 0.264 | 0.021 | 0.9960 | 1.000 | -1.2% | pass |
| fall_transition | early | 0.005 | 0.160227 | 27.352 | 27.833 | 0.197 | 29.364 | 2.452 | 1.0000 | 5.567 | -1.7% | pass |
| fall_transition | late | 0.005 | 0.160227 | 31.086 | 31.776 | 0.226 | 27.344 | 2.646 | 1.0000 | 6.355 | -2.2% | pass |
| fall_transition | early | 1.5 | 0.0005 | 0.258 | 0.271 | 0.005 | 0.299 | 0.019 | 0.9984 | 1.000 | -4.8% | pass |
| fall_transition | late | 1.5 | 0.0005 | 0.289 | 0.288 | 0.005 | 0.263 | 0.021 | 0.9984 | 1.000 | +0.4% | pass |
| fall_transition | early | 1.5 | 0.160227 | 27.351 | 27.855 | 0.197 | 29.366 | 2.451 | 1.0000 | 5.571 | -1.8% | pass |
| fall_transition | late | 1.5 | 0.160227 | 31.086 | 31.758 | 0.226 | 27.344 | 2.646 | 1.0000 | 6.352 | -2.1% | pass |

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
| cell_rise | 0 | 0 | -0.138 | 0.575 | -0.24 | -0.678 | no | agrees |
| cell_rise | 0 | 6 | -2.181 | 0.473 | -4.61 | -1.950 | no | agrees |
| cell_rise | 6 | 0 | -4.586 | 1.014 | -4.52 | -4.249 | no | agrees |
| cell_rise | 6 | 6 | -3.301 | 0.844 | -3.91 | -4.014 | no | agrees |
| cell_fall | 0 | 0 | -0.418 | 0.090 | -4.67 | -0.382 | no | agrees |
| cell_fall | 0 | 6 | -2.998 | 0.280 | -10.70 | -2.763 | yes | agrees |
| cell_fall | 6 | 0 | -4.072 | 0.767 | -5.31 | -4.347 | yes | agrees |
| cell_fall | 6 | 6 | -4.038 | 0.785 | -5.14 | -4.225 | yes | agrees |
| rise_transition | 0 | 0 | -0.028 | 0.030 | -0.91 | -0.013 | no | agrees |
| rise_transition | 0 | 6 | -2.845 | 0.379 | -7.50 | -2.863 | yes | agrees |
| rise_transition | 6 | 0 | -0.028 | 0.028 | -1.00 | -0.005 | no | agrees |
| rise_transition | 6 | 6 | -2.872 | 0.380 | -7.57 | -2.872 | yes | agrees |
| fall_transition | 0 | 0 | -0.020 | 0.015 | -1.36 | -0.023 | no | agrees |
| fall_transition | 0 | 6 | -3.943 | 0.300 | -13.15 | -3.734 | yes | agrees |
| fall_transition | 6 | 0 | -0.017 | 0.009 | -1.77 | -0.031 | no | agrees |
| fall_transition | 6 | 6 | -3.903 | 0.300 | -13.01 | -3.734 | yes | agrees |
