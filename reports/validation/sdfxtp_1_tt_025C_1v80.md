# Sigma against Monte Carlo at tt_025C_1v80

Written by `vela --cache build/cache build --cells sky130_fd_sc_hd__sdfxtp_1 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 4cd54ce. Each sample is one ngspice deck of the extracted cell with the corner's mismatch models (MC_MM_SWITCH=1), its seed derived from --seed, the cell and the sample index; it measures every delay and transition at the four corners of the tables and records each drawn delvto less its nominal and each drawn vth0, voff and toxe of special_nfet_01v8 less its nominal.

The reference is the sensitivity path's quadratic response q under the kit's own sigmas (reports/pelgrom/tt_025C_1v80/kit_sigma.json, sha256 ded10e21a03f) plus the plain semi-deviation of the samples less that of q at their recorded shifts. Standard errors are bootstrap over the samples (2000 resamples, seed 20261223), with the kit sigmas' own error added. The correlation of q at the recorded shifts with the measured values shows how much of the sampling error the control removes. The bound is 20% of the reference or 1 ps, whichever is larger.

## sdfxtp_1

200 samples, --seed 1, 800 transients in 199 s wall (vela montecarlo).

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
| cell_rise | early | 0.005 | 0.0005 | 7.565 | 7.808 | 0.274 | 7.443 | 0.650 | 0.9939 | 1.562 | -3.1% | pass |
| cell_rise | late | 0.005 | 0.0005 | 8.427 | 8.434 | 0.272 | 8.857 | 0.711 | 0.9939 | 1.687 | -0.1% | pass |
| cell_rise | early | 0.005 | 0.162974 | 28.926 | 28.568 | 0.339 | 28.547 | 2.280 | 0.9999 | 5.714 | +1.3% | pass |
| cell_rise | late | 0.005 | 0.162974 | 31.010 | 31.373 | 0.345 | 26.153 | 2.242 | 0.9999 | 6.275 | -1.2% | pass |
| cell_rise | early | 1.5 | 0.0005 | 74.161 | 75.212 | 0.607 | 78.798 | 6.971 | 1.0000 | 15.042 | -1.4% | pass |
| cell_rise | late | 1.5 | 0.0005 | 77.894 | 80.026 | 0.628 | 75.632 | 7.067 | 1.0000 | 16.005 | -2.7% | pass |
| cell_rise | early | 1.5 | 0.162974 | 79.634 | 80.831 | 0.547 | 78.560 | 6.007 | 1.0000 | 16.166 | -1.5% | pass |
| cell_rise | late | 1.5 | 0.162974 | 83.064 | 84.837 | 0.567 | 75.353 | 6.505 | 1.0000 | 16.967 | -2.1% | pass |
| cell_fall | early | 0.005 | 0.0005 | 6.022 | 6.104 | 0.045 | 5.480 | 0.445 | 0.9999 | 1.221 | -1.3% | pass |
| cell_fall | late | 0.005 | 0.0005 | 6.624 | 6.804 | 0.047 | 5.911 | 0.473 | 0.9999 | 1.361 | -2.6% | pass |
| cell_fall | early | 0.005 | 0.162974 | 23.076 | 23.493 | 0.174 | 21.163 | 1.543 | 1.0000 | 4.699 | -1.8% | pass |
| cell_fall | late | 0.005 | 0.162974 | 25.812 | 26.376 | 0.191 | 25.952 | 1.871 | 1.0000 | 5.275 | -2.1% | pass |
| cell_fall | early | 1.5 | 0.0005 | 73.377 | 74.845 | 0.541 | 78.020 | 7.751 | 1.0000 | 14.969 | -2.0% | pass |
| cell_fall | late | 1.5 | 0.0005 | 77.179 | 78.869 | 0.567 | 73.132 | 7.923 | 1.0000 | 15.774 | -2.1% | pass |
| cell_fall | early | 1.5 | 0.162974 | 77.067 | 78.789 | 0.527 | 80.168 | 5.464 | 1.0000 | 15.758 | -2.2% | pass |
| cell_fall | late | 1.5 | 0.162974 | 80.727 | 82.325 | 0.548 | 77.938 | 6.454 | 1.0000 | 16.465 | -1.9% | pass |
| rise_transition | early | 0.005 | 0.0005 | 0.369 | 0.391 | 0.016 | 0.387 | 0.025 | 0.9670 | 1.000 | -5.6% | pass |
| rise_transition | late | 0.005 | 0.0005 | 0.409 | 0.370 | 0.018 | 0.292 | 0.025 | 0.9670 | 1.000 | +10.6% | pass |
| rise_transition | early | 0.005 | 0.162974 | 37.142 | 37.075 | 0.262 | 38.584 | 2.840 | 1.0000 | 7.415 | +0.2% | pass |
| rise_transition | late | 0.005 | 0.162974 | 40.067 | 40.012 | 0.283 | 36.761 | 3.087 | 1.0000 | 8.002 | +0.1% | pass |
| rise_transition | early | 1.5 | 0.0005 | 0.342 | 0.365 | 0.012 | 0.386 | 0.026 | 0.9911 | 1.000 | -6.5% | pass |
| rise_transition | late | 1.5 | 0.0005 | 0.398 | 0.383 | 0.012 | 0.275 | 0.026 | 0.9911 | 1.000 | +4.0% | pass |
| rise_transition | early | 1.5 | 0.162974 | 37.144 | 37.074 | 0.262 | 38.583 | 2.840 | 1.0000 | 7.415 | +0.2% | pass |
| rise_transition | late | 1.5 | 0.162974 | 40.065 | 40.014 | 0.283 | 36.761 | 3.087 | 1.0000 | 8.003 | +0.1% | pass |
| fall_transition | early | 0.005 | 0.0005 | 0.296 | 0.299 | 0.009 | 0.276 | 0.018 | 0.9920 | 1.000 | -0.9% | pass |
| fall_transition | late | 0.005 | 0.0005 | 0.314 | 0.309 | 0.009 | 0.269 | 0.026 | 0.9920 | 1.000 | +1.7% | pass |
| fall_transition | early | 0.005 | 0.162974 | 27.812 | 28.363 | 0.201 | 27.560 | 2.119 | 1.0000 | 5.673 | -1.9% | pass |
| fall_transition | late | 0.005 | 0.162974 | 31.625 | 32.306 | 0.229 | 32.329 | 2.527 | 1.0000 | 6.461 | -2.1% | pass |
| fall_transition | early | 1.5 | 0.0005 | 0.294 | 0.303 | 0.010 | 0.275 | 0.018 | 0.9901 | 1.000 | -3.0% | pass |
| fall_transition | late | 1.5 | 0.0005 | 0.314 | 0.307 | 0.010 | 0.269 | 0.026 | 0.9901 | 1.000 | +2.3% | pass |
| fall_transition | early | 1.5 | 0.162974 | 27.819 | 28.362 | 0.201 | 27.560 | 2.119 | 1.0000 | 5.672 | -1.9% | pass |
| fall_transition | late | 1.5 | 0.162974 | 31.616 | 32.306 | 0.229 | 32.329 | 2.527 | 1.0000 | 6.461 | -2.1% | pass |

### Early and late order

Resolved where the reference early and late differ by more than 4.79 standard errors of their difference (three, or more to hold 0.1% over the run's 588 order tests).

| Table | Slew index | Load index | Reference early - late (ps) | Standard error (ps) | Standard errors | Sensitivity early - late (ps) | Resolved | Order |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 0 | 0 | -0.626 | 0.526 | -1.19 | -0.862 | no | agrees |
| cell_rise | 0 | 6 | -2.805 | 0.624 | -4.50 | -2.083 | no | agrees |
| cell_rise | 6 | 0 | -4.814 | 0.958 | -5.02 | -3.733 | yes | agrees |
| cell_rise | 6 | 6 | -4.005 | 0.834 | -4.80 | -3.430 | yes | agrees |
| cell_fall | 0 | 0 | -0.699 | 0.082 | -8.55 | -0.602 | yes | agrees |
| cell_fall | 0 | 6 | -2.883 | 0.280 | -10.28 | -2.736 | yes | agrees |
| cell_fall | 6 | 0 | -4.024 | 0.790 | -5.10 | -3.802 | yes | agrees |
| cell_fall | 6 | 6 | -3.536 | 0.774 | -4.57 | -3.660 | no | agrees |
| rise_transition | 0 | 0 | +0.021 | 0.030 | +0.68 | -0.040 | no | agrees |
| rise_transition | 0 | 6 | -2.937 | 0.386 | -7.61 | -2.925 | yes | agrees |
| rise_transition | 6 | 0 | -0.017 | 0.023 | -0.74 | -0.056 | no | agrees |
| rise_transition | 6 | 6 | -2.940 | 0.386 | -7.62 | -2.921 | yes | agrees |
| fall_transition | 0 | 0 | -0.010 | 0.017 | -0.59 | -0.018 | no | agrees |
| fall_transition | 0 | 6 | -3.943 | 0.306 | -12.89 | -3.813 | yes | agrees |
| fall_transition | 6 | 0 | -0.004 | 0.019 | -0.21 | -0.020 | no | agrees |
| fall_transition | 6 | 6 | -3.944 | 0.305 | -12.91 | -3.798 | yes | agrees |
