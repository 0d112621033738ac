# ============================================================================
# logic.mk  builds the controller views and its power switch
# ============================================================================
# Included by the top Makefile, or run alone from the project root as
#   make -f mk/logic.mk logic

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
LOGIC_KIT      := $(PDK_ROOT)/ihp-sg13g2
LOGIC_CELLS    := $(LOGIC_KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_PYTHON   ?= python3

LOGIC_SOURCES  := rtl/csar_sar.sv rtl/csar_sar_cosim.sv
LOGIC_PORTS    := CLK RSTN DEC SAMPLE_L CONV_L RST_L \
                  B_L7 B_L6 B_L5 B_L4 B_L3 B_L2 B_L1 B_L0 \
                  BN_L7 BN_L6 BN_L5 BN_L4 BN_L3 BN_L2 BN_L1 BN_L0 \
                  DOUT_L7 DOUT_L6 DOUT_L5 DOUT_L4 DOUT_L3 DOUT_L2 DOUT_L1 DOUT_L0 \
                  DRDY_L VDDL VSS

.PHONY: logic
logic: build/csar_sar.so build/csar_sar_bench.so build/csar_sar_gates.spice build/xschem/csar_power.spice

# ----------------------------------------------------------------------------
# Verilator models for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names its library after the first argument that ends in .v, so the
# wrapper is linked in under that name. It returns 0 even when Verilator
# fails, hence the test for the library. csar_sar.so is the product;
# csar_sar_bench.so has the 4-clock wake-up that the analog benches use.
define cosim_library
	rm -rf build/$(1)
	mkdir -p build/$(1)
	ln -s ../../rtl/csar_sar_cosim.sv build/$(1)/$(1).v
	cd build/$(1) && ngspice vlnggen -- --top-module csar_sar_cosim $(2) \
	  $(1).v ../../rtl/csar_sar.sv > vlnggen.log 2>&1
	@test -f build/$(1)/$(1).so || { tail -20 build/$(1)/vlnggen.log; exit 1; }
	cp build/$(1)/$(1).so $(3)
endef

build/csar_sar.so: $(LOGIC_SOURCES)
	$(call cosim_library,csar_sar,,$@)

build/csar_sar_bench.so: $(LOGIC_SOURCES) mk/logic.mk
	$(call cosim_library,csar_sar_bench,-DCSAR_WAKE_BITS=2,$@)

# ----------------------------------------------------------------------------
# Gate netlist
# ----------------------------------------------------------------------------
build/csar_sar.v: rtl/csar_sar.sv rtl/synth.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/csar_sar.yosys.log -c rtl/synth.tcl

build/csar_sar_gates.spice: build/csar_sar.v tools/verilog_to_spice.py
	$(LOGIC_PYTHON) tools/verilog_to_spice.py $< --top csar_sar \
	  --cells $(LOGIC_CELLS) --power VDDL --ground VSS \
	  --output-suffix _L --ports "$(LOGIC_PORTS)" \
	  --title "csar_sar_gates.spice  gate netlist of csar_sar on kit cells" \
	  --output $@
