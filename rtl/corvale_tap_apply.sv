// Delay-line code registers in the strobe domain.
//
// Every code change arrives as one strobe pulse. Its rising edge loads the make
// code (sel up to the longer tap, turn from the shorter one), so both paths are
// enabled, and its falling edge loads the break code of the new tap alone. The
// strobe is retimed to the DCO at the line input. The waiting codes come from
// reference-domain registers that are steady from half a reference cycle
// before each req edge. Reset gives tap 0, and a preset tap arrives as an
// ordinary change.
//
// Each code is held as the XOR of a rising-edge bank and a falling-edge bank;
// an edge changes one bank only, so every sel and turn line moves at most once
// an edge and without a glitch.

module corvale_tap_apply (
  input  logic        strobe_i,
  input  logic        rst_ni,
  input  logic [5:0]  make_sel_i,
  input  logic [5:0]  make_turn_i,
  input  logic [5:0]  tap_i,
  output logic [39:0] sel_o,
  output logic [39:0] turn_o
);

  logic [39:0] sel_rise_q, turn_rise_q, sel_fall_q, turn_fall_q;

  // sel[i] = 1 below the tap, turn[i] = 1 from the tap up
  function automatic logic [39:0] below(logic [5:0] tap);
    logic [39:0] code;
    for (int i = 0; i < 40; i++) begin
      code[i] = 6'(i) < tap;
    end
    return code;
  endfunction

  // Make code on the rising edge
  always_ff @(posedge strobe_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sel_rise_q  <= '0;
      turn_rise_q <= '1;
    end else begin
      sel_rise_q  <= below(make_sel_i) ^ sel_fall_q;
      turn_rise_q <= ~below(make_turn_i) ^ turn_fall_q;
    end
  end

  // Break code on the falling edge
  always_ff @(negedge strobe_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sel_fall_q  <= '0;
      turn_fall_q <= '0;
    end else begin
      sel_fall_q  <= below(tap_i) ^ sel_rise_q;
      turn_fall_q <= ~below(tap_i) ^ turn_rise_q;
    end
  end

  assign sel_o  = sel_rise_q ^ sel_fall_q;
  assign turn_o = turn_rise_q ^ turn_fall_q;

endmodule
