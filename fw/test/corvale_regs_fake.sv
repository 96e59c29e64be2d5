// Register-file fake for the firmware master testbench. It locks lock_cycles
// reference cycles after each restarting write (start, or a good RATE write while
// enabled), or flags cal_fail instead when SHORT_LINE is set. Lock and cal_fail keep
// their old values for FLAG_LAG cycles after the write, as a pipelined logic might.

`timescale 1ps / 1fs

module corvale_regs_fake #(
  parameter int unsigned FLAG_LAG = 2,
  parameter bit SHORT_LINE = 1'b0
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [15:0] lock_cycles,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata
);

  localparam logic [2:0] CTRL = 3'h0, RATE = 3'h1, STATUS = 3'h2, COARSE = 3'h3, FINE = 3'h4,
                         DELAY = 3'h5;

  typedef enum logic [3:0] {IDLE = 4'd0, PENDING = 4'd1, SEARCH = 4'd2, LOCKED = 4'd3,
                            FAILED = 4'd4} state_t;

  state_t      state_q;
  logic [3:0]  ctrl_q;
  logic [4:0]  n_q;
  logic [1:0]  ratio_q;
  logic        lock_q, loss_of_lock_q, cal_fail_q, bad_write_q;
  logic [15:0] coarse_q, fine_q, delay_q;
  int unsigned count_q;

  logic [4:0] write_n;
  logic [1:0] write_ratio;
  logic       rate_good, restart;

  assign write_n     = reg_wdata[4:0];
  assign write_ratio = reg_wdata[9:8];
  assign rate_good   = !write_n[0] && write_n >= 5'd10 && write_n <= 5'd16 && write_ratio != 2'd3;
  assign restart     = reg_write && ((reg_addr == CTRL && reg_wdata[0] && reg_wdata[1]) ||
                                     (reg_addr == RATE && rate_good && ctrl_q[0]));

  // Read port
  always_comb begin
    case (reg_addr)
      CTRL:    reg_rdata = {12'd0, ctrl_q};
      RATE:    reg_rdata = {6'd0, ratio_q, 3'd0, n_q};
      STATUS:  reg_rdata = {8'd0, 4'(state_q), bad_write_q, cal_fail_q, loss_of_lock_q, lock_q};
      COARSE:  reg_rdata = coarse_q;
      FINE:    reg_rdata = fine_q;
      DELAY:   reg_rdata = delay_q;
      default: reg_rdata = 16'd0;
    endcase
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state_q        <= IDLE;
      ctrl_q         <= 4'd0;
      n_q            <= 5'd16;
      ratio_q        <= 2'd0;
      lock_q         <= 1'b0;
      loss_of_lock_q <= 1'b0;
      cal_fail_q     <= 1'b0;
      bad_write_q    <= 1'b0;
      coarse_q       <= 16'd0;
      fine_q         <= 16'd0;
      delay_q        <= 16'd0;
      count_q        <= 0;
    end else begin
      // Loop progress
      case (state_q)
        PENDING: begin
          if (count_q <= 1) begin
            state_q    <= SEARCH;
            lock_q     <= 1'b0;
            cal_fail_q <= 1'b0;
            count_q    <= 32'(lock_cycles) - FLAG_LAG;
          end else begin
            count_q <= count_q - 1;
          end
        end
        SEARCH: begin
          if (count_q <= 1) begin
            state_q    <= SHORT_LINE ? FAILED : LOCKED;
            lock_q     <= !SHORT_LINE;
            cal_fail_q <= SHORT_LINE;
          end else begin
            count_q <= count_q - 1;
          end
        end
        default: ;
      endcase

      // Register writes
      if (reg_write) begin
        case (reg_addr)
          CTRL: begin
            ctrl_q <= {reg_wdata[3:2], 1'b0, reg_wdata[0]};
            if (!reg_wdata[0]) begin
              state_q <= IDLE;
              lock_q  <= 1'b0;
            end
          end
          RATE: begin
            if (rate_good) begin
              n_q     <= write_n;
              ratio_q <= write_ratio;
            end else begin
              bad_write_q <= 1'b1;
            end
          end
          STATUS: begin
            if (reg_wdata[1]) loss_of_lock_q <= 1'b0;
            if (reg_wdata[3]) bad_write_q <= 1'b0;
          end
          COARSE: coarse_q <= reg_wdata;
          FINE:   fine_q <= reg_wdata;
          DELAY:  delay_q <= reg_wdata;
          default: ;
        endcase
      end

      // Restart, with the flags held for FLAG_LAG cycles
      if (restart) begin
        if (FLAG_LAG == 0) begin
          state_q    <= SEARCH;
          lock_q     <= 1'b0;
          cal_fail_q <= 1'b0;
          count_q    <= 32'(lock_cycles);
        end else begin
          state_q <= PENDING;
          count_q <= FLAG_LAG;
        end
      end
    end
  end

endmodule
