// Behavioural delay line of 40 elements with the strobe retimed to the DCO
`timescale 1ps / 1fs

module corvale_line_model (
  input  logic        dco,
  input  logic [39:0] sel,
  input  logic [39:0] turn,
  input  logic        req,
  input  logic        clear,
  output logic        strobe,
  output logic        dl_out
);

  localparam real Element = 14.0;
  localparam real ZeroPath = 40.0;
  localparam real StrobeDelay = 60.0;
  localparam int Depth = 256;

  real  edge_time[Depth];
  logic edge_value[Depth];
  int   written = 0;
  int   emitted = 0;
  real  line_delay = ZeroPath;
  int   turn_tap = 0;
  int   sel_tap = 0;
  logic path_ok = 1'b1;
  event new_edge, delay_changed;

  initial begin
    strobe = 1'b0;
    dl_out = 1'b0;
  end

  // Strobe retimed to the DCO
  always @(posedge dco) strobe <= #(StrobeDelay) req;

  always @(dco) begin
    edge_time[written % Depth]  = $realtime;
    edge_value[written % Depth] = dco;
    written++;
    -> new_edge;
  end

  always @(posedge clear) begin
    emitted = written;
    dl_out  = 1'b0;
  end

  // Path through the code
  // The signal turns at the lowest element with turn set, which must lie at or
  // below the first element whose sel is clear. A rise of about a DCO period
  // (a wrap up) replays the last period of edges, so the output runs on as the
  // make state promises, while smaller changes act on edges not yet out.
  always @(sel or turn) begin : path
    real  new_delay, half_period;
    int   j;
    sel_tap  = 0;
    while (sel_tap < 40 && sel[sel_tap]) sel_tap++;
    turn_tap = 0;
    while (turn_tap < 40 && !turn[turn_tap]) turn_tap++;
    path_ok = turn_tap <= sel_tap && turn_tap < 40;
    if (path_ok) begin
      new_delay   = ZeroPath + Element * real'(turn_tap);
      half_period = (written >= 2) ?
          edge_time[(written - 1) % Depth] - edge_time[(written - 2) % Depth] : 100.0;
      if (new_delay > line_delay + half_period) begin
        j = written;
        while (j > 0 && j > written - Depth + 1 &&
               edge_time[(j - 1) % Depth] + new_delay > $realtime) j--;
        emitted = j;
        if (j > 0) dl_out = edge_value[(j - 1) % Depth];
      end
      line_delay = new_delay;
      -> delay_changed;
    end
  end

  // Output edges, each DCO edge after line_delay
  always begin : output_edges
    real  next_time;
    logic value;
    if (emitted >= written) begin
      @(new_edge);
    end else begin
      next_time = edge_time[emitted % Depth] + line_delay;
      // Times within a femtosecond count as now, since a shorter wait rounds to zero
      if (next_time < $realtime + 1.0e-3) begin
        value = dl_out;
        while (emitted < written &&
               edge_time[emitted % Depth] + line_delay < $realtime + 1.0e-3) begin
          value = edge_value[emitted % Depth];
          emitted++;
        end
        dl_out = value;
      end else begin
        fork : line_wait
          begin
            #(next_time - $realtime);
            disable line_wait;
          end
          begin
            @(delay_changed);
            disable line_wait;
          end
        join
      end
    end
  end

endmodule
