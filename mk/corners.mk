# Runs outside CI that move a corner, each written to a table in doc/ (benches/corner_tables.py).
#
# make wires: every block bench and both closed-loop runs at tt, ss and ff with cwire doubled to
# 0.30 fF, in a copy of the tree (build/wires/tree), against a whole sign-off run at 0.15 fF
# (WIRES_BASE, by default the last `make signoff`). About 150 CPU minutes.
#
# make crossings: the block benches at the crossed corners: slow and cold, fast and hot at 0.665 V,
# and passives against transistors (cap_scale 1.2 at ff, 0.8 at ss; res_scale too in the benches
# whose decks have resistors). About 125 CPU minutes.

WIRES_DIR := $(BUILD)/wires
WIRES_BASE ?= $(BUILD)/signoff/corvale/spec/values.csv
WIRES_BASE_LABEL ?= the sign-off run in $(WIRES_BASE)
BLOCK_BENCHES := dco divider divider_ladder rfd rfd_divider delay_line delay_steps pd ref_buffer post_divider \
  restart out_buffer
# benches whose decks scale resistors, which signoff lets res_scale reach
RESISTOR_BENCHES := dco restart
PLAIN_BENCHES := $(filter-out $(RESISTOR_BENCHES),$(BLOCK_BENCHES))
CROSSINGS_DIR := $(BUILD)/crossings
COMMIT := $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- benches cells spice signoff || echo "+changes")

.PHONY: wires crossings

wires: all
	@test -f $(WIRES_BASE) || { echo "wires: $(WIRES_BASE) is missing; run make signoff, or set WIRES_BASE to the values.csv of a sign-off run at 0.15 fF"; exit 1; }
	$(PYTHON) benches/corner_tables.py double . $(WIRES_DIR)/tree
	cd $(WIRES_DIR)/tree && $(MAKE) all > $(abspath $(WIRES_DIR))/make.log 2>&1
	-cd $(WIRES_DIR)/tree && signoff sim signoff/corvale.toml $(BLOCK_BENCHES) settle lock -j $(JOBS) \
	  --out $(abspath $(WIRES_DIR))/run > $(abspath $(WIRES_DIR))/run.log 2>&1
	-$(PYTHON) benches/run_costs.py $(WIRES_DIR)/run/spec > $(WIRES_DIR)/costs.txt 2>&1
	$(PYTHON) benches/corner_tables.py wires $(WIRES_BASE) $(WIRES_DIR)/run/spec/values.csv signoff/corvale.toml \
	  "$(WIRES_BASE_LABEL)" "make wires at $(COMMIT)" > doc/wire_loads_table.rst
	cat $(WIRES_DIR)/costs.txt

# Corner and settings of each crossing; the resistor benches take res_scale as well. The four run
# at once, each with a quarter of the cores.
CROSSINGS := ss_cold ff_hot_low ff_slow_passives ss_fast_passives
CROSS_ss_cold := ss --at temp=-40
CROSS_ff_hot_low := ff --at temp=125 --at vdd=0.665
CROSS_ff_slow_passives := ff --at cap_scale=1.2
CROSS_ss_fast_passives := ss --at cap_scale=0.8
CROSS_RES_ss_cold :=
CROSS_RES_ff_hot_low :=
CROSS_RES_ff_slow_passives := --at res_scale=1.2
CROSS_RES_ss_fast_passives := --at res_scale=0.8
CROSS_JOBS := $(shell echo $$(( ($(JOBS) + 3) / 4 )))

crossings: all
	rm -rf $(CROSSINGS_DIR) && mkdir -p $(CROSSINGS_DIR)
	-jobs=""; $(foreach name,$(CROSSINGS),( set -- $(CROSS_$(name)); corner=$$1; shift; \
	  signoff sim signoff/corvale.toml $(PLAIN_BENCHES) --corner $$corner "$$@" -j $(CROSS_JOBS) \
	    --out $(abspath $(CROSSINGS_DIR))/$(name) > $(CROSSINGS_DIR)/$(name).log 2>&1; \
	  signoff sim signoff/corvale.toml $(RESISTOR_BENCHES) --corner $$corner "$$@" $(CROSS_RES_$(name)) \
	    -j $(CROSS_JOBS) --out $(abspath $(CROSSINGS_DIR))/$(name).r > $(CROSSINGS_DIR)/$(name).r.log 2>&1 ) & \
	  jobs="$$jobs $$!";) for job in $$jobs; do wait $$job; done
	for spec in $(CROSSINGS_DIR)/*/spec; do echo "$$spec"; $(PYTHON) benches/run_costs.py $$spec; done \
	  > $(CROSSINGS_DIR)/costs.txt 2>&1; cat $(CROSSINGS_DIR)/costs.txt
	$(PYTHON) benches/corner_tables.py crossings signoff/corvale.toml "make crossings at $(COMMIT)" \
	  $(foreach name,$(CROSSINGS),$(name)=$(CROSSINGS_DIR)/$(name)/spec/values.csv \
	  $(name)=$(CROSSINGS_DIR)/$(name).r/spec/values.csv) > doc/crossings_table.rst
