# Behavioural DCO for the settling run (OpenVAF)

model: $(BUILD)/model/dco.osdi
all: model
.PHONY: model

$(BUILD)/model/dco.osdi: model/dco.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $(BUILD)/model/dco.log 2>&1 || { cat $(BUILD)/model/dco.log; exit 1; }
