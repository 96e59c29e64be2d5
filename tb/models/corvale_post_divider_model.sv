// Behavioural post-divider by 1, 2 or 4 with restart and gate
`timescale 1ps / 1fs

module corvale_post_divider_model (
  input  logic       dl_out,
  input  logic [1:0] ratio,
  input  logic       restart,
  input  logic       gate,
  output logic       clk_out
);

  logic [1:0] count = 2'd0;
  logic       divided;

  always @(posedge dl_out or posedge restart) begin
    if (restart) begin
      count <= 2'd0;
    end else begin
      count <= count + 2'd1;
    end
  end

  always @* begin
    case (ratio)
      2'd0:    divided = dl_out;
      2'd1:    divided = count[0];
      default: divided = count[1];
    endcase
    clk_out = gate & divided;
  end

endmodule
