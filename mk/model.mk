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

model-cosim: $(MODEL_DIR)/corvale_model.so $(MODEL_DIR)/corvale_model_short.so

# Two libraries: the normal one, and one built with CORVALE_SHORT_LINE, whose firmware
# master expects calibration to fail on the short line that benches/model.py then gives it.
# Both are built with --timing, so that the shim hands Verilator the analog time and
# $$realtime stamps each DCO edge. The shim copy keeps its VerilatedContext alive, as in
# logic.mk, and fw_relink (fw.mk) adds the firmware's DPI objects that vlnggen leaves out.
MODEL_DEFINES_corvale_model :=
MODEL_DEFINES_corvale_model_short := -DCORVALE_SHORT_LINE

$(MODEL_DIR)/%.so: $(MODEL_SV) $(MODEL_RTL) model/corvale_fw_master.sv $(FW_DPI_C) $(FW_HEADERS)
	rm -rf $(MODEL_DIR)/$*_build && mkdir -p $(MODEL_DIR)/$*_build
	cp -r $(MODEL_SHIM) $(MODEL_DIR)/$*_build/src
	sed -i 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/; s/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	  $(MODEL_DIR)/$*_build/src/verilator_shim.cpp
	grep -q 'VerilatedContext \*contextp = new VerilatedContext;' $(MODEL_DIR)/$*_build/src/verilator_shim.cpp
	cd $(MODEL_DIR)/$*_build && ngspice -- vlnggen --timing -Wno-fatal -Werror-WIDTH $(MODEL_DEFINES_$*) \
	  --top-module corvale_model $(abspath $(MODEL_SV)) $(abspath $(MODEL_RTL)) $(FW_VLNGGEN_ARGS) > vlnggen.log 2>&1
	@test -f $(MODEL_DIR)/$*_build/_obj_dir/corvale_dpi.o || \
	  { echo "vlnggen built no library, see $(MODEL_DIR)/$*_build/vlnggen.log"; exit 1; }
	@grep -q 'VL_DATA(8,ana_in,1,0)' $(MODEL_DIR)/$*_build/_obj_dir/inputs.h
	@grep -q 'VL_DATA(16,ana_out,15,0)' $(MODEL_DIR)/$*_build/_obj_dir/outputs.h || \
	  { echo "corvale_model ports changed, update benches/model.py"; exit 1; }
	$(call fw_relink,$(MODEL_DIR)/$*_build,$@)
