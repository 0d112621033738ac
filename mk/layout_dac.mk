# ============================================================================
# layout_dac.mk  draws the csar DAC in batch Magic
# ============================================================================
# Included by the top Makefile, or run alone from the project root as
#   make -f mk/layout_dac.mk layout_dac
# The script reads the bit map and prints each bit's centroid offset, which
# build/layout/csar_dac.log keeps.

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
DAC_KIT     := $(PDK_ROOT)/ihp-sg13g2
DAC_MAGICRC := $(DAC_KIT)/libs.tech/magic/ihp-sg13g2.magicrc
DAC_GDS     := build/layout/csar_dac.gds
DAC_PYTHON  ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout_dac
layout_dac: $(DAC_GDS)

# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------
# Magic exits 0 after a Tcl error in batch mode, hence the test for the
# script's last line.
$(DAC_GDS): layout/csar_dac.tcl layout/csar_dac_map.txt
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(DAC_MAGICRC) layout/csar_dac.tcl \
	  < /dev/null > build/layout/csar_dac.log 2>&1
	@grep '^centroid\|^array\|^block' build/layout/csar_dac.log || true
	@grep -q '^wrote $@' build/layout/csar_dac.log && test -f $@ \
	  || { tail -20 build/layout/csar_dac.log; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Picture for the documents
# ----------------------------------------------------------------------------
# Run by hand after a change of the layout; doc/csar_dac_layout.png is
# committed.
DAC_PNG := doc/csar_dac_layout.png
DAC_LYP := $(DAC_KIT)/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout_dac_png
layout_dac_png: $(DAC_GDS)
	$(DAC_PYTHON) tools/layout_picture.py $(DAC_GDS) $(DAC_LYP) $(DAC_PNG) 1600 320
