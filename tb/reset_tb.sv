// Reset test of corvale_logic: no output may be x or z after reset
`timescale 1ps / 1fs

module reset_tb;

  localparam real RefPeriod = 2500.0;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic [3:0]  coarse;
  logic [8:0]  fine;
  logic [39:0] sel, turn;
  logic        req, sample, cal, lock, loss_of_lock, gate, restart;
  logic [1:0]  nsel, ratio_out, gear;
  logic [99:0] outputs;
  int          unknowns = 0;

  always #(RefPeriod / 2.0) clk_ref = ~clk_ref;

  // Detector inputs held low and strobe tied to req, as a line would return it
  corvale_logic u_dut (
    .clk_ref      (clk_ref),
    .rst_n        (rst_n),
    .up           (1'b0),
    .dn           (1'b0),
    .early        (1'b0),
    .late         (1'b0),
    .strobe       (req),
    .preset_coarse(4'd5),
    .preset_fine  (9'd300),
    .preset_delay (6'd20),
    .preset_m     (6'd11),
    .preset_gear  (2'd3),
    .preset_load  (1'b1),
    .n            (5'd16),
    .ratio        (2'd0),
    .coarse       (coarse),
    .fine         (fine),
    .sel          (sel),
    .turn         (turn),
    .req          (req),
    .sample       (sample),
    .cal          (cal),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .gate         (gate),
    .restart      (restart),
    .nsel         (nsel),
    .ratio_out    (ratio_out),
    .gear         (gear)
  );

  assign outputs = {coarse, fine, sel, turn, req, sample, cal, lock, loss_of_lock, gate, restart,
                    nsel, ratio_out, gear};

  task automatic count_unknowns(input string phase);
    int count = 0;
    for (int i = 0; i < $bits(outputs); i++) begin
      if ($isunknown(outputs[i])) count++;
    end
    if (count != 0) begin
      $display("reset_tb: %0d unknown output bits %s: %b", count, phase, outputs);
    end
    unknowns += count;
  endtask

  // rst_n powers up unknown and falls at 1 ps, so the strobe-domain registers,
  // which see no clock in reset, get their reset edge as in a real power-up.
  initial begin
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    count_unknowns("in reset");
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (6) begin
      @(posedge clk_ref);
      #(RefPeriod / 4.0);
      count_unknowns("after release");
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
