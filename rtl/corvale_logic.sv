// Corvale loop logic.
//
// The frequency filter and the delay-line controller run on the 400 MHz
// reference, and the delay-line code registers load on the strobe returned by
// the line. This step starts from the preset codes only: band search,
// calibration, the sequencer and the register file are not built yet.

module corvale_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        up,
  input  logic        dn,
  input  logic        early,
  input  logic        late,
  input  logic        strobe,
  input  logic [3:0]  preset_coarse,
  input  logic [8:0]  preset_fine,
  input  logic [5:0]  preset_delay,
  input  logic [5:0]  preset_m,
  input  logic [1:0]  preset_gear,
  input  logic        preset_load,
  input  logic [4:0]  n,
  input  logic [1:0]  ratio,
  output logic [3:0]  coarse,
  output logic [8:0]  fine,
  output logic [39:0] sel,
  output logic [39:0] turn,
  output logic        req,
  output logic        sample,
  output logic        cal,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        gate,
  output logic        restart,
  output logic [1:0]  nsel,
  output logic [1:0]  ratio_out,
  output logic [1:0]  gear
);

  logic [5:0] make_sel, make_turn, tap, reset_tap;
  logic       decision, step_up, step_down, saturated;
  logic       started_q, launched_q, restart_q, gate_q;
  logic [4:0] n_offset;
  logic       unused_n_offset;

  corvale_freq_filter u_freq_filter (
    .clk_i          (clk_ref),
    .rst_ni         (rst_n),
    .up_i           (up),
    .dn_i           (dn),
    .preset_load_i  (preset_load),
    .preset_coarse_i(preset_coarse),
    .preset_fine_i  (preset_fine),
    .preset_gear_i  (preset_gear),
    .coarse_o       (coarse),
    .fine_o         (fine),
    .gear_o         (gear),
    .saturated_o    (saturated)
  );

  corvale_delay_ctrl u_delay_ctrl (
    .clk_i         (clk_ref),
    .rst_ni        (rst_n),
    .early_i       (early),
    .late_i        (late),
    .strobe_i      (strobe),
    .m_i           (preset_m),
    .preset_load_i (preset_load),
    .preset_delay_i(preset_delay),
    .sample_o      (sample),
    .req_o         (req),
    .make_sel_o    (make_sel),
    .make_turn_o   (make_turn),
    .tap_o         (tap),
    .decision_o    (decision),
    .step_up_o     (step_up),
    .step_down_o   (step_down)
  );

  assign reset_tap = (preset_load && preset_delay <= 6'd39) ? preset_delay : '0;

  corvale_tap_apply u_tap_apply (
    .strobe_i   (strobe),
    .rst_ni     (rst_n),
    .reset_tap_i(reset_tap),
    .make_sel_i (make_sel),
    .make_turn_i(make_turn),
    .tap_i      (tap),
    .sel_o      (sel),
    .turn_o     (turn)
  );

  corvale_lock_detect u_lock_detect (
    .clk_i         (clk_ref),
    .rst_ni        (rst_n),
    .gear_i        (gear),
    .decision_i    (decision),
    .step_up_i     (step_up),
    .step_down_i   (step_down),
    .saturated_i   (saturated),
    .lock_o        (lock),
    .loss_of_lock_o(loss_of_lock)
  );

  // Start-up
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      started_q <= 1'b0;
      gate_q    <= 1'b0;
    end else begin
      started_q <= 1'b1;
      gate_q    <= preset_load;
    end
  end

  // The post-divider restart is launched on the falling reference edge, half a
  // period away from the aligned rising edges.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      launched_q <= 1'b0;
      restart_q  <= 1'b0;
    end else begin
      launched_q <= started_q;
      restart_q  <= started_q && !launched_q;
    end
  end

  assign gate      = gate_q;
  assign restart   = restart_q;
  assign cal       = 1'b0;
  // nsel = N/2 - 5 for even N
  assign n_offset  = n - 5'd10;
  assign nsel      = n_offset[2:1];

  // Only bits 2:1 matter for N in 10..16
  assign unused_n_offset = ^{n_offset[4:3], n_offset[0]};
  assign ratio_out = ratio;

endmodule
