// d_cosim wrapper of corvale_logic for ngspice through Verilator (vlnggen).
//
// Ports stay at 32 bits or fewer because the shim tests bits with (1 << i).
// The presets come from corvale_presets.txt in the simulator's working folder,
// one line "coarse fine delay m gear n ratio" in decimal.
//
// The generated outputs.h lists ctl, sel_lo, turn_lo, hi, since the 10-bit
// port comes ahead of the 32-bit ones. A d_cosim node list takes the ports in
// that order, each most significant bit first:
//   inputs  [ref_clk rst_n up dn early late strobe spare]
//   outputs [ctl[9:0] sel_lo[31:0] turn_lo[31:0] hi[31:0]]
//     ctl = lock loss_of_lock gate restart nsel[1] nsel[0] ratio[1] ratio[0] gear[1] gear[0]
//     hi  = sel[39:32] turn[39:32] coarse[3:0] fine[8:0] req cal sample

`timescale 1ps / 1fs

module cosim_logic (
  input  logic [7:0]  ana_in,
  output logic [31:0] sel_lo,
  output logic [31:0] turn_lo,
  output logic [31:0] hi,
  output logic [9:0]  ctl
);

  logic [3:0]  preset_coarse;
  logic [8:0]  preset_fine;
  logic [5:0]  preset_delay;
  logic [5:0]  preset_m;
  logic [1:0]  preset_gear;
  logic [4:0]  n;
  logic [1:0]  ratio;

  logic [3:0]  coarse;
  logic [8:0]  fine;
  logic [39:0] sel, turn;
  logic        req, sample, cal, lock, loss_of_lock, gate, restart;
  logic [1:0]  nsel, ratio_out, gear;

  // Presets file
  // A missing or short file stops the run, so a deck never runs on defaults.
  initial begin
    int fd, count;
    int coarse_in, fine_in, delay_in, m_in, gear_in, n_in, ratio_in;

    fd = $fopen("corvale_presets.txt", "r");
    if (fd == 0) begin
      $display("cosim_logic: cannot open corvale_presets.txt in the working folder");
      $fatal(1, "cosim_logic: presets file missing");
    end

    count = $fscanf(fd, "%d %d %d %d %d %d %d", coarse_in, fine_in, delay_in, m_in, gear_in,
                    n_in, ratio_in);
    $fclose(fd);
    if (count != 7) begin
      $display("cosim_logic: corvale_presets.txt must hold coarse fine delay m gear n ratio");
      $fatal(1, "cosim_logic: presets file unreadable");
    end

    if (coarse_in < 0 || coarse_in > 15 || fine_in < 0 || fine_in > 511 || delay_in < 0 ||
        delay_in > 39 || m_in < 1 || m_in > 39 || gear_in < 0 || gear_in > 3 || n_in < 10 ||
        n_in > 16 || n_in % 2 != 0 || ratio_in < 0 || ratio_in > 2) begin
      $display("cosim_logic: preset out of range: %0d %0d %0d %0d %0d %0d %0d", coarse_in,
               fine_in, delay_in, m_in, gear_in, n_in, ratio_in);
      $fatal(1, "cosim_logic: presets out of range");
    end

    preset_coarse = 4'(coarse_in);
    preset_fine   = 9'(fine_in);
    preset_delay  = 6'(delay_in);
    preset_m      = 6'(m_in);
    preset_gear   = 2'(gear_in);
    n             = 5'(n_in);
    ratio         = 2'(ratio_in);
    $display("cosim_logic: presets coarse %0d fine %0d delay %0d m %0d gear %0d n %0d ratio %0d",
             coarse_in, fine_in, delay_in, m_in, gear_in, n_in, ratio_in);
  end

  corvale_logic u_logic (
    .clk_ref      (ana_in[7]),
    .rst_n        (ana_in[6]),
    .up           (ana_in[5]),
    .dn           (ana_in[4]),
    .early        (ana_in[3]),
    .late         (ana_in[2]),
    .strobe       (ana_in[1]),
    .preset_coarse(preset_coarse),
    .preset_fine  (preset_fine),
    .preset_delay (preset_delay),
    .preset_m     (preset_m),
    .preset_gear  (preset_gear),
    .preset_load  (1'b1),
    .n            (n),
    .ratio        (ratio),
    .coarse       (coarse),
    .fine         (fine),
    .sel          (sel),
    .turn         (turn),
    .req          (req),
    .sample       (sample),
    .cal          (cal),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .gate         (gate),
    .restart      (restart),
    .nsel         (nsel),
    .ratio_out    (ratio_out),
    .gear         (gear)
  );

  assign sel_lo  = sel[31:0];
  assign turn_lo = turn[31:0];
  assign hi      = {sel[39:32], turn[39:32], coarse, fine, req, cal, sample};
  assign ctl     = {lock, loss_of_lock, gate, restart, nsel, ratio_out, gear};

endmodule
