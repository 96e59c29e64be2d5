// d_cosim wrapper of corvale_logic for ngspice through Verilator (vlnggen).
//
// Ports stay at 32 bits or fewer because the shim tests bits with (1 << i).
// The presets come from corvale_presets.txt in the simulator's working folder,
// one line "coarse fine delay m gear n ratio fraction" in decimal (the fine code's
// fraction in 1/16 LSB), and the wrapper writes them through the register port on a
// boot clock, ten pulses on ana_in[0] that are ORed into the reference before it starts. The last pulse
// writes CTRL with enable, start and preset, so the first reference edge is the
// first edge after start. An optional corvale_writes.txt in the same folder
// holds up to four more writes, one line "edge addr data" each in decimal, and
// the register port takes each on that reference edge, counted from 0 at the
// first reference edge.
//
// The generated outputs.h lists ctl, sel_lo, turn_lo, hi, since the 14-bit
// port comes ahead of the 32-bit ones. A d_cosim node list takes the ports in
// that order, each most significant bit first:
//   inputs  [ref_clk rst_n up dn early late strobe fb_clk boot]
//   outputs [ctl[13:0] sel_lo[31:0] turn_lo[31:0] hi[31:0]]
//     ctl = lock loss_of_lock gate restart nsel[1] nsel[0] ratio[1] ratio[0]
//           gear[2] gear[1] gear[0] dco_en div_rst cal_fail
//     hi  = sel[39:32] turn[39:32] coarse[3:0] fine[8:0] req cal sample

