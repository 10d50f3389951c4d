include = "signoff/vela.limits.toml"

[vars]
tt_025C_1v80 = "lib/vela_sky130_fd_sc_hd__tt_025C_1v80.lib"

[library]
netlist = "build/extracted/{cell}.spice"
verilog = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v", "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]

[[corner]]
name = "tt_025C_1v80"
lib = ["$tt_025C_1v80"]

[[rebuilt]]
committed = "lib/vela_sky130_fd_sc_hd__tt_025C_1v80.lib"
built = "build/lib/vela_sky130_fd_sc_hd__tt_025C_1v80.lib"

[[fault]]
patch = "tests/faults/variance_for_sigma.patch"
build = ".venv/bin/python -m tests.faults.rewrite_sigma build/out tt_025C_1v80"
command = ".venv/bin/python -m vela.cli validate --cells cells/sample.txt -i build/out --rows build/validation"
says = "dfxtp_1 ocv_sigma_cell_rise early (0, 0) bound"

[[fault]]
patch = "tests/faults/early_late_swapped.patch"
build = ".venv/bin/python -m tests.faults.rewrite_sigma build/out tt_025C_1v80"
command = ".venv/bin/python -m vela.cli validate --cells cells/sample.txt -i build/out --rows build/validation"
says = "dfxtp_1 ocv_sigma_fall_transition early (0, 6) order"

[[fault]]
patch = "tests/faults/mismatch_off.patch"
command = ".venv/bin/python -m vela.cli montecarlo --cells cells/sample.txt -i build/out --samples 10 --seed 1 --jobs 2"
says = "zero spread over the first 5 mismatch samples"

[[fault]]
patch = "tests/faults/axes_transposed.patch"
build = ".venv/bin/python -m tests.faults.rewrite_sigma build/out tt_025C_1v80"
command = ".venv/bin/python -m vela.cli validate --cells cells/sample.txt -i build/out --rows build/validation"
says = "dfxtp_1 ocv_sigma_cell_rise early (0, 6) bound"

[[fault]]
patch = "tests/faults/constraint_variance_for_sigma.patch"
build = ".venv/bin/python -m vela.cli constraint-sigma --cells cells/sample.txt -i build/out --fit reports/pelgrom/tt_025C_1v80/fit.json --points validation --jobs 2"
command = ".venv/bin/python -m vela.cli constraint-validate --cells cells/sample.txt -i build/out --samples 50 --seed 1 --rows build/validation --report build/reports --jobs 2"
says = "setup_rising ocv_sigma_rise_constraint early (0, 0)"

[[fault]]
patch = "tests/faults/constraint_early_late_swapped.patch"
build = ".venv/bin/python -m vela.cli constraint-sigma --cells cells/sample.txt -i build/out --fit reports/pelgrom/tt_025C_1v80/fit.json --points validation --jobs 2"
command = ".venv/bin/python -m vela.cli constraint-validate --cells cells/sample.txt -i build/out --samples 50 --seed 1 --rows build/validation --report build/reports --jobs 2"
says = "hold_rising ocv_sigma_fall_constraint early (2, 2) order"
