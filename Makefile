# ============================================================================
# Makefile   RebandRing design targets
# ============================================================================
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff tables sizing trials bias extracted crossings layout pictures

# ----------------------------------------------------------------------------
# Verification
# ----------------------------------------------------------------------------
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole. SIGNOFF OPEN exits 0, FAIL and ERROR do not.
signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Design tables
# ----------------------------------------------------------------------------
tables:
	$(PYTHON) -m rebandring.tables

sizing:
	$(PYTHON) -m rebandring.sizing

trials:
	$(PYTHON) -m rebandring.trials

# Leg bias over 30 fixed-seed mismatch samples, five corners
bias:
	$(PYTHON) -m rebandring.bias

# Resizing trials on the extracted core, from the core testbench's runs.
# signoff sim exits 1 while top_frequency is missed, so its status is
# ignored, and the trials refuse a corner whose run left no netlist.
extracted: layout
	-signoff sim signoff/vco_core.toml core --corner typical,slow_cold,fast_hot
	$(PYTHON) -m rebandring.extracted

# Block benches once at the crossing corners, outside CI
crossings:
	signoff sim benches/crossings.toml edges wakeup powerdown mirror buffer \
	  --corner slow_hot,fast_hot_low_supply,slow_cold_passives_low,fast_hot_passives_high \
	  --samples 0 -j 4 --out build/crossings

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
layout:
	$(PYTHON) layout/vco_core.py

# Pictures for the documents, from the built GDS; needs the klayout module
pictures: layout
	$${PYTHON_EXE:-python3} layout/render.py build/gds/vco_core.gds doc/vco_core_layout.png
