SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/topaz.toml
LOOP_DIR := build/signoff/topaz.sim.loop/spec/loop/tt
VCO_DIR := build/signoff/topaz.sim.vco/spec/vco/tt

.PHONY: all loop tuning bringup area unit signoff test clean

all: test

# closed loop on transistors at the typical corner
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0
	$(PYTHON) benches/plot_lock.py $(LOOP_DIR) doc/plots/lock_transient_tt.png

tuning:
	$(SIGNOFF) sim $(CONFIG) vco --corner tt --samples 0
	$(PYTHON) benches/plot_tuning.py $(VCO_DIR) doc/plots/tuning_tt.png

# closed loop with any block on a behavioural stand-in (parameters in the deck)
bringup:
	$(SIGNOFF) sim $(CONFIG) bringup --corner tt --samples 0

# sum of W times L by block, until the layout gives the drawn area
area:
	$(PYTHON) benches/device_area.py

unit:
	$(PYTHON) -m pytest -q tests

# whole sign-off; SIGNOFF OPEN passes, FAIL and ERROR stop the build
signoff:
	$(SIGNOFF) run $(CONFIG)
	@echo "open rows (signoff/pending):"
	@cat signoff/pending

test: unit signoff

clean:
	rm -rf build
