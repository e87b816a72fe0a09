CONFIG  := signoff/sassafras_biquad.toml
NAME    := sassafras_biquad
BENCHES := function ac thd_1m thd_250k gm psrr noise cmfb power sat startup shifter plate range_change model
PYTHON  ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# drawn leaves, one Magic Tcl script each in layout/, and the drawn top;
# layout/cap_bank.tcl is the banks' shared drawing, which cap_bank1.tcl and
# cap_bank2.tcl source with their names (it reads the unit sizes from the
# banks' schematics), and layout/paint.tcl holds helpers that several
# scripts source
LEAVES  := $(sort $(basename $(notdir $(filter-out layout/biquad_core.tcl layout/cap_bank.tcl layout/paint.tcl,$(wildcard layout/*.tcl)))))
TOP     := $(if $(wildcard layout/biquad_core.tcl),build/layout/biquad_core.mag)
LAYOUT  := $(LEAVES:%=build/layout/%.mag)
MODEL   := build/model/biquad.osdi

.PHONY: all typical test pytest signoff pending leaves mismatch crossings thd-amplitude spectra bias-leg range-change psrr-samples cutoff-spread trim-sweep trim-ends layout model plot plots top-wires

all: typical

# whole filter at the typical corner, then one table of every row
typical: layout model
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt > /dev/null 2>&1 || echo "bench $$bench did not run"; \
	done
	@head -n 2 build/signoff/$(NAME).sim.function/spec/table.md
	@for bench in $(BENCHES); do \
		tail -n +3 build/signoff/$(NAME).sim.$$bench/spec/table.md; \
	done

CONFIGS := $(filter-out %.limits.toml %.inc.toml,$(wildcard signoff/*.toml))

# pytest, the drawn core and the model, every configuration, then the open items
test: pytest layout model
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ---- records outside CI --------------------------------------------------

RECORDS   := doc/records
CROSSINGS := x_ss_cold_1v80 x_ff_hot_1v62 x_ss_cold_1v98 x_ff_capHigh x_ss_capLow
CROSSING_BENCHES := gm shifter sat ac cmfb startup function
JOBS      ?= 3

# One record section: heading, the command with its exit status, the log
# lines that match a pattern, and the table. A failed run stays in the record,
# and the target then ends with status 1 (finish).
SECTION = failed=0; finish() { [ $$failed -eq 0 ] || echo "a run of this record failed; see its section" >&2; exit $$failed; }; \
	section() { \
	heading=$$1; command=$$2; pattern=$$3; folder=$$4; \
	echo "$$command" >&2; \
	$$command > $$folder.log 2>&1; status=$$?; \
	[ $$status -eq 0 ] || failed=1; \
	printf '\n%s\n\nCommand: `%s` (exit %s)\n\n' "$$heading" "$$command" "$$status"; \
	grep -E "$$pattern" $$folder.log | sed 's/^/    /'; \
	[ $$status -eq 0 ] || tail -n 3 $$folder.log | sed 's/^/    /'; \
	echo; \
	if [ ! -f $$folder/spec/table.md ]; then echo "No table was written."; \
	elif [ $$(wc -l < $$folder/spec/table.md) -gt 2 ]; then cat $$folder/spec/table.md; \
	else echo "No row judges these figures."; fi; \
}

# 20 fixed-seed mismatch samples, THD at tt and ss_hot, offset at every corner
mismatch: $(LAYOUT)
	@mkdir -p $(RECORDS) build/records/mismatch
	@$(SECTION); \
	out=$(RECORDS)/mismatch.md; \
	printf '# Mismatch record\n\nWritten by `make mismatch` from the tables that signoff sim leaves; do not edit.\n' > $$out; \
	for run in "thd_1m thd_250k:tt" "thd_1m thd_250k:ss_hot" "offset:tt,ss_cold,ss_hot,ff_cold,ff_hot"; do \
		benches=$${run%%:*}; corners=$${run##*:}; \
		folder=build/records/mismatch/$$(echo $$benches $$corners | tr ' ,' '__'); \
		section "## $$benches at $$corners" \
			"signoff sim records/mismatch.toml $$benches --corner $$corners --samples 20 -j $(JOBS) --out $$folder" \
			'mismatch:|^Not a sign-off' $$folder >> $$out; \
		if [ -f $$folder/spec/values.csv ]; then cp $$folder/spec/values.csv $(RECORDS)/mismatch_$$(basename $$folder).csv; fi; \
	done; \
	finish

# each block's shortest bench at the crossing corners, one table a corner
crossings: $(LAYOUT)
	@mkdir -p $(RECORDS) build/records/crossings
	@$(SECTION); \
	out=$(RECORDS)/crossings.md; \
	printf '# Crossing corners\n\nWritten by `make crossings` from the tables that signoff sim leaves; do not edit.\n' > $$out; \
	for corner in $(CROSSINGS); do \
		folder=build/records/crossings/$$corner; \
		section "## $$corner" \
			"signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) --out $$folder" \
			'^Not a sign-off|error|failed' $$folder >> $$out; \
	done; \
	finish

# One record on the model at tt: the run, then its table from the run folder.
# Arguments: the bench of records/model.toml and the record's title.
define MODEL_RECORD
	@mkdir -p $(RECORDS) build/records/model
	@$(SECTION); \
	out=$(RECORDS)/$(1).md; folder=build/records/model/$(1); \
	printf '# $(2)\n\nWritten by `make $@` from the run folder; do not edit.\n' > $$out; \
	section "## tt" \
		"signoff sim records/model.toml $(1) --corner tt --out $$folder" \
		'^Not a sign-off' $$folder >> $$out; \
	$(PYTHON) -m model.records report $(1) $$folder/spec/$(1)/tt >> $$out \
		|| { echo "No figures: the run above failed." >> $$out; failed=1; }; \
	finish
endef

# THD against amplitude, with transistor points beside it; the CSV feeds make plots
thd-amplitude: $(LAYOUT) $(MODEL)
	@rm -f $(RECORDS)/thd_amplitude.csv
	$(call MODEL_RECORD,thd_amplitude,THD against amplitude)
	@cp build/records/model/thd_amplitude/spec/thd_amplitude/tt/thd_amplitude.csv $(RECORDS)/

# 2^16-point output spectra, one tone and two tones, both ranges
spectra: $(LAYOUT) $(MODEL)
	$(call MODEL_RECORD,spectra,Long output spectra)

# the bias-leg fault planted in a copy, cutoff and function rows at every corner
BIAS_LEG := build/records/bias_leg
bias-leg: $(LAYOUT) $(MODEL)
	@rm -rf $(BIAS_LEG) && mkdir -p $(BIAS_LEG)/tree/build $(RECORDS)
	@git ls-files -z | xargs -0 cp --parents -t $(BIAS_LEG)/tree
	@cp -r build/layout build/model $(BIAS_LEG)/tree/build/
	@patch -s -d $(BIAS_LEG)/tree -p1 < tests/faults/bias_leg.patch
	@$(MAKE) --no-print-directory -C $(BIAS_LEG)/tree leaves > $(BIAS_LEG)/layout.log
	@$(SECTION); \
	out=$(RECORDS)/bias_leg.md; \
	printf '# Bias-leg fault\n\nWritten by `make bias-leg`; do not edit. The patch tests/faults/bias_leg.patch is applied to a copy of the project, and the cutoff, function and model benches run there at every corner. The cutoff and function rows must stay met, and the run exits with status 1 because model_fc is missed.\n' > $$out; \
	section "## Every corner, with the patch" \
		"env -C $(BIAS_LEG)/tree signoff sim signoff/sassafras_biquad.toml ac function model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(JOBS) --out ../run" \
		'^Not a sign-off' $(BIAS_LEG)/run >> $$out

# RANGE changes at every corner: the bench of the range rows, then a change
# soon after power-up, while the switched plates still sit near VCM
RANGE_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

range-change: $(LAYOUT)
	@mkdir -p $(RECORDS) build/records/range_change
	@$(SECTION); \
	out=$(RECORDS)/range_change.md; \
	printf '# Range-change record\n\nWritten by `make range-change` from the logs that signoff sim leaves; do not edit.\n' > $$out; \
	printf '\nEach RANGE edge comes from a logic driver with a 10 ns edge through 1 kohm and is judged up to the next edge or the end of the record. The settling figures (to_250k_settle_us, to_1m_settle_us) run from the RANGE crossing at half of VDD until the common mode of node 1 and that of the output both stay within 10 mV of the value that each holds at the end of that stretch. The step figures (to_250k_step_mv, to_1m_step_mv) are the largest common-mode departure from that value, and bottom1_v and bottom2_v are the switched plates of the node 1 and node 2 banks 1 us before RANGE rises. Every drawn leaf (the four gm_cells, both banks, the bias, ctrl and plate_bias) runs from its extracted layout, and the wires of the top as the estimates of cells/wires.spice.\n' >> $$out; \
	section "## From the running level, and back from 0 V" \
		"signoff sim $(CONFIG) range_change --corner $(RANGE_CORNERS) -j $(JOBS) --out build/records/range_change/rows" \
		'^range_change |^Not a sign-off' build/records/range_change/rows >> $$out; \
	printf '\nThe filter starts from its operating point on the 1 MHz range, RANGE rises at 5 us and falls at 60 us, and the record ends at 140 us. This bench carries the rows range_up and range_down.\n' >> $$out; \
	section "## Soon after power-up" \
		"signoff sim records/range_change.toml range_change_powerup --corner $(RANGE_CORNERS) -j $(JOBS) --out build/records/range_change/powerup" \
		'^range_change_powerup |^Not a sign-off' build/records/range_change/powerup >> $$out; \
	printf '\nThe filter powers up on the 1 MHz range from 0 V, RANGE rises at 60 us and falls at 200 us, and the record ends at 300 us. The switched plates ride up with their nodes during the VDD ramp, and the ties bring them down at a fraction of a nanoampere, so at 60 us they still sit near VCM.\n' >> $$out; \
	finish

# PSRR over 200 fixed-seed samples at tt and at the corner where 20 samples
# read least. The limits are those of psrr_mismatch and its stretch row.
PSRR_SAMPLES := 200
PSRR_LIMITS  := 40,50

psrr-samples: $(LAYOUT)
	@mkdir -p $(RECORDS) build/records/psrr_samples
	@$(SECTION); \
	out=$(RECORDS)/psrr_samples.md; \
	base=build/records/psrr_samples; \
	rm -f $(RECORDS)/psrr_samples.csv; \
	printf '# PSRR under mismatch\n\nWritten by `make psrr-samples` from the tables and values that signoff sim leaves; do not edit.\n' > $$out; \
	printf '\nEvery drawn leaf (the four gm_cells, both banks, the bias, ctrl and plate_bias) runs from its extracted layout, and the wires of the top as the estimates of cells/wires.spice. The psrr bench prints the 1 MHz range first, and the yield table takes the figures of each sample in that order.\n' >> $$out; \
	section "## Corner choice: five corners, 20 samples" \
		"signoff sim $(CONFIG) psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 -j $(JOBS) --out $$base/corners" \
		'mismatch:|^Not a sign-off' $$base/corners >> $$out; \
	if worst=$$($(PYTHON) -m meas.psrr_yield $$base/corners/spec/values.csv --worst 2>&1); then \
		set -- $$worst; \
		printf '\nThe least figure of this run is %s dB, at %s sample %s, so the long runs are at tt and %s.\n' $$3 $$1 $$2 $$1 >> $$out; \
		corners="tt $$1"; [ $$1 != tt ] || corners=tt; \
	else \
		printf '\nNo corner was chosen (%s), so the long run is at tt alone.\n' "$$worst" >> $$out; \
		corners=tt; \
	fi; \
	files=; \
	for corner in $$corners; do \
		folder=$$base/$$corner; \
		section "## $$corner, $(PSRR_SAMPLES) samples" \
			"signoff sim $(CONFIG) psrr --corner $$corner --samples $(PSRR_SAMPLES) -j $(JOBS) --out $$folder" \
			'mismatch:|^Not a sign-off' $$folder >> $$out; \
		files="$$files $$folder/spec/values.csv"; \
	done; \
	command="$(PYTHON) -m meas.psrr_yield$$files --samples $(PSRR_SAMPLES) --limits $(PSRR_LIMITS) --csv $(RECORDS)/psrr_samples.csv"; \
	$$command > $$base/yield.md 2>&1; status=$$?; \
	printf '\n## Yield\n\nCommand: `%s` (exit %s)\n\n' "$$command" $$status >> $$out; \
	if [ $$status -eq 0 ]; then cat $$base/yield.md; else sed 's/^/    /' $$base/yield.md; failed=1; fi >> $$out; \
	finish

# every drawn cell into build/layout, each rebuilt only when its script changes
# Each script writes its cell and the kit's generated subcells, whose names
# are hashes of their parameters, so scripts never overwrite one another's.
# Magic exits with status 0 even when a script fails, so the recipe checks for
# the cell it writes.
layout: $(LAYOUT) $(TOP)

# the leaves alone, for the planted faults of the leaves and the filter
leaves: $(LAYOUT)

build/layout/%.mag: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -f $@ || { grep -i -A8 error build/layout/$*.log; exit 1; }
	@grep "^$*:" build/layout/$*.log

# the banks share their drawing
build/layout/cap_bank1.mag build/layout/cap_bank2.mag: layout/cap_bank.tcl
build/layout/cap_bank%.mag: cells/cap_bank%.spice

# the top reads every leaf
$(TOP): $(LAYOUT)

build/layout/gm_cell.mag build/layout/ctrl.mag build/layout/plate_bias.mag build/layout/cap_bank1.mag build/layout/cap_bank2.mag $(TOP): layout/paint.tcl

# Verilog-A biquad, compiled for ngspice
model: $(MODEL)

$(MODEL): model/biquad.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# generated pictures of the drawn core and the whole macro
plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/gm_cell.gds doc/gm_cell_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/biquad_core.gds doc/biquad_core_layout.png --width 360 --upper

# the top's own wire capacitance on each integrating node, from the
# extractions of the whole macro and of its leaves
top-wires: layout
	@mkdir -p $(RECORDS)
	@for cell in gm_cell cap_bank1 cap_bank2 biquad_core; do \
		signoff extract signoff/$$cell.toml $$cell > build/extracted.$$cell.log 2>&1 || { tail -n 3 build/extracted.$$cell.log; exit 1; }; \
	done
	@{ printf '# Wires of the drawn top\n\nWritten by `make top-wires` (doc/top_wires.py) from `signoff extract` of gm_cell, cap_bank1, cap_bank2 and biquad_core; do not edit. Each node'"'"'s capacitance in the extraction of the whole macro, less what the leaves'"'"' own extractions put on the ports that it joins, is what the top'"'"'s wires add.\n\n'; \
		$(PYTHON) doc/top_wires.py build/extracted; } > $(RECORDS)/top_wires.md.new
	@mv $(RECORDS)/top_wires.md.new $(RECORDS)/top_wires.md
	@cat $(RECORDS)/top_wires.md

# ---- datasheet plots and the cutoff-spread budget -----------------------

PLOTS      := build/records/plots
THD_RECORD := $(RECORDS)/thd_amplitude.csv
PLOT_AC    := signoff sim $(CONFIG) ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(JOBS) --out $(PLOTS)/ac
PLOT_NOISE := signoff sim records/plots.toml noise_spectrum --corner tt --out $(PLOTS)/noise
PLOT_PSRR  := signoff sim records/plots.toml psrr_sweep --corner tt --samples 20 -j $(JOBS) --out $(PLOTS)/psrr

# Each step stops the target on failure and shows the end of its log.
RUN = run() { echo "$$2" >&2; $$2 > $$1 2>&1 || { tail -n 5 $$1; exit 1; }; }

# PNGs and doc/plots.md from their own runs. The THD record and the long
# spectra come from the model's records (make thd-amplitude, make spectra), and
# without the THD record the target fails after drawing the rest.
plots: $(LAYOUT)
	@mkdir -p $(PLOTS)
	@$(RUN); \
	run $(PLOTS)/ac.log "$(PLOT_AC)"; \
	run $(PLOTS)/noise.log "$(PLOT_NOISE)"; \
	run $(PLOTS)/psrr.log "$(PLOT_PSRR)"
	$(PYTHON) doc/plots.py --ac $(PLOTS)/ac --noise $(PLOTS)/noise --psrr $(PLOTS)/psrr --thd $(THD_RECORD) \
		--spectra build/records/model/spectra --spectra-command "signoff sim records/model.toml spectra --corner tt --out build/records/model/spectra" \
		--ac-command "$(PLOT_AC)" --noise-command "$(PLOT_NOISE)" --psrr-command "$(PLOT_PSRR)"

SPREAD         := build/records/cutoff_spread
SPREAD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,x_tt_0c,x_tt_70c,x_ss_27c,x_ff_27c,x_tt_1v62,x_tt_1v98,x_tt_cap_high,x_tt_cap_low
SPREAD_AC      := signoff sim records/cutoff_spread.toml ac --corner $(SPREAD_CORNERS) -j $(JOBS) --out $(SPREAD)/ac
SPREAD_MIM     := signoff sim records/cutoff_spread.toml ac_mim --corner tt --out $(SPREAD)/mim

# one term at a time from tt, the MIM varied in place, then the budget
cutoff-spread: $(LAYOUT)
	@mkdir -p $(RECORDS) $(SPREAD)
	@$(RUN); \
	run $(SPREAD)/ac.log "$(SPREAD_AC)"; \
	run $(SPREAD)/mim.log "$(SPREAD_MIM)"
	$(PYTHON) doc/cutoff_spread.py --ac $(SPREAD)/ac --mim $(SPREAD)/mim \
		--ac-command "$(SPREAD_AC)" --mim-command "$(SPREAD_MIM)" > $(RECORDS)/cutoff_spread.md.new
	mv $(RECORDS)/cutoff_spread.md.new $(RECORDS)/cutoff_spread.md

# ---- cutoff trim -----------------------------------------------------------

TRIM_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
TRIM_SWEEP   := signoff sim records/trim.toml trim_sweep --corner $(TRIM_CORNERS) -j $(JOBS) --out build/records/trim_sweep

# every code of both ranges at five corners, the plot and its record
trim-sweep: $(LAYOUT)
	@mkdir -p $(RECORDS) build/records
	@$(RUN); run build/records/trim_sweep.log "$(TRIM_SWEEP)"
	$(PYTHON) doc/trim_plot.py --sweep build/records/trim_sweep --command "$(TRIM_SWEEP)" > $(RECORDS)/trim_sweep.md.new
	mv $(RECORDS)/trim_sweep.md.new $(RECORDS)/trim_sweep.md

TRIM_ENDS         := build/records/trim_ends
TRIM_ENDS_BENCHES := $(foreach bench,ac thd_1m thd_250k cmfb sat noise power,$(bench)_code0 $(bench)_code31)
TRIM_ENDS_RUN     := signoff sim $(TRIM_ENDS)/trim_ends.toml $(TRIM_ENDS_BENCHES) --corner $(TRIM_CORNERS) -j $(JOBS) --out $(TRIM_ENDS)/run
TRIM_GM_RUN       := signoff sim $(CONFIG) gm_ends sat_top --corner $(TRIM_CORNERS) -j $(JOBS) --out $(TRIM_ENDS)/gm

# every figure that the code moves, at codes 0 and 31, once at five corners
trim-ends: $(LAYOUT)
	@mkdir -p $(RECORDS) $(TRIM_ENDS)
	$(PYTHON) doc/trim_ends.py decks $(TRIM_ENDS)
	@$(SECTION); \
	out=$(RECORDS)/trim_ends.md; \
	printf '# Trim end codes\n\nWritten by `make trim-ends` (doc/trim_ends.py) from the runs below; do not edit.\n' > $$out; \
	printf '\nThe benches of the filter run with every trim pin low (code 0) and every trim pin high (code 31), PD low, at five corners. Every drawn leaf (the four gm_cells, both banks, the bias, ctrl and plate_bias) runs from its extracted layout, and the wires of the top as the estimates of cells/wires.spice. The Gm error comes from the gm_ends bench, one gm_cell on the bias block'"'"'s current at each code. A missed row in a section below belongs to the code-16 benches that the configuration includes and does not apply here.\n' >> $$out; \
	section "## Benches at codes 0 and 31" "$(TRIM_ENDS_RUN)" '^Not a sign-off' $(TRIM_ENDS)/run >> $$out; \
	section "## Gm error and saturation margin on the end-code rows" "$(TRIM_GM_RUN)" '^Not a sign-off|^gm_ends ' $(TRIM_ENDS)/gm >> $$out; \
	printf '\n## Figures\n\nThe worst of each bench over its ranges and operating points (least for the phase margin and the saturation margin, largest otherwise).\n\n' >> $$out; \
	$(PYTHON) doc/trim_ends.py report --ends $(TRIM_ENDS)/run --gm $(TRIM_ENDS)/gm >> $$out || failed=1; \
	finish
