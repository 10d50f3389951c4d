# Sigma against Monte Carlo at tt_025C_1v80

Written by `vela --cache /work/build-gate/build/cache build --cells sky130_fd_sc_hd__dlclkp_2 --corners tt_025C_1v80 --mc 200 --seed 1 --jobs 8` at commit 364d0dc. Each sample is one ngspice deck of the extracted cell with the corner's mismatch models (MC_MM_SWITCH=1), its seed derived from --seed, the cell and the sample index; it measures every delay and transition at the four corners of the tables and records each drawn delvto less its nominal and each drawn vth0, voff and toxe of special_nfet_01v8 less its nominal.

The reference is the sensitivity path's quadratic response q under the kit's own sigmas (reports/pelgrom/tt_025C_1v80/kit_sigma.json, sha256 ded10e21a03f) plus the plain semi-deviation of the samples less that of q at their recorded shifts. Standard errors are bootstrap over the samples (2000 resamples, seed 20261223), with the kit sigmas' own error added. The correlation of q at the recorded shifts with the measured values shows how much of the sampling error the control removes. The bound is 20% of the reference or 1 ps, whichever is larger.

## dlclkp_2

200 samples, --seed 1, 800 transients in 3 s wall (vela montecarlo).

### Recorded shifts

Variance ratio mean(x^2) / kit sigma^2, bounds at 0.1% for the whole run divided among 612 tested parameters.

| Parameter | Model | W/L (um) | Kit sigma | Drawn rms | Variance ratio | Bounds | Result |
|---|---|---|---|---|---|---|---|
| X0 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.61 mV | 1.010 | 0.589 to 1.563 | pass |
| X1 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 18.59 mV | 1.125 | 0.589 to 1.563 | pass |
| X2 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 23.07 mV | 1.104 | 0.589 to 1.563 | pass |
| X3 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 56.75 mV | 1.042 | 0.589 to 1.563 | pass |
| X4 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 16.64 mV | 0.901 | 0.589 to 1.563 | pass |
| X5 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 56.11 mV | 1.019 | 0.589 to 1.563 | pass |
| X6 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 21.93 mV | 0.997 | 0.589 to 1.563 | pass |
| X7 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 14.67 mV | 1.077 | 0.589 to 1.563 | pass |
| X8 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 14.15 mV | 1.001 | 0.589 to 1.563 | pass |
| X9 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 55.26 mV | 0.988 | 0.589 to 1.563 | pass |
| X10 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 55.52 mV | 0.997 | 0.589 to 1.563 | pass |
| X11 vth0 | special_nfet_01v8 | 0.39/0.15 | 13.8 mV | 13.83 mV | 1.005 | 0.589 to 1.563 | pass |
| X11 voff | special_nfet_01v8 | 0.39/0.15 | 28.99 mV | 28.16 mV | 0.944 | 0.589 to 1.563 | pass |
| X11 toxe | special_nfet_01v8 | 0.39/0.15 | 0.05865 nm | 0.05842 nm | 0.992 | 0.589 to 1.563 | pass |
| X12 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 31.26 mV | 0.952 | 0.589 to 1.563 | pass |
| X13 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 17.7 mV | 1.020 | 0.589 to 1.563 | pass |
| X14 delvto | pfet_01v8_hvt | 0.64/0.15 | 17.53 mV | 18.75 mV | 1.145 | 0.589 to 1.563 | pass |
| X15 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 32.79 mV | 1.047 | 0.589 to 1.563 | pass |
| X16 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 55.15 mV | 0.984 | 0.589 to 1.563 | pass |
| X17 delvto | pfet_01v8_hvt | 1/0.15 | 14.14 mV | 14.42 mV | 1.040 | 0.589 to 1.563 | pass |
| X18 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 58.16 mV | 1.095 | 0.589 to 1.563 | pass |
| X19 delvto | pfet_01v8_hvt | 0.42/0.15 | 21.96 mV | 22.89 mV | 1.086 | 0.589 to 1.563 | pass |
| X20 delvto | nfet_01v8 | 0.65/0.15 | 32.05 mV | 30.61 mV | 0.913 | 0.589 to 1.563 | pass |
| X21 delvto | nfet_01v8 | 0.42/0.15 | 55.59 mV | 50.36 mV | 0.821 | 0.589 to 1.563 | pass |

### Gate

