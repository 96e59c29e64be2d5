// Post-divider by 1, 2 or 4 on dl_out, with the armed restart, the gate and the output frequency.
//
// dl_out is never an event here: each DCO edge is taken at its time plus the line delay, and
// the counter advances by the number of dl_out periods that time moved, so a wrap of the line
// neither adds nor loses an edge. A restart armed at a reference edge takes the first dl_out
// fall after ref_pd rises, and replays the dl_out rises since then from a count of zero.
`timescale 1ps / 1fs

module post_divider_model (
  input  logic       dco,
  input  logic       ref_clk,
  input  logic [1:0] ratio,
  input  logic       restart,
  input  logic       gate,
  input  real        line_delay,
  input  real        ref_delay,
  output real        out_mhz
);

  localparam int Depth = 64;
  localparam int Edges = 256;
  localparam real Window = 40000.0;

  real  rises[Depth];
  real  falls[Depth];
  int   rise_count = 0;
  int   fall_count = 0;
  real  last_dl = 0.0;
  real  period = 200.0;
  int   count = 0;
  logic hold = 1'b0;
  logic q = 1'b0;
  logic gate_q = 1'b0;
  logic armed = 1'b0;
  logic restart_seen = 1'b0;
  logic pending = 1'b0;
  real  pending_after = 0.0;
  real  out_edges[Edges];
  int   out_count = 0;

  initial out_mhz = 0.0;

  // One rising dl_out edge through the retiming flop; returns whether q rose
  function automatic logic advance();
    logic was;
    was = q;
    count = (count + 1) % 4;
    if (count % (1 << ratio) == 0) hold = 1'b0;
    case (ratio)
      2'd0:    q = 1'b1;
      2'd1:    q = !hold && (count % 2) == 0;
      default: q = !hold && count < 2;
    endcase
    return q && !was;
  endfunction

  function automatic void restart_count(real fall_time);
    count = 0;
    hold  = 1'b1;
    for (int k = 0; k < Depth && k < rise_count; k++) begin
      if (rises[(rise_count - 1 - k) % Depth] + line_delay <= fall_time) begin
        for (int j = 0; j < k; j++) void'(advance());
        break;
      end
    end
  endfunction

  // Rising DCO edges: dl_out rises, counted by the periods they moved
  always @(posedge dco) begin : rising
    real dl_time;
    int steps;
    if (rise_count > 0) period = $realtime - rises[(rise_count - 1) % Depth];
    rises[rise_count % Depth] = $realtime;
    rise_count++;
    dl_time = $realtime + line_delay;
    steps = (rise_count == 1) ? 1 : int'((dl_time - last_dl) / period);
    last_dl = dl_time;
    if (!q) gate_q = gate;
    for (int k = steps - 1; k >= 0; k--) begin
      // an edge caught up after a longer line delay had its own fall, which divide by 1 needs
      if (k < steps - 1 && ratio == 2'd0) q = 1'b0;
      if (advance() && gate_q) begin
        out_edges[out_count % Edges] = dl_time - k * period;
        out_count++;
      end
    end
  end

  // Falling DCO edges: divide by 1 returns low, and a waiting restart may take this fall
  always @(negedge dco) begin
    falls[fall_count % Depth] = $realtime;
    fall_count++;
    if (ratio == 2'd0) q = 1'b0;
    if (pending && $realtime + line_delay > pending_after) begin
      restart_count($realtime + line_delay);
      pending = 1'b0;
    end
    if (!q) gate_q = gate;
  end

  // Restart at the first reference edge that finds it armed. The dl_out fall that sees ref_pd
  // high may already be past, and then the rises since that fall are replayed.
  always @(posedge ref_clk) begin : arm
    real after;
    if (restart && !restart_seen) armed = 1'b1;
    restart_seen = restart;
    if (armed && restart) begin
      armed = 1'b0;
      after = $realtime + ref_delay;
      pending = 1'b1;
      pending_after = after;
      for (int k = Depth - 1; k >= 0; k--) begin
        if (k < fall_count && falls[(fall_count - 1 - k) % Depth] + line_delay > after) begin
          restart_count(falls[(fall_count - 1 - k) % Depth] + line_delay);
          pending = 1'b0;
          break;
        end
      end
    end
    out_mhz = frequency();
  end

  // Least-squares slope of the output rises in the last window, or zero with fewer than four
  function automatic real frequency();
    int first, n;
    real sum_k, sum_t, sum_kk, sum_kt, t0, slope;
    if (out_count < 4) return 0.0;
    first = out_count - 1;
    while (first > 0 && first > out_count - Edges &&
           out_edges[(first - 1) % Edges] > $realtime - Window) first--;
    n = out_count - first;
    if (n < 4 || out_edges[first % Edges] < $realtime - Window) return 0.0;
    t0 = out_edges[first % Edges];
    sum_k = 0.0; sum_t = 0.0; sum_kk = 0.0; sum_kt = 0.0;
    for (int k = 0; k < n; k++) begin
      sum_k  += real'(k);
      sum_t  += out_edges[(first + k) % Edges] - t0;
      sum_kk += real'(k) * real'(k);
      sum_kt += real'(k) * (out_edges[(first + k) % Edges] - t0);
    end
    slope = (real'(n) * sum_kt - sum_k * sum_t) / (real'(n) * sum_kk - sum_k * sum_k);
    return 1.0e6 / slope;
  endfunction

endmodule
