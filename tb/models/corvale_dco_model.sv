// Behavioural DCO with binary-weighted coarse and fine capacitor banks
`timescale 1ps / 1fs

module corvale_dco_model (
  input  logic       en,
  input  logic [3:0] coarse,
  input  logic [8:0] fine,
  output logic       clk
);

  // f = scale * top_frequency / (1 + gain * C / 256), with C in fine LSB.
  // A coarse LSB is coarse_weight fine LSB (256 when the fine MSB matches it),
  // and fine bit carry_bit weighs carry - 1 LSB more than its binary weight, so
  // the code step onto that bit is carry LSB.
  real top_frequency = 11.9e9;
  real gain = 0.2856;
  real coarse_weight = 256.0;
  real carry = 1.0;
  int  carry_bit = 8;
  real scale = 1.0;

  // Edge record for frequency measurements
  longint rises = 0;
  real    last_rise = 0.0;

  // Half period, recomputed only when a code or a parameter moves
  real        half_period = 78.125;
  logic [3:0] cached_coarse = 4'hx;
  logic [8:0] cached_fine = 9'hx;
  real        cached_key = -1.0;

  function automatic real capacitance(input logic [3:0] c, input logic [8:0] f);
    real total;
    total = coarse_weight * real'(c);
    for (int b = 0; b < 9; b++) begin
      if (f[b]) total += real'(1 << b) + ((b == carry_bit) ? carry - 1.0 : 0.0);
    end
    return total;
  endfunction

  function automatic real frequency(input logic [3:0] c, input logic [8:0] f);
    return scale * top_frequency / (1.0 + gain * capacitance(c, f) / 256.0);
  endfunction

  // Frequency at a band position x = coarse + fine / 256, ignoring the carry
  function automatic real position_frequency(input real x);
    return scale * top_frequency / (1.0 + gain * x);
  endfunction

  function automatic real position(input real f);
    return (scale * top_frequency / f - 1.0) / gain;
  endfunction

  task automatic refresh;
    real key;
    key = scale + 3.0 * top_frequency * 1.0e-9 + 5.0 * gain + 7.0 * coarse_weight + 11.0 * carry +
          13.0 * real'(carry_bit);
    if (coarse !== cached_coarse || fine !== cached_fine || key != cached_key) begin
      half_period   = 0.5e12 / frequency(coarse, fine);
      cached_coarse = coarse;
      cached_fine   = fine;
      cached_key    = key;
    end
  endtask

  initial clk = 1'b0;

  // The ring starts within a few periods of en and stops with its node low
  always begin
    wait (en === 1'b1);
    #(7.0);
    while (en === 1'b1) begin
      clk = 1'b1;
      rises++;
      last_rise = $realtime;
      refresh();
      #(half_period);
      clk = 1'b0;
      refresh();
      #(half_period);
    end
  end

endmodule
