# ============================================================================
# Makefile   RebandRing design targets
# ============================================================================
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff tables sizing

# ----------------------------------------------------------------------------
# Verification
# ----------------------------------------------------------------------------
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole. SIGNOFF OPEN exits 0, FAIL and ERROR do not.
signoff:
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
