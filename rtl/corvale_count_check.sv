// Background frequency count while locked.
//
// Every 512 reference cycles the fb_clk count is compared with 512. More than
// 0.5% plus one count off (four counts or more) flags a failed count, which
// the lock detector takes as loss of lock.

module corvale_count_check (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic [11:0] count_i,
  output logic        fail_o
);

  localparam logic [11:0] Target = 12'd512;
  localparam logic [11:0] Limit  = 12'd3;

  logic [8:0]  timer_q;
  logic [11:0] first_q;
  logic        fail_q;

  logic [11:0] counted, error;

  assign counted = count_i - first_q;
  assign error   = (counted > Target) ? counted - Target : Target - counted;

  // The count opens on the last edge before enable and closes when the 9-bit
  // timer wraps, 512 cycles later, where the next one opens.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      timer_q <= '0;
      first_q <= '0;
      fail_q  <= 1'b0;
    end else if (!enable_i) begin
      timer_q <= '0;
      first_q <= count_i;
      fail_q  <= 1'b0;
    end else begin
      timer_q <= timer_q + 9'd1;
      fail_q  <= 1'b0;
      if (timer_q == '1) begin
        first_q <= count_i;
        fail_q  <= error > Limit;
      end
    end
  end

  assign fail_o = fail_q;

endmodule
