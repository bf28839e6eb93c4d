# ===========================================================================
# Makefile                 Builds, benches and checks of homshift
# ===========================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup check test signoff tables channel lane cmos_tree threshold tstage lane-behavioural clean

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

# ---------------------------------------------------------------------------
# Single benches at the typical corner
# ---------------------------------------------------------------------------

lane channel-bench cmos_tree threshold tstage:
	signoff sim signoff/homshift.toml $@ --corner typical

lane-behavioural:
	$(PYTHON) benches/link.py lane --behavioural build/lane-behavioural

clean:
	rm -rf build
