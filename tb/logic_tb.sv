// Closed-loop testbench of corvale_logic around behavioural analog blocks
`timescale 1ps / 1fs

module logic_tb;

  localparam real RefPeriod = 2500.0;
  localparam real Element = 14.0;
  localparam real ZeroPath = 40.0;
  localparam int LockBudget = 800;
  localparam int SweepBudget = 4000;
  localparam int RateBudget = 600;
  localparam int RateWindows = 40;
  localparam int CycleLimit = 250000;

  // Stimulus and presets
  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       clear = 1'b1;
  logic [3:0] preset_coarse = '0;
  logic [8:0] preset_fine = '0;
  logic [5:0] preset_delay = '0;
  logic [5:0] preset_m = 6'd11;
  logic [1:0] preset_gear = '0;
  logic       preset_load = 1'b1;
  logic [4:0] n = 5'd16;
  logic [1:0] ratio = '0;

  // DUT outputs and analog nets
  logic [3:0]  coarse;
  logic [8:0]  fine;
  logic [39:0] sel, turn;
  logic        req, sample, cal, lock, loss_of_lock, gate, restart;
  logic [1:0]  nsel, ratio_out, gear;
  logic        up, dn, early, late, strobe;
  logic        dco, fb_i, fb_q, dl_out, clk_out;
  real         phase_error;

  int failures = 0;
  int misses = 0;
  int cycle = 0;
  int case_cycle = 0;
  int out_edges = 0;
  int previous_tap = -1;
  int wraps_up = 0;
  int wraps_down = 0;
  real last_strobe_rise = -1.0;

  always #(RefPeriod / 2.0) clk_ref = ~clk_ref;

  corvale_logic u_dut (
    .clk_ref      (clk_ref),
    .rst_n        (rst_n),
    .up           (up),
    .dn           (dn),
    .early        (early),
    .late         (late),
    .strobe       (strobe),
    .preset_coarse(preset_coarse),
    .preset_fine  (preset_fine),
    .preset_delay (preset_delay),
    .preset_m     (preset_m),
    .preset_gear  (preset_gear),
    .preset_load  (preset_load),
    .n            (n),
    .ratio        (ratio),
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

  corvale_dco_model u_dco (
    .coarse(coarse),
    .fine  (fine),
    .clk   (dco)
  );

  corvale_divider_model u_divider (
    .dco(dco),
    .n  (n),
    .i  (fb_i),
    .q  (fb_q)
  );

  corvale_rfd_model u_rfd (
    .ref_clk(clk_ref),
    .i      (fb_i),
    .q      (fb_q),
    .clear  (clear),
    .up     (up),
    .dn     (dn)
  );

  corvale_line_model u_line (
    .dco   (dco),
    .sel   (sel),
    .turn  (turn),
    .req   (req),
    .clear (clear),
    .strobe(strobe),
    .dl_out(dl_out)
  );

  corvale_pd_model u_pd (
    .ref_clk(clk_ref),
    .fb     (dl_out),
    .sample (sample),
    .early  (early),
    .late   (late),
    .error  (phase_error)
  );

  corvale_post_divider_model u_post_divider (
    .dl_out (dl_out),
    .ratio  (ratio_out),
    .restart(restart),
    .gate   (gate),
    .clk_out(clk_out)
  );

  task automatic fail(input string message);
    failures++;
    if (failures <= 30) begin
      $display("FAIL cycle %0d: %s", case_cycle, message);
    end
  endtask

  // Cycle counts and limit
  always @(posedge clk_ref) begin
    cycle++;
    case_cycle++;
    if (cycle > CycleLimit) begin
      $display("logic_tb: cycle limit of %0d reached", CycleLimit);
      $finish;
    end
  end

  always @(posedge clk_out) out_edges++;

  always @(posedge strobe) last_strobe_rise = $realtime;

  // Self-checks on the code
  // Every state of sel and turn must be thermometer codes with a turning point
  // the signal can reach, and a make state may only span one element or M.
  always @(sel or turn) begin : code_check
    int span;
    #0;
    if (!u_line.path_ok) begin
      fail($sformatf("gap in the delay path, sel tap %0d turn tap %0d", u_line.sel_tap,
                     u_line.turn_tap));
    end
    for (int i = 0; i < 40; i++) begin
      if (sel[i] != (i < u_line.sel_tap) || turn[i] != (i >= u_line.turn_tap)) begin
        fail("sel or turn is not a thermometer code");
        break;
      end
    end
    span = u_line.sel_tap - u_line.turn_tap;
    if (span != 0 && span != 1 && span != int'(preset_m)) begin
      fail($sformatf("make state spans %0d elements", span));
    end
    if (rst_n && $realtime != last_strobe_rise) begin
      fail("code changed away from a strobe edge");
    end
    if (span == 0 && rst_n) begin
      if (previous_tap >= 0 && u_line.sel_tap != previous_tap + 1 &&
          u_line.sel_tap != previous_tap - 1 &&
          !(previous_tap == 0 && u_line.sel_tap == int'(preset_m)) &&
          !(previous_tap == 39 && u_line.sel_tap == 39 - int'(preset_m))) begin
        fail($sformatf("tap moved from %0d to %0d", previous_tap, u_line.sel_tap));
      end
      if (previous_tap == 0 && u_line.sel_tap == int'(preset_m)) wraps_up++;
      if (previous_tap == 39 && u_line.sel_tap == 39 - int'(preset_m)) wraps_down++;
      previous_tap = u_line.sel_tap;
    end
  end

  always @(posedge clk_ref) begin
    if (lock && gear < 2'd2) begin
      fail($sformatf("lock asserted in gear index %0d", gear));
    end
  end

  function automatic real target_frequency(input int n_value);
    return 400.0e6 * real'(n_value);
  endfunction

  function automatic int period_elements(input int n_value);
    return int'(1.0e12 / target_frequency(n_value) / Element);
  endfunction

  // Band position x = coarse + fine / 256 that gives f with scale 1
  function automatic real band_position(input real frequency);
    return (u_dco.TopFrequency / frequency - 1.0) / u_dco.CoarseStep;
  endfunction

  // Restart the loop from presets. The first DCO edge leaves the line
  // phase_elements ahead of a reference edge, and reset is released two
  // reference cycles later at a falling edge.
  task automatic start_case(input int c, input int f, input int d, input int m, input int g,
                            input int n_value, input int r, input real scale,
                            input real phase_elements);
    real aligned;
    rst_n      = 1'b0;
    clear      = 1'b1;
    u_dco.run  = 1'b0;
    repeat (4) @(posedge clk_ref);
    preset_coarse = 4'(c);
    preset_fine   = 9'(f);
    preset_delay  = 6'(d);
    preset_m      = 6'(m);
    preset_gear   = 2'(g);
    n             = 5'(n_value);
    ratio         = 2'(r);
    u_dco.scale   = scale;
    previous_tap  = -1;
    aligned       = $realtime + 4.0 * RefPeriod;
    u_dco.first_edge = aligned - ZeroPath - Element * real'(d) - Element * phase_elements;
    u_dco.run = 1'b1;
    @(posedge clk_ref);
    clear = 1'b0;
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n      = 1'b1;
    case_cycle = 0;
  endtask

  // Case (a): N = 16, divide by 1, presets in gear 1, five elements early
  task automatic case_lock;
    real x;
    int  c, f, m, lock_cycle;
    x = band_position(target_frequency(16));
    c = int'($floor(x - 0.5));
    f = int'((x - real'(c)) * 256.0);
    m = period_elements(16);
    start_case(c, f, 20, m, 3, 16, 0, 1.0, 5.0);
    lock_cycle = -1;
    while (case_cycle < LockBudget) begin
      @(posedge clk_ref);
      if (lock && lock_cycle < 0) lock_cycle = case_cycle;
      if (lock_cycle >= 0 && !lock) fail("lock dropped in case a");
      if (loss_of_lock) fail("loss_of_lock set in case a");
    end
    if (lock_cycle < 0) fail("case a did not lock");
    $display("case a: N 16, divide by 1, coarse %0d fine %0d tap 20 M %0d, lock at cycle %0d, tap %0d, phase error %0.1f ps",
             c, f, m, lock_cycle, u_line.sel_tap, phase_error);
  endtask

  // Case (b): frequency start error from -11 % to +11 % in gear 32
  task automatic case_sweep;
    real x, start_error, measured_error, final_error, worst_error;
    int  c, m, gear_cycle, worst_gear_cycle;
    x = band_position(target_frequency(16));
    c = int'($floor(x - 0.5));
    m = period_elements(16);
    worst_gear_cycle = 0;
    worst_error = 0.0;
    $display("sweep: N 16, start coarse %0d fine 256, gear 32, budget %0d cycles", c, SweepBudget);
    $display("sweep: start_error_pct gear1_cycle final_error_pct coarse fine");
    for (int k = -22; k <= 22; k++) begin
      start_error = 0.005 * real'(k);
      u_dco.scale = 1.0;
      start_case(c, 256, 20, m, 0, 16, 0,
                 target_frequency(16) * (1.0 + start_error) / u_dco.frequency(4'(c), 9'd256), 0.0);
      measured_error = u_dco.frequency(coarse, fine) / target_frequency(16) - 1.0;
      if ($abs(measured_error - start_error) > 1.0e-6) begin
        fail($sformatf("sweep start error %+0.4f %% instead of %+0.4f %%", 100.0 * measured_error,
                       100.0 * start_error));
      end
      gear_cycle = -1;
      while (case_cycle < SweepBudget) begin
        @(posedge clk_ref);
        if (gear == 2'd3 && gear_cycle < 0) gear_cycle = case_cycle;
      end
      final_error = u_dco.frequency(coarse, fine) / target_frequency(16) - 1.0;
      if (gear_cycle < 0) begin
        misses++;
        $display("sweep: %+6.1f miss %+8.4f %0d %0d", 100.0 * start_error, 100.0 * final_error,
                 coarse, fine);
      end else begin
        $display("sweep: %+6.1f %5d %+8.4f %0d %0d", 100.0 * start_error, gear_cycle,
                 100.0 * final_error, coarse, fine);
        if (gear_cycle > worst_gear_cycle) worst_gear_cycle = gear_cycle;
      end
      if ($abs(final_error) > $abs(worst_error)) worst_error = final_error;
    end
    $display("sweep summary: 45 cases, misses %0d, latest gear 1 at cycle %0d, worst final error %+0.4f %%",
             misses, worst_gear_cycle, 100.0 * worst_error);
  endtask

  // Case (c): every N and ratio from presets, two elements late
  task automatic case_rates;
    real x;
    int  c, f, m, lock_cycle, expected, count, bad_windows;
    for (int n_value = 10; n_value <= 16; n_value += 2) begin
      for (int r = 0; r <= 2; r++) begin
        x = band_position(target_frequency(n_value));
        c = int'($floor(x - 0.5));
        f = int'((x - real'(c)) * 256.0);
        m = period_elements(n_value);
        start_case(c, f, 20, m, 3, n_value, r, 1.0, -2.0);
        lock_cycle = -1;
        while (case_cycle < RateBudget && lock_cycle < 0) begin
          @(posedge clk_ref);
          if (lock) lock_cycle = case_cycle;
        end
        if (nsel != 2'(n_value / 2 - 5)) fail($sformatf("nsel %0d for N %0d", nsel, n_value));
        if (ratio_out != 2'(r)) fail($sformatf("ratio_out %0d for ratio %0d", ratio_out, r));
        if (!gate) fail("gate low after a preset start");

        // Output edges in windows of two reference cycles, from half a DCO
        // period after a rising reference edge
        expected    = 2 * n_value / (1 << r);
        bad_windows = 0;
        if (lock_cycle < 0) begin
          fail($sformatf("N %0d ratio %0d did not lock in %0d cycles", n_value, r, RateBudget));
        end else begin
          @(posedge clk_ref);
          #(0.5e12 / target_frequency(n_value));
          for (int w = 0; w < RateWindows; w++) begin
            count = out_edges;
            @(posedge clk_ref);
            @(posedge clk_ref);
            #(0.5e12 / target_frequency(n_value));
            if (out_edges - count != expected) bad_windows++;
          end
          if (bad_windows != 0) begin
            fail($sformatf("N %0d ratio %0d: %0d of %0d windows without %0d edges", n_value, r,
                           bad_windows, RateWindows, expected));
          end
          if (!lock || loss_of_lock) fail($sformatf("N %0d ratio %0d lost lock", n_value, r));
        end
        $display("case c: N %0d ratio %0d nsel %0d M %0d lock at cycle %0d, %0d edges a window, %0d bad windows",
                 n_value, r, nsel, m, lock_cycle, expected, bad_windows);
      end
    end
  endtask

  initial begin
    case_lock();
    case_rates();
    case_sweep();

    // A wrap check that saw no wrap proves nothing
    $display("wraps checked: %0d up, %0d down", wraps_up, wraps_down);
    if (wraps_up == 0 || wraps_down == 0) fail("no wrap in one direction was exercised");
    $display("failures = %0d", failures);
    $display("misses = %0d", misses);
    $finish;
  end

endmodule