| Table | Sigma | Slew (ns) | Load (pF) | Sensitivity (ps) | Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK combinational cell_rise | early | 0.005 | 0.0005 | 4.931 | 5.116 | 0.036 | 5.410 | 0.443 | 0.9999 | 1.023 | -3.6% | pass |
| CLK combinational cell_rise | late | 0.005 | 0.0005 | 5.905 | 6.111 | 0.041 | 5.903 | 0.533 | 0.9999 | 1.222 | -3.4% | pass |
| CLK combinational cell_rise | early | 0.005 | 0.295725 | 19.394 | 19.207 | 0.138 | 18.572 | 1.351 | 0.9999 | 3.841 | +1.0% | pass |
| CLK combinational cell_rise | late | 0.005 | 0.295725 | 19.911 | 20.341 | 0.140 | 23.658 | 1.872 | 0.9999 | 4.068 | -2.1% | pass |
| CLK combinational cell_rise | early | 1.5 | 0.0005 | 73.090 | 74.559 | 0.545 | 72.407 | 5.994 | 1.0000 | 14.912 | -2.0% | pass |
| CLK combinational cell_rise | late | 1.5 | 0.0005 | 77.241 | 78.854 | 0.574 | 79.984 | 6.901 | 1.0000 | 15.771 | -2.0% | pass |
| CLK combinational cell_rise | early | 1.5 | 0.295725 | 76.308 | 77.842 | 0.570 | 75.826 | 6.225 | 1.0000 | 15.568 | -2.0% | pass |
| CLK combinational cell_rise | late | 1.5 | 0.295725 | 80.329 | 81.825 | 0.598 | 83.477 | 7.343 | 1.0000 | 16.365 | -1.8% | pass |
| CLK combinational cell_fall | early | 0.005 | 0.0005 | 3.248 | 3.251 | 0.034 | 3.460 | 0.257 | 0.9996 | 1.000 | -0.1% | pass |
| CLK combinational cell_fall | late | 0.005 | 0.0005 | 3.387 | 3.435 | 0.037 | 3.147 | 0.263 | 0.9996 | 1.000 | -1.4% | pass |
| CLK combinational cell_fall | early | 0.005 | 0.295725 | 15.783 | 15.648 | 0.210 | 13.049 | 1.097 | 0.9995 | 3.130 | +0.9% | pass |
| CLK combinational cell_fall | late | 0.005 | 0.295725 | 16.317 | 17.126 | 0.211 | 17.679 | 1.299 | 0.9995 | 3.425 | -4.7% | pass |
| CLK combinational cell_fall | early | 1.5 | 0.0005 | 20.364 | 21.248 | 0.455 | 24.406 | 1.641 | 0.9986 | 4.250 | -4.2% | pass |
| CLK combinational cell_fall | late | 1.5 | 0.0005 | 21.661 | 21.467 | 0.416 | 15.729 | 1.457 | 0.9986 | 4.293 | +0.9% | pass |
| CLK combinational cell_fall | early | 1.5 | 0.295725 | 26.043 | 26.364 | 0.330 | 25.846 | 1.961 | 0.9991 | 5.273 | -1.2% | pass |
| CLK combinational cell_fall | late | 1.5 | 0.295725 | 26.956 | 27.503 | 0.311 | 24.446 | 1.959 | 0.9991 | 5.501 | -2.0% | pass |
| CLK combinational rise_transition | early | 0.005 | 0.0005 | 0.694 | 0.740 | 0.021 | 0.771 | 0.059 | 0.9955 | 1.000 | -6.2% | pass |
| CLK combinational rise_transition | late | 0.005 | 0.0005 | 0.844 | 0.855 | 0.019 | 0.858 | 0.077 | 0.9955 | 1.000 | -1.2% | pass |
| CLK combinational rise_transition | early | 0.005 | 0.295725 | 24.405 | 24.146 | 0.201 | 22.404 | 2.029 | 0.9999 | 4.829 | +1.1% | pass |
| CLK combinational rise_transition | late | 0.005 | 0.295725 | 25.061 | 25.410 | 0.202 | 28.423 | 2.408 | 0.9999 | 5.082 | -1.4% | pass |
| CLK combinational rise_transition | early | 1.5 | 0.0005 | 0.808 | 0.890 | 0.049 | 0.880 | 0.077 | 0.9554 | 1.000 | -9.2% | pass |
| CLK combinational rise_transition | late | 1.5 | 0.0005 | 0.916 | 0.749 | 0.054 | 0.784 | 0.075 | 0.9554 | 1.000 | +22.2% | pass |
| CLK combinational rise_transition | early | 1.5 | 0.295725 | 24.388 | 24.084 | 0.199 | 22.393 | 2.027 | 0.9999 | 4.817 | +1.3% | pass |
| CLK combinational rise_transition | late | 1.5 | 0.295725 | 25.050 | 25.446 | 0.200 | 28.413 | 2.404 | 0.9999 | 5.089 | -1.6% | pass |
| CLK combinational fall_transition | early | 0.005 | 0.0005 | 0.486 | 0.463 | 0.017 | 0.554 | 0.043 | 0.9946 | 1.000 | +5.0% | pass |
| CLK combinational fall_transition | late | 0.005 | 0.0005 | 0.517 | 0.558 | 0.018 | 0.497 | 0.042 | 0.9946 | 1.000 | -7.3% | pass |
| CLK combinational fall_transition | early | 0.005 | 0.295725 | 18.684 | 18.471 | 0.278 | 14.518 | 1.400 | 0.9994 | 3.694 | +1.2% | pass |
| CLK combinational fall_transition | late | 0.005 | 0.295725 | 19.476 | 20.513 | 0.272 | 21.850 | 1.564 | 0.9994 | 4.103 | -5.1% | pass |
| CLK combinational fall_transition | early | 1.5 | 0.0005 | 1.332 | 1.417 | 0.044 | 1.395 | 0.121 | 0.9858 | 1.000 | -6.0% | pass |
| CLK combinational fall_transition | late | 1.5 | 0.0005 | 0.965 | 0.992 | 0.051 | 0.964 | 0.086 | 0.9858 | 1.000 | -2.7% | pass |
| CLK combinational fall_transition | early | 1.5 | 0.295725 | 18.501 | 18.336 | 0.283 | 14.389 | 1.374 | 0.9994 | 3.667 | +0.9% | pass |
| CLK combinational fall_transition | late | 1.5 | 0.295725 | 19.337 | 20.332 | 0.278 | 21.702 | 1.545 | 0.9994 | 4.066 | -4.9% | pass |

