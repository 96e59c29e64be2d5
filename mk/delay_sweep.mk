# Delay-line sweep of every code step and both wraps, outside CI (about 80 CPU minutes for three corners)

SWEEP_DIR := $(BUILD)/delay_sweep
SWEEP_CORNERS ?= ss ff tt

# corner: process model, supply, temperature, passive scale
SWEEP_tt := TT 0.70 25 1.0
SWEEP_ss := SS 0.665 125 1.2
SWEEP_ff := FF 0.735 -40 0.8

.PHONY: delay-sweep

delay-sweep: $(SWEEP_CORNERS:%=$(SWEEP_DIR)/%/figures.txt)
	$(PYTHON) benches/delay_sweep_table.py $(SWEEP_DIR) $(SWEEP_CORNERS) > doc/delay_sweep.rst
	cat doc/delay_sweep.rst

# Both frequencies of a corner run at once, so a plain make keeps two ngspice runs going.
$(SWEEP_DIR)/%/figures.txt: netlist benches/delay_steps.py corvale/pulses.py spice/delay_line.sp
	rm -rf $(SWEEP_DIR)/$* && mkdir -p $(SWEEP_DIR)/$*/spice
	echo "osdi $$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > $(SWEEP_DIR)/$*/spice/.spiceinit
	set -- $(SWEEP_$*); printf '* %s\n.include %s\n.option seed=1\n.temp %s\n.param vdd=%s\n.param cap_scale=%s\n.param res_scale=%s\n' \
	  "$*" "$$PDK_ROOT/asap7/models/ngspice/7nm_$$1.pm" "$$3" "$$2" "$$4" "$$4" > $(SWEEP_DIR)/$*/header.spice
	cat $(NETLISTS) > $(SWEEP_DIR)/$*/cells.spice
	set -- $(SWEEP_$*); jobs=""; for ghz in 6.4 4.0; do mkdir -p $(SWEEP_DIR)/$*/$$ghz; \
	  ( SIGNOFF_DIR=$(abspath $(SWEEP_DIR))/$*/$$ghz SIGNOFF_HEADER=$(abspath $(SWEEP_DIR))/$*/header.spice \
	    SIGNOFF_NETLIST=$(abspath $(SWEEP_DIR))/$*/cells.spice SIGNOFF_VDD=$$2 SIGNOFF_PROCESS=$* \
	    SPICE_USERINIT_DIR=$(abspath $(SWEEP_DIR))/$*/spice DELAY_SWEEP_GHZ=$$ghz \
	    $(PYTHON) benches/delay_steps.py sweep > $(SWEEP_DIR)/$*/$$ghz/figures.txt ) & jobs="$$jobs $$!"; done; \
	  for job in $$jobs; do wait $$job || exit 1; done
	cat $(SWEEP_DIR)/$*/6.4/figures.txt $(SWEEP_DIR)/$*/4.0/figures.txt > $@
