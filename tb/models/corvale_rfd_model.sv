// Behavioural rotational frequency detector
`timescale 1ps / 1fs

module corvale_rfd_model (
  input  logic ref_clk,
  input  logic i,
  input  logic q,
  output logic up,
  output logic dn
);

  localparam real ClockToQ = 20.0;

  logic [1:0] previous = 2'd0;
  logic [1:0] quadrant;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  // Quadrants 0..3 follow (I, Q) = 10, 11, 01, 00 as the divided phase advances.
  // An advance means the DCO is fast (dn), a retreat that it is slow (up).
  always @(posedge ref_clk) begin
    case ({i, q})
      2'b10:   quadrant = 2'd0;
      2'b11:   quadrant = 2'd1;
      2'b01:   quadrant = 2'd2;
      default: quadrant = 2'd3;
    endcase
    up <= #(ClockToQ) (quadrant - previous) == 2'd3;
    dn <= #(ClockToQ) (quadrant - previous) == 2'd1;
    previous = quadrant;
  end

endmodule
