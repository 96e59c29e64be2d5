// Delay-line controller, reference side.
//
// Every second reference cycle the controller reads early and late from the
// phase detector and steps the tap by one element, wrapping by M at either end.
// Each change goes out as two waiting codes (make, then break) through the
// req/strobe handshake. sample is asserted in the cycle before the compared
// reference edge, and the decision reads the detector one cycle later, once its
// flops have settled. The slot after a step is skipped, because the detector
// cannot see that step before the next edge would be compared.

module corvale_delay_ctrl (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       early_i,
  input  logic       late_i,
  input  logic       strobe_i,
  input  logic [5:0] m_i,
  input  logic       preset_load_i,
  input  logic [5:0] preset_delay_i,
  output logic       sample_o,
  output logic       req_o,
  output logic [5:0] make_sel_o,
  output logic [5:0] make_turn_o,
  output logic [5:0] tap_o,
  output logic       decision_o,
  output logic       step_up_o,
  output logic       step_down_o
);

  localparam logic [5:0] TapTop = 6'd39;

  logic [5:0] tap_q, tap_d;
  logic [5:0] make_sel_q, make_sel_d;
  logic [5:0] make_turn_q, make_turn_d;
  logic [2:0] wait_q, wait_d;
  logic       sample_q;
  logic [1:0] todo_q, todo_d;
  logic       raise_q, lower_q;
  logic       decision_q, step_up_q, step_down_q;

  logic       decide, want_up, want_down, change;
  logic       m_usable;
  logic [5:0] tap_next;
  logic [5:0] reset_tap;

  assign reset_tap = (preset_load_i && preset_delay_i <= TapTop) ? preset_delay_i : '0;
  assign m_usable  = m_i != '0 && m_i <= TapTop;

  assign req_o  = raise_q ^ lower_q;
  assign decide = wait_q == 3'd1 && todo_q == '0 && !req_o;

  // Step and wrap
  // The tap stays in 0..39. A step down from 0 wraps up to M and a step up
  // from 39 wraps down to 39 - M, so both need 1 <= M <= 39.
  always_comb begin
    want_up   = decide && early_i && !late_i;
    want_down = decide && late_i && !early_i;
    tap_next  = tap_q;

    if (want_up) begin
      if (tap_q != TapTop) begin
        tap_next = tap_q + 6'd1;
      end else if (m_usable) begin
        tap_next = tap_q - m_i;
      end
    end else if (want_down) begin
      if (tap_q != '0) begin
        tap_next = tap_q - 6'd1;
      end else if (m_usable) begin
        tap_next = m_i;
      end
    end

    change = tap_next != tap_q;
  end

  // Decision slots and waiting codes
  always_comb begin
    tap_d       = tap_q;
    make_sel_d  = make_sel_q;
    make_turn_d = make_turn_q;
    todo_d      = todo_q;
    wait_d      = wait_q;

    if (wait_q != 3'd1) begin
      wait_d = wait_q - 3'd1;
    end else if (decide) begin
      wait_d = (want_up || want_down) ? 3'd4 : 3'd2;
    end

    if (change) begin
      tap_d       = tap_next;
      make_sel_d  = tap_next > tap_q ? tap_next : tap_q;
      make_turn_d = tap_next > tap_q ? tap_q : tap_next;
      todo_d      = 2'd2;
    end else if (todo_q != '0 && !req_o && !strobe_i) begin
      todo_d = todo_q - 2'd1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tap_q       <= reset_tap;
      make_sel_q  <= reset_tap;
      make_turn_q <= reset_tap;
      wait_q      <= 3'd3;
      sample_q    <= 1'b0;
      todo_q      <= '0;
      decision_q  <= 1'b0;
      step_up_q   <= 1'b0;
      step_down_q <= 1'b0;
    end else begin
      tap_q       <= tap_d;
      make_sel_q  <= make_sel_d;
      make_turn_q <= make_turn_d;
      wait_q      <= wait_d;
      sample_q    <= wait_d == 3'd2;
      todo_q      <= todo_d;
      decision_q  <= decide;
      step_up_q   <= want_up;
      step_down_q <= want_down;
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
    end else if (todo_q != '0 && !req_o && !strobe_i) begin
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
  assign decision_o  = decision_q;
  assign step_up_o   = step_up_q;
  assign step_down_o = step_down_q;

endmodule
