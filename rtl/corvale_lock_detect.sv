// Lock detector.
//
// Lock is asserted once the frequency filter is in gear 2 or finer and the
// delay-line controller has taken 16 decisions without two consecutive steps in
// one direction. Loss of lock is armed only while locked: four consecutive steps
// in one direction, fine saturation in the last band or a failed background
// count clear lock and the decision count, and give a one-cycle loss pulse.

module corvale_lock_detect (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic [2:0] gear_i,
  input  logic       decision_i,
  input  logic       step_up_i,
  input  logic       step_down_i,
  input  logic       saturated_i,
  input  logic       count_fail_i,
  output logic       lock_o,
  output logic       loss_o
);

  localparam logic [4:0] LockDecisions = 5'd16;
  localparam logic [2:0] LossRun = 3'd4;
  localparam logic [2:0] GearLock = 3'd2;

  typedef enum logic [1:0] {
    LastHold,
    LastUp,
    LastDown
  } last_e;

  last_e      last_q, last_d;
  logic [2:0] run_q, run_d;
  logic [4:0] count_q, count_d;
  logic       lock_q, lock_d;
  logic       loss_q, loss_d;

  last_e      this_step;

  // Step runs and decision count
  always_comb begin
    last_d  = last_q;
    run_d   = run_q;
    count_d = count_q;

    if (step_up_i) begin
      this_step = LastUp;
    end else if (step_down_i) begin
      this_step = LastDown;
    end else begin
      this_step = LastHold;
    end

    if (decision_i) begin
      last_d = this_step;
      if (this_step == LastHold) begin
        run_d = '0;
      end else if (this_step == last_q) begin
        run_d = (run_q == LossRun) ? LossRun : run_q + 3'd1;
      end else begin
        run_d = 3'd1;
      end

      if (this_step != LastHold && this_step == last_q) begin
        count_d = '0;
      end else if (count_q != LockDecisions) begin
        count_d = count_q + 5'd1;
      end
    end
  end

  // Lock and loss of lock
  always_comb begin
    lock_d = lock_q;
    loss_d = 1'b0;

    if (lock_q && (run_d == LossRun || saturated_i || count_fail_i)) begin
      lock_d = 1'b0;
      loss_d = 1'b1;
    end else if (!lock_q && gear_i >= GearLock && count_d == LockDecisions) begin
      lock_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_q  <= LastHold;
      run_q   <= '0;
      count_q <= '0;
      lock_q  <= 1'b0;
      loss_q  <= 1'b0;
    end else if (!enable_i) begin
      last_q  <= LastHold;
      run_q   <= '0;
      count_q <= '0;
      lock_q  <= 1'b0;
      loss_q  <= 1'b0;
    end else begin
      last_q  <= last_d;
      run_q   <= loss_d ? '0 : run_d;
      count_q <= loss_d ? '0 : count_d;
      lock_q  <= lock_d;
      loss_q  <= loss_d;
    end
  end

  assign lock_o = lock_q;
  assign loss_o = loss_q;

endmodule
