# Logic testbench, reset test, synthesis and the figures for signoff

.PHONY: logic-bench logic-reset logic-yosys

# Closed-loop testbench in Icarus. Every case runs a fixed number of reference
# cycles and the bench stops itself at a cycle limit, so a missing summary line
# means a crash or a time-out.
logic-bench: $(LOGIC_RTL) $(wildcard tb/models/*.sv) tb/logic_tb.sv
	mkdir -p $(LOGIC_DIR)/bench
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_DIR)/bench/logic_tb.vvp -s logic_tb \
	  $(LOGIC_RTL) $(wildcard tb/models/*.sv) tb/logic_tb.sv
	vvp -n $(LOGIC_DIR)/bench/logic_tb.vvp > $(LOGIC_DIR)/bench/logic_tb.log 2>&1; \
	  status=$$?; cat $(LOGIC_DIR)/bench/logic_tb.log; test $$status -eq 0
	@grep -q '^misses = [0-9][0-9]*$$' $(LOGIC_DIR)/bench/logic_tb.log || \
	  { echo "logic bench printed no misses line"; exit 1; }
	@grep -q '^failures = 0$$' $(LOGIC_DIR)/bench/logic_tb.log || \
	  { echo "logic bench failed or printed no failures line"; exit 1; }

logic-reset: $(LOGIC_RTL) tb/reset_tb.sv
	mkdir -p $(LOGIC_DIR)/reset
	iverilog -g2012 -o $(LOGIC_DIR)/reset/reset_tb.vvp -s reset_tb $(LOGIC_RTL) tb/reset_tb.sv
	vvp -n $(LOGIC_DIR)/reset/reset_tb.vvp > $(LOGIC_DIR)/reset/reset_tb.log 2>&1; \
	  status=$$?; cat $(LOGIC_DIR)/reset/reset_tb.log; test $$status -eq 0
	@grep -q '^reset_unknowns = 0$$' $(LOGIC_DIR)/reset/reset_tb.log || \
	  { echo "reset test found unknown outputs or printed no count"; exit 1; }

# One synthesis pass for a cell count; the flow itself lives under flow/
logic-yosys: $(LOGIC_RTL)
	mkdir -p $(LOGIC_DIR)/yosys
	yosys -q -p "read_slang $(LOGIC_RTL) --top corvale_logic; synth -top corvale_logic; \
	  tee -o $(LOGIC_DIR)/yosys/stat.txt stat" > $(LOGIC_DIR)/yosys/yosys.log 2>&1
	grep -E '^ +[0-9]+ cells$$' $(LOGIC_DIR)/yosys/stat.txt

# Figures for signoff's logic bench. It exits non-zero only when a run crashed or
# printed no summary, so that a failed self-check reaches signoff as a figure.
.PHONY: logic-report
logic-report: $(LOGIC_RTL) $(wildcard tb/models/*.sv) tb/logic_tb.sv tb/reset_tb.sv
	@mkdir -p $(LOGIC_DIR)/report
	@iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_DIR)/report/logic_tb.vvp -s logic_tb \
	  $(LOGIC_RTL) $(wildcard tb/models/*.sv) tb/logic_tb.sv > $(LOGIC_DIR)/report/build.log 2>&1
	@iverilog -g2012 -o $(LOGIC_DIR)/report/reset_tb.vvp -s reset_tb $(LOGIC_RTL) tb/reset_tb.sv \
	  >> $(LOGIC_DIR)/report/build.log 2>&1
	@vvp -n $(LOGIC_DIR)/report/logic_tb.vvp > $(LOGIC_DIR)/report/logic_tb.log 2>&1
	@vvp -n $(LOGIC_DIR)/report/reset_tb.vvp > $(LOGIC_DIR)/report/reset_tb.log 2>&1
	@grep -E '^(failures|misses) = [0-9]+$$' $(LOGIC_DIR)/report/logic_tb.log | sed 's/^/logic bench: /' >&2
	@grep -E '^(failures|misses) = [0-9]+$$' $(LOGIC_DIR)/report/logic_tb.log | wc -l | grep -qx 2 || \
	  { echo "logic bench printed no summary, see $(LOGIC_DIR)/report/logic_tb.log" >&2; exit 1; }
	@grep -cx 'reset_unknowns = [0-9]*' $(LOGIC_DIR)/report/reset_tb.log | grep -qx 1 || \
	  { echo "reset test printed no count, see $(LOGIC_DIR)/report/reset_tb.log" >&2; exit 1; }
	@grep -E '^(failures|misses) = [0-9]+$$' $(LOGIC_DIR)/report/logic_tb.log
	@grep -E '^reset_unknowns = [0-9]+$$' $(LOGIC_DIR)/report/reset_tb.log
