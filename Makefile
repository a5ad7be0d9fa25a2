# ============================================================================
# Makefile   RebandRing design targets
# ============================================================================
PYTHON ?= python3

.PHONY: tables sizing

tables:
	$(PYTHON) -m rebandring.tables

sizing:
	$(PYTHON) -m rebandring.sizing
