// Frequency filter of the DCO loop.
//
// Quarter turns from the rotational detector (up: DCO slow, dn: DCO fast) pass
// through one quadrant of hysteresis and step a fine code with four fractional
// bits by the gear, where a higher code means more capacitance and a lower
// frequency. A first-order sigma-delta modulator on the reference dithers the
// integer fine output with the fraction, and past 1/8 or 7/8 of the fine range
// the code is handed to the next band on one reference edge.

module corvale_freq_filter (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        up_i,
  input  logic        dn_i,
  input  logic        run_i,
  input  logic        lock_i,
  input  logic        load_i,
  input  logic [3:0]  load_coarse_i,
  input  logic [12:0] load_code_i,
  input  logic [2:0]  load_gear_i,
  output logic [3:0]  coarse_o,
  output logic [8:0]  fine_o,
  output logic [12:0] code_o,
  output logic [2:0]  gear_o,
  output logic        saturated_o
);

  // Fine code in 1/16 LSB
  localparam logic [3:0]  CoarseTop = 4'd15;
  localparam logic [14:0] CodeTop   = 15'd8176;
  localparam logic [14:0] HandUp    = 15'd7168;
  localparam logic [14:0] HandDown  = 15'd1024;
  localparam logic [14:0] BandCode  = 15'd4096;

  // Gear indices 0..5 step 32, 8, 2, 1, 1/4 and 1/16 LSB
  localparam logic [2:0] GearQuietFloor = 3'd2;
  localparam logic [2:0] GearFinest     = 3'd5;

  // Quiet limits are 1/(8s) reference cycles for a gear of s as a fraction of
  // frequency. We take one fine LSB as 600 ppm (tt at 6.4 GHz), so gear 32 waits
  // 6 cycles and gear 8 waits 26. Gear 2 would wait 104, but the quiet drop stops
  // at gear 2.
  localparam logic [4:0] QuietGear32 = 5'd6;
  localparam logic [4:0] QuietGear8  = 5'd26;

  // A quarter turn takes 1/(4e) cycles at a residual of e, so two steps one way
  // closer than 1/(16s) cycles in gears 1, 1/4 and 1/16 mean a residual above
  // four steps of the gear. A factor of four, not one, because at a 1.8 LSB
  // carry a step of the next gear up jumps the residual by up to 0.9 LSB past
  // zero, and a gear that rose on that would cross the carry back and forth.
  function automatic logic [12:0] raise_limit(logic [2:0] index);
    case (index)
      3'd3:    return 13'd104;
      3'd4:    return 13'd417;
      default: return 13'd1667;
    endcase
  endfunction

  typedef enum logic [1:0] {
    DirNone,
    DirUp,
    DirDown
  } dir_e;

  logic        up_q, dn_q;
  logic [1:0]  primed_q;
  dir_e        last_q, last_d;
  logic        back_q, back_d;
  logic [3:0]  coarse_q, coarse_d;
  logic [12:0] code_q, code_d;
  logic [8:0]  fine_q;
  logic [3:0]  sigma_q;
  logic [2:0]  gear_q, gear_d;
  logic [12:0] since_q, since_d;
  logic        lock_q;
  logic [4:0]  quiet_q, quiet_d;
  logic        saturated_q, saturated_d;

  dir_e        turn, step;
  logic [9:0]  step_size;
  logic [14:0] code_next;
  logic        below_zero;
  logic [12:0] load_code;
  logic [4:0]  sigma_sum;
  logic [8:0]  fine_sum;

  function automatic logic [9:0] gear_step(logic [2:0] index);
    case (index)
      3'd0:    return 10'd512;
      3'd1:    return 10'd128;
      3'd2:    return 10'd32;
      3'd3:    return 10'd16;
      3'd4:    return 10'd4;
      default: return 10'd1;
    endcase
  endfunction

  // Detector levels
  // The detector's previous-sample flops hold no real sample until two
  // reference edges have passed, so its levels are ignored for two edges after
  // a load.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      up_q     <= 1'b0;
      dn_q     <= 1'b0;
      primed_q <= '0;
    end else if (load_i) begin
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

    if (run_i && turn != DirNone) begin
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
  // A reversal drops one gear. A quiet spell drops gears 32 and 8 only. In the
  // fine gears two steps one way closer than a quarter turn at four times the
  // gear's size raise one gear, so a band hand-off that misses by a few LSB is pulled
  // in quickly while a small residual never is. When lock rises in gear 2 the
  // gear drops to 1, because a 2 LSB step at ss (1800 ppm) is more than the
  // delay-line controller can follow.
  always_comb begin
    gear_d  = gear_q;
    since_d = (since_q == '1) ? since_q : since_q + 13'd1;
    quiet_d = (quiet_q == '1) ? quiet_q : quiet_q + 5'd1;

    if (!run_i) begin
      quiet_d = '0;
    end else if (step != DirNone) begin
      quiet_d = '0;
      since_d = '0;
      if (last_q != DirNone && step != last_q) begin
        if (gear_q != GearFinest) begin
          gear_d = gear_q + 3'd1;
        end
      end else if (last_q == step && gear_q > GearQuietFloor && since_q < raise_limit(gear_q)) begin
        gear_d = gear_q - 3'd1;
      end
    end else if ((gear_q == 3'd0 && quiet_q >= QuietGear32) ||
                 (gear_q == 3'd1 && quiet_q >= QuietGear8)) begin
      quiet_d = '0;
      gear_d  = gear_q + 3'd1;
    end

    if (lock_i && !lock_q && gear_d == GearQuietFloor) begin
      gear_d = GearQuietFloor + 3'd1;
    end
  end

  // Fine step with band hand-off
  // The step that changes the gear already uses the new gear. code_next is
  // two's complement, so bit 14 set means below zero.
  assign step_size  = gear_step(gear_d);
  assign code_next  = (step == DirUp)   ? {2'b00, code_q} - {5'd0, step_size} :
                      (step == DirDown) ? {2'b00, code_q} + {5'd0, step_size} :
                                          {2'b00, code_q};
  assign below_zero = code_next[14];

  always_comb begin
    coarse_d    = coarse_q;
    code_d      = code_q;
    saturated_d = saturated_q;

    if (step != DirNone) begin
      saturated_d = 1'b0;
      if (below_zero) begin
        if (coarse_q != '0) begin
          coarse_d = coarse_q - 4'd1;
          code_d   = 13'(code_next + BandCode);
        end else begin
          code_d      = '0;
          saturated_d = 1'b1;
        end
      end else if (code_next > HandUp && coarse_q != CoarseTop) begin
        coarse_d = coarse_q + 4'd1;
        code_d   = 13'(code_next - BandCode);
      end else if (code_next < HandDown && coarse_q != '0) begin
        coarse_d = coarse_q - 4'd1;
        code_d   = 13'(code_next + BandCode);
      end else if (code_next > CodeTop) begin
        code_d      = 13'(CodeTop);
        saturated_d = 1'b1;
      end else begin
        code_d = 13'(code_next);
      end
    end
  end

  // Loaded codes keep the integer part at 511 or under
  assign load_code = ({2'b00, load_code_i} > CodeTop) ? 13'(CodeTop) : load_code_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_q      <= DirNone;
      back_q      <= 1'b0;
      coarse_q    <= 4'd0;
      code_q      <= 13'd0;
      gear_q      <= 3'd0;
      since_q     <= '1;
      lock_q      <= 1'b0;
      quiet_q     <= '0;
      saturated_q <= 1'b0;
    end else if (load_i) begin
      last_q      <= DirNone;
      back_q      <= 1'b0;
      coarse_q    <= load_coarse_i;
      code_q      <= load_code;
      gear_q      <= (load_gear_i > GearFinest) ? GearFinest : load_gear_i;
      since_q     <= '1;
      lock_q      <= lock_i;
      quiet_q     <= '0;
      saturated_q <= 1'b0;
    end else begin
      last_q      <= last_d;
      back_q      <= back_d;
      coarse_q    <= coarse_d;
      code_q      <= code_d;
      gear_q      <= gear_d;
      since_q     <= since_d;
      lock_q      <= lock_i;
      quiet_q     <= quiet_d;
      saturated_q <= saturated_d;
    end
  end

  // Sigma-delta modulator
  // The output register takes the next code, so a hand-off reaches coarse and
  // fine on the same edge. The integer part never passes 511 with a fraction,
  // so the sum stays under 512.
  logic [12:0] code_out;
  assign code_out  = load_i ? load_code : code_d;
  assign sigma_sum = {1'b0, sigma_q} + {1'b0, code_out[3:0]};
  assign fine_sum  = code_out[12:4] + {8'd0, sigma_sum[4]};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sigma_q <= '0;
      fine_q  <= 9'd0;
    end else begin
      sigma_q <= sigma_sum[3:0];
      fine_q  <= fine_sum;
    end
  end

  assign coarse_o    = coarse_q;
  assign fine_o      = fine_q;
  assign code_o      = code_q;
  assign gear_o      = gear_q;
  assign saturated_o = saturated_q && (coarse_q == '0 || coarse_q == CoarseTop);

endmodule
