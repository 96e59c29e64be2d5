# Behavioural models: the settling run's DCO, the loop model's DCO, and the loop model's d_cosim library

MODEL_DIR := $(BUILD)/model
MODEL_SV := model/corvale_model.sv model/fb_divider_model.sv model/rfd_model.sv \
  model/delay_line_model.sv model/pd_model.sv model/model_master.sv
MODEL_RTL = $(wildcard rtl/*.sv)
MODEL_SHIM := $(dir $(shell command -v ngspice))../share/ngspice/scripts/src

model: $(MODEL_DIR)/dco.osdi $(MODEL_DIR)/dco_table.osdi
all: model
.PHONY: model model-cosim

$(MODEL_DIR)/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $(MODEL_DIR)/$*.log 2>&1 || { cat $(MODEL_DIR)/$*.log; exit 1; }

model-cosim: $(MODEL_DIR)/corvale_model.so

# Built with --timing, so that the shim hands Verilator the analog time and $realtime
# stamps each DCO edge. The shim copy keeps its VerilatedContext alive, as in logic.mk.
$(MODEL_DIR)/corvale_model.so: $(MODEL_SV) $(MODEL_RTL)
	rm -rf $(MODEL_DIR)/cosim && mkdir -p $(MODEL_DIR)/cosim
	cp -r $(MODEL_SHIM) $(MODEL_DIR)/cosim/src
	sed -i 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/; s/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	  $(MODEL_DIR)/cosim/src/verilator_shim.cpp
	grep -q 'VerilatedContext \*contextp = new VerilatedContext;' $(MODEL_DIR)/cosim/src/verilator_shim.cpp
	cd $(MODEL_DIR)/cosim && ngspice -- vlnggen --timing -Wno-fatal -Werror-WIDTH --top-module corvale_model \
	  $(abspath $(MODEL_SV)) $(abspath $(MODEL_RTL)) > vlnggen.log 2>&1
	@test -f $(MODEL_DIR)/cosim/.so || { echo "vlnggen built no library, see $(MODEL_DIR)/cosim/vlnggen.log"; exit 1; }
	@grep -q 'VL_DATA(8,ana_in,1,0)' $(MODEL_DIR)/cosim/_obj_dir/inputs.h
	@grep -q 'VL_DATA(16,ana_out,15,0)' $(MODEL_DIR)/cosim/_obj_dir/outputs.h || \
	  { echo "corvale_model ports changed, update benches/model.py"; exit 1; }
	cp $(MODEL_DIR)/cosim/.so $@
