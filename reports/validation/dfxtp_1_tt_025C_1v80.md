# Sigma against Monte Carlo at tt_025C_1v80

Written by `vela --cache /work/cache-40 build --cells sky130_fd_sc_hd__dfxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit bc19f20. Each sample is one ngspice deck of the extracted cell with the corner's mismatch models (MC_MM_SWITCH=1), its seed derived from --seed, the cell and the sample index; it measures every delay and transition at the four corners of the tables and records each drawn delvto less its nominal and each drawn vth0, voff and toxe of special_nfet_01v8 less its nominal.

The reference is the sensitivity path's quadratic response q under the kit's own sigmas (reports/pelgrom/tt_025C_1v80/kit_sigma.json, sha256 ded10e21a03f) plus the plain semi-deviation of the samples less that of q at their recorded shifts. Standard errors are bootstrap over the samples (2000 resamples, seed 20261223), with the kit sigmas' own error added. The correlation of q at the recorded shifts with the measured values shows how much of the sampling error the control removes. The bound is 20% of the reference or 1 ps, whichever is larger.

## dfxtp_1

200 samples, --seed 1, 800 transients in 201 s wall (vela montecarlo).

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
| cell_rise | early | 0.005 | 0.0005 | 7.668 | 7.952 | 0.215 | 7.003 | 0.634 | 0.9935 | 1.590 | -3.6% | pass |
| cell_rise | late | 0.005 | 0.0005 | 8.492 | 8.284 | 0.229 | 8.510 | 0.701 | 0.9935 | 1.657 | +2.5% | pass |
| cell_rise | early | 0.005 | 0.162058 | 28.841 | 28.876 | 0.268 | 27.665 | 1.948 | 0.9999 | 5.775 | -0.1% | pass |
| cell_rise | late | 0.005 | 0.162058 | 30.848 | 30.854 | 0.280 | 30.160 | 1.964 | 0.9999 | 6.171 | -0.0% | pass |
| cell_rise | early | 1.5 | 0.0005 | 74.265 | 75.913 | 0.562 | 62.001 | 5.205 | 1.0000 | 15.183 | -2.2% | pass |
| cell_rise | late | 1.5 | 0.0005 | 77.886 | 79.614 | 0.582 | 79.004 | 6.006 | 1.0000 | 15.923 | -2.2% | pass |
| cell_rise | early | 1.5 | 0.162058 | 79.628 | 80.831 | 0.563 | 64.207 | 6.003 | 1.0000 | 16.166 | -1.5% | pass |
| cell_rise | late | 1.5 | 0.162058 | 83.055 | 84.956 | 0.581 | 89.614 | 6.837 | 1.0000 | 16.991 | -2.2% | pass |
| cell_fall | early | 0.005 | 0.0005 | 5.977 | 6.008 | 0.055 | 5.718 | 0.422 | 0.9999 | 1.202 | -0.5% | pass |
| cell_fall | late | 0.005 | 0.0005 | 6.602 | 6.820 | 0.057 | 6.470 | 0.488 | 0.9999 | 1.364 | -3.2% | pass |
| cell_fall | early | 0.005 | 0.162058 | 22.953 | 23.397 | 0.167 | 23.679 | 1.785 | 1.0000 | 4.679 | -1.9% | pass |
| cell_fall | late | 0.005 | 0.162058 | 25.697 | 26.314 | 0.185 | 30.271 | 2.437 | 1.0000 | 5.263 | -2.3% | pass |
| cell_fall | early | 1.5 | 0.0005 | 73.331 | 74.897 | 0.545 | 64.235 | 5.303 | 1.0000 | 14.979 | -2.1% | pass |
| cell_fall | late | 1.5 | 0.0005 | 77.167 | 78.916 | 0.564 | 75.354 | 6.255 | 1.0000 | 15.783 | -2.2% | pass |
| cell_fall | early | 1.5 | 0.162058 | 76.970 | 78.596 | 0.525 | 73.343 | 7.234 | 1.0000 | 15.719 | -2.1% | pass |
| cell_fall | late | 1.5 | 0.162058 | 80.707 | 82.564 | 0.543 | 78.956 | 7.866 | 1.0000 | 16.513 | -2.2% | pass |
| rise_transition | early | 0.005 | 0.0005 | 0.405 | 0.391 | 0.017 | 0.388 | 0.026 | 0.9602 | 1.000 | +3.6% | pass |
| rise_transition | late | 0.005 | 0.0005 | 0.386 | 0.397 | 0.018 | 0.373 | 0.027 | 0.9602 | 1.000 | -2.7% | pass |
| rise_transition | early | 0.005 | 0.162058 | 36.942 | 36.873 | 0.261 | 38.182 | 2.618 | 1.0000 | 7.375 | +0.2% | pass |
| rise_transition | late | 0.005 | 0.162058 | 39.846 | 39.769 | 0.281 | 36.489 | 2.919 | 1.0000 | 7.954 | +0.2% | pass |
| rise_transition | early | 1.5 | 0.0005 | 0.348 | 0.376 | 0.013 | 0.371 | 0.026 | 0.9930 | 1.000 | -7.6% | pass |
| rise_transition | late | 1.5 | 0.0005 | 0.401 | 0.382 | 0.014 | 0.369 | 0.027 | 0.9930 | 1.000 | +5.0% | pass |
| rise_transition | early | 1.5 | 0.162058 | 36.942 | 36.873 | 0.261 | 38.180 | 2.618 | 1.0000 | 7.375 | +0.2% | pass |
| rise_transition | late | 1.5 | 0.162058 | 39.846 | 39.768 | 0.281 | 36.491 | 2.919 | 1.0000 | 7.954 | +0.2% | pass |
| fall_transition | early | 0.005 | 0.0005 | 0.293 | 0.297 | 0.007 | 0.324 | 0.025 | 0.9961 | 1.000 | -1.3% | pass |
| fall_transition | late | 0.005 | 0.0005 | 0.314 | 0.332 | 0.008 | 0.336 | 0.032 | 0.9961 | 1.000 | -5.5% | pass |
| fall_transition | early | 0.005 | 0.162058 | 27.651 | 28.219 | 0.202 | 25.276 | 2.243 | 1.0000 | 5.644 | -2.0% | pass |
| fall_transition | late | 0.005 | 0.162058 | 31.466 | 32.209 | 0.232 | 39.182 | 3.043 | 1.0000 | 6.442 | -2.3% | pass |
| fall_transition | early | 1.5 | 0.0005 | 0.304 | 0.294 | 0.008 | 0.321 | 0.025 | 0.9949 | 1.000 | +3.2% | pass |
| fall_transition | late | 1.5 | 0.0005 | 0.314 | 0.328 | 0.008 | 0.339 | 0.032 | 0.9949 | 1.000 | -4.5% | pass |
| fall_transition | early | 1.5 | 0.162058 | 27.661 | 28.236 | 0.203 | 25.275 | 2.243 | 1.0000 | 5.647 | -2.0% | pass |
| fall_transition | late | 1.5 | 0.162058 | 31.462 | 32.193 | 0.233 | 39.183 | 3.044 | 1.0000 | 6.439 | -2.3% | pass |

### Early and late order

Resolved where the reference early and late differ by more than 4.79 standard errors of their difference (three, or more to hold 0.1% over the run's 588 order tests).

| Table | Slew index | Load index | Reference early - late (ps) | Standard error (ps) | Standard errors | Sensitivity early - late (ps) | Resolved | Order |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 0 | 0 | -0.332 | 0.420 | -0.79 | -0.824 | no | agrees |
| cell_rise | 0 | 6 | -1.977 | 0.471 | -4.19 | -2.007 | no | agrees |
| cell_rise | 6 | 0 | -3.702 | 0.836 | -4.43 | -3.621 | no | agrees |
| cell_rise | 6 | 6 | -4.125 | 0.873 | -4.72 | -3.427 | no | agrees |
| cell_fall | 0 | 0 | -0.812 | 0.104 | -7.80 | -0.625 | yes | agrees |
| cell_fall | 0 | 6 | -2.916 | 0.261 | -11.17 | -2.744 | yes | agrees |
| cell_fall | 6 | 0 | -4.019 | 0.793 | -5.07 | -3.836 | yes | agrees |
| cell_fall | 6 | 6 | -3.968 | 0.767 | -5.18 | -3.737 | yes | agrees |
| rise_transition | 0 | 0 | -0.006 | 0.032 | -0.19 | +0.019 | no | agrees |
| rise_transition | 0 | 6 | -2.896 | 0.383 | -7.55 | -2.904 | yes | agrees |
| rise_transition | 6 | 0 | -0.006 | 0.026 | -0.22 | -0.054 | no | agrees |
| rise_transition | 6 | 6 | -2.894 | 0.383 | -7.55 | -2.904 | yes | agrees |
| fall_transition | 0 | 0 | -0.035 | 0.014 | -2.55 | -0.021 | no | agrees |
| fall_transition | 0 | 6 | -3.990 | 0.308 | -12.95 | -3.815 | yes | agrees |
| fall_transition | 6 | 0 | -0.034 | 0.014 | -2.38 | -0.010 | no | agrees |
| fall_transition | 6 | 6 | -3.957 | 0.311 | -12.73 | -3.801 | yes | agrees |
