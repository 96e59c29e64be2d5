# Bring-up code: register header, unit test, DPI harness in Verilator and in d_cosim

FW_DIR := $(BUILD)/fw
FW_CFLAGS := -std=c11 -Wall -Wextra -Werror -O2
FW_HEADERS := fw/corvale_fw.h fw/corvale_regs.h
FW_DPI_C := fw/corvale_dpi.c fw/corvale_fw.c
FW_TB_SV := model/corvale_fw_master.sv fw/test/corvale_regs_fake.sv fw/test/fw_master_tb.sv
FW_COSIM_SV := fw/test/fw_cosim.sv model/corvale_fw_master.sv fw/test/corvale_regs_fake.sv

.PHONY: fw fw-regs fw-check fw-test fw-harness fw-cosim check

all: fw
check: fw-check
fw: fw-check fw-test fw-harness fw-cosim

# Register header
fw-regs:
	$(PYTHON) fw/gen_registers.py fw/registers.toml -o fw/corvale_regs.h

fw-check:
	@mkdir -p $(FW_DIR)
	$(PYTHON) fw/gen_registers.py fw/registers.toml -o $(FW_DIR)/corvale_regs.h
	@diff -u fw/corvale_regs.h $(FW_DIR)/corvale_regs.h || \
	  { echo "fw/corvale_regs.h differs from fw/registers.toml: run make fw-regs and commit the header"; exit 1; }

# C unit test against the register-file fake. Both C files of the harness are also
# compiled as C11 here, since Verilator compiles them as C++.
$(FW_DIR)/%.o: fw/%.c $(FW_HEADERS)
	@mkdir -p $(@D)
	gcc $(FW_CFLAGS) -Ifw -c $< -o $@

$(FW_DIR)/test_fw: fw/corvale_fw.c fw/test/fake_registers.c fw/test/test_fw.c \
  fw/test/fake_registers.h $(FW_HEADERS)
	@mkdir -p $(@D)
	gcc $(FW_CFLAGS) -Ifw -o $@ fw/corvale_fw.c fw/test/fake_registers.c fw/test/test_fw.c

fw-test: $(FW_DIR)/test_fw $(FW_DIR)/corvale_fw.o $(FW_DIR)/corvale_dpi.o
	$(FW_DIR)/test_fw > $(FW_DIR)/test_fw.log 2>&1; status=$$?; cat $(FW_DIR)/test_fw.log; test $$status -eq 0
	@tail -n 1 $(FW_DIR)/test_fw.log | grep -qE '^[1-9][0-9]* passed, 0 failed$$' || \
	  { echo "fw unit test printed no clean summary line"; exit 1; }

# DPI harness in Verilator, with the short-line build as its own binary
FW_DEFINES_normal :=
FW_DEFINES_short := -DCORVALE_SHORT_LINE

$(FW_DIR)/tb_%/fw_tb: $(FW_TB_SV) $(FW_DPI_C) $(FW_HEADERS)
	rm -rf $(@D) && mkdir -p $(@D)
	verilator --binary --timing -Wall $(FW_DEFINES_$*) --top-module fw_master_tb \
	  --Mdir $(abspath $(@D))/obj -CFLAGS -I$(abspath fw) -o fw_tb \
	  $(abspath $(FW_TB_SV) $(FW_DPI_C)) > $(@D)/build.log 2>&1 || { tail -n 40 $(@D)/build.log; exit 1; }
	cp $(@D)/obj/fw_tb $@

# $(call fw_case,NAME,BUILD,PLUSARGS,FAILURES,RATE_WRITES)
define fw_case
	$(FW_DIR)/tb_$(2)/fw_tb $(3) > $(FW_DIR)/$(1).log 2>&1 || \
	  { cat $(FW_DIR)/$(1).log; echo "fw harness case $(1) stopped without finishing"; exit 1; }
	@grep -E '^(corvale_fw:|fw_failures =|rate_writes =|pulse_errors =)' $(FW_DIR)/$(1).log | sed 's/^/$(1): /'
	@grep -qx 'fw_failures = $(4)' $(FW_DIR)/$(1).log || { echo "fw harness case $(1): expected fw_failures = $(4)"; exit 1; }
	@grep -qx 'rate_writes = $(5)' $(FW_DIR)/$(1).log || { echo "fw harness case $(1): expected rate_writes = $(5)"; exit 1; }
	@grep -qx 'pulse_errors = 0' $(FW_DIR)/$(1).log || { echo "fw harness case $(1): rate_write pulse wrong"; exit 1; }
