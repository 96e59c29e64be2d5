// Delay-line controller.
//
// The detector compares the reference with the feedback on every second
// reference edge, and the controller decides on the falling reference edge
// after each compare: one element up on early, one down on late, nothing
// inside the window. At either end a step wraps by M and still makes the step
// that was asked for, so a wrap costs no decision. Each change goes out as one
// req/strobe transfer: the strobe's rising edge loads the make code and its
// falling edge the break code (corvale_tap_apply). A decision on a falling edge
// raises req on the next rising edge and the break code lands half a reference
// cycle later, before the next compared edge enters the line, so the
// controller follows one element every two reference cycles.
//
// Clock edges: the decision registers (tap, M, make codes, decision pulses)
// load on the falling reference edge; sample, the compare marker and req's
// rising toggle load on the rising edge, so the detector's enable flop, which
// samples sample on the falling edge, never sees it change there. Every
// crossing between the two halves is half a reference cycle.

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
  output logic       step_up_o,
  output logic       step_down_o,
  output logic       wrap_o
);

  localparam logic [5:0] TapTop = 6'd39;

  logic       active;
  // Rising-edge registers
  logic       sample_q, compared_q, clean_q, raise_q, taken_q;
  // Falling-edge registers
  logic [5:0] tap_q, m_q, make_sel_q, make_turn_q;
  logic       lower_q, asked_q;
  logic       decision_q, early_q, step_up_q, step_down_q, wrap_q;

  logic       pending, raise, decide, want_up, want_down, wrap, change;
  logic [5:0] tap_next;

  assign active  = run_i || sweep_i;
  assign req_o   = raise_q ^ lower_q;
  // A transfer is asked on a falling edge (asked toggles) and taken on a
  // rising edge (taken toggles), so pending is high from the one to the other.
  assign pending = asked_q ^ taken_q;
  assign raise   = pending && !req_o && !strobe_i;

  // Compare slots, rising edge
  // sample is high in the cycle before each compared edge, every second cycle
  // while the controller runs or sweeps. clean marks a compare that no change
  // was waiting for or travelling through, so its answer shows the code in the
  // line; a preset loaded in between costs that decision.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sample_q   <= 1'b0;
      compared_q <= 1'b0;
      clean_q    <= 1'b0;
    end else begin
      sample_q   <= active && !sample_q;
      compared_q <= sample_q;
      clean_q    <= sample_q && !pending && !req_o;
    end
  end

  // Step and wrap, falling edge
  // Up from 39 lands on 40 - M and down from 0 on M - 1, one element on from
  // the same phase one DCO period away. A sweep steps up on every decision and
  // stops at 39.
  assign decide = active && compared_q && clean_q && !load_tap_i;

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

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tap_q       <= '0;
      m_q         <= 6'd20;
      make_sel_q  <= '0;
      make_turn_q <= '0;
      asked_q     <= 1'b0;
      decision_q  <= 1'b0;
      early_q     <= 1'b0;
      step_up_q   <= 1'b0;
      step_down_q <= 1'b0;
      wrap_q      <= 1'b0;
    end else begin
      if (load_m_i) m_q <= m_i;
      if (load_tap_i) begin
        tap_q       <= tap_i;
        make_sel_q  <= tap_i;
        make_turn_q <= tap_i;
        asked_q     <= ~asked_q;
      end else if (change) begin
        tap_q       <= tap_next;
        make_sel_q  <= tap_next > tap_q ? tap_next : tap_q;
        make_turn_q <= tap_next > tap_q ? tap_q : tap_next;
        asked_q     <= ~asked_q;
      end
      decision_q  <= decide;
      early_q     <= decide && early_i;
      step_up_q   <= want_up && change;
      step_down_q <= want_down && change;
      wrap_q      <= wrap;
    end
  end

  // Request handshake
  // req is the XOR of a rising-edge and a falling-edge toggle: it rises on the
  // rising reference edge after a change is asked and falls on the falling edge
  // once strobe has answered. strobe is sampled without a synchronizer: its
  // edges follow req's by a DCO period and the retiming flop, at most 0.3 ns,
  // well away from both reference edges.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      raise_q <= 1'b0;
      taken_q <= 1'b0;
    end else if (raise) begin
      raise_q <= ~raise_q;
      taken_q <= ~taken_q;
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
  assign step_up_o   = step_up_q;
  assign step_down_o = step_down_q;
  assign wrap_o      = wrap_q;

endmodule
