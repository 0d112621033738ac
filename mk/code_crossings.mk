# ============================================================================
# code_crossings.mk  converter codes at twelve crossings, outside CI
# ============================================================================
# Included by the top Makefile. The eight-point set (convert) and the held
# full-scale input (convert_hold) run once at each crossing of
# mk/code_crossings.toml, and a table of their code errors follows:
#   make -j8 code_crossings     runs, then the table
#   make code_crossings_table   the table of the last runs
# Each run is one ngspice on one thread at a time, about 12 CPU minutes for
# convert and 6 for convert_hold.

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CODE_CROSSINGS_CONFIG  := mk/code_crossings.toml
CODE_CROSSINGS_OUT     := build/signoff
CODE_CROSSINGS_CORNERS := $(foreach process,tt ss ff,$(foreach supply,low high,\
                            $(foreach temperature,cold hot,$(process)_$(supply)_$(temperature))))
CODE_CROSSINGS_BENCHES := convert convert_hold
CODE_CROSSINGS_RUNS    := $(foreach bench,$(CODE_CROSSINGS_BENCHES),\
                            $(foreach corner,$(CODE_CROSSINGS_CORNERS),code_crossings_$(corner)_$(bench)))

.PHONY: code_crossings code_crossings_table $(CODE_CROSSINGS_RUNS)

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# --out is emptied at the start of each run, so the printed summary goes to
# a log beside it, with signoff's exit status as its last line.
# one run: corner $(1), bench $(2)
define code_crossings_run
code_crossings_$(1)_$(2):
	@mkdir -p $(CODE_CROSSINGS_OUT)
	@echo "code crossings: $(2) at $(1)"
	@signoff sim $(CODE_CROSSINGS_CONFIG) $(2) --corner $(1) -j 1 \
	  --out $(CODE_CROSSINGS_OUT)/code_crossings_$(1)_$(2) \
	  > $(CODE_CROSSINGS_OUT)/code_crossings_$(1)_$(2).log 2>&1; \
	  echo "exit $$$$?" >> $(CODE_CROSSINGS_OUT)/code_crossings_$(1)_$(2).log
endef

$(foreach bench,$(CODE_CROSSINGS_BENCHES),$(foreach corner,$(CODE_CROSSINGS_CORNERS),\
  $(eval $(call code_crossings_run,$(corner),$(bench)))))

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# code_error_lsb is read from signoff's summary line, "BENCH CORNER:
# name=value, ...", and judged against 1 LSB. A run that broke, or printed
# no value, fails.
code_crossings: $(CODE_CROSSINGS_RUNS)
	@$(MAKE) --no-print-directory code_crossings_table

code_crossings_table:
	@printf '%-14s %-14s %8s  %s\n' bench crossing error verdict
	@for bench in $(CODE_CROSSINGS_BENCHES); do \
	  for corner in $(CODE_CROSSINGS_CORNERS); do \
	    log=$(CODE_CROSSINGS_OUT)/code_crossings_$${corner}_$$bench.log; \
	    value=$$(sed -n "s/^$$bench $$corner: \(.*, \)\{0,1\}code_error_lsb=\([^,]*\).*/\2/p" $$log 2>/dev/null | head -n 1); \
	    test -f $$log && ran=1 || ran=0; \
	    awk -v bench=$$bench -v corner=$$corner -v value="$$value" -v ran=$$ran 'BEGIN { \
	      number = value ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$$/; \
	      if (!ran) verdict = "not run"; \
	      else if (!number) verdict = "fail, no value"; \
	      else verdict = (value + 0 <= 1) ? "pass" : "fail"; \
	      printf "%-14s %-14s %8s  %s\n", bench, corner, (number ? value : "none"), verdict }'; \
	  done; \
	done
