// Frequency filter of the DCO loop.
//
// Quarter turns from the rotational detector (up: DCO slow, dn: DCO fast) pass
// through one quadrant of hysteresis and step the fine code by the gear, where a
// higher code means more capacitance and a lower frequency. The gear runs 32, 8,
// 2, 1 LSB and drops on a reversal of step direction or after 64 quiet cycles.
// Past 7/8 or below 1/8 of the fine range the code is handed to the next band.

module corvale_freq_filter (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       up_i,
  input  logic       dn_i,
  input  logic       preset_load_i,
  input  logic [3:0] preset_coarse_i,
  input  logic [8:0] preset_fine_i,
  input  logic [1:0] preset_gear_i,
  output logic [3:0] coarse_o,
  output logic [8:0] fine_o,
  output logic [1:0] gear_o,
  output logic       saturated_o
);

  localparam logic [3:0] CoarseTop = 4'd15;
  localparam logic signed [11:0] FineTop = 12'sd511;
  localparam logic signed [11:0] HandUp = 12'sd448;
  localparam logic signed [11:0] HandDown = 12'sd64;
  localparam logic signed [11:0] BandFine = 12'sd256;
  localparam logic [5:0] QuietLast = 6'd63;
  localparam logic [1:0] GearFinest = 2'd3;

  typedef enum logic [1:0] {
    DirNone,
    DirUp,
    DirDown
  } dir_e;

  logic       up_q, dn_q;
  logic [1:0] primed_q;
  dir_e       last_q, last_d;
  logic       back_q, back_d;
  logic [3:0] coarse_q, coarse_d;
  logic [8:0] fine_q, fine_d;
  logic [1:0] gear_q, gear_d;
  logic [5:0] quiet_q, quiet_d;
  logic       saturated_q, saturated_d;

  dir_e       turn, step;
  logic [5:0] step_size;
  logic signed [11:0] fine_next;

  function automatic logic [5:0] gear_lsb(logic [1:0] index);
    case (index)
      2'd0:    return 6'd32;
      2'd1:    return 6'd8;
      2'd2:    return 6'd2;
      default: return 6'd1;
    endcase
  endfunction

  // Detector levels
  // The detector's previous-sample flops hold no real sample until two reference
  // edges have passed, so its levels are ignored at the first two edges.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      up_q     <= 1'b0;
      dn_q     <= 1'b0;
      primed_q <= '0;
    end else begin
      up_q     <= up_i && primed_q == 2'd2;
      dn_q     <= dn_i && primed_q == 2'd2;
      primed_q <= (primed_q == 2'd2) ? primed_q : primed_q + 2'd1;
    end
  end

  // Quadrant hysteresis
  // last_q is the direction of the last step and back_q says that the phase
  // sits one quarter turn behind it. A turn that returns it gives nothing, a
  // second turn back steps the other way.
  always_comb begin
    last_d = last_q;
    back_d = back_q;
    step   = DirNone;

    if (up_q && !dn_q) begin
      turn = DirUp;
    end else if (dn_q && !up_q) begin
      turn = DirDown;
    end else begin
      turn = DirNone;
    end

    if (turn != DirNone) begin
      if (last_q == DirNone || (turn == last_q && !back_q)) begin
        step   = turn;
        back_d = 1'b0;
      end else if (turn == last_q) begin
        back_d = 1'b0;
      end else if (!back_q) begin
        back_d = 1'b1;
      end else begin
        step   = turn;
        back_d = 1'b0;
      end
    end

    if (step != DirNone) begin
      last_d = step;
    end
  end

  // Gear
  always_comb begin
    gear_d  = gear_q;
    quiet_d = quiet_q + 6'd1;

    if (step != DirNone) begin
      quiet_d = '0;
      if (last_q != DirNone && step != last_q && gear_q != GearFinest) begin
        gear_d = gear_q + 2'd1;
      end
    end else if (quiet_q == QuietLast) begin
      quiet_d = '0;
      if (gear_q != GearFinest) begin
        gear_d = gear_q + 2'd1;
      end
    end
  end

  // Fine step with band hand-off
  // The reversing step already uses the finer gear.
  always_comb begin
    step_size   = gear_lsb(gear_d);
    coarse_d    = coarse_q;
    fine_d      = fine_q;
    saturated_d = saturated_q;
    fine_next   = $signed({3'b000, fine_q});

    if (step == DirUp) begin
      fine_next = $signed({3'b000, fine_q}) - $signed({6'b000000, step_size});
    end else if (step == DirDown) begin
      fine_next = $signed({3'b000, fine_q}) + $signed({6'b000000, step_size});
    end

    if (step != DirNone) begin
      saturated_d = 1'b0;
      if (fine_next > HandUp && coarse_q != CoarseTop) begin
        coarse_d = coarse_q + 4'd1;
        fine_d   = 9'(fine_next - BandFine);
      end else if (fine_next < HandDown && coarse_q != 4'd0) begin
        coarse_d = coarse_q - 4'd1;
        fine_d   = 9'(fine_next + BandFine);
      end else if (fine_next > FineTop) begin
        fine_d      = 9'(FineTop);
        saturated_d = 1'b1;
      end else if (fine_next < 12'sd0) begin
        fine_d      = '0;
        saturated_d = 1'b1;
      end else begin
        fine_d = 9'(fine_next);
      end
    end
  end

  // The preset ports are the reset value of the codes, so the DCO sees the
  // preset code while rst_ni is low. They must be steady during reset.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_q      <= DirNone;
      back_q      <= 1'b0;
      coarse_q    <= preset_load_i ? preset_coarse_i : 4'd8;
      fine_q      <= preset_load_i ? preset_fine_i : 9'd256;
      gear_q      <= preset_load_i ? preset_gear_i : 2'd0;
      quiet_q     <= '0;
      saturated_q <= 1'b0;
    end else begin
      last_q      <= last_d;
      back_q      <= back_d;
      coarse_q    <= coarse_d;
      fine_q      <= fine_d;
      gear_q      <= gear_d;
      quiet_q     <= quiet_d;
      saturated_q <= saturated_d;
    end
  end

  assign coarse_o    = coarse_q;
  assign fine_o      = fine_q;
  assign gear_o      = gear_q;
  assign saturated_o = saturated_q;

endmodule
