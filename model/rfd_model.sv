// Rotational frequency detector: quarter turns of the sampled I and Q
`timescale 1ps / 1fs

module rfd_model (
  input  logic       ref_clk,
  input  logic       fb_i,
  input  logic       fb_q,
  input  real        changed_at,
  input  logic [1:0] iq_before,
  output logic       up,
  output logic       dn
);

  logic [1:0] sample_q = 2'b00;
  logic [1:0] previous_q = 2'b00;
  logic [1:0] present, past;

  // I and Q as they arrive here, a divider delay after the DCO edge that moved them
  always_ff @(posedge ref_clk) begin
    sample_q   <= ($realtime >= changed_at) ? {fb_i, fb_q} : iq_before;
    previous_q <= sample_q;
  end

  // Quadrants 0 to 3 follow (I, Q) = 10, 11, 01, 00 as the divided phase advances
  function automatic logic [1:0] quadrant(logic [1:0] iq);
    case (iq)
      2'b10:   return 2'd0;
      2'b11:   return 2'd1;
      2'b01:   return 2'd2;
      default: return 2'd3;
    endcase
  endfunction

  // An advance means a fast DCO (dn), a retreat a slow one (up)
  assign present = quadrant(sample_q);
  assign past    = quadrant(previous_q);
  assign up     = (present - past) == 2'd3;
  assign dn     = (present - past) == 2'd1;

endmodule
