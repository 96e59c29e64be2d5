// Behavioural post-divider by 1, 2 or 4 with the armed restart and the gate
`timescale 1ps / 1fs

module corvale_post_divider_model (
  input  logic       dl_out,
  input  logic       ref_pd,
  input  logic [1:0] ratio,
  input  logic       restart,
  input  logic       gate,
  output logic       clk_out
);

  // While restart is high, ref_pd is sampled on falling edges of dl_out, and
  // the first sample that sees it risen restarts the count as if the dl_out edge
  // aligned with that reference edge had been a first output edge. One restart
  // per rising edge of restart. The output then stays low until that count
  // gives its next rising edge.
  int   count = 0;
  logic hold = 1'b0;
  logic armed = 1'b0;
  logic seen = 1'b1;
  logic q = 1'b0;
  logic gate_q = 1'b0;
  int   restarts = 0;

  always @(posedge restart) begin
    armed = 1'b1;
    seen  = 1'b1;
  end

  // The retiming flop: in divide by 2 and 4 its output moves on rising dl_out
  // edges only, so a ratio change takes effect at the next rising edge.
  always @(posedge dl_out) begin
    count = (count + 1) % 4;
    if (count % (1 << ratio) == 0) hold = 1'b0;
    case (ratio)
      2'd0:    q = 1'b1;
      2'd1:    q = !hold && (count % 2) == 0;
      default: q = !hold && count < 2;
    endcase
  end

  always @(negedge dl_out) begin
    if (ratio == 2'd0) q = 1'b0;
    if (armed && restart === 1'b1) begin
      if (ref_pd === 1'b1 && seen === 1'b0) begin
        count = 0;
        hold  = 1'b1;
        armed = 1'b0;
        restarts++;
      end
      seen = ref_pd;
    end
  end

  // The gate is latched while the flop output is low
  always @* begin
    if (!q) gate_q = gate;
  end

  assign clk_out = gate_q & q;

endmodule
