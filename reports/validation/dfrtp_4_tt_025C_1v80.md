# Sigma against Monte Carlo at tt_025C_1v80

Written by `vela --cache /work/cache-40 build --cells sky130_fd_sc_hd__dfrtp_4 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit bc19f20. Each sample is one ngspice deck of the extracted cell with the corner's mismatch models (MC_MM_SWITCH=1), its seed derived from --seed, the cell and the sample index; it measures every delay and transition at the four corners of the tables and records each drawn delvto less its nominal and each drawn vth0, voff and toxe of special_nfet_01v8 less its nominal.

The reference is the sensitivity path's quadratic response q under the kit's own sigmas (reports/pelgrom/tt_025C_1v80/kit_sigma.json, sha256 ded10e21a03f) plus the plain semi-deviation of the samples less that of q at their recorded shifts. Standard errors are bootstrap over the samples (2000 resamples, seed 20261223), with the kit sigmas' own error added. The correlation of q at the recorded shifts with the measured values shows how much of the sampling error the control removes. The bound is 20% of the reference or 1 ps, whichever is larger.

## dfrtp_4

200 samples, --seed 1, 1600 transients in 816 s wall (vela montecarlo).

### Recorded shifts

Variance ratio mean(x^2) / kit sigma^2, bounds at 0.1% for the whole run divided among 612 tested parameters.

| Parameter | Model | W/L (um) | Kit sigma | Drawn rms | Variance ratio | Bounds | Result |
|---|---|---|---|---|---|---|---|
| X0 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 55.71 mV | 1.004 | 0.589 to 1.563 | pass |
| X1 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 14.76 mV | 1.041 | 0.589 to 1.563 | pass |
| X1 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 28.96 mV | 0.941 | 0.589 to 1.563 | pass |
| X1 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.05969 nm | 0.947 | 0.589 to 1.563 | pass |
| X2 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 51.24 mV | 0.850 | 0.589 to 1.563 | pass |
| X3 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 23.27 mV | 1.123 | 0.589 to 1.563 | pass |
| X4 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 15.22 mV | 1.107 | 0.589 to 1.563 | pass |
| X4 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 27.26 mV | 0.834 | 0.589 to 1.563 | pass |
| X4 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.0609 nm | 0.986 | 0.589 to 1.563 | pass |
| X5 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 58.53 mV | 1.109 | 0.589 to 1.563 | pass |
| X6 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 14.81 mV | 1.097 | 0.589 to 1.563 | pass |
| X7 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.61 mV | 1.009 | 0.589 to 1.563 | pass |
| X8 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 20.62 mV | 0.882 | 0.589 to 1.563 | pass |
| X9 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 16.05 mV | 1.288 | 0.589 to 1.563 | pass |
| X10 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 14.12 mV | 0.997 | 0.589 to 1.563 | pass |
| X11 delvto | nfet_01v8 | 0.64/0.15 | 32.51 mV | 33.55 mV | 1.065 | 0.589 to 1.563 | pass |
| X12 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 35.02 mV | 1.194 | 0.589 to 1.563 | pass |
| X13 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 56.42 mV | 1.030 | 0.589 to 1.563 | pass |
| X14 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 23.11 mV | 1.107 | 0.589 to 1.563 | pass |
| X15 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 55 mV | 0.979 | 0.589 to 1.563 | pass |
| X16 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 15.44 mV | 1.140 | 0.589 to 1.563 | pass |
| X16 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 27.43 mV | 0.844 | 0.589 to 1.563 | pass |
| X16 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.05664 nm | 0.853 | 0.589 to 1.563 | pass |
| X17 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 21.47 mV | 0.956 | 0.589 to 1.563 | pass |
| X18 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 54.09 mV | 0.947 | 0.589 to 1.563 | pass |
| X19 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 21.97 mV | 1.001 | 0.589 to 1.563 | pass |
| X20 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 22.44 mV | 1.044 | 0.589 to 1.563 | pass |
| X21 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 13.83 mV | 0.957 | 0.589 to 1.563 | pass |
| X22 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 21.5 mV | 0.958 | 0.589 to 1.563 | pass |
| X23 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 18.44 mV | 1.107 | 0.589 to 1.563 | pass |
| X24 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 24.23 mV | 1.217 | 0.589 to 1.563 | pass |
| X25 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 34.79 mV | 1.178 | 0.589 to 1.563 | pass |
| X26 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 33.19 mV | 1.073 | 0.589 to 1.563 | pass |
| X27 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 19.98 mV | 0.828 | 0.589 to 1.563 | pass |
| X28 vth0 | special_nfet_01v8 | 0.36/0.15 | 14.46 mV | 14.06 mV | 0.944 | 0.589 to 1.563 | pass |
| X28 voff | special_nfet_01v8 | 0.36/0.15 | 29.85 mV | 31.81 mV | 1.135 | 0.589 to 1.563 | pass |
| X28 toxe | special_nfet_01v8 | 0.36/0.15 | 0.06132 nm | 0.05672 nm | 0.856 | 0.589 to 1.563 | pass |
| X29 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 55.04 mV | 0.981 | 0.589 to 1.563 | pass |
| X30 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 21.27 mV | 0.938 | 0.589 to 1.563 | pass |
| X31 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 57.52 mV | 1.071 | 0.589 to 1.563 | pass |
| X32 delvto | pfet_01v8_hvt | 0.84/0.15 | 15.52 mV | 15.16 mV | 0.955 | 0.589 to 1.563 | pass |
| X33 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 34.04 mV | 1.128 | 0.589 to 1.563 | pass |

### Gate

| Table | Sigma | Slew (ns) | Load (pF) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | early | 0.005 | 0.0005 | 13.944 | 14.303 | 0.135 | 13.851 | 0.944 | 0.9999 | 2.861 | -2.5% | pass |
| cell_rise | late | 0.005 | 0.0005 | 15.805 | 16.434 | 0.137 | 16.114 | 1.088 | 0.9999 | 3.287 | -3.8% | pass |
| cell_rise | early | 0.005 | 0.551157 | 20.251 | 20.538 | 0.139 | 18.288 | 1.714 | 0.9999 | 4.108 | -1.4% | pass |
| cell_rise | late | 0.005 | 0.551157 | 21.729 | 22.287 | 0.151 | 24.166 | 1.756 | 0.9999 | 4.457 | -2.5% | pass |
| cell_rise | early | 1.5 | 0.0005 | 75.334 | 76.893 | 0.553 | 68.125 | 6.556 | 1.0000 | 15.379 | -2.0% | pass |
| cell_rise | late | 1.5 | 0.0005 | 78.973 | 80.819 | 0.571 | 95.516 | 8.119 | 1.0000 | 16.164 | -2.3% | pass |
| cell_rise | early | 1.5 | 0.551157 | 76.819 | 78.434 | 0.562 | 72.840 | 5.327 | 1.0000 | 15.687 | -2.1% | pass |
| cell_rise | late | 1.5 | 0.551157 | 80.322 | 82.158 | 0.578 | 94.682 | 7.719 | 1.0000 | 16.432 | -2.2% | pass |
| cell_fall | early | 0.005 | 0.0005 | 10.311 | 10.707 | 0.133 | 10.140 | 0.797 | 0.9997 | 2.141 | -3.7% | pass |
| cell_fall | late | 0.005 | 0.0005 | 11.026 | 11.546 | 0.131 | 12.930 | 1.075 | 0.9997 | 2.309 | -4.5% | pass |
| cell_fall | early | 0.005 | 0.551157 | 17.389 | 17.896 | 0.140 | 17.946 | 1.295 | 0.9998 | 3.579 | -2.8% | pass |
| cell_fall | late | 0.005 | 0.551157 | 18.090 | 18.878 | 0.145 | 20.217 | 1.455 | 0.9998 | 3.776 | -4.2% | pass |
| cell_fall | early | 1.5 | 0.0005 | 73.982 | 75.665 | 0.570 | 68.870 | 4.759 | 1.0000 | 15.133 | -2.2% | pass |
| cell_fall | late | 1.5 | 0.0005 | 77.727 | 79.397 | 0.587 | 91.832 | 7.475 | 1.0000 | 15.879 | -2.1% | pass |
| cell_fall | early | 1.5 | 0.551157 | 75.325 | 76.712 | 0.597 | 72.725 | 5.659 | 1.0000 | 15.342 | -1.8% | pass |
| cell_fall | late | 1.5 | 0.551157 | 79.005 | 80.988 | 0.606 | 89.884 | 8.035 | 1.0000 | 16.198 | -2.4% | pass |
| rise_transition | early | 0.005 | 0.0005 | 1.357 | 1.414 | 0.047 | 1.299 | 0.113 | 0.9964 | 1.000 | -4.0% | pass |
| rise_transition | late | 0.005 | 0.0005 | 1.754 | 1.752 | 0.046 | 1.801 | 0.128 | 0.9964 | 1.000 | +0.2% | pass |
| rise_transition | early | 0.005 | 0.551157 | 16.246 | 15.927 | 0.088 | 16.493 | 1.165 | 0.9999 | 3.185 | +2.0% | pass |
| rise_transition | late | 0.005 | 0.551157 | 16.417 | 16.660 | 0.086 | 16.855 | 1.222 | 0.9999 | 3.332 | -1.5% | pass |
| rise_transition | early | 1.5 | 0.0005 | 1.357 | 1.392 | 0.044 | 1.294 | 0.113 | 0.9967 | 1.000 | -2.6% | pass |
| rise_transition | late | 1.5 | 0.0005 | 1.748 | 1.767 | 0.043 | 1.789 | 0.128 | 0.9967 | 1.000 | -1.1% | pass |
| rise_transition | early | 1.5 | 0.551157 | 16.245 | 15.923 | 0.087 | 16.494 | 1.165 | 0.9999 | 3.185 | +2.0% | pass |
| rise_transition | late | 1.5 | 0.551157 | 16.417 | 16.663 | 0.086 | 16.855 | 1.222 | 0.9999 | 3.333 | -1.5% | pass |
| fall_transition | early | 0.005 | 0.0005 | 1.532 | 1.570 | 0.072 | 1.530 | 0.132 | 0.9921 | 1.000 | -2.4% | pass |
| fall_transition | late | 0.005 | 0.0005 | 1.664 | 1.693 | 0.066 | 1.759 | 0.151 | 0.9921 | 1.000 | -1.7% | pass |
| fall_transition | early | 0.005 | 0.551157 | 12.277 | 12.195 | 0.108 | 13.456 | 1.037 | 0.9996 | 2.439 | +0.7% | pass |
| fall_transition | late | 0.005 | 0.551157 | 12.453 | 13.063 | 0.105 | 14.193 | 0.997 | 0.9996 | 2.613 | -4.7% | pass |
| fall_transition | early | 1.5 | 0.0005 | 1.532 | 1.672 | 0.077 | 1.533 | 0.131 | 0.9898 | 1.000 | -8.4% | pass |
| fall_transition | late | 1.5 | 0.0005 | 1.713 | 1.610 | 0.069 | 1.760 | 0.151 | 0.9898 | 1.000 | +6.4% | pass |
| fall_transition | early | 1.5 | 0.551157 | 12.278 | 12.185 | 0.107 | 13.455 | 1.037 | 0.9996 | 2.437 | +0.8% | pass |
| fall_transition | late | 1.5 | 0.551157 | 12.450 | 13.075 | 0.103 | 14.194 | 0.997 | 0.9996 | 2.615 | -4.8% | pass |
| RESET_B clear cell_fall | early | 0.005 | 0.0005 | 9.023 | 9.067 | 0.249 | 10.357 | 0.675 | 0.9979 | 1.813 | -0.5% | pass |
| RESET_B clear cell_fall | late | 0.005 | 0.0005 | 9.788 | 10.456 | 0.255 | 11.503 | 0.719 | 0.9979 | 2.091 | -6.4% | pass |
| RESET_B clear cell_fall | early | 0.005 | 0.551157 | 16.041 | 16.179 | 0.502 | 18.635 | 1.718 | 0.9983 | 3.236 | -0.9% | pass |
| RESET_B clear cell_fall | late | 0.005 | 0.551157 | 16.506 | 17.197 | 0.463 | 19.183 | 1.772 | 0.9983 | 3.439 | -4.0% | pass |
| RESET_B clear cell_fall | early | 1.5 | 0.0005 | 24.811 | 25.442 | 0.542 | 28.648 | 2.184 | 0.9993 | 5.088 | -2.5% | pass |
| RESET_B clear cell_fall | late | 1.5 | 0.0005 | 25.811 | 27.115 | 0.551 | 29.675 | 2.002 | 0.9993 | 5.423 | -4.8% | pass |
| RESET_B clear cell_fall | early | 1.5 | 0.551157 | 28.040 | 29.093 | 0.603 | 30.815 | 2.470 | 0.9990 | 5.819 | -3.6% | pass |
| RESET_B clear cell_fall | late | 1.5 | 0.551157 | 28.830 | 29.662 | 0.610 | 35.527 | 2.537 | 0.9990 | 5.932 | -2.8% | pass |
| RESET_B clear fall_transition | early | 0.005 | 0.0005 | 1.753 | 1.782 | 0.064 | 2.109 | 0.153 | 0.9917 | 1.000 | -1.6% | pass |
| RESET_B clear fall_transition | late | 0.005 | 0.0005 | 1.876 | 1.952 | 0.061 | 1.921 | 0.151 | 0.9917 | 1.000 | -3.9% | pass |
| RESET_B clear fall_transition | early | 0.005 | 0.551157 | 12.385 | 12.136 | 0.123 | 13.729 | 1.040 | 0.9996 | 2.427 | +2.1% | pass |
| RESET_B clear fall_transition | late | 0.005 | 0.551157 | 12.553 | 13.312 | 0.115 | 14.176 | 0.997 | 0.9996 | 2.662 | -5.7% | pass |
| RESET_B clear fall_transition | early | 1.5 | 0.0005 | 1.541 | 1.290 | 0.103 | 1.247 | 0.087 | 0.9265 | 1.000 | +19.5% | pass |
| RESET_B clear fall_transition | late | 1.5 | 0.0005 | 1.027 | 1.265 | 0.077 | 1.293 | 0.088 | 0.9265 | 1.000 | -18.8% | pass |
| RESET_B clear fall_transition | early | 1.5 | 0.551157 | 12.313 | 12.063 | 0.115 | 13.672 | 1.035 | 0.9996 | 2.413 | +2.1% | pass |
| RESET_B clear fall_transition | late | 1.5 | 0.551157 | 12.477 | 13.229 | 0.107 | 14.038 | 0.999 | 0.9996 | 2.646 | -5.7% | pass |

### Early and late order

Resolved where the reference early and late differ by more than 4.79 standard errors of their difference (three, or more to hold 0.1% over the run's 588 order tests).

| Table | Slew index | Load index | Reference early - late (ps) | Standard error (ps) | Standard errors | Sensitivity early - late (ps) | Resolved | Order |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 0 | 0 | -2.131 | 0.241 | -8.83 | -1.861 | yes | agrees |
| cell_rise | 0 | 6 | -1.749 | 0.261 | -6.71 | -1.478 | yes | agrees |
| cell_rise | 6 | 0 | -3.926 | 0.816 | -4.81 | -3.639 | yes | agrees |
| cell_rise | 6 | 6 | -3.724 | 0.848 | -4.39 | -3.503 | no | agrees |
| cell_fall | 0 | 0 | -0.839 | 0.248 | -3.38 | -0.715 | no | agrees |
| cell_fall | 0 | 6 | -0.982 | 0.259 | -3.79 | -0.702 | no | agrees |
| cell_fall | 6 | 0 | -3.732 | 0.855 | -4.36 | -3.745 | no | agrees |
| cell_fall | 6 | 6 | -4.276 | 0.925 | -4.62 | -3.680 | no | agrees |
| rise_transition | 0 | 0 | -0.337 | 0.090 | -3.75 | -0.397 | no | agrees |
| rise_transition | 0 | 6 | -0.733 | 0.146 | -5.04 | -0.171 | yes | agrees |
| rise_transition | 6 | 0 | -0.375 | 0.083 | -4.50 | -0.392 | no | agrees |
| rise_transition | 6 | 6 | -0.740 | 0.144 | -5.12 | -0.171 | yes | agrees |
| fall_transition | 0 | 0 | -0.123 | 0.132 | -0.93 | -0.132 | no | agrees |
| fall_transition | 0 | 6 | -0.868 | 0.187 | -4.64 | -0.176 | no | agrees |
| fall_transition | 6 | 0 | +0.063 | 0.140 | +0.45 | -0.181 | no | agrees |
| fall_transition | 6 | 6 | -0.890 | 0.184 | -4.83 | -0.172 | yes | agrees |
| RESET_B clear cell_fall | 0 | 0 | -1.389 | 0.486 | -2.86 | -0.766 | no | agrees |
| RESET_B clear cell_fall | 0 | 6 | -1.018 | 0.947 | -1.08 | -0.465 | no | agrees |
| RESET_B clear cell_fall | 6 | 0 | -1.673 | 1.049 | -1.59 | -1.000 | no | agrees |
| RESET_B clear cell_fall | 6 | 6 | -0.569 | 1.169 | -0.49 | -0.790 | no | agrees |
| RESET_B clear fall_transition | 0 | 0 | -0.170 | 0.114 | -1.50 | -0.123 | no | agrees |
| RESET_B clear fall_transition | 0 | 6 | -1.176 | 0.215 | -5.48 | -0.168 | yes | agrees |
| RESET_B clear fall_transition | 6 | 0 | +0.025 | 0.147 | +0.17 | +0.514 | no | agrees |
| RESET_B clear fall_transition | 6 | 6 | -1.166 | 0.195 | -5.98 | -0.164 | yes | agrees |
