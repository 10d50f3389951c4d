# tt_025C_1v80 against the kit's tables

Written by `vela compare lib/vela_sky130_fd_sc_hd__tt_025C_1v80.lib --against shipped --corner tt_025C_1v80 --report reports/compare_tt_025C_1v80.md` from models/reference.tt_025C_1v80.csv of signoff's reference check (`signoff run signoff/vela.toml --only reference`) on the library lib/vela_sky130_fd_sc_hd__tt_025C_1v80.lib. Each entry is a grid point of a VELA table against the kit's table of the same arc interpolated there. Errors are own over kit less one, in percent. A constraint entry whose kit value is 10 ps or less is given as own less kit in picoseconds, because near zero a percentage says nothing.

| class | entries (%) | median | entries (ps) | median |
|---|---|---|---|---|
| cell_rise and cell_fall | 630 | +3.1% | 0 |  |
| transitions | 630 | +4.4% | 0 |  |
| setup and recovery | 1059 | +9.0% | 127 | +13.2 ps |
| hold and removal | 146 | -4.2% | 1023 | -0.8 ps |
| min_pulse_width | 80 | -42.2% | 0 |  |

## Largest misses

A delay or transition entry misses outside 10%, a constraint entry further than 25% or 10 ps, whichever is larger, from the kit's value. The five furthest of each class in picoseconds:

| class | cell | arc | table | index | own (ps) | kit (ps) | error |
|---|---|---|---|---|---|---|---|
| cell_rise and cell_fall (41 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-Q rising_edge | cell_rise | 4, 6 | 1651.36 | 1412.95 | +16.9% |
| cell_rise and cell_fall (41 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-Q rising_edge | cell_rise | 1, 6 | 1579.81 | 1342.50 | +17.7% |
| cell_rise and cell_fall (41 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-Q rising_edge | cell_rise | 3, 6 | 1606.49 | 1370.66 | +17.2% |
| cell_rise and cell_fall (41 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-Q rising_edge | cell_rise | 2, 6 | 1587.24 | 1352.22 | +17.4% |
| cell_rise and cell_fall (41 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-Q rising_edge | cell_rise | 5, 6 | 1721.60 | 1489.37 | +15.6% |
| transitions (187 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-Q rising_edge | rise_transition | 3, 6 | 1812.78 | 1498.64 | +21.0% |
| transitions (187 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-Q rising_edge | rise_transition | 6, 6 | 1812.78 | 1498.84 | +20.9% |
| transitions (187 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-Q rising_edge | rise_transition | 5, 6 | 1812.78 | 1499.29 | +20.9% |
| transitions (187 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-Q rising_edge | rise_transition | 2, 6 | 1812.78 | 1501.10 | +20.8% |
| transitions (187 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-Q rising_edge | rise_transition | 1, 6 | 1812.78 | 1501.27 | +20.7% |
| setup and recovery (299 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-D@DE setup_rising | fall_constraint | 8, 8 | 675.54 | 507.37 | +33.1% |
| setup and recovery (299 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-D@DE setup_rising | fall_constraint | 8, 7 | 529.23 | 370.23 | +42.9% |
| setup and recovery (299 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-D@DE setup_rising | fall_constraint | 7, 8 | 699.45 | 553.77 | +26.3% |
| setup and recovery (299 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-D@DE setup_rising | fall_constraint | 7, 7 | 552.92 | 416.37 | +32.8% |
| setup and recovery (299 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-D@DE setup_rising | fall_constraint | 8, 6 | 408.93 | 272.66 | +50.0% |
| hold and removal (249 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-D@DE hold_rising | fall_constraint | 8, 8 | -582.41 | -456.98 | -125.4 ps |
| hold and removal (249 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-D@DE hold_rising | fall_constraint | 8, 7 | -439.44 | -322.66 | -116.8 ps |
| hold and removal (249 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-DE hold_rising | rise_constraint | 8, 8 | -182.71 | -292.19 | +109.5 ps |
| hold and removal (249 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-D@DE hold_rising | fall_constraint | 7, 7 | -460.44 | -361.43 | -99.0 ps |
| hold and removal (249 misses) | sky130_fd_sc_hd__edfxtp_1 | CLK-DE hold_rising | rise_constraint | 7, 8 | -205.60 | -303.65 | +98.0 ps |
| min_pulse_width (60 misses) | sky130_fd_sc_hd__dlxtp_1 | GATE-GATE min_pulse_width | rise_constraint | 8 | 359.12 | 2500.00 | -85.6% |
| min_pulse_width (60 misses) | sky130_fd_sc_hd__dfrtp_4 | CLK-CLK min_pulse_width | rise_constraint | 8 | 433.17 | 2500.00 | -82.7% |
| min_pulse_width (60 misses) | sky130_fd_sc_hd__sdfxtp_1 | CLK-CLK min_pulse_width | rise_constraint | 8 | 446.62 | 2500.00 | -82.1% |
| min_pulse_width (60 misses) | sky130_fd_sc_hd__dfxtp_1 | CLK-CLK min_pulse_width | rise_constraint | 8 | 453.18 | 2500.00 | -81.9% |
| min_pulse_width (60 misses) | sky130_fd_sc_hd__dlclkp_2 | CLK-CLK min_pulse_width | fall_constraint | 8 | 886.02 | 2500.00 | -64.6% |

## Pulse widths

The kit's pulse tables have three slews. In 158 of its 158 min_pulse_width tables of tt_025C_1v80 the entries at the second and third slew equal the full-swing ramp of that slew (slew over 0.6 for the 20% and 80% thresholds), so the kit writes the time that a pulse needs to reach the far rail there, not a width at which the cell fails. VELA bisects the width at which the cell stops storing, with a pulse narrower than its ramp drawn as a triangle, and so writes less than the kit wherever the cell works with a pulse that does not reach the rail. The kit's folder libs.ref/sky130_fd_sc_hd on this machine holds only its views (cdl, gds, lef, lib, mag, maglef, spice, techlef, verilog) and no document that states the definition. The median error at each of VELA's pulse slews:

| slew index | slew (ps) | entries | median |
|---|---|---|---|
| 1 | 47.6 | 10 | -7.1% |
| 2 | 107.5 | 10 | -22.1% |
| 3 | 191.6 | 10 | -29.3% |
| 4 | 309.9 | 10 | -33.5% |
| 5 | 476.1 | 10 | -39.7% |
| 6 | 709.8 | 10 | -49.7% |
| 7 | 1038.3 | 10 | -57.6% |
| 8 | 1500.0 | 10 | -63.9% |
