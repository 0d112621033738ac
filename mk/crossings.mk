# ============================================================================
# crossings.mk  block benches at the crossing corners, outside CI
# ============================================================================
# Included by the top Makefile. Each bench runs once at each crossing of
# mk/crossings.toml, without mismatch, and a table of the figures against
# their limits follows:
#   make -j3 crossings          runs, then the table
#   make crossings_table        the table of the last runs
# Each run is one ngspice on one thread, so -j3 gives three at once. The
# comparator runs come first, since they are the longest.

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CROSSINGS_CONFIG  := mk/crossings.toml
CROSSINGS_OUT     := build/signoff
CROSSINGS_CORNERS := ff_hot_low ss_hot ss_bcs ff_wcs
CROSSINGS_BENCHES := comparator bias_startup dac_sweep memory_offset standby bias_loop
CROSSINGS_RUNS    := $(foreach bench,$(CROSSINGS_BENCHES),\
                       $(foreach corner,$(CROSSINGS_CORNERS),crossings_$(corner)_$(bench)))

# bench:figure:bound:limit, from the locked rows, the project's own rows
# and the comparator bench's own condition of no wrong decision
CROSSINGS_FIGURES := bias_loop:phase_margin_deg:min:45 \
                     bias_startup:settle_us:max:500 \
                     dac_sweep:dnl_lsb:max:0.75 \
                     dac_sweep:inl_lsb:max:1.0 \
                     memory_offset:offset_lsb:max:0.5 \
                     comparator:resolve_ns:max:500 \
                     comparator:wrong_decisions:max:0 \
                     standby:power_nw:max:300 \
                     standby:least_supply_current_na:min:0

.PHONY: crossings crossings_table $(CROSSINGS_RUNS)

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# --out is emptied at the start of each run, so the printed summary goes to
# a log beside it, with signoff's exit status as its last line. --samples 0
# leaves out the mismatch rows and runs dac_sweep and memory_offset once.
# one run: corner $(1), bench $(2)
define crossings_run
crossings_$(1)_$(2):
	@mkdir -p $(CROSSINGS_OUT)
	@echo "crossings: $(2) at $(1)"
	@signoff sim $(CROSSINGS_CONFIG) $(2) --corner $(1) --samples 0 -j 1 \
	  --out $(CROSSINGS_OUT)/crossings_$(1)_$(2) \
	  > $(CROSSINGS_OUT)/crossings_$(1)_$(2).log 2>&1; \
	  echo "exit $$$$?" >> $(CROSSINGS_OUT)/crossings_$(1)_$(2).log
endef

$(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),\
  $(eval $(call crossings_run,$(corner),$(bench)))))

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# A figure is read from signoff's summary line, "BENCH CORNER: name=value,
# ...". A run that broke, or printed none, gives no value and fails.
crossings: $(CROSSINGS_RUNS)
	@$(MAKE) --no-print-directory crossings_table

# table of the last runs
crossings_table:
	@printf '%-14s %-11s %-24s %12s %8s  %s\n' bench crossing figure value limit verdict
	@for entry in $(CROSSINGS_FIGURES); do \
	  set -- $$(echo $$entry | tr ':' ' '); \
	  for corner in $(CROSSINGS_CORNERS); do \
	    log=$(CROSSINGS_OUT)/crossings_$${corner}_$$1.log; \
	    value=$$(sed -n "s/^$$1 $$corner: \(.*, \)\{0,1\}$$2=\([^,]*\).*/\2/p" $$log 2>/dev/null | head -n 1); \
	    test -f $$log && ran=1 || ran=0; \
	    awk -v bench=$$1 -v corner=$$corner -v figure=$$2 -v bound=$$3 \
	        -v limit=$$4 -v value="$$value" -v ran=$$ran 'BEGIN { \
	      number = value ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$$/; \
	      if (!ran) verdict = "not run"; \
	      else if (!number) verdict = "fail, no value"; \
	      else if (bound == "min") verdict = (value + 0 >= limit + 0) ? "pass" : "fail"; \
	      else verdict = (value + 0 <= limit + 0) ? "pass" : "fail"; \
	      printf "%-14s %-11s %-24s %12s %8s  %s\n", bench, corner, figure, \
	        (number ? value : "none"), bound " " limit, verdict }'; \
	  done; \
	done
