// Behavioural feedback divider by N with I and Q a quarter period apart
`timescale 1ps / 1fs

module corvale_divider_model (
  input  logic       dco,
  input  logic [4:0] n,
  output logic       i,
  output logic       q
);

  int count = 0;

  initial begin
    i = 1'b0;
    q = 1'b0;
  end

  // count runs over 2N DCO half periods, and Q lags I by N/2 of them
  always @(dco) begin
    count = (count + 1) % (2 * int'(n));
    i = count < int'(n);
    q = ((count - int'(n) / 2 + 2 * int'(n)) % (2 * int'(n))) < int'(n);
  end

endmodule
