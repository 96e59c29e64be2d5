// Reset test of corvale_logic: no output bit may be unknown in or after reset
`timescale 1ps / 1fs

module reset_tb;

  localparam real RefPeriod = 2500.0;
  localparam int OutputBits = 16 + 1 + 4 + 9 + 40 + 40 + 3 + 2 + 2 + 6 + 3;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_rdata;
  logic        dco_en;
  logic [3:0]  coarse;
  logic [8:0]  fine;
  logic [39:0] sel, turn;
  logic        req, sample, cal;
  logic [1:0]  nsel, ratio_out;
  logic        div_rst, restart, gate, lock, loss_of_lock, cal_fail;
  logic [2:0]  gear;
  logic [OutputBits-1:0] outputs;
  int          unknowns = 0;
  int          checked = 0;

  always #(RefPeriod / 2.0) clk_ref = ~clk_ref;

  // Detectors quiet, no divided clock, strobe returned from req as a line would
  corvale_logic u_dut (
    .clk_ref     (clk_ref),
    .rst_n       (rst_n),
    .fb_clk      (1'b0),
    .up          (1'b0),
    .dn          (1'b0),
    .early       (1'b0),
    .late        (1'b0),
    .strobe      (req),
    .reg_write   (1'b0),
    .reg_addr    (reg_addr),
    .reg_wdata   (16'h0000),
    .reg_rdata   (reg_rdata),
    .dco_en      (dco_en),
    .coarse      (coarse),
    .fine        (fine),
    .sel         (sel),
    .turn        (turn),
    .req         (req),
    .sample      (sample),
    .cal         (cal),
    .nsel        (nsel),
    .ratio_out   (ratio_out),
    .div_rst     (div_rst),
    .restart     (restart),
    .gate        (gate),
    .lock        (lock),
    .loss_of_lock(loss_of_lock),
    .cal_fail    (cal_fail),
    .gear        (gear)
  );

  assign outputs = {reg_rdata, dco_en, coarse, fine, sel, turn, req, sample, cal, nsel, ratio_out,
                    div_rst, restart, gate, lock, loss_of_lock, cal_fail, gear};

  // Every output bit, with reg_rdata read at every address
  // Bits are compared against 0 and 1 one by one, since $isunknown flagged
  // known values in the logic testbench under Icarus.
  task automatic count_unknowns(input string phase);
    int count;
    count = 0;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      for (int i = 0; i < OutputBits; i++) begin
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
      end
      checked += OutputBits;
      if (count != 0) begin
        $display("reset_tb: unknown output bits %s, address %0d: %b", phase, address, outputs);
      end
    end
    unknowns += count;
  endtask

  // rst_n powers up unknown and falls at 1 ps, so the strobe-domain registers,
  // which see no clock in reset, get their reset edge as in a real power-up.
  initial begin
    #1 rst_n = 1'b0;
    count_unknowns("at the reset edge");
    repeat (4) @(posedge clk_ref);
    count_unknowns("in reset");
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk_ref);
      #(RefPeriod / 4.0);
      count_unknowns("after release");
    end
    $display("reset_tb: %0d output bits a check, %0d bits checked", OutputBits, checked);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
