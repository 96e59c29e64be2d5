// Calibration of M, the number of elements in one DCO period.
//
// With cal set the detector compares dl_out with dl_ref, and the delay-line
// controller sweeps the tap up from 0, one element a decision. The added delay
// reads late up to half a DCO period and early beyond it, so the first decision
// that stops reading early after an early one marks one full period, and its
// tap is M. Reaching tap 39 without that crossing fails.

module corvale_calibration (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       active_i,
  input  logic       decision_i,
  input  logic       early_i,
  input  logic       step_up_i,
  input  logic [5:0] tap_i,
  output logic       done_o,
  output logic       fail_o,
  output logic [5:0] m_o
);

  // An early reading on the first taps is the detector window around zero
  // delay, not the half-period point, so it is ignored below tap 2.
  localparam logic [5:0] FirstEarly = 6'd2;
  localparam logic [5:0] TapTop = 6'd39;

  logic       seen_early_q, done_q, fail_q;
  logic [5:0] m_q;
  logic [5:0] decided_tap;

  // The sweep has already stepped past the tap this decision read
  assign decided_tap = step_up_i ? tap_i - 6'd1 : tap_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      seen_early_q <= 1'b0;
      done_q       <= 1'b0;
      fail_q       <= 1'b0;
      m_q          <= 6'd20;
    end else begin
      done_q <= 1'b0;
      fail_q <= 1'b0;
      if (start_i) begin
        seen_early_q <= 1'b0;
      end else if (active_i && decision_i && !done_q && !fail_q) begin
        if (early_i && decided_tap >= FirstEarly) begin
          seen_early_q <= 1'b1;
        end else if (seen_early_q && !early_i) begin
          m_q    <= decided_tap;
          done_q <= 1'b1;
        end
        if (decided_tap == TapTop && !(seen_early_q && !early_i)) begin
          fail_q <= 1'b1;
        end
      end
    end
  end

  assign done_o = done_q;
  assign fail_o = fail_q;
  assign m_o    = m_q;

endmodule
