// Lock detector.
//
// Lock is asserted once the frequency filter is in gear 2 or finer, the
// delay-line controller has taken 16 decisions without two consecutive steps in
// one direction, and the rotational detector shows a settled frequency. Loss of
// lock is armed only while locked: four consecutive steps in one direction,
// fine saturation in the last band or a failed background count clear lock and
// the decision count, and give a one-cycle loss pulse.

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
  input  logic       up_i,
  input  logic       dn_i,
  input  logic       filter_load_i,
  input  logic       preset_load_i,
  output logic       lock_o,
  output logic       loss_o,
  output logic       settled_o
);

  localparam logic [4:0] LockDecisions = 5'd16;
  localparam logic [2:0] LossRun = 3'd4;
  localparam logic [2:0] GearLock = 3'd2;
  localparam logic [8:0] QuietCycles = 9'd511;

  typedef enum logic [1:0] {
    LastHold,
    LastUp,
    LastDown
  } last_e;

  typedef enum logic [1:0] {
    TurnNone,
    TurnUp,
    TurnDown
  } turn_e;

  last_e      last_q, last_d;
  logic [2:0] run_q, run_d;
  logic [4:0] count_q, count_d;
  logic       lock_q, lock_d;
  logic       loss_q, loss_d;
  logic [1:0] primed_q;
  logic [8:0] quiet_q;
  turn_e      last_turn_q;
  logic       close_q;
  logic       turn, settled;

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

  // Frequency settled
  // A phase that slides by a third of a DCO period or more per decision makes
  // the detector's answer alternate, and those steps pass the decision count,
  // so we watch the rotational detector as well. After a quarter turn the
  // phase sits on a quadrant edge, so a second turn either way less than 511
  // cycles later means more than about 490 ppm of frequency error, under a
  // quarter of the controller's tracking rate at every corner. A turn back is
  // evidence too: it follows a fine step that overshot, and says nothing of the
  // size of what is left. The frequency counts as settled again after 511
  // cycles without a turn. Only the first turn after a preset load is no
  // evidence, so a preset start with the right codes still locks on its
  // decisions alone; every other load starts unsettled. The detector is
  // ignored for two edges after a load, as in the frequency filter.
  assign turn = primed_q == 2'd2 && up_i != dn_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      primed_q    <= '0;
      quiet_q     <= QuietCycles;
      last_turn_q <= TurnNone;
      close_q     <= 1'b0;
    end else if (filter_load_i) begin
      primed_q    <= '0;
      quiet_q     <= preset_load_i ? QuietCycles : '0;
      last_turn_q <= TurnNone;
      close_q     <= !preset_load_i;
    end else begin
      primed_q <= (primed_q == 2'd2) ? primed_q : primed_q + 2'd1;
      if (turn) begin
        quiet_q <= '0;
        if (up_i) begin
          last_turn_q <= TurnUp;
        end else begin
          last_turn_q <= TurnDown;
        end
        if (last_turn_q != TurnNone) begin
          close_q <= quiet_q != QuietCycles;
        end
      end else if (quiet_q != QuietCycles) begin
        quiet_q <= quiet_q + 9'd1;
      end
    end
  end

  assign settled = quiet_q == QuietCycles || !close_q;

  // Lock and loss of lock
  always_comb begin
    lock_d = lock_q;
    loss_d = 1'b0;

    if (lock_q && (run_d == LossRun || saturated_i || count_fail_i)) begin
      lock_d = 1'b0;
      loss_d = 1'b1;
    end else if (!lock_q && gear_i >= GearLock && count_d == LockDecisions && settled) begin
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
  assign settled_o = settled;

endmodule
