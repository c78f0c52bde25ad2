#======================================================================
# model.mk    Verilog-A model, compiled for ngspice
#======================================================================

OPENVAF      ?= openvaf
MODEL_BUILD  := build/model

.PHONY: model

model: $(MODEL_BUILD)/euramp.osdi

$(MODEL_BUILD)/euramp.osdi: model/euramp.va
	@mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@
