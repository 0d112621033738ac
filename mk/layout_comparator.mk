# ============================================================================
# layout_comparator.mk  draws the comparator and measures the kit's rules
# ============================================================================
# Included by the top Makefile, or run alone from the project root as
#   make -f mk/layout_comparator.mk layout_comparator layout_rules

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
COMPARATOR_KIT     := $(PDK_ROOT)/ihp-sg13g2
COMPARATOR_MAGICRC := $(COMPARATOR_KIT)/libs.tech/magic/ihp-sg13g2.magicrc
COMPARATOR_GDS     := build/layout/csar_comparator.gds
RULES_PYTHON       ?= $(or $(PYTHON_EXE),python3)
RULES_LAYOUTS       = $(COMPARATOR_GDS) $(wildcard build/layout/csar_dac.gds)

.PHONY: layout_comparator layout_rules
layout_comparator: $(COMPARATOR_GDS)

# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------
# Magic returns 0 after a script error, so the GDS is removed first and
# tested for afterwards.
$(COMPARATOR_GDS): layout/csar_comparator.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(COMPARATOR_MAGICRC) layout/csar_comparator.tcl \
	  < /dev/null > build/layout/csar_comparator.log 2>&1
	@grep '^csar_comparator:' build/layout/csar_comparator.log
	@test -s $@ || { tail -20 build/layout/csar_comparator.log; echo "no GDS from Magic"; exit 1; }

# ----------------------------------------------------------------------------
# The project's own measure of LU.b and the wide-metal spacings
# ----------------------------------------------------------------------------
layout_rules: $(COMPARATOR_GDS)
	$(RULES_PYTHON) tools/layout_rules.py $(RULES_LAYOUTS)

# ----------------------------------------------------------------------------
# Picture for the documents
# ----------------------------------------------------------------------------
# Run by hand after a change of the layout; doc/csar_comparator_layout.png is
# committed.
COMPARATOR_PNG   := doc/csar_comparator_layout.png
COMPARATOR_LYP   := $(COMPARATOR_KIT)/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout_comparator_png
layout_comparator_png: $(COMPARATOR_GDS)
	$(RULES_PYTHON) tools/layout_picture.py $(COMPARATOR_GDS) $(COMPARATOR_LYP) $(COMPARATOR_PNG) 800 600
