# Sigma against Monte Carlo at tt_025C_1v80

Written by `vela --cache build/cache build --cells dfxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit e0bddb0. Each sample is one ngspice deck of the extracted cell with the corner's mismatch models (MC_MM_SWITCH=1), its seed derived from --seed, the cell and the sample index; it measures every delay and transition at the four corners of the tables and records each drawn delvto less its nominal and each drawn vth0, voff and toxe of special_nfet_01v8 less its nominal.

The reference is the sensitivity path's quadratic response q under the kit's own sigmas (reports/pelgrom/tt_025C_1v80/kit_sigma.json, sha256 ded10e21a03f) plus the plain semi-deviation of the samples less that of q at their recorded shifts. Standard errors are bootstrap over the samples (2000 resamples, seed 20261223), with the kit sigmas' own error added. The correlation of q at the recorded shifts with the measured values shows how much of the sampling error the control removes. The bound is 20% of the reference or 1 ps, whichever is larger.

## dfxtp_1

200 samples, --seed 1, 800 transients in 74 s wall (vela montecarlo).

### Recorded shifts

Variance ratio mean(x^2) / kit sigma^2, bounds at 0.1% for the whole run divided among 612 tested parameters.

| Parameter | Model | W/L (um) | Kit sigma | Drawn rms | Variance ratio | Bounds | Result |
|---|---|---|---|---|---|---|---|
| X0 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 34.18 mV | 1.138 | 0.589 to 1.563 | pass |
| X1 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 13.86 mV | 0.918 | 0.589 to 1.563 | pass |
| X1 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 34.17 mV | 1.310 | 0.589 to 1.563 | pass |
| X1 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.05749 nm | 0.879 | 0.589 to 1.563 | pass |
| X2 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 21.8 mV | 0.985 | 0.589 to 1.563 | pass |
| X3 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.13 mV | 0.956 | 0.589 to 1.563 | pass |
| X4 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 13.78 mV | 0.949 | 0.589 to 1.563 | pass |
| X5 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 21.52 mV | 0.961 | 0.589 to 1.563 | pass |
| X6 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 51.96 mV | 0.874 | 0.589 to 1.563 | pass |
| X7 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 13.7 mV | 0.939 | 0.589 to 1.563 | pass |
| X8 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 19.67 mV | 0.802 | 0.589 to 1.563 | pass |
| X9 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 22.65 mV | 1.063 | 0.589 to 1.563 | pass |
| X10 delvto | nfet_01v8 | 0.64/0.15 | 32.51 mV | 31.36 mV | 0.931 | 0.589 to 1.563 | pass |
| X11 delvto | pfet_01v8_hvt | 0.75/0.15 | 16.58 mV | 15.94 mV | 0.925 | 0.589 to 1.563 | pass |
| X12 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 22.41 mV | 1.041 | 0.589 to 1.563 | pass |
| X13 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 52.26 mV | 0.884 | 0.589 to 1.563 | pass |
| X14 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 55.59 mV | 1.000 | 0.589 to 1.563 | pass |
| X15 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 20.27 mV | 0.852 | 0.589 to 1.563 | pass |
| X16 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 14.51 mV | 1.007 | 0.589 to 1.563 | pass |
| X16 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 29.09 mV | 0.949 | 0.589 to 1.563 | pass |
| X16 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.05889 nm | 0.922 | 0.589 to 1.563 | pass |
| X17 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 23.3 mV | 1.126 | 0.589 to 1.563 | pass |
| X18 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 15.56 mV | 1.157 | 0.589 to 1.563 | pass |
| X18 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 31.17 mV | 1.090 | 0.589 to 1.563 | pass |
| X18 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.05721 nm | 0.870 | 0.589 to 1.563 | pass |
| X19 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 15.7 mV | 0.803 | 0.589 to 1.563 | pass |
| X20 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 16.36 mV | 1.279 | 0.589 to 1.563 | pass |
| X20 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 29.3 mV | 0.963 | 0.589 to 1.563 | pass |
| X20 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.06418 nm | 1.095 | 0.589 to 1.563 | pass |
| X21 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 32.96 mV | 1.058 | 0.589 to 1.563 | pass |
| X22 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 53.51 mV | 0.927 | 0.589 to 1.563 | pass |
| X23 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 51.04 mV | 0.843 | 0.589 to 1.563 | pass |

### Gate

| Table | Sigma | Slew (ns) | Load (pF) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | early | 0.005 | 0.0005 | 7.794 | 7.735 | 0.343 | 7.125 | 0.656 | 0.9788 | 1.547 | +0.8% | pass |
| cell_rise | late | 0.005 | 0.0005 | 8.839 | 8.445 | 0.390 | 8.431 | 0.715 | 0.9788 | 1.689 | +4.7% | pass |
| cell_rise | early | 0.005 | 0.162058 | 28.838 | 28.905 | 0.349 | 27.661 | 1.948 | 0.9999 | 5.781 | -0.2% | pass |
| cell_rise | late | 0.005 | 0.162058 | 30.864 | 30.842 | 0.362 | 30.167 | 1.963 | 0.9999 | 6.168 | +0.1% | pass |
| cell_rise | early | 1.5 | 0.0005 | 74.269 | 75.955 | 0.593 | 62.002 | 5.207 | 0.9999 | 15.191 | -2.2% | pass |
| cell_rise | late | 1.5 | 0.0005 | 77.896 | 79.602 | 0.613 | 79.007 | 6.005 | 0.9999 | 15.920 | -2.1% | pass |
| cell_rise | early | 1.5 | 0.162058 | 79.642 | 80.701 | 0.595 | 64.186 | 6.004 | 1.0000 | 16.140 | -1.3% | pass |
| cell_rise | late | 1.5 | 0.162058 | 83.045 | 85.111 | 0.612 | 89.636 | 6.837 | 1.0000 | 17.022 | -2.4% | pass |
| cell_fall | early | 0.005 | 0.0005 | 6.013 | 6.090 | 0.054 | 5.769 | 0.422 | 0.9999 | 1.218 | -1.3% | pass |
| cell_fall | late | 0.005 | 0.0005 | 6.628 | 6.807 | 0.056 | 6.483 | 0.495 | 0.9999 | 1.361 | -2.6% | pass |
| cell_fall | early | 0.005 | 0.162058 | 22.946 | 23.385 | 0.168 | 23.680 | 1.785 | 1.0000 | 4.677 | -1.9% | pass |
| cell_fall | late | 0.005 | 0.162058 | 25.690 | 26.322 | 0.186 | 30.269 | 2.437 | 1.0000 | 5.264 | -2.4% | pass |
| cell_fall | early | 1.5 | 0.0005 | 73.336 | 74.883 | 0.545 | 64.227 | 5.303 | 1.0000 | 14.977 | -2.1% | pass |
| cell_fall | late | 1.5 | 0.0005 | 77.165 | 78.930 | 0.565 | 75.367 | 6.256 | 1.0000 | 15.786 | -2.2% | pass |
| cell_fall | early | 1.5 | 0.162058 | 76.956 | 78.596 | 0.527 | 73.346 | 7.233 | 1.0000 | 15.719 | -2.1% | pass |
| cell_fall | late | 1.5 | 0.162058 | 80.720 | 82.566 | 0.545 | 78.954 | 7.865 | 1.0000 | 16.513 | -2.2% | pass |
| rise_transition | early | 0.005 | 0.0005 | 0.388 | 0.402 | 0.020 | 0.389 | 0.027 | 0.9664 | 1.000 | -3.5% | pass |
| rise_transition | late | 0.005 | 0.0005 | 0.404 | 0.391 | 0.020 | 0.372 | 0.027 | 0.9664 | 1.000 | +3.5% | pass |
| rise_transition | early | 0.005 | 0.162058 | 36.941 | 36.873 | 0.261 | 38.180 | 2.618 | 1.0000 | 7.375 | +0.2% | pass |
| rise_transition | late | 0.005 | 0.162058 | 39.845 | 39.768 | 0.281 | 36.490 | 2.919 | 1.0000 | 7.954 | +0.2% | pass |
| rise_transition | early | 1.5 | 0.0005 | 0.376 | 0.375 | 0.013 | 0.376 | 0.026 | 0.9791 | 1.000 | +0.4% | pass |
| rise_transition | late | 1.5 | 0.0005 | 0.387 | 0.384 | 0.015 | 0.364 | 0.027 | 0.9791 | 1.000 | +0.8% | pass |
| rise_transition | early | 1.5 | 0.162058 | 36.943 | 36.874 | 0.261 | 38.180 | 2.618 | 1.0000 | 7.375 | +0.2% | pass |
| rise_transition | late | 1.5 | 0.162058 | 39.845 | 39.767 | 0.281 | 36.490 | 2.919 | 1.0000 | 7.953 | +0.2% | pass |
| fall_transition | early | 0.005 | 0.0005 | 0.289 | 0.305 | 0.012 | 0.325 | 0.025 | 0.9934 | 1.000 | -5.0% | pass |
| fall_transition | late | 0.005 | 0.0005 | 0.320 | 0.321 | 0.011 | 0.333 | 0.032 | 0.9934 | 1.000 | -0.4% | pass |
| fall_transition | early | 0.005 | 0.162058 | 27.647 | 28.192 | 0.202 | 25.276 | 2.243 | 1.0000 | 5.638 | -1.9% | pass |
| fall_transition | late | 0.005 | 0.162058 | 31.468 | 32.237 | 0.232 | 39.183 | 3.043 | 1.0000 | 6.447 | -2.4% | pass |
| fall_transition | early | 1.5 | 0.0005 | 0.294 | 0.295 | 0.011 | 0.324 | 0.025 | 0.9932 | 1.000 | -0.5% | pass |
| fall_transition | late | 1.5 | 0.0005 | 0.319 | 0.330 | 0.010 | 0.335 | 0.032 | 0.9932 | 1.000 | -3.2% | pass |
| fall_transition | early | 1.5 | 0.162058 | 27.643 | 28.205 | 0.202 | 25.276 | 2.243 | 1.0000 | 5.641 | -2.0% | pass |
| fall_transition | late | 1.5 | 0.162058 | 31.470 | 32.225 | 0.232 | 39.182 | 3.044 | 1.0000 | 6.445 | -2.3% | pass |

### Early and late order

Resolved where the reference early and late differ by more than 4.79 standard errors of their difference (three, or more to hold 0.1% over the run's 588 order tests).

| Table | Slew index | Load index | Reference early - late (ps) | Standard error (ps) | Standard errors | Sensitivity early - late (ps) | Resolved | Order |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 0 | 0 | -0.709 | 0.683 | -1.04 | -1.045 | no | agrees |
| cell_rise | 0 | 6 | -1.937 | 0.653 | -2.97 | -2.026 | no | agrees |
| cell_rise | 6 | 0 | -3.646 | 0.919 | -3.97 | -3.627 | no | agrees |
| cell_rise | 6 | 6 | -4.410 | 0.954 | -4.62 | -3.403 | no | agrees |
| cell_fall | 0 | 0 | -0.717 | 0.101 | -7.13 | -0.615 | yes | agrees |
| cell_fall | 0 | 6 | -2.937 | 0.264 | -11.11 | -2.744 | yes | agrees |
| cell_fall | 6 | 0 | -4.047 | 0.794 | -5.10 | -3.829 | yes | agrees |
| cell_fall | 6 | 6 | -3.969 | 0.772 | -5.14 | -3.765 | yes | agrees |
| rise_transition | 0 | 0 | +0.011 | 0.036 | +0.30 | -0.017 | no | agrees |
| rise_transition | 0 | 6 | -2.895 | 0.383 | -7.55 | -2.904 | yes | agrees |
| rise_transition | 6 | 0 | -0.009 | 0.026 | -0.35 | -0.011 | no | agrees |
| rise_transition | 6 | 6 | -2.893 | 0.383 | -7.54 | -2.902 | yes | agrees |
| fall_transition | 0 | 0 | -0.017 | 0.021 | -0.79 | -0.031 | no | agrees |
| fall_transition | 0 | 6 | -4.045 | 0.308 | -13.13 | -3.821 | yes | agrees |
| fall_transition | 6 | 0 | -0.035 | 0.020 | -1.75 | -0.026 | no | agrees |
| fall_transition | 6 | 6 | -4.020 | 0.308 | -13.04 | -3.827 | yes | agrees |