`timescale 1ps / 1fs

module cosim_logic (
  input  logic [8:0]  ana_in,
  output logic [31:0] sel_lo,
  output logic [31:0] turn_lo,
  output logic [31:0] hi,
  output logic [13:0] ctl
);

  localparam int BootPulses = 10;
  localparam int PresetGear = 3;
  localparam int ScriptSize = 4;

  logic        ref_clk, rst_n, fb_clk, boot, clk;
  logic        write;
  logic [2:0]  addr;
  logic [15:0] wdata, rdata;
  logic [4:0]  boot_count_q;
  logic [7:0]  ref_count_q;

  int          script_count;
  int          script_edge[ScriptSize];
  int          script_addr[ScriptSize];
  int          script_data[ScriptSize];

  logic [3:0]  preset_coarse;
  logic [8:0]  preset_fine;
  logic [3:0]  preset_fraction;
  logic [5:0]  preset_delay;
  logic [5:0]  preset_m;
  logic [4:0]  n;
  logic [1:0]  ratio;

  logic [3:0]  coarse;
  logic [8:0]  fine;
  logic [39:0] sel, turn;
  logic        req, sample, cal, lock, loss_of_lock, gate, restart;
  logic        dco_en, div_rst, cal_fail;
  logic [1:0]  nsel, ratio_out;
  logic [2:0]  gear;
  logic        unused_rdata;

  assign ref_clk = ana_in[8];
  assign rst_n   = ana_in[7];
  assign fb_clk  = ana_in[1];
  assign boot    = ana_in[0];
  assign clk     = ref_clk | boot;

  // Presets file
  // A missing or short file stops the run, so a deck never runs on defaults.
  initial begin
    int fd, count;
    int coarse_in, fine_in, delay_in, m_in, gear_in, n_in, ratio_in, fraction_in;

    fd = $fopen("corvale_presets.txt", "r");
    if (fd == 0) begin
      $display("cosim_logic: cannot open corvale_presets.txt in the working folder");
      $fatal(1, "cosim_logic: presets file missing");
    end

    count = $fscanf(fd, "%d %d %d %d %d %d %d %d", coarse_in, fine_in, delay_in, m_in, gear_in,
                    n_in, ratio_in, fraction_in);
    $fclose(fd);
    if (count != 8) begin
      $display("cosim_logic: corvale_presets.txt must hold coarse fine delay m gear n ratio fraction");
      $fatal(1, "cosim_logic: presets file unreadable");
    end

    // A preset start always runs in gear index 3 (1 LSB), so the file must say so
    if (coarse_in < 0 || coarse_in > 15 || fine_in < 0 || fine_in > 511 || delay_in < 0 ||
        delay_in > 39 || m_in < 1 || m_in > 39 || gear_in != PresetGear || n_in < 10 ||
        n_in > 16 || n_in % 2 != 0 || ratio_in < 0 || ratio_in > 2 || fraction_in < 0 ||
        fraction_in > 15) begin
      $display("cosim_logic: preset out of range: %0d %0d %0d %0d %0d %0d %0d %0d", coarse_in,
               fine_in, delay_in, m_in, gear_in, n_in, ratio_in, fraction_in);
      $fatal(1, "cosim_logic: presets out of range");
    end

    preset_coarse = 4'(coarse_in);
    preset_fine   = 9'(fine_in);
    preset_fraction = 4'(fraction_in);
    preset_delay  = 6'(delay_in);
    preset_m      = 6'(m_in);
    n             = 5'(n_in);
    ratio         = 2'(ratio_in);
    $display("cosim_logic: presets coarse %0d fine %0d fraction %0d delay %0d m %0d gear %0d n %0d ratio %0d",
             coarse_in, fine_in, fraction_in, delay_in, m_in, gear_in, n_in, ratio_in);
  end

  // Scripted writes
  // Edges must rise from line to line and fit the edge counter, and a line that
  // does not read as three numbers stops the run.
  initial begin
    int fd, count, edge_in, addr_in, data_in, last_edge;

    script_count = 0;
    last_edge = -1;
    for (int i = 0; i < ScriptSize; i++) begin
      script_edge[i] = 0;
      script_addr[i] = 0;
      script_data[i] = 0;
    end
    fd = $fopen("corvale_writes.txt", "r");
    if (fd != 0) begin
      while (!$feof(fd)) begin
        count = $fscanf(fd, "%d %d %d\n", edge_in, addr_in, data_in);
        if (count == -1) break;
        if (count != 3 || script_count == ScriptSize || edge_in <= last_edge || edge_in > 254 ||
            addr_in < 0 || addr_in > 7 || data_in < 0 || data_in > 65535) begin
          $display("cosim_logic: corvale_writes.txt line %0d is not a rising edge, address and data",
                   script_count + 1);
          $fatal(1, "cosim_logic: scripted writes unreadable");
        end
        script_edge[script_count] = edge_in;
        script_addr[script_count] = addr_in;
        script_data[script_count] = data_in;
        $display("cosim_logic: write %0d to address %0d on reference edge %0d", data_in, addr_in,
                 edge_in);
        last_edge = edge_in;
        script_count++;
      end
      $fclose(fd);
    end
  end

  // Boot writes
  // Edges 1 and 2 release the logic's reset. DELAY goes first, because the tap
  // needs a strobe round trip, then COARSE and FINE, and CTRL.enable once the
  // codes are in place, so that a DCO on dco_en starts on them. CTRL.start goes
  // on the last edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      boot_count_q <= '0;
      ref_count_q  <= '0;
    end else if (boot_count_q != 5'(BootPulses)) begin
      boot_count_q <= boot_count_q + 5'd1;
    end else if (ref_count_q != '1) begin
      ref_count_q <= ref_count_q + 8'd1;
    end
  end

  always_comb begin
    write = 1'b1;
    addr  = 3'd0;
    wdata = '0;
    case (boot_count_q)
      5'd2: begin
        addr  = 3'd5;
        wdata = {2'd0, preset_m, 2'd0, preset_delay};
      end
      5'd3: begin
        addr  = 3'd3;
        wdata = {12'd0, preset_coarse};
      end
      5'd4: begin
        addr  = 3'd4;
        wdata = {3'd0, preset_fine, preset_fraction};
      end
      5'd5: begin
        addr  = 3'd0;
        wdata = 16'h0001;
      end
      5'd6: begin
        addr  = 3'd1;
        wdata = {6'd0, ratio, 3'd0, n};
      end
      5'd9: begin
        addr  = 3'd0;
        wdata = 16'h000b;
      end
      default: write = 1'b0;
    endcase

    if (boot_count_q == 5'(BootPulses)) begin
      for (int i = 0; i < ScriptSize; i++) begin
        if (i < script_count && int'(ref_count_q) == script_edge[i]) begin
          write = 1'b1;
          addr  = 3'(script_addr[i]);
          wdata = 16'(script_data[i]);
        end
      end
    end
  end

  // Boot clock checks
  // A reference edge before the boot writes end, or a boot pulse after them,
  // would shift every restart and gate edge, so either stops the run. The checks
  // read rst_n as data, which is fine in a model.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge ref_clk) begin
    if (rst_n && boot_count_q != 5'(BootPulses)) begin
      $display("cosim_logic: reference edge after %0d of %0d boot pulses", boot_count_q,
               BootPulses);
      $fatal(1, "cosim_logic: reference started before the register writes ended");
    end
  end

  always_ff @(posedge boot) begin
    if (rst_n && boot_count_q == 5'(BootPulses)) begin
      $fatal(1, "cosim_logic: more than ten boot pulses");
    end
  end
  /* verilator lint_on SYNCASYNCNET */

  corvale_logic u_logic (
    .clk_ref     (clk),
    .rst_n       (rst_n),
    .fb_clk      (fb_clk),
    .up          (ana_in[6]),
    .dn          (ana_in[5]),
    .early       (ana_in[4]),
    .late        (ana_in[3]),
    .strobe      (ana_in[2]),
    .reg_write   (write),
    .reg_addr    (addr),
    .reg_wdata   (wdata),
    .reg_rdata   (rdata),
    .dco_en      (dco_en),
    .coarse      (coarse),
    .fine        (fine),
    .sel         (sel),
    .turn        (turn),
    .req         (req),
    .sample      (sample),
    .cal         (cal),
    .nsel        (nsel),
    .ratio_out   (ratio_out),
    .div_rst     (div_rst),
    .restart     (restart),
    .gate        (gate),
    .lock        (lock),
    .loss_of_lock(loss_of_lock),
    .cal_fail    (cal_fail),
    .gear        (gear)
  );

  assign unused_rdata = ^rdata;
  assign sel_lo       = sel[31:0];
  assign turn_lo      = turn[31:0];
  assign hi           = {sel[39:32], turn[39:32], coarse, fine, req, cal, sample};
  assign ctl          = {lock, loss_of_lock, gate, restart, nsel, ratio_out, gear, dco_en, div_rst,
                         cal_fail};

endmodule
