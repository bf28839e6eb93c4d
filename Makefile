# ===========================================================================
# Makefile                 Builds, benches and checks of homshift
# ===========================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup check test signoff tables channel eye lane channel-bench cmos_tree threshold tstage latch_cold clean

# ---------------------------------------------------------------------------
# Set-up and the main job
# ---------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# ---------------------------------------------------------------------------
# Generated files
# ---------------------------------------------------------------------------

tables:
	$(PYTHON) tools/device_tables.py

channel:
	$(PYTHON) tools/make_channel.py

# after `make lane`
eye:
	$(PYTHON) tools/plot_lane_eye.py build/signoff/homshift.sim.lane/spec/lane/typical \
		--title "lane bench, typical corner, schematic (signoff sim lane --corner typical)"

# ---------------------------------------------------------------------------
# Single benches at the typical corner
# ---------------------------------------------------------------------------

lane cmos_tree threshold tstage:
	signoff sim signoff/homshift.toml $@ --corner typical

channel-bench:
	signoff sim signoff/homshift.toml channel

latch_cold:
	signoff sim signoff/homshift.toml latch_cold --corner cold

clean:
	rm -rf build
