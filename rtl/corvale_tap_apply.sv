// Delay-line code registers in the strobe domain.
//
// Every code change arrives as two strobes. The first loads the make code
// (sel up to the longer tap, turn from the shorter one), so both paths are
// enabled, and the second loads the break code of the new tap alone. The
// waiting codes come from reference-domain registers that are steady from a
// reference cycle before each req. Reset gives tap 0, and a preset tap arrives
// as an ordinary change.

module corvale_tap_apply (
  input  logic        strobe_i,
  input  logic        rst_ni,
  input  logic [5:0]  make_sel_i,
  input  logic [5:0]  make_turn_i,
  input  logic [5:0]  tap_i,
  output logic [39:0] sel_o,
  output logic [39:0] turn_o
);

  logic [39:0] sel_q, turn_q;
  logic        second_q;

  // sel[i] = 1 below the tap, turn[i] = 1 from the tap up
  function automatic logic [39:0] below(logic [5:0] tap);
    logic [39:0] code;
    for (int i = 0; i < 40; i++) begin
      code[i] = 6'(i) < tap;
    end
    return code;
  endfunction

  always_ff @(posedge strobe_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sel_q    <= '0;
      turn_q   <= '1;
      second_q <= 1'b0;
    end else if (!second_q) begin
      sel_q    <= below(make_sel_i);
      turn_q   <= ~below(make_turn_i);
      second_q <= 1'b1;
    end else begin
      sel_q    <= below(tap_i);
      turn_q   <= ~below(tap_i);
      second_q <= 1'b0;
    end
  end

  assign sel_o  = sel_q;
  assign turn_o = turn_q;

endmodule
