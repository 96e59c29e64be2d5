// Behavioural DCO with a binary-weighted band table
`timescale 1ps / 1fs

module corvale_dco_model (
  input  logic [3:0] coarse,
  input  logic [8:0] fine,
  output logic       clk
);

  // f = scale * TopFrequency / (1 + CoarseStep * (coarse + fine / 256)).
  // A coarse LSB is 22 % of frequency at code 0 and 4.6 % at the far end, and
  // the fine span is two coarse LSB, so a fine LSB is 0.086 % to 0.018 %.
  // With scale 1 the table reaches 6.6 GHz at x = 2.5 and 3.9 GHz at x = 7.4.
  localparam real TopFrequency = 10.23e9;
  localparam real CoarseStep = 0.22;

  real  scale = 1.0;
  real  first_edge = 0.0;
  logic run = 1'b0;

  function automatic real frequency(input logic [3:0] c, input logic [8:0] f);
    return scale * TopFrequency / (1.0 + CoarseStep * (real'(c) + real'(f) / 256.0));
  endfunction

  initial clk = 1'b0;

  always begin
    wait (run);
    #(first_edge - $realtime);
    while (run) begin
      clk = 1'b1;
      #(0.5e12 / frequency(coarse, fine));
      clk = 1'b0;
      #(0.5e12 / frequency(coarse, fine));
    end
  end

endmodule
