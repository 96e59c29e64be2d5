// Post-divider model at 6.4 GHz through a line delay that jumps by one DCO period less one element
`timescale 1ps / 1fs

module post_divider_wrap_tb;
  parameter int Ratio = 0;
  parameter real Jump = 147.0;

  logic dco = 1'b0;
  logic ref_clk = 1'b0;
  logic [1:0] ratio = Ratio;
  logic restart = 1'b0;
  logic gate = 1'b1;
  real line_delay = 200.0;
  real ref_delay = 20.0;
  real out_mhz;
  real low = 1.0e9;
  real high = 0.0;

  post_divider_model dut (.*);

  always #78.125 dco = ~dco;
  always #1250 ref_clk = ~ref_clk;

  always @(posedge ref_clk) begin
    if ($realtime > 45000.0) begin
      if (out_mhz < low) low = out_mhz;
      if (out_mhz > high) high = out_mhz;
    end
  end

  initial begin
    #60000.3 line_delay = 200.0 + Jump;
    #60000 $display("out_mhz_low = %.3f", low);
    $display("out_mhz_high = %.3f", high);
    $finish;
  end
endmodule
