// Firmware master against the register-file fake, in Verilator
`timescale 1ps / 1fs

// Plusargs: +lock_cycles=N for the fake (40), +reset_at=N for a second reset at cycle N.
module fw_master_tb #(
  parameter int unsigned TIMEOUT = 200,
  parameter int unsigned CYCLE_LIMIT = 20000
);

`ifdef CORVALE_SHORT_LINE
  localparam bit SHORT_LINE = 1'b1;
`else
  localparam bit SHORT_LINE = 1'b0;
`endif

  logic        clk_ref;
  logic        rst_n;
  logic        reg_write, rate_write, fw_done;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic [7:0]  fw_failures;
  logic [3:0]  fw_step;
  logic [15:0] lock_cycles;
  int unsigned reset_at;

  corvale_fw_master #(.TIMEOUT(TIMEOUT)) u_master (
    .clk_ref, .rst_n, .reg_rdata, .reg_write, .reg_addr, .reg_wdata, .fw_done, .fw_failures,
    .fw_step, .rate_write
  );

  corvale_regs_fake #(.SHORT_LINE(SHORT_LINE)) u_regs (
    .clk_ref, .rst_n, .lock_cycles, .reg_write, .reg_addr, .reg_wdata, .reg_rdata
  );

  // 400 MHz reference
  initial begin
    clk_ref = 1'b0;
    forever #1250 clk_ref = !clk_ref;
  end

  int unsigned cycles, rate_writes, pulse_errors;
  logic [3:0]  last_step;

  // Reset, and a second one mid-run when asked
  initial begin
    int value;

    lock_cycles = 16'd40;
    if ($value$plusargs("lock_cycles=%d", value)) lock_cycles = 16'(value);
    reset_at = 0;
    if ($value$plusargs("reset_at=%d", value)) reset_at = value;
    $display("fw_master_tb: lock_cycles %0d, reset_at %0d, timeout %0d, short line %0d",
             lock_cycles, reset_at, TIMEOUT, SHORT_LINE);

    rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    if (reset_at != 0) begin
      wait (cycles == reset_at);
      @(negedge clk_ref);
      rst_n = 1'b0;
      repeat (2) @(negedge clk_ref);
      rst_n = 1'b1;
    end
  end

  // rate_write must mark exactly the cycles that write RATE
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      rate_writes  <= 0;
      pulse_errors <= 0;
      last_step    <= 4'd0;
    end else begin
      if (rate_write) rate_writes <= rate_writes + 1;
      if (rate_write != (reg_write && reg_addr == 3'h1)) pulse_errors <= pulse_errors + 1;
      last_step <= fw_step;
      if (fw_step != last_step) $display("cycle %0d: step %0d", cycles, fw_step);

      if (fw_done) begin
        $display("rate_writes = %0d", rate_writes);
        $display("pulse_errors = %0d", pulse_errors);
        $display("cycles = %0d", cycles);
        $display("fw_failures = %0d", fw_failures);
        $finish;
      end
    end
  end

  // Cycle count and limit, across resets
  initial cycles = 0;
  always @(posedge clk_ref) begin
    cycles <= cycles + 1;
    if (cycles >= CYCLE_LIMIT) $fatal(1, "fw_master_tb: no fw_done after %0d cycles", cycles);
  end

endmodule
