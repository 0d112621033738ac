# ============================================================================
# error_budget.mk  error budget by source at the three corners
# ============================================================================
# Included by the top Makefile, or run alone from the project root as
#   make -f mk/error_budget.mk error_budget
# It needs the netlists and the drawn blocks that make all builds. Each
# corner is one ngspice run of tb/error_budget.spice and tools/error_budget.py
# after it, two to three CPU minutes. make -j2 runs two corners at once.

ERROR_BUDGET_CORNERS := tt slow fast

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
.PHONY: error_budget $(ERROR_BUDGET_CORNERS:%=error_budget_%)
error_budget: $(ERROR_BUDGET_CORNERS:%=error_budget_%)

$(ERROR_BUDGET_CORNERS:%=error_budget_%): error_budget_%:
	signoff sim mk/error_budget.toml error_budget --corner $* --out build/signoff/error_budget_$*
