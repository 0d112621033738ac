# ============================================================================
# Makefile  builds csar netlists, controller views and checks
# ============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON   ?= python3
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS    := csar_bias csar_memory csar_dac_unit csar_comparator csar_power
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic test check convert clean
all: netlists logic build/kit_cells.spice build/csar_adc_metered.spice layout

netlists: $(NETLISTS)

# ----------------------------------------------------------------------------
# xschem leaf cells
# ----------------------------------------------------------------------------
# xschem runs one at a time here, because several started together can exit
# with no netlist.
.NOTPARALLEL: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Kit cells for the benches
# ----------------------------------------------------------------------------
# The benches include this file, so no committed file names the kit's path.
build/kit_cells.spice:
	@mkdir -p build
	echo ".include $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > $@

# ----------------------------------------------------------------------------
# Top level with current meters
# ----------------------------------------------------------------------------
# The benches that read the held current at the memory's output and the
# DAC's current at its port include this copy; the product has no meter.
build/csar_adc_metered.spice: spice/csar_adc.spice tools/metered_top.py
	@mkdir -p build
	$(PYTHON) tools/metered_top.py $< $@

include mk/logic.mk

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Each drawn block has its own make fragment; extraction is capacitance only.
-include mk/layout_dac.mk mk/layout_comparator.mk
.PHONY: layout
layout: layout_dac layout_comparator

# ----------------------------------------------------------------------------
# Main job, tests and sign-off
# ----------------------------------------------------------------------------
convert: all
	signoff sim signoff/csar.toml convert --corner tt
	@grep '^point \|^code_error_lsb' build/signoff/csar.sim.convert/spec/convert/tt/command.log

test:
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Longer runs outside CI, recorded in doc/
# ----------------------------------------------------------------------------
-include mk/error_budget.mk mk/crossings.mk mk/code_crossings.mk mk/model.mk mk/flow.mk mk/datasheet.mk

# Every configuration in signoff/ runs whole, all three at once so that the
# long converter runs overlap the block configurations. The check passes
# only on exit status 0 with a last line that begins SIGNOFF PASS or
# SIGNOFF OPEN; the verdict line carries the design's name and counts after
# those words.
check: all layout_rules
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@status=0; jobs=""; \
	configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	for config in $$configs; do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config > $$log 2>&1 & jobs="$$jobs $$!"; \
	done; \
	for job in $$jobs; do wait $$job || status=1; done; \
	for config in $$configs; do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "== signoff run $$config"; \
	  cat $$log; \
	  case "$$(tail -n 1 $$log)" in \
	    "SIGNOFF PASS "*|"SIGNOFF OPEN "*) ;; \
	    *) status=1 ;; \
	  esac; \
	done; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

clean:
	rm -rf build
