// M tracking after lock.
//
// A wrap moves the tap by M - 1 elements, which is one element only if M
// elements make exactly one DCO period. The decision after each wrap shows the
// residual: another step the same way means the wrap fell short (M too large)
// and a step back means it overshot (M too small). Either moves M by one, since
// the detector window is one element wide and only a residual over half an
// element gives a step.

module corvale_m_track (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       decision_i,
  input  logic       step_up_i,
  input  logic       step_down_i,
  input  logic       wrap_i,
  input  logic [5:0] m_i,
  output logic       load_o,
  output logic [5:0] m_o
);

  localparam logic [5:0] MLow  = 6'd2;
  localparam logic [5:0] MHigh = 6'd39;

  logic       watch_q, up_q;
  logic       load_q;
  logic [5:0] m_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      watch_q <= 1'b0;
      up_q    <= 1'b0;
      load_q  <= 1'b0;
      m_q     <= 6'd20;
    end else begin
      load_q <= 1'b0;
      if (!enable_i) begin
        watch_q <= 1'b0;
      end else if (decision_i && watch_q) begin
        watch_q <= wrap_i;
        up_q    <= step_up_i;
        if ((step_up_i && up_q) || (step_down_i && !up_q)) begin
          if (m_i > MLow) begin
            m_q    <= m_i - 6'd1;
            load_q <= 1'b1;
          end
        end else if (step_up_i || step_down_i) begin
          if (m_i < MHigh) begin
            m_q    <= m_i + 6'd1;
            load_q <= 1'b1;
          end
        end
      end else if (decision_i && wrap_i) begin
        watch_q <= 1'b1;
        up_q    <= step_up_i;
      end
    end
  end

  assign load_o = load_q;
  assign m_o    = m_q;

endmodule