endef

# A fake that locks 2000 cycles after each write, past the timeout and past the
# master's 400-cycle wait before each step, must give seven failures: five
# routines time out and two lock checks fail. The reset case restarts the
# scenario mid-run.
fw-harness: $(FW_DIR)/tb_normal/fw_tb $(FW_DIR)/tb_short/fw_tb
	$(call fw_case,harness_normal,normal,,0,6)
	$(call fw_case,harness_short_line,short,,0,1)
	$(call fw_case,harness_slow_fake,normal,+lock_cycles=2000,7,6)
	$(call fw_case,harness_reset,normal,+reset_at=100,0,6)
	@test "$$(grep -c '^corvale_fw: step 0 init' $(FW_DIR)/harness_reset.log)" -eq 2 || \
	  { echo "fw harness case harness_reset: the scenario did not restart after reset"; exit 1; }

# Building the master into a d_cosim library with vlnggen. vlnggen hands the C files
# to Verilator, which compiles them, but it links its library from the shim and
# Vlng__ALL.a alone, so the DPI objects are left out and d_cosim cannot load it
# ("undefined symbol: corvale_fw_start"). fw_relink links it again with them.
FW_VLNGGEN_ARGS = --CFLAGS -I$(abspath fw) $(abspath model/corvale_fw_master.sv) $(abspath $(FW_DPI_C))

# $(call fw_relink,VLNGGEN_FOLDER,LIBRARY)
define fw_relink
	cd $(1)/_obj_dir && g++ --shared verilator_shim.o verilated.o verilated_threads.o \
	  verilated_dpi.o $$(test -f verilated_timing.o && echo verilated_timing.o) \
	  corvale_dpi.o corvale_fw.o Vlng__ALL.a -pthread -lpthread -o $(abspath $(2))
	@! nm -D --undefined-only $(2) | grep -w 'corvale_[a-z_]*' || \
	  { echo "$(2) still misses the firmware's symbols"; exit 1; }
endef

# The shim fix of the logic library (cosim_shim, mk/logic.mk)
$(FW_DIR)/fw_cosim.so: $(FW_COSIM_SV) $(FW_DPI_C) $(FW_HEADERS)
	rm -rf $(FW_DIR)/cosim && mkdir -p $(FW_DIR)/cosim
	$(call cosim_shim,$(FW_DIR)/cosim)
	cd $(FW_DIR)/cosim && ngspice -- vlnggen -Wall --top-module fw_cosim $(abspath fw/test/fw_cosim.sv) \
	  $(abspath fw/test/corvale_regs_fake.sv) $(FW_VLNGGEN_ARGS) > vlnggen.log 2>&1
	@test -f $(FW_DIR)/cosim/_obj_dir/corvale_dpi.o || \
	  { echo "vlnggen built no firmware objects, see $(FW_DIR)/cosim/vlnggen.log"; exit 1; }
	$(call fw_relink,$(FW_DIR)/cosim,$@)

# ngspice exits 0 even when d_cosim cannot load its library, and the outputs then
# read 0, so fw_done = 1 is required beside the failure count.
fw-cosim: $(FW_DIR)/fw_cosim.so fw/test/fw_cosim.sp
	rm -rf $(FW_DIR)/cosim_run && mkdir -p $(FW_DIR)/cosim_run
	ln -s ../fw_cosim.so $(FW_DIR)/cosim_run/fw_cosim.so
	cd $(FW_DIR)/cosim_run && ngspice -b $(abspath fw/test/fw_cosim.sp) > cosim.log 2>&1
	@grep -E '^(corvale_fw: done|fw_done =|fw_step =|fw_failures =)' $(FW_DIR)/cosim_run/cosim.log
	@grep -qx 'fw_done = 1' $(FW_DIR)/cosim_run/cosim.log || { echo "fw d_cosim run did not finish"; exit 1; }
	@grep -qx 'fw_failures = 0' $(FW_DIR)/cosim_run/cosim.log || { echo "fw d_cosim run failed"; exit 1; }
