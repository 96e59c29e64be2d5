// Feedback divider by N with I and Q a quarter of the divided period apart
`timescale 1ps / 1fs

module fb_divider_model (
  input  logic       dco,
  input  logic [1:0] nsel,
  input  logic       rst,
  output logic       fb_i,
  output logic       fb_q
);

  int count = 0;
  int n;

  initial begin
    fb_i = 1'b0;
    fb_q = 1'b0;
  end

  // Count DCO half periods over 2N, so Q lags I by N/2 of them even for odd N/2
  always @(dco) begin
    n = 2 * (int'(nsel) + 5);
    if (rst) begin
      count = 0;
      fb_i = 1'b0;
      fb_q = 1'b0;
    end else begin
      count = (count + 1) % (2 * n);
      fb_i = count < n;
      fb_q = ((count - n / 2 + 2 * n) % (2 * n)) < n;
    end
  end

endmodule
