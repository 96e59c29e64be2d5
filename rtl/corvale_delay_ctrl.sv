// Delay-line controller, reference side.
//
// Every second reference cycle the controller reads early and late from the
// phase detector and steps the tap by one element. At either end a step wraps
// by M and still makes the step that was asked for, so a wrap costs no
// decision. Each change goes out as two waiting codes (make, then break)
// through the req/strobe handshake, and the slot after a step is skipped,
// because the detector cannot see that step before the next compared edge.

module corvale_delay_ctrl (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       early_i,
  input  logic       late_i,
  input  logic       strobe_i,
  input  logic       run_i,
  input  logic       sweep_i,
  input  logic       load_tap_i,
  input  logic [5:0] tap_i,
  input  logic       load_m_i,
  input  logic [5:0] m_i,
  output logic       sample_o,
  output logic       req_o,
  output logic [5:0] make_sel_o,
  output logic [5:0] make_turn_o,
  output logic [5:0] tap_o,
  output logic [5:0] m_o,
  output logic       decision_o,
  output logic       early_o,
  output logic       late_o,
  output logic       step_up_o,
  output logic       step_down_o,
  output logic       wrap_o
);

  localparam logic [5:0] TapTop = 6'd39;

  logic [5:0] tap_q, tap_d;
  logic [5:0] m_q;
  logic [5:0] make_sel_q, make_sel_d;
  logic [5:0] make_turn_q, make_turn_d;
  logic [2:0] wait_q, wait_d;
  logic       sample_q;
  logic [1:0] todo_q, todo_d;
  logic       raise_q, lower_q;
  logic       decision_q, early_q, late_q, step_up_q, step_down_q, wrap_q;

  logic       decide, want_up, want_down, wrap, change, raise;
  logic [1:0] todo_left;
  logic       todo_odd;
  logic [5:0] tap_next;

  assign req_o  = raise_q ^ lower_q;
  assign raise  = todo_q != '0 && !req_o && !strobe_i;
  assign todo_left = raise ? todo_q - 2'd1 : todo_q;
  assign todo_odd  = todo_left[0];
  assign decide = (run_i || sweep_i) && wait_q == 3'd1 && todo_q == '0 && !req_o;

  // Step and wrap
  // Up from 39 lands on 40 - M and down from 0 on M - 1, one element on from
  // the same phase one DCO period away. A sweep steps up on every decision and
  // stops at 39.
  always_comb begin
    want_up   = decide && (sweep_i || (early_i && !late_i));
    want_down = decide && !sweep_i && late_i && !early_i;
    wrap      = 1'b0;
    tap_next  = tap_q;

    if (want_up) begin
      if (tap_q != TapTop) begin
        tap_next = tap_q + 6'd1;
      end else if (!sweep_i) begin
        tap_next = 6'd40 - m_q;
        wrap     = 1'b1;
      end
    end else if (want_down) begin
      if (tap_q != '0) begin
        tap_next = tap_q - 6'd1;
      end else begin
        tap_next = m_q - 6'd1;
        wrap     = 1'b1;
      end
    end

    change = tap_next != tap_q;
  end

  // Decision slots and waiting codes
  // A load that lands between the make and break transfers of a change keeps
  // the transfer count odd, so the strobe side stays in step with make/break.
  always_comb begin
    tap_d       = tap_q;
    make_sel_d  = make_sel_q;
    make_turn_d = make_turn_q;
    todo_d      = todo_left;
    wait_d      = wait_q;

    // Idle slots wait one cycle short of a decision, so that the first one
    // reads the reference edge after run rises.
    if (load_tap_i) begin
      wait_d = 3'd3;
    end else if (!run_i && !sweep_i) begin
      wait_d = 3'd2;
    end else if (wait_q != 3'd1) begin
      wait_d = wait_q - 3'd1;
    end else if (decide) begin
      wait_d = (want_up || want_down) ? 3'd4 : 3'd2;
    end

    if (load_tap_i) begin
      tap_d       = tap_i;
      make_sel_d  = tap_i;
      make_turn_d = tap_i;
      todo_d      = todo_odd ? 2'd3 : 2'd2;
    end else if (change) begin
      tap_d       = tap_next;
      make_sel_d  = tap_next > tap_q ? tap_next : tap_q;
      make_turn_d = tap_next > tap_q ? tap_q : tap_next;
      todo_d      = 2'd2;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tap_q       <= '0;
      m_q         <= 6'd20;
      make_sel_q  <= '0;
      make_turn_q <= '0;
      wait_q      <= 3'd3;
      sample_q    <= 1'b0;
      todo_q      <= '0;
      decision_q  <= 1'b0;
      early_q     <= 1'b0;
      late_q      <= 1'b0;
      step_up_q   <= 1'b0;
      step_down_q <= 1'b0;
      wrap_q      <= 1'b0;
    end else begin
      tap_q       <= tap_d;
      m_q         <= load_m_i ? m_i : m_q;
      make_sel_q  <= make_sel_d;
      make_turn_q <= make_turn_d;
      wait_q      <= wait_d;
      sample_q    <= wait_d == 3'd2;
      todo_q      <= todo_d;
      decision_q  <= decide;
      early_q     <= decide && early_i;
      late_q      <= decide && late_i;
      step_up_q   <= want_up && change;
      step_down_q <= want_down && change;
      wrap_q      <= wrap;
    end
  end

  // Request handshake
  // req is the XOR of a rising-edge and a falling-edge toggle, so it can rise
  // and fall within one reference cycle without a glitch. strobe is sampled
  // without a synchronizer: its edges follow req by 0.1 to 0.3 ns, well away
  // from both reference edges.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      raise_q <= 1'b0;
    end else if (raise) begin
      raise_q <= ~raise_q;
    end
  end

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lower_q <= 1'b0;
    end else if (req_o && strobe_i) begin
      lower_q <= ~lower_q;
    end
  end

  assign sample_o    = sample_q;
  assign make_sel_o  = make_sel_q;
  assign make_turn_o = make_turn_q;
  assign tap_o       = tap_q;
  assign m_o         = m_q;
  assign decision_o  = decision_q;
  assign early_o     = early_q;
  assign late_o      = late_q;
  assign step_up_o   = step_up_q;
  assign step_down_o = step_down_q;
  assign wrap_o      = wrap_q;

endmodule
