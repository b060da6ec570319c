SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/velkick.toml
CORNERS := typ,slow_hot,slow_cold,fast_hot,fast_cold

.PHONY: typ corners crossings mc test check signoff layout extract plot model datasheet

# every target that simulates the drawn core builds it first
typ: layout
	$(SIGNOFF) sim $(CONFIG) typ --corner typ

# corner and mismatch results are recorded in runs/, misses too
corners: layout
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) typ tune powerup push stab --corner $(CORNERS) 2>&1 | tee runs/corners.log; exit $${PIPESTATUS[0]}

# tune and powerup at the corner crossings that the five corners leave out
crossings: layout
	mkdir -p runs
	$(SIGNOFF) run signoff/crossings.toml 2>&1 | tee runs/crossings.log; exit $${PIPESTATUS[0]}

mc: layout
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) mc --samples 20 2>&1 | tee runs/mc.log; exit $${PIPESTATUS[0]}

test:
	$(PYTHON) -m pytest -q

# every configuration in signoff/, the drawn core built from source first
# The configurations run side by side, so that the smaller ones fill the cores that the macro's
# planted faults leave idle; each log is printed once all have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; \
	status=0; for config in $(CONFIGS); do wait -n || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

check: test signoff

# Magic writes rppd without EXTBlock, which the kit's DRC and LVS decks need, so it is added after
layout:
	mkdir -p build/layout
	rm -f build/layout/vk_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vk_core.tcl </dev/null >magic.log 2>&1
	@test -s build/layout/vk_core.gds || { grep -i -B2 -A8 error build/layout/magic.log >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/vk_core.gds

extract: layout
	$(SIGNOFF) extract signoff/vk_core.toml vk_core

# doc/vk_core_layout.png is generated from the built layout
plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/vk_core.gds doc/vk_core_layout.png 900 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# the model's fit and figures at every corner; the typical corner's parameters feed the logic bench
# The row model_shipped reads the committed parameters, so it misses in the run that replaces a stale
# file and at every corner but typ. The copy therefore waits for the typical fit alone, and the rows
# are judged by make check.
MODEL_RUNS := build/signoff/velkick.sim.model/spec/model
model: layout
	mkdir -p runs
	rm -f $(MODEL_RUNS)/typ/model.params
	-$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) 2>&1 | tee runs/model.log
	test -s $(MODEL_RUNS)/typ/model.params
	{ echo "# copied by make model from its run at typ; do not edit"; cat $(MODEL_RUNS)/typ/model.params; } > model/velkick_typ.params

# doc/datasheet.md, its plots and the README's results from the last whole signoff run; RUN names it
datasheet: layout
	$(PYTHON) doc/datasheet.py --records build/signoff/velkick --run "$(RUN)" --python-exe "$(PYTHON_EXE)" --layers "$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
