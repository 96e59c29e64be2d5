// Band search.
//
// We count fb_clk over 64 reference cycles for each coarse band tried and pick
// the band by binary search, keeping a bit while its band still runs fast
// (higher coarse codes are slower). The band found and its slower neighbour are
// then counted over 256 cycles each, and the nearer to the target is kept. At
// lock fb_clk runs at the reference rate, so the targets are 64 and 256 counts.

module corvale_band_search #(
  // Lowest coarse code (fastest band) the search may visit. Bands faster than
  // this are taken as too fast without being counted, so the divider never has
  // to count them. The default visits every band.
  parameter int LowestBand = 0
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic [11:0] count_i,
  output logic        load_o,
  output logic [3:0]  coarse_o,
  output logic        done_o
);

  localparam logic [8:0]  SettleCycles = 9'd6;
  localparam logic [8:0]  CoarseWindow = 9'd64;
  localparam logic [8:0]  NearWindow   = 9'd256;
  localparam logic [11:0] CoarseTarget = 12'd64;
  localparam logic [12:0] NearTarget   = 13'd256;
  localparam logic [2:0]  StepNear     = 3'd4;
  localparam logic [2:0]  StepNext     = 3'd5;
  localparam logic [2:0]  StepDone     = 3'd6;

  typedef enum logic [1:0] {
    SrIdle,
    SrNext,
    SrSettle,
    SrCount
  } phase_e;

  phase_e      phase_q, phase_d;
  logic [2:0]  step_q, step_d;
  logic [3:0]  result_q, result_d;
  logic [3:0]  probe_q, probe_d;
  logic [8:0]  timer_q, timer_d;
  logic [11:0] first_q, first_d;
  logic [11:0] error_q, error_d;
  logic        load_q, load_d;
  logic        done_d, done_q;

  logic [3:0]  trial;
  logic [11:0] counted;
  logic [12:0] offset;
  logic [11:0] error;
  logic [8:0]  window;

  assign trial   = result_q | (4'b1000 >> step_q[1:0]);
  assign counted = count_i - first_q;
  assign offset  = {1'b0, counted} - NearTarget;
  assign error   = offset[12] ? 12'(-offset) : offset[11:0];
  assign window  = (step_q < StepNear) ? CoarseWindow : NearWindow;

  always_comb begin
    phase_d  = phase_q;
    step_d   = step_q;
    result_d = result_q;
    probe_d  = probe_q;
    timer_d  = timer_q + 9'd1;
    first_d  = first_q;
    error_d  = error_q;
    load_d   = 1'b0;
    done_d   = 1'b0;

    case (phase_q)
      SrNext: begin
        timer_d = '0;
        if (step_q < StepNear) begin
          if (int'(trial) < LowestBand) begin
            result_d = trial;
            step_d   = step_q + 3'd1;
          end else begin
            probe_d = trial;
            load_d  = 1'b1;
            phase_d = SrSettle;
          end
        end else if (step_q == StepNear) begin
          result_d = (int'(result_q) < LowestBand) ? 4'(LowestBand) : result_q;
          probe_d  = result_d;
          load_d   = 1'b1;
          phase_d  = SrSettle;
        end else if (step_q == StepNext && result_q != '1) begin
          probe_d = result_q + 4'd1;
          load_d  = 1'b1;
          phase_d = SrSettle;
        end else begin
          probe_d = result_q;
          load_d  = 1'b1;
          done_d  = 1'b1;
          phase_d = SrIdle;
        end
      end

      SrSettle: begin
        if (timer_q == SettleCycles) begin
          first_d = count_i;
          timer_d = 9'd1;
          phase_d = SrCount;
        end
      end

      SrCount: begin
        if (timer_q == window) begin
          phase_d = SrNext;
          if (step_q < StepNear) begin
            if (counted > CoarseTarget) begin
              result_d = probe_q;
            end
            step_d = step_q + 3'd1;
          end else if (step_q == StepNear) begin
            error_d = error;
            step_d  = StepNext;
          end else begin
            if (error < error_q) begin
              result_d = probe_q;
            end
            step_d = StepDone;
          end
        end
      end

      default: timer_d = '0;
    endcase

    if (start_i) begin
      phase_d  = SrNext;
      step_d   = '0;
      result_d = '0;
      timer_d  = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q  <= SrIdle;
      step_q   <= '0;
      result_q <= '0;
      probe_q  <= '0;
      timer_q  <= '0;
      first_q  <= '0;
      error_q  <= '0;
      load_q   <= 1'b0;
      done_q   <= 1'b0;
    end else begin
      phase_q  <= phase_d;
      step_q   <= step_d;
      result_q <= result_d;
      probe_q  <= probe_d;
      timer_q  <= timer_d;
      first_q  <= first_d;
      error_q  <= error_d;
      load_q   <= load_d;
      done_q   <= done_d;
    end
  end

  assign load_o   = load_q;
  assign coarse_o = probe_q;
  assign done_o   = done_q;

endmodule
