// Register-port master that runs the C bring-up scenario of fw/corvale_dpi.c through DPI.
// The C code runs as a coroutine, because a DPI call cannot wait. Every rising reference
// edge resumes it once: the edge completes the access on the bus, hands the value read to
// the C code, and drives the next access for the following cycle. Reset restarts the scenario.
// When the C code moves to its next step, the first access of that step waits PAUSE cycles,
// so that clk_out runs at each setting for a while before the next one is written.

`timescale 1ps / 1fs

module corvale_fw_master #(
  parameter int unsigned TIMEOUT = 4000,  // register accesses a routine may take (10 us)
  parameter int unsigned PAUSE = 400,     // reference cycles between steps (1 us)
`ifdef CORVALE_SHORT_LINE
  parameter bit SHORT_LINE = 1'b1
`else
  parameter bit SHORT_LINE = 1'b0
`endif
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [15:0] reg_rdata,
  output logic        reg_write,
  output logic [2:0]  reg_addr,
  output logic [15:0] reg_wdata,
  output logic        fw_done,
  output logic [7:0]  fw_failures,
  output logic [3:0]  fw_step,
  output logic        rate_write
);

  import "DPI-C" function void corvale_fw_start(input int short_line, input int timeout);
  import "DPI-C" function void corvale_fw_resume(input int rdata, output int write,
                                                 output int address, output int wdata,
                                                 output int rate_write, output int step,
                                                 output int failures, output int done);

  logic started_q;
  logic [15:0] pause_q;
  logic held_write_q, held_rate_q;
  logic [2:0] held_addr_q;
  logic [15:0] held_wdata_q;
  logic [3:0] held_step_q;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      started_q    <= 1'b0;
      pause_q      <= 16'd0;
      held_write_q <= 1'b0;
      held_rate_q  <= 1'b0;
      held_addr_q  <= 3'd0;
      held_wdata_q <= 16'd0;
      held_step_q  <= 4'd0;
      reg_write    <= 1'b0;
      reg_addr     <= 3'd0;
      reg_wdata    <= 16'd0;
      rate_write   <= 1'b0;
      fw_step      <= 4'd0;
      fw_failures  <= 8'd0;
      fw_done      <= 1'b0;
    end else if (pause_q != 16'd0) begin
      // Waiting between steps: the bus is idle, then the held access goes out
      pause_q    <= pause_q - 16'd1;
      reg_write  <= pause_q == 16'd1 && held_write_q;
      rate_write <= pause_q == 16'd1 && held_rate_q;
      reg_addr   <= held_addr_q;
      reg_wdata  <= held_wdata_q;
      if (pause_q == 16'd1) fw_step <= held_step_q;
    end else begin : access
      // DPI hands back whole ints, of which only the low bits are used
      /* verilator lint_off UNUSEDSIGNAL */
      int write, address, wdata, rate, step, failures, done;
      /* verilator lint_on UNUSEDSIGNAL */

      if (!started_q) corvale_fw_start(int'(SHORT_LINE), int'(TIMEOUT));
      corvale_fw_resume(int'(reg_rdata), write, address, wdata, rate, step, failures, done);

      started_q   <= 1'b1;
      reg_addr    <= address[2:0];
      reg_wdata   <= wdata[15:0];
      fw_failures <= failures > 255 ? 8'd255 : failures[7:0];
      fw_done     <= done != 0;
      if (started_q && step[3:0] != fw_step && done == 0 && PAUSE > 0) begin
        pause_q      <= 16'(PAUSE);
        reg_write    <= 1'b0;
        rate_write   <= 1'b0;
        held_write_q <= write != 0;
        held_rate_q  <= rate != 0;
        held_addr_q  <= address[2:0];
        held_wdata_q <= wdata[15:0];
        held_step_q  <= step[3:0];
      end else begin
        reg_write  <= write != 0;
        rate_write <= rate != 0;
        fw_step    <= step[3:0];
      end
    end
  end

endmodule
