# ============================================================================
# datasheet.mk  runs and pictures of the datasheet, outside CI
# ============================================================================
# Included by the top Makefile.
#   make power_blocks                    supply current by analog block, tt
#   make datasheet_plots RUN=FOLDER LABEL="run G"
#                                        the curves from a whole sign-off run;
#                                        FOLDER is its build/signoff folder
# tools/datasheet_plots.py needs matplotlib, which CI does not install.

POWER_BLOCKS_OUT := build/signoff/power_blocks
LOGIC_VDDD_UW    := 2.12
RUN              ?= build/signoff
LABEL            ?= this tree

.PHONY: power_blocks datasheet_plots

# ----------------------------------------------------------------------------
# Power by block
# ----------------------------------------------------------------------------
power_blocks:
	signoff sim mk/power_blocks.toml power_blocks --corner tt --out $(POWER_BLOCKS_OUT) | tee $(POWER_BLOCKS_OUT).log

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
# The logic's share of the power picture is the whole VDDD power of run B
# (datasheet, Section 5.5).
datasheet_plots:
	python3 tools/datasheet_plots.py $(RUN) doc/datasheet "$(LABEL)" \
	  --power $(POWER_BLOCKS_OUT).log --logic-uw $(LOGIC_VDDD_UW)
