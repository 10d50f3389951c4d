PYTHON ?= python3
VENV := .venv
VELA := $(VENV)/bin/vela
CELL_LIST := cells/seq6.txt
SAMPLE := cells/sample.txt
SAMPLE_CELL := sky130_fd_sc_hd__dfxtp_1
REMOVAL_CELL := sky130_fd_sc_hd__dfrtp_4
LATCH_CELL := sky130_fd_sc_hd__dlxtp_1

# One constraint of each criterion that dfxtp_1 lacks, the glitch-limited removal and the
# setup that pushes out the D to Q delay. The setup of a falling GATE on dlclkp_2 is left
# out of the library, so it has no fresh nominal here and waits in signoff/pending.
CRITERION_POINTS := --point $(REMOVAL_CELL):removal_rising:0,0 --point $(LATCH_CELL):setup_rise:0,0
CORNER := tt_025C_1v80
LIBRARY := vela_sky130_fd_sc_hd__$(CORNER).lib
FIT := reports/pelgrom/$(CORNER)/fit.json
JOBS := $(shell nproc)
COSTS := build/costs
BUDGET := 80

# make lib CELLS="dfrtp_4 dlxtp_1" CORNERS=tt_025C_1v80 builds only those cell-corners
CELLS ?= $(CELL_LIST)
CORNERS ?= tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
CACHE ?= build/cache

# make test's reduced device variation writes its own kit sigmas, apart from the committed ones
REDUCED_KIT_SIGMA := build/pelgrom/{corner}/kit_sigma.json

# each step prints its wall time, ngspice runs, transients and core-minutes; with PLAN set
# the same lines print the transients that each step will run, counted before any runs
ifdef PLAN
timed = @$(VELA) plan --costs $(COSTS) "$(1)" -- $(2)
apart = @$(VELA) plan --costs $(COSTS) --apart "$(1)" -- $(2)
else
timed = @$(VELA) step --costs $(COSTS) "$(1)" -- $(2)
apart = @$(VELA) step --costs $(COSTS) --apart "$(1)" -- $(2)
endif

.PHONY: lib pelgrom test steps extract pending clean fresh-costs compare paths

$(VELA): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $(VELA)

extract: $(VELA)
	$(call timed,extract,$(VELA) extract --cells $(CELL_LIST))

# full device variation of a corner
define pelgrom_corner
$(call timed,device variation at $(1),$(VELA) pelgrom --device sky130_fd_pr__nfet_01v8 --device sky130_fd_pr__pfet_01v8 --seed 11 --mc 200 --corner $(1) --jobs $(JOBS))
mkdir -p reports/pelgrom/$(1)
cp build/pelgrom/$(1)/fit.json build/pelgrom/$(1)/kit_sigma.json reports/pelgrom/$(1)/

endef

pelgrom: extract
	$(foreach corner,$(CORNERS),$(call pelgrom_corner,$(corner)))

# a corner without a committed fit and kit sigmas gets its full device variation first
reports/pelgrom/%/kit_sigma.json:
	@$(MAKE) --no-print-directory pelgrom CORNERS=$*

lib: extract $(foreach corner,$(CORNERS),reports/pelgrom/$(corner)/kit_sigma.json)
	$(VELA) --cache $(CACHE) build --cells "$(CELLS)" --corners "$(CORNERS)" --mc 200 --seed 1 --jobs $(JOBS)

fresh-costs:
	rm -rf $(COSTS)

test: fresh-costs extract
	@$(MAKE) --no-print-directory PLAN=1 extract steps
	@$(MAKE) --no-print-directory steps
	@$(VELA) budget --costs $(COSTS) --budget $(BUDGET) --pending signoff/pending --row spec:ci-budget --planned

