# ============================================================================
# flow.mk  routes the controller through the stock flow, with its picture
# ============================================================================
# Included by the top Makefile and run by hand as  make flow_png  or
# make flow_cells. CI runs only the flow bench of signoff/csar.toml.

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/orfs/results/ihp-sg13g2/csar_sar/base
FLOW_LYP     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
FLOW_PNG     := doc/csar_sar_routed.png
FLOW_PYTHON  ?= $(or $(PYTHON_EXE),python3)

.PHONY: flow flow_png flow_cells

# ----------------------------------------------------------------------------
# Flow, DRC and timing
# ----------------------------------------------------------------------------
flow: build/csar_sar.v
	sh flow/run.sh $(FLOW_WORK)

# ----------------------------------------------------------------------------
# Picture and cell counts for doc/flow.md
# ----------------------------------------------------------------------------
# doc/csar_sar_routed.png is committed; 600 pixels keep it near 100 kB.
flow_png: flow
	$(FLOW_PYTHON) tools/layout_picture.py $(FLOW_RESULTS)/6_final.gds $(FLOW_LYP) $(FLOW_PNG) 600 600

flow_cells: flow
	python3 tools/flow_cells.py build/csar_sar.v $(FLOW_RESULTS)/6_final.def
