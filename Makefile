# ===========================================================================
# Makefile                 Builds, benches and checks of homshift
# ===========================================================================

PYTHON  ?= python3
# Four simulations at once: at eight the same runs took up to 1.7 times the
# CPU time, which the CI's CPU budget cannot carry.
SIGNOFF_JOBS ?= 4
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup check test signoff layout extract layout_png tables channel taps eye lane channel-bench cmos_tree threshold tstage latch_cold logic reset model codestep startup filter monitor stress step_vs_iref mismatch idac_spread bathtub training clean

# ---------------------------------------------------------------------------
# Set-up and the main job
# ---------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

check: test signoff

test: setup
	$(PYTHON) -m pytest -q tests

signoff: extract
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# ---------------------------------------------------------------------------
# Generated files
# ---------------------------------------------------------------------------

# LVS joins every net that taps the substrate, so a ground broken in metal
# still matches. The metal alone must hold vss and vcc each in one piece.
layout:
	$(PYTHON) layout/threshold_stage.py
	$(PYTHON) tools/metal_connectivity.py build/gds/threshold_stage.gds

# Magic's extraction, with the DAC's parallel units merged so that ngspice
# sees devices of m units as on the schematic
extract: layout
	signoff extract -D extracted= --to build/magic signoff/threshold_stage.toml threshold_stage
	mkdir -p build/extracted
	$(PYTHON) tools/merge_parallel.py build/magic/threshold_stage.spice \
		build/extracted/threshold_stage_merged.spice

# after `make layout`
layout_png:
	$(PYTHON) doc/plot_layout.py build/gds/threshold_stage.gds doc/threshold_stage_layout.png \
		--width 700 --height 820 \
		--title "Threshold stage, drawn from build/gds/threshold_stage.gds made by layout/threshold_stage.py"

tables:
	$(PYTHON) tools/device_tables.py

channel:
	$(PYTHON) tools/make_channel.py

# the transmitter's taps, fitted behind the transistor front end at the fast corner
taps:
	$(PYTHON) tools/fit_taps.py

# after `make model`
bathtub:
	$(PYTHON) tools/plot_bathtub.py build/signoff/homshift.sim.model/spec/model/typical/blocks.json \
		--title "model bathtub, typical, block figures of a signoff sim run (schematic)"

# after `make model`
training:
	$(PYTHON) tools/plot_training.py build/signoff/homshift.sim.model/spec/model/typical/blocks.json \
		--title "logic trained on the model, typical, block figures of a signoff sim run (schematic)"

# after `make lane`
eye:
	$(PYTHON) tools/plot_lane_eye.py build/signoff/homshift.sim.lane/spec/lane/typical \
		--title "lane bench, typical, schematic, with the low-pass (seed 1, 136 bits)"

# ---------------------------------------------------------------------------
# Single benches at the typical corner
# ---------------------------------------------------------------------------

lane cmos_tree threshold tstage model:
	signoff sim signoff/homshift.toml $@ --corner typical

# the main job on a fresh machine
lane model: setup

# every bench simulates the drawn stage's extraction
lane cmos_tree threshold tstage model codestep stress startup filter monitor latch_cold logic reset channel-bench: extract

codestep stress:
	signoff sim signoff/homshift.toml $@ --corner slow,cold

startup filter monitor:
	signoff sim signoff/homshift.toml $@ --corner typical,slow,fast,cold

channel-bench:
	signoff sim signoff/homshift.toml channel

latch_cold:
	signoff sim signoff/homshift.toml latch_cold --corner cold

logic reset:
	signoff sim signoff/homshift.toml $@

# the threshold step with iref at 45 and 55 uA, outside sign-off
step_vs_iref:
	signoff sim tools/step_vs_iref.toml iref_low --corner typical
	signoff sim tools/step_vs_iref.toml iref_high --corner typical

# the mismatch bench's eight samples at typical, outside CI
mismatch: extract
	signoff sim tools/mismatch.toml mismatch --out build/signoff/mismatch

# idac over 16 mismatch seeds of the bias cell, outside sign-off
idac_spread:
	$(PYTHON) tools/idac_spread.py --seeds 16

clean:
	rm -rf build
