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

DAC_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout_dac
layout_dac: build/layout/csar_dac.gds

# Magic exits 0 after a Tcl error in batch mode, hence the test for the
# script's last line.
build/layout/csar_dac.gds: layout/csar_dac.tcl layout/csar_dac_map.txt
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(DAC_MAGICRC) layout/csar_dac.tcl \
	  < /dev/null > build/layout/csar_dac.log 2>&1
	@grep '^centroid\|^array\|^block' build/layout/csar_dac.log || true
	@grep -q '^wrote $@' build/layout/csar_dac.log && test -f $@ \
	  || { tail -20 build/layout/csar_dac.log; rm -f $@; exit 1; }
