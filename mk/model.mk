# ============================================================================
# model.mk  model runs outside CI, recorded in doc/model.md
# ============================================================================
# Included by the top Makefile. Each target is one or more runs of the
# convert bench through signoff sim, about ten CPU minutes each, and needs
# what make all builds.
#   make model_inputs            model against transistors, other inputs, tt
#   make model_fault_weights     bit weights with the DAC bit-map fault, tt

MODEL_INPUTS := 6.1 1018.9 255.0 766.3 129.9 510.5 2.2 349.7
MODEL_COPY   := build/model_fault_copy

.PHONY: model_inputs model_fault_weights

# ----------------------------------------------------------------------------
# Inputs outside the eight-point set
# ----------------------------------------------------------------------------
model_inputs:
	CSAR_MODEL_INPUTS="$(MODEL_INPUTS)" signoff sim signoff/csar.toml convert --corner tt \
	  --out build/signoff/model_inputs

# ----------------------------------------------------------------------------
# DAC fault on the model's weights
# ----------------------------------------------------------------------------
# The fault's patch is applied to a copy, whose DAC netlist and layout are
# rebuilt as its [[fault]] entry in signoff/csar_dac.toml does.
model_fault_weights:
	rm -rf $(MODEL_COPY)
	mkdir -p $(MODEL_COPY)/build
	git ls-files | tar -cf - -T - | tar -xf - -C $(MODEL_COPY)
	cp -r build/xschem build/kit_cells.spice build/csar_sar_bench.so $(MODEL_COPY)/build/
	cd $(MODEL_COPY) && patch -p1 < tests/faults/dac_bit7_unit_to_bit6.patch
	cd $(MODEL_COPY) && python3 spice/gen_csar_dac.py > spice/csar_dac.spice && $(MAKE) layout
	cd $(MODEL_COPY) && signoff sim signoff/csar.toml convert --corner tt --out build/signoff/model_fault
