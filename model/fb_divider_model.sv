// Feedback divider by N with I and Q a quarter of the divided period apart
`timescale 1ps / 1fs

module fb_divider_model (
  input  logic       dco,
  input  logic [1:0] nsel,
  input  logic       rst,
  input  real        delay,
  output logic       fb_i,
  output logic       fb_q,
  output real        changed_at,
  output logic [1:0] iq_before
);

  int count = 0;
  int n;
  logic next_i, next_q;

  initial begin
    fb_i       = 1'b0;
    fb_q       = 1'b0;
    changed_at = 0.0;
    iq_before  = 2'b00;
  end

  // Count DCO half periods over 2N, so Q lags I by N/2 of them even for odd N/2.
  // fb_i and fb_q move on the DCO edge itself, which is all the band-search counter needs.
  // The detector sees them a divider delay later, as changed_at and iq_before tell it,
  // because a delayed assignment here would make d_cosim drop queued DCO edges.
  always @(dco) begin
    n = 2 * (int'(nsel) + 5);
    if (rst) begin
      count  = 0;
      next_i = 1'b0;
      next_q = 1'b0;
    end else begin
      count  = (count + 1) % (2 * n);
      next_i = count < n;
      next_q = ((count - n / 2 + 2 * n) % (2 * n)) < n;
    end
    if ({next_i, next_q} != {fb_i, fb_q}) begin
      iq_before  = {fb_i, fb_q};
      changed_at = $realtime + delay;
    end
    fb_i = next_i;
    fb_q = next_q;
  end

endmodule
