// Start-up sequencer.
//
// A start runs band search, the frequency loop to gear 2 and a settled
// frequency, calibration of M and delay-line tracking until lock, then waits
// for the controller to hold, arms the post-divider restart for two reference
// cycles and opens the gate. A preset start skips straight to the restart with
// the codes as held. Loss of lock gates clk_out and searches again, except with
// free_run, where the loop first resumes from the held band and M in gear 8
// with clk_out running.

module corvale_sequencer (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       start_i,
  input  logic       preset_i,
  input  logic       free_run_i,
  input  logic       rate_change_i,
  input  logic       lock_i,
  input  logic       loss_i,
  input  logic       search_done_i,
  input  logic       cal_done_i,
  input  logic       cal_fail_i,
  input  logic [2:0] gear_i,
  input  logic       hold_i,
  input  logic       settled_i,
  input  logic       saturated_i,
  output logic [3:0] state_o,
  output logic       idle_o,
  output logic       search_start_o,
  output logic       search_o,
  output logic       preset_load_o,
  output logic       resume_load_o,
  output logic       cal_start_o,
  output logic       cal_o,
  output logic       filter_run_o,
  output logic       track_o,
  output logic       lock_enable_o,
  output logic       div_rst_o,
  output logic       restart_o,
  output logic       gate_o,
  output logic       cal_fail_o
);

  // A resume that has not locked within about 5 us falls back to a search
  localparam logic [11:0] ResumeLimit = 12'd2047;
  localparam logic [2:0] GearTrack = 3'd2;

  typedef enum logic [3:0] {
    StReset   = 4'd0,
    StSearch  = 4'd1,
    StFreq    = 4'd2,
    StCal     = 4'd3,
    StTrack   = 4'd4,
    StLock    = 4'd5,
    StRestart = 4'd6,
    StGate    = 4'd7
  } state_e;

  state_e      state_q, state_d;
  logic        resume_q, resume_d;
  logic [11:0] timer_q, timer_d;
  logic        cal_fail_q, cal_fail_d;
  logic        restart_q, gate_q, div_rst_q, cal_q;

  logic        search_start, preset_load, resume_load, cal_start;
  logic        full_search, resume_failed;

  assign resume_failed = resume_q && (timer_q == ResumeLimit || saturated_i);

  always_comb begin
    state_d      = state_q;
    resume_d     = resume_q;
    timer_d      = (timer_q == '1) ? timer_q : timer_q + 12'd1;
    cal_fail_d   = cal_fail_q;
    search_start = 1'b0;
    preset_load  = 1'b0;
    resume_load  = 1'b0;
    cal_start    = 1'b0;
    full_search  = 1'b0;

    if (!enable_i) begin
      state_d  = StReset;
      resume_d = 1'b0;
    end else if (start_i) begin
      cal_fail_d = 1'b0;
      resume_d   = 1'b0;
      if (preset_i) begin
        state_d     = StRestart;
        timer_d     = '0;
        preset_load = 1'b1;
      end else begin
        full_search = 1'b1;
      end
    end else if (rate_change_i && state_q != StReset) begin
      full_search = 1'b1;
    end else if (loss_i || resume_failed) begin
      if (free_run_i && !resume_q && gate_q) begin
        state_d     = StFreq;
        resume_d    = 1'b1;
        timer_d     = '0;
        resume_load = 1'b1;
      end else begin
        full_search = 1'b1;
      end
    end else begin
      case (state_q)
        StSearch: begin
          if (search_done_i) begin
            state_d = StFreq;
          end
        end

        // Calibration waits for a settled frequency as well, because M is
        // rounded against the period it sees
        StFreq: begin
          if (gear_i >= GearTrack) begin
            if (resume_q) begin
              state_d = StTrack;
            end else if (settled_i) begin
              state_d   = StCal;
              cal_start = 1'b1;
            end
          end
        end

        StCal: begin
          if (cal_fail_i) begin
            state_d    = StReset;
            cal_fail_d = 1'b1;
          end else if (cal_done_i) begin
            state_d = StTrack;
          end
        end

        StTrack: begin
          if (lock_i) begin
            state_d = StLock;
          end
        end

        // A resumed loop with clk_out running needs no new restart
        StLock: begin
          if (hold_i) begin
            if (resume_q) begin
              state_d  = StGate;
              resume_d = 1'b0;
            end else begin
              state_d = StRestart;
              timer_d = '0;
            end
          end
        end

        StRestart: begin
          if (timer_q == 12'd1) begin
            state_d = StGate;
          end
        end

        default: ;
      endcase
    end

    if (full_search) begin
      state_d      = StSearch;
      resume_d     = 1'b0;
      timer_d      = '0;
      search_start = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= StReset;
      resume_q   <= 1'b0;
      timer_q    <= '0;
      cal_fail_q <= 1'b0;
      restart_q  <= 1'b0;
      gate_q     <= 1'b0;
      div_rst_q  <= 1'b1;
      cal_q      <= 1'b0;
    end else begin
      state_q    <= state_d;
      resume_q   <= resume_d;
      timer_q    <= timer_d;
      cal_fail_q <= cal_fail_d;
      restart_q  <= state_d == StRestart;
      gate_q     <= state_d == StGate || (resume_d && gate_q);
      // The divider is held in reset while idle and for the first search cycle
      div_rst_q  <= state_d == StReset || search_start;
      cal_q      <= state_d == StCal;
    end
  end

  assign state_o        = state_q;
  assign idle_o         = state_q == StReset;
  assign search_start_o = search_start;
  assign search_o       = state_q == StSearch;
  assign preset_load_o  = preset_load;
  assign resume_load_o  = resume_load;
  assign cal_start_o    = cal_start;
  assign cal_o          = cal_q;
  assign filter_run_o   = state_q != StReset && state_q != StSearch;
  assign track_o        = state_q == StTrack || state_q == StLock || state_q == StRestart ||
                          state_q == StGate || resume_q;
  assign lock_enable_o  = track_o;
  assign div_rst_o      = div_rst_q;
  assign restart_o      = restart_q;
  assign gate_o         = gate_q;
  assign cal_fail_o     = cal_fail_q;

endmodule