### Early and late order

Resolved where the reference early and late differ by more than 4.79 standard errors of their difference (three, or more to hold 0.1% over the run's 588 order tests).

| Table | Slew index | Load index | Reference early - late (ps) | Standard error (ps) | Standard errors | Sensitivity early - late (ps) | Resolved | Order |
|---|---|---|---|---|---|---|---|---|
| CLK combinational cell_rise | 0 | 0 | -0.994 | 0.059 | -16.80 | -0.974 | yes | agrees |
| CLK combinational cell_rise | 0 | 6 | -1.134 | 0.237 | -4.79 | -0.517 | yes | agrees |
| CLK combinational cell_rise | 6 | 0 | -4.295 | 0.798 | -5.38 | -4.152 | yes | agrees |
| CLK combinational cell_rise | 6 | 6 | -3.982 | 0.874 | -4.56 | -4.021 | no | agrees |
| CLK combinational cell_fall | 0 | 0 | -0.184 | 0.065 | -2.83 | -0.139 | no | agrees |
| CLK combinational cell_fall | 0 | 6 | -1.479 | 0.393 | -3.76 | -0.534 | no | agrees |
| CLK combinational cell_fall | 6 | 0 | -0.219 | 0.832 | -0.26 | -1.297 | no | agrees |
| CLK combinational cell_fall | 6 | 6 | -1.139 | 0.594 | -1.92 | -0.912 | no | agrees |
| CLK combinational rise_transition | 0 | 0 | -0.115 | 0.038 | -3.01 | -0.150 | no | agrees |
| CLK combinational rise_transition | 0 | 6 | -1.263 | 0.349 | -3.62 | -0.656 | no | agrees |
| CLK combinational rise_transition | 6 | 0 | +0.141 | 0.092 | +1.52 | -0.107 | no | agrees |
| CLK combinational rise_transition | 6 | 6 | -1.362 | 0.345 | -3.95 | -0.662 | no | agrees |
| CLK combinational fall_transition | 0 | 0 | -0.095 | 0.032 | -2.94 | -0.031 | no | agrees |
| CLK combinational fall_transition | 0 | 6 | -2.042 | 0.518 | -3.94 | -0.793 | no | agrees |
| CLK combinational fall_transition | 6 | 0 | +0.426 | 0.087 | +4.86 | +0.367 | yes | agrees |
| CLK combinational fall_transition | 6 | 6 | -1.995 | 0.531 | -3.76 | -0.835 | no | agrees |
