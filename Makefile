CONFIG  := signoff/sassafras_biquad.toml
NAME    := sassafras_biquad
BENCHES := function ac thd_1m thd_250k gm psrr noise cmfb power sat startup shifter
PYTHON  ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all typical test pytest signoff pending layout plot

all: typical

# whole filter at the typical corner, then one table of every row
typical:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt > /dev/null 2>&1 || echo "bench $$bench did not run"; \
	done
	@head -n 2 build/signoff/$(NAME).sim.function/spec/table.md
	@for bench in $(BENCHES); do \
		tail -n +3 build/signoff/$(NAME).sim.$$bench/spec/table.md; \
	done

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# gm_cell into build/layout
# Magic exits with status 0 even when the script fails, so the recipe checks for the cell it writes.
layout:
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gm_cell.tcl < /dev/null > build/layout.log 2>&1
	@test -f build/layout/gm_cell.mag || { grep -i -A8 error build/layout.log; exit 1; }
	@grep "^gm_cell:" build/layout.log

# generated picture of the drawn core
plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/gm_cell.gds doc/gm_cell_layout.png
