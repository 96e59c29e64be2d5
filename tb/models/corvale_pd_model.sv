// Behavioural phase detector with a one-element window
`timescale 1ps / 1fs

module corvale_pd_model (
  input  logic ref_clk,
  input  logic fb,
  input  logic sample,
  output logic early,
  output logic late,
  output real  error
);

  // Only an edge after a cycle with sample asserted (taken at the falling edge,
  // as the transistor detector gates its clock) is compared. Outputs settle
  // DecideTime after that edge, once any feedback edge within half a DCO period
  // after it has been seen.
  localparam real Window = 14.0;
  localparam real DecideTime = 150.0;

  real last_rise = -1.0e9;
  real first_after = -1.0;
  real ref_time = 0.0;
  logic enabled = 1'b0;

  always @(negedge ref_clk) enabled = sample;

  initial begin
    early = 1'b0;
    late  = 1'b0;
    error = 0.0;
  end

  always @(posedge fb) begin
    if (first_after < 0.0 && $realtime >= ref_time) begin
      first_after = $realtime;
    end
    last_rise = $realtime;
  end

  // error is the reference edge time less the nearest feedback edge time
  always @(posedge ref_clk) begin : compare
    real lead;
    if (!enabled) disable compare;
    ref_time    = $realtime;
    lead      = ref_time - last_rise;
    first_after = -1.0;
    if (last_rise == ref_time) begin
      first_after = ref_time;
    end
    #(DecideTime);
    if (first_after >= 0.0 && first_after - ref_time < lead) begin
      error = ref_time - first_after;
    end else begin
      error = lead;
    end
    early = error > Window / 2.0;
    late  = error < -Window / 2.0;
  end

endmodule