steps:
	$(call timed,pytest,$(VENV)/bin/python -m pytest -q tests)
	$(call timed,recorded builds,$(VELA) builds --check)
	$(call timed,characterise afresh,$(VELA) char --cells $(SAMPLE) --netlist extracted --corner $(CORNER) -o build/out)
	$(call timed,spot check of the other cells,$(VELA) spot --cells $(CELL_LIST) --skip $(SAMPLE_CELL) --against lib/$(LIBRARY) --corner $(CORNER) --results build/out --jobs $(JOBS))
	$(call timed,constraints off the grid,$(VELA) offgrid -i build/out --cells $(CELL_LIST) --library lib/$(LIBRARY) --corner $(CORNER))
	$(call timed,second simulations,$(VELA) crosscheck -i build/out --cells $(CELL_LIST) --library lib/$(LIBRARY) --corner $(CORNER))
	$(call timed,device variation,$(VELA) pelgrom --device sky130_fd_pr__nfet_01v8 --device sky130_fd_pr__pfet_01v8 --seed 11 --mc 200 --dies 20 --grid reduced --cell $(SAMPLE_CELL) --cell $(REMOVAL_CELL) --cell $(LATCH_CELL) --report build/pelgrom/reduced.md)
	$(call timed,sensitivity,$(VELA) sensitivity --cells $(SAMPLE) -i build/out --corner $(CORNER) --fit $(FIT) --reports build/reports --points screening)
	$(call timed,monte carlo,$(VELA) montecarlo --cells $(SAMPLE) -i build/out --corner $(CORNER) --samples 200 --seed 1 --kit-sigma $(REDUCED_KIT_SIGMA))
	$(call timed,sigma against monte carlo,$(VELA) validate --cells $(SAMPLE) --run-cells $(CELL_LIST) -i build/out --corner $(CORNER) --kit-sigma $(REDUCED_KIT_SIGMA) --rows build/validation)
	$(call timed,constraint sensitivity,$(VELA) constraint-sigma --cells $(SAMPLE) -i build/out --corner $(CORNER) --fit $(FIT) --points validation --against lib/$(LIBRARY) --jobs $(JOBS))
	$(call timed,constraint sigma against monte carlo,$(VELA) constraint-validate --cells $(SAMPLE) --run-cells $(CELL_LIST) -i build/out --corner $(CORNER) --samples 50 --seed 1 --kit-sigma $(REDUCED_KIT_SIGMA) --library lib/$(LIBRARY) --rows build/validation --report build/reports --jobs $(JOBS))
	$(call timed,criterion points sensitivity,$(VELA) constraint-sigma $(CRITERION_POINTS) -i build/out --corner $(CORNER) --fit $(FIT) --jobs $(JOBS))
	$(call timed,criterion points against monte carlo,$(VELA) constraint-validate $(CRITERION_POINTS) --run-cells $(CELL_LIST) -i build/out --corner $(CORNER) --samples 50 --seed 1 --kit-sigma $(REDUCED_KIT_SIGMA) --library lib/$(LIBRARY) --rows build/validation --report build/reports --jobs $(JOBS))
	$(call timed,compare against monte carlo,$(VELA) compare build/out --against mc --corner $(CORNER))
	$(call timed,merge,$(VELA) lib -i build/out -o build/lib --corner $(CORNER) --rows build/validation)
	$(call timed,library rebuilt,$(VELA) rebuilt lib/$(LIBRARY) build/lib/$(LIBRARY) --sample --absent-in-built ocv_sigma_rise_constraint --absent-in-built ocv_sigma_fall_constraint --points-of build/out/$(CORNER)/$(SAMPLE_CELL).sigma_points.json)
	$(call timed,sigma rows,$(VELA) check-sigma lib --rows reports/validation --fresh build/validation --whole $(SAMPLE))
	$(call timed,design mapping,$(VELA) map --library lib/$(LIBRARY))
	$(call apart,signoff,signoff run signoff/vela.toml)
	$(call timed,pending,cat signoff/pending)

# out/ of vela char merged as vela lib merges it, and signoff's reference check run on that library
compare: $(VELA)
	$(VELA) lib -i out -o build/compare --corner $(CORNER) --rows out/validation
	signoff run signoff/vela.toml --only reference -D $(CORNER)=build/compare/$(LIBRARY)

# the small design of sta/ mapped by Yosys onto each written library
paths: $(VELA)
	$(VELA) map $(foreach corner,$(CORNERS),$(if $(wildcard lib/vela_sky130_fd_sc_hd__$(corner).lib),--library lib/vela_sky130_fd_sc_hd__$(corner).lib))

pending:
	@cat signoff/pending

clean:
	rm -rf build out
