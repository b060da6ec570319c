SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/velkick.toml
CORNERS := typ,slow_hot,slow_cold,fast_hot,fast_cold

.PHONY: typ corners mc test check signoff layout extract model datasheet

typ:
	$(SIGNOFF) sim $(CONFIG) typ --corner typ

# corner and mismatch results are recorded in runs/, misses too
corners:
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) typ tune powerup stab --corner $(CORNERS) 2>&1 | tee runs/corners.log; exit $${PIPESTATUS[0]}

mc:
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) mc --samples 20 2>&1 | tee runs/mc.log; exit $${PIPESTATUS[0]}

test:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run $(CONFIG)

check: test signoff

layout extract model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1
