SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/topaz.toml
LOOP_DIR := build/signoff/topaz.sim.loop/spec/loop/tt
VCO_DIR := build/signoff/topaz.sim.vco/spec/vco/tt

.PHONY: all loop tuning bringup area unit signoff test clean

all: test

# python packages of the benches and tests, once per change of the list
build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# closed loop on transistors at the typical corner
# signoff sim exits 1 while a row of bench loop has no figure, and
# model_agreement has none until the model exists (signoff/pending), so its
# status is reported and the plot needs the run's own records
loop: build/requirements.stamp
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0 || \
		echo "make loop: signoff sim reports a row of bench loop unmet or without a figure; see its lines above"
	$(PYTHON) benches/plot_lock.py $(LOOP_DIR) doc/plots/lock_transient_tt.png

tuning: build/requirements.stamp
	$(SIGNOFF) sim $(CONFIG) vco --corner tt --samples 0
	$(PYTHON) benches/plot_tuning.py $(VCO_DIR) doc/plots/tuning_tt.png

# closed loop with any block on a behavioural stand-in (parameters in the deck)
bringup: build/requirements.stamp
	$(SIGNOFF) sim $(CONFIG) bringup --corner tt --samples 0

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

unit: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

# whole sign-off; SIGNOFF OPEN passes, FAIL and ERROR stop the build
signoff:
	$(SIGNOFF) run $(CONFIG)
	@echo "open rows (signoff/pending):"
	@cat signoff/pending

test: unit signoff

clean:
	rm -rf build
