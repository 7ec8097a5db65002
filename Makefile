SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/topaz.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_DIR := build/signoff/topaz.sim.loop/spec/loop/tt
VCO_DIR := build/signoff/topaz.sim.vco/spec/vco/tt

.PHONY: all layout layout_plots ring_loads loop loop_ratios tuning bringup divider_search pfd_gain_mismatch area results unit signoff test clean crossings


all: test

# drawn blocks, rebuilt every time because a fault's build step patches a
# script in a copy whose files may keep their old times
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := pfd charge_pump

layout:
	@mkdir -p build/gds
	for block in $(DRAWN); do $(KLAYOUT_PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; done

# pictures of the drawn blocks for the datasheet
layout_plots:
	@mkdir -p build/gds
	for block in $(DRAWN); do \
		$(KLAYOUT_PYTHON) layout/$$block.py build/gds/$$block.gds --png doc/plots/layout_$$block.png || exit 1; \
	done

# one ring stage drawn alone (layout/vco.py, not yet in DRAWN), its capacitance-only extraction
# with the stage's schematic written from circuits/vco.spice's sizes, and its wiring per net
ring_loads:
	@mkdir -p build/gds build/ring_loads
	$(KLAYOUT_PYTHON) layout/vco.py build/gds/vco_stage.gds --netlist build/ring_loads/vco_stage.spice
	$(SIGNOFF) extract layout/vco_stage.toml vco_stage
	$(PYTHON) benches/ring_loads.py build/extracted/vco_stage.spice build/ring_loads/vco_stage.spice

# python packages of the benches and tests, once per change of the list
build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# closed loop on transistors at the typical corner
# signoff sim neither reads signoff/pending nor writes report.json, so its row
# verdicts are read from what it prints, and the target fails on a missed or
# unmeasured row that the list does not hold open; the plot is drawn from the
# run's records whenever they exist
LOOP_LOG := build/loop.log

loop: build/requirements.stamp layout
	@rm -f $(LOOP_LOG) $(LOOP_LOG).status
	{ $(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0; echo $$? > $(LOOP_LOG).status; } 2>&1 | tee $(LOOP_LOG)
	@status=0; \
	if [ -f $(LOOP_DIR)/phase_error.txt ] && [ -f $(LOOP_DIR)/vctrl.txt ] && [ -f $(LOOP_DIR)/step_response.txt ]; then \
		$(PYTHON) benches/plot_lock.py $(LOOP_DIR) doc/plots/lock_transient_tt.png || status=1; \
	else \
		echo "make loop: the run left no records, so no lock plot"; \
	fi; \
	$(PYTHON) benches/open_rows.py --log $(LOOP_LOG) --status $$(cat $(LOOP_LOG).status) --pending signoff/pending || status=1; \
	exit $$status

tuning: build/requirements.stamp layout
	$(SIGNOFF) sim $(CONFIG) vco --corner tt --samples 0
	$(PYTHON) benches/plot_tuning.py $(VCO_DIR)

# closed loop with any block on a behavioural stand-in (parameters in the deck)
bringup: build/requirements.stamp layout
	$(SIGNOFF) sim $(CONFIG) bringup --corner tt --samples 0

# highest clock that both dividers follow, at the typical corner
divider_search: layout
	$(SIGNOFF) sim $(CONFIG) divider_search --corner tt --samples 0

# detector gain at code 2 over ten mismatch samples, outside CI for its cost
pfd_gain_mismatch: layout
	$(SIGNOFF) sim $(CONFIG) pfd_gain --corner tt --samples 10

# sum of W times L by block, until the layout gives the drawn area
area:
	$(PYTHON) benches/device_area.py

RTL := rtl/topaz_ctrl.sv rtl/topaz_gray_counter.sv rtl/topaz_phase_window.sv
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# verilator lint, then synthesis to the kit's cells, which must leave no latch
# read_slang turns an incomplete always_comb into a logic loop rather than a
# latch cell, so check -assert runs before abc, which would break the loop
# the delay cells are linted against their simulation model
.PHONY: lint
lint:
	verilator --lint-only -Wall --timescale 1ns/1ps --top-module topaz_ctrl $(RTL) \
		-v tests/logic/sg13g2_dlygate4sd3_1.v
	mkdir -p build/lint
	yosys -q -l build/lint/synth.log -p "read_liberty -lib $(LIBERTY); \
		read_slang -DSYNTHESIS --top topaz_ctrl $(RTL); \
		synth -top topaz_ctrl -flatten; \
		check -assert; \
		select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH*; \
		dfflibmap -liberty $(LIBERTY); \
		abc -liberty $(LIBERTY); \
		opt_clean; \
		select -assert-none t:sg13g2_dlh* t:sg13g2_dll*; \
		select -assert-count 10 t:sg13g2_dlygate4sd3_1; \
		check -assert; \
		tee -o build/lint/stat.txt stat -liberty $(LIBERTY)"
	@grep -A1 "Chip area" build/lint/stat.txt

# results tables of README.md and doc/datasheet.rst from the last whole run
# of every configuration
results:
	$(PYTHON) benches/results.py --run build/signoff --config $(CONFIG) $(filter-out $(CONFIG),$(CONFIGS))

CROSSINGS_BENCHES ?= vco duty divider_speed bias_ref pump_dump spe
CROSSINGS_CORNERS ?= cold_slow hot_fast_low hot_fast_high slow_bcs fast_wcs

# each bench once at each crossing of benches/crossings.toml, outside CI
# signoff sim empties its output folder, so every run gets a folder of its
# own, and the target fails only after the summary
crossings: build/requirements.stamp
	@mkdir -p build/crossings
	@failed=""; \
	for bench in $(CROSSINGS_BENCHES); do \
		for corner in $(CROSSINGS_CORNERS); do \
			run=build/crossings/$$bench.$$corner; \
			echo "crossings: $$bench at $$corner"; \
			rm -rf $$run; \
			$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
				--out $$run > $$run.log 2>&1; status=$$?; \
			$(PYTHON) benches/open_rows.py --log $$run.log --status $$status \
				--pending signoff/pending || failed="$$failed $$bench.$$corner"; \
		done; \
	done; \
	for bench in $(CROSSINGS_BENCHES); do \
		for corner in $(CROSSINGS_CORNERS); do \
			run=build/crossings/$$bench.$$corner; \
			echo; echo "## $$bench at $$corner"; \
			grep "^$$bench $$corner" $$run.log || echo "no figures, see $$run.log"; \
			if [ -f $$run/spec/table.md ]; then echo; cat $$run/spec/table.md; fi; \
		done; \
	done; \
	echo; \
	if [ -n "$$failed" ]; then echo "crossings: failed or missed a row:$$failed"; exit 1; fi; \
	echo "crossings: every run finished and met its rows or holds them open"

LOOP_RATIOS ?= 7 8 9 10 11
LOOP_JOBS ?= 2

# the loop bench at every ratio at tt, outside CI, each run in a folder of its
# own; the target fails only after the summary
loop_ratios: build/requirements.stamp layout
	@mkdir -p build/loop_ratios
	@printf '%s\n' $(LOOP_RATIOS) | xargs -P $(LOOP_JOBS) -I{} sh -c '\
		run=build/loop_ratios/n{}; rm -rf $$run $$run.log $$run.status; echo "loop_ratios: N = {} started"; \
		$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0 -j 1 -D loop_ratio={} --out $$run > $$run.log 2>&1; \
		echo $$? > $$run.status; echo "loop_ratios: N = {} finished"'
	@failed=""; \
	for ratio in $(LOOP_RATIOS); do \
		run=build/loop_ratios/n$$ratio; \
		echo; echo "## N = $$ratio"; \
		grep "^loop tt" $$run.log || echo "no figures, see $$run.log"; \
		grep "^row " $$run.log || true; \
		$(PYTHON) benches/open_rows.py --log $$run.log --status $$(cat $$run.status 2>/dev/null || echo 1) \
			--pending signoff/pending || failed="$$failed $$ratio"; \
	done; \
	echo; \
	if [ -n "$$failed" ]; then echo "loop_ratios: failed or missed a row at N =$$failed"; exit 1; fi; \
	echo "loop_ratios: every run finished and met its rows or holds them open"

unit: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

# whole sign-off of every configuration; SIGNOFF OPEN passes, FAIL and ERROR
# stop the build once every configuration has run
signoff:
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "open rows (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

test: unit lint layout signoff

clean:
	rm -rf build
