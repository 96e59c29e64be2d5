// Behavioural feedback divider by N with I and Q a quarter period apart
`timescale 1ps / 1fs

module corvale_divider_model (
  input  logic       dco,
  input  logic [1:0] nsel,
  input  logic       rst,
  output logic       i,
  output logic       q
);

  int count = 0;
  int n;

  initial begin
    i = 1'b0;
    q = 1'b0;
  end

  always @(posedge rst) begin
    count = 0;
    i = 1'b0;
    q = 1'b0;
  end

  // count runs over 2N DCO half periods, and Q lags I by N/2 of them
  always @(dco) begin
    if (rst !== 1'b1) begin
      n = 2 * int'(nsel) + 10;
      count = (count + 1) % (2 * n);
      i = count < n;
      q = ((count - n / 2 + 2 * n) % (2 * n)) < n;
    end
  end

endmodule
