// Register file on the reference clock.
//
// CTRL, RATE and the three preset registers hold what firmware wrote, and
// COARSE, FINE and DELAY read back the running codes. A write that the block
// cannot take (odd N, N outside 10..16, ratio 3, a tap over 39, M outside
// 1..39 or an unmapped address) is refused: bad_write is set and the running
// setting kept. start is a one-cycle pulse one edge after the CTRL write, and
// fine_write one edge after a FINE write, once FINE holds the new code.

module corvale_regs (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        write_i,
  input  logic [2:0]  addr_i,
  input  logic [15:0] wdata_i,
  output logic [15:0] rdata_o,
  input  logic        lock_i,
  input  logic        loss_i,
  input  logic        cal_fail_i,
  input  logic [3:0]  state_i,
  input  logic [3:0]  coarse_i,
  input  logic [12:0] code_i,
  input  logic [5:0]  tap_i,
  input  logic [5:0]  m_i,
  output logic        enable_o,
  output logic        start_o,
  output logic        free_run_o,
  output logic        preset_o,
  output logic        freeze_o,
  output logic        fine_write_o,
  output logic [1:0]  nsel_o,
  output logic [1:0]  ratio_o,
  output logic        rate_change_o,
  output logic        loss_of_lock_o,
  output logic [3:0]  preset_coarse_o,
  output logic [12:0] preset_code_o,
  output logic [5:0]  preset_tap_o,
  output logic [5:0]  preset_m_o
);

  localparam logic [2:0] AddrCtrl   = 3'd0;
  localparam logic [2:0] AddrRate   = 3'd1;
  localparam logic [2:0] AddrStatus = 3'd2;
  localparam logic [2:0] AddrCoarse = 3'd3;
  localparam logic [2:0] AddrFine   = 3'd4;
  localparam logic [2:0] AddrDelay  = 3'd5;

  logic        enable_q, start_q, free_run_q, preset_q, freeze_q, fine_write_q;
  logic [4:0]  n_q;
  logic [1:0]  nsel_q;
  logic [1:0]  write_nsel;
  logic        unused_wdata;
  logic [1:0]  ratio_q;
  logic        rate_change_q;
  logic        loss_q, bad_write_q;
  logic [3:0]  coarse_q;
  logic [12:0] code_q;
  logic [5:0]  tap_q, m_q;

  logic [4:0]  write_n;
  logic [1:0]  write_ratio;
  logic [5:0]  write_tap, write_m;
  logic        rate_ok, delay_ok, refused;

  assign write_n     = wdata_i[4:0];
  assign write_ratio = wdata_i[9:8];
  assign unused_wdata = ^wdata_i[15:14];

  // nsel = N/2 - 5, which for even N from 10 to 16 is N[2:1] - 1 modulo 4
  assign write_nsel  = write_n[2:1] - 2'd1;
  assign write_tap   = wdata_i[5:0];
  assign write_m     = wdata_i[13:8];

  assign rate_ok  = !write_n[0] && write_n >= 5'd10 && write_n <= 5'd16 && write_ratio != 2'd3;
  assign delay_ok = write_tap <= 6'd39 && write_m != '0 && write_m <= 6'd39;

  always_comb begin
    refused = 1'b0;
    if (write_i) begin
      case (addr_i)
        AddrCtrl, AddrStatus, AddrCoarse, AddrFine: refused = 1'b0;
        AddrRate:                                   refused = !rate_ok;
        AddrDelay:                                  refused = !delay_ok;
        default:                                    refused = 1'b1;
      endcase
    end
  end

  // The preset codes reset with every switched capacitor of the DCO out, so a
  // preset only switches capacitors in. A capacitor switched out leaves its
  // bottom plate floating, and the ring then takes nanoseconds to settle.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q      <= 1'b0;
      start_q       <= 1'b0;
      free_run_q    <= 1'b0;
      preset_q      <= 1'b0;
      freeze_q      <= 1'b0;
      fine_write_q  <= 1'b0;
      n_q           <= 5'd16;
      nsel_q        <= 2'd3;
      ratio_q       <= 2'd0;
      rate_change_q <= 1'b0;
      loss_q        <= 1'b0;
      bad_write_q   <= 1'b0;
      coarse_q      <= 4'd0;
      code_q        <= 13'd0;
      tap_q         <= 6'd0;
      m_q           <= 6'd20;
    end else begin
      start_q       <= write_i && addr_i == AddrCtrl && wdata_i[1] && wdata_i[0];
      rate_change_q <= write_i && addr_i == AddrRate && rate_ok && enable_q;
      fine_write_q  <= write_i && addr_i == AddrFine;

      if (write_i && addr_i == AddrCtrl) begin
        enable_q   <= wdata_i[0];
        free_run_q <= wdata_i[2];
        preset_q   <= wdata_i[3];
        freeze_q   <= wdata_i[4];
      end

      if (write_i && addr_i == AddrRate && rate_ok) begin
        n_q     <= write_n;
        nsel_q  <= write_nsel;
        ratio_q <= write_ratio;
      end

      if (write_i && addr_i == AddrCoarse) begin
        coarse_q <= wdata_i[3:0];
      end

      if (write_i && addr_i == AddrFine) begin
        code_q <= wdata_i[12:0];
      end

      if (write_i && addr_i == AddrDelay && delay_ok) begin
        tap_q <= write_tap;
        m_q   <= write_m;
      end

      // Sticky bits: set wins over a clear in the same cycle
      if (loss_i) begin
        loss_q <= 1'b1;
      end else if (write_i && addr_i == AddrStatus && wdata_i[1]) begin
        loss_q <= 1'b0;
      end

      if (refused) begin
        bad_write_q <= 1'b1;
      end else if (write_i && addr_i == AddrStatus && wdata_i[3]) begin
        bad_write_q <= 1'b0;
      end
    end
  end

  // Read port
  always_comb begin
    case (addr_i)
      AddrCtrl:   rdata_o = {11'd0, freeze_q, preset_q, free_run_q, 1'b0, enable_q};
      AddrRate:   rdata_o = {6'd0, ratio_q, 3'd0, n_q};
      AddrStatus: rdata_o = {8'd0, state_i, bad_write_q, cal_fail_i, loss_q, lock_i};
      AddrCoarse: rdata_o = {12'd0, coarse_i};
      AddrFine:   rdata_o = {3'd0, code_i};
      AddrDelay:  rdata_o = {2'd0, m_i, 2'd0, tap_i};
      default:    rdata_o = '0;
    endcase
  end

  assign enable_o        = enable_q;
  assign start_o         = start_q;
  assign free_run_o      = free_run_q;
  assign preset_o        = preset_q;
  assign freeze_o        = freeze_q;
  assign fine_write_o    = fine_write_q;
  assign nsel_o          = nsel_q;
  assign ratio_o         = ratio_q;
  assign rate_change_o   = rate_change_q;
  assign loss_of_lock_o  = loss_q;
  assign preset_coarse_o = coarse_q;
  assign preset_code_o   = code_q;
  assign preset_tap_o    = tap_q;
  assign preset_m_o      = m_q;

endmodule
