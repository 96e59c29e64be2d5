// Divided-clock edge counter, read in the reference domain.
//
// A free-running binary counter on fb_clk drives a Gray-coded register, so
// only one bit changes per fb_clk edge. Two reference flops synchronise it and
// the count is converted back to binary. Readers take differences of counts
// taken a known number of reference cycles apart, so the crossing latency
// cancels.

module corvale_fb_counter (
  input  logic        fb_clk_i,
  input  logic        ref_clk_i,
  input  logic        fb_rst_ni,
  input  logic        ref_rst_ni,
  output logic [11:0] count_o
);

  logic [11:0] binary_q, gray_q;
  logic [11:0] meta_q, sync_q, count_q;
  logic [11:0] binary_next, decoded;

  assign binary_next = binary_q + 12'd1;

  // fb_clk domain
  always_ff @(posedge fb_clk_i or negedge fb_rst_ni) begin
    if (!fb_rst_ni) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_next;
      gray_q   <= binary_next ^ (binary_next >> 1);
    end
  end

  // Gray to binary
  always_comb begin
    for (int i = 0; i < 12; i++) begin
      decoded[i] = ^(sync_q >> i);
    end
  end

  // Reference domain
  always_ff @(posedge ref_clk_i or negedge ref_rst_ni) begin
    if (!ref_rst_ni) begin
      meta_q  <= '0;
      sync_q  <= '0;
      count_q <= '0;
    end else begin
      meta_q  <= gray_q;
      sync_q  <= meta_q;
      count_q <= decoded;
    end
  end

  assign count_o = count_q;

endmodule
