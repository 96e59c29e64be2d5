# Logic through the stock OpenROAD flow for ASAP7

FLOW_RESULTS := $(BUILD)/flow/orfs/results/asap7/corvale_logic/base

.PHONY: flow flow-power flow-plot

# The flow bench as signoff runs it, in build/flow
flow:
	$(PYTHON) benches/flow.py

# The flow bench, writing its power figure to signoff/logic_power.txt
flow-power:
	$(PYTHON) benches/flow.py --write-power

# doc/logic_layout.png from the last run's GDS, with the platform's layer colours
flow-plot:
	@test -f $(FLOW_RESULTS)/6_final.gds || { echo "no routed logic in $(FLOW_RESULTS); run make flow first"; exit 1; }
	$(PYTHON_EXE) flow/plot.py $(FLOW_RESULTS)/6_final.gds doc/logic_layout.png \
	  $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp
