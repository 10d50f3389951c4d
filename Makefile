PYTHON ?= python3
VENV := .venv
VELA := $(VENV)/bin/vela
CELLS := cells/seq6.txt
CORNER := tt_025C_1v80
LIBRARY := vela_sky130_fd_sc_hd__$(CORNER).lib

# each step prints its wall time
timed = @start=$$(date +%s); echo "== $(1)"; $(2); status=$$?; \
	echo "== $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: lib test extract pending clean

$(VELA): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $(VELA)

extract: $(VELA)
	$(call timed,extract,$(VELA) extract --cells $(CELLS))

lib: extract
	$(call timed,characterise,$(VELA) char --cells $(CELLS) --netlist extracted --corner $(CORNER) -o out)
	$(call timed,merge,$(VELA) lib -i out -o lib --corner $(CORNER))

test: extract
	$(call timed,pytest,$(VENV)/bin/python -m pytest -q tests)
	$(call timed,characterise afresh,$(VELA) char --cells $(CELLS) --netlist extracted --corner $(CORNER) -o build/out)
	$(call timed,merge,$(VELA) lib -i build/out -o build/lib --corner $(CORNER))
	$(call timed,constraints off the grid,$(VELA) offgrid -i build/out --corner $(CORNER))
	$(call timed,second simulations,$(VELA) crosscheck -i build/out --corner $(CORNER))
	$(call timed,device variation,$(VELA) pelgrom --device sky130_fd_pr__nfet_01v8 --device sky130_fd_pr__pfet_01v8 --seed 11 --mc 200 --dies 20 --grid reduced --cell sky130_fd_sc_hd__dfxtp_1 --report build/pelgrom/reduced.md)
	$(call timed,signoff,signoff run signoff/vela.toml)
	$(call timed,pending,cat signoff/pending)

pending:
	@cat signoff/pending

clean:
	rm -rf build out
