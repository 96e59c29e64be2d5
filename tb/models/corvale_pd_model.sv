// Behavioural phase detector with a one-element window
`timescale 1ps / 1fs

module corvale_pd_model (
  input  logic ref_clk,
  input  logic dl_ref,
  input  logic fb,
  input  logic sample,
  input  logic cal,
  output logic early,
  output logic late,
  output real  error
);

  // In tracking, only a reference edge after a cycle with sample asserted (taken
  // at the falling edge, as the transistor detector gates its clock) is
  // compared, and the outputs settle DecideTime after it, once any feedback edge
  // within half a DCO period after it has been seen. In calibration the line's
  // output is compared with dl_ref at every feedback edge.
  localparam real DecideTime = 150.0;

  real  window = 10.8;
  real  last_rise = -1.0e9;
  real  first_after = -1.0;
  real  ref_time = 0.0;
  real  last_dl_ref = -1.0e9;
  real  dco_period = 156.25;
  logic enabled = 1'b0;

  always @(negedge ref_clk) enabled = sample;

  initial begin
    early = 1'b0;
    late  = 1'b0;
    error = 0.0;
  end

  always @(posedge dl_ref) begin
    if (last_dl_ref > 0.0) dco_period = $realtime - last_dl_ref;
    last_dl_ref = $realtime;
  end

  // In calibration the nearest dl_ref edge decides
  always @(posedge fb) begin : feedback
    real lag;
    if (first_after < 0.0 && $realtime >= ref_time) begin
      first_after = $realtime;
    end
    last_rise = $realtime;
    if (cal !== 1'b1) disable feedback;
    lag = $realtime - last_dl_ref;
    error = (lag < dco_period / 2.0) ? -lag : dco_period - lag;
    early = error > window / 2.0;
    late  = error < -window / 2.0;
  end

  // Tracking: error is the reference edge time less the nearest feedback edge time
  always @(posedge ref_clk) begin : compare
    real lead;
    if (!enabled || cal === 1'b1) disable compare;
    ref_time    = $realtime;
    lead        = ref_time - last_rise;
    first_after = -1.0;
    if (last_rise == ref_time) begin
      first_after = ref_time;
    end
    #(DecideTime);
    if (cal === 1'b1) disable compare;
    if (first_after >= 0.0 && first_after - ref_time < lead) begin
      error = ref_time - first_after;
    end else begin
      error = lead;
    end
    early = error > window / 2.0;
    late  = error < -window / 2.0;
  end

endmodule
