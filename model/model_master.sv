// Register writes and events of a scripted run, each waiting on a time or on the lock flag
`timescale 1ps / 1fs

module model_master #(
  parameter int Steps = 16
) (
  input  logic        clk_ref,
  input  logic        lock,
  input  int          count,
  input  int          wait_kind[Steps],
  input  real         wait_ns[Steps],
  input  int          action[Steps],
  input  int          address[Steps],
  input  int          data[Steps],
  output logic        reg_write,
  output logic [2:0]  reg_addr,
  output logic [15:0] reg_wdata,
  output logic        disturb,
  output logic        mark,
  output logic        finish,
  output logic        done,
  output int          taken
);

  // Waits
  localparam int At = 0;
  localparam int After = 1;
  localparam int Locked = 2;

  // Actions
  localparam int Write = 0;
  localparam int Disturb = 1;
  localparam int Finish = 2;
  localparam int Mark = 3;

  real locked_since = -1.0;
  real last_step = 0.0;

  initial begin
    reg_write = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    disturb   = 1'b0;
    mark      = 1'b0;
    finish    = 1'b0;
    done      = 1'b0;
    taken     = 0;
  end

  always @(posedge clk_ref) begin : step
    real now_ns, held_ns;
    logic ready;

    now_ns = $realtime / 1000.0;
    if (!lock) locked_since = -1.0;
    else if (locked_since < 0.0) locked_since = now_ns;
    // Lock counts only from the last step on, since it can stay up for a few cycles after
    // a restarting write
    held_ns = (locked_since < 0.0) ? -1.0 : now_ns - ((locked_since > last_step) ? locked_since : last_step);

    // done follows finish by a cycle, so that the trace records the finish before the run stops
    reg_write <= 1'b0;
    mark      <= 1'b0;
    done      <= finish;
    if (taken < count && !finish) begin
      case (wait_kind[taken])
        At:      ready = now_ns >= wait_ns[taken];
        After:   ready = now_ns - last_step >= wait_ns[taken];
        Locked:  ready = held_ns >= wait_ns[taken];
        default: ready = 1'b0;
      endcase
      if (ready) begin
        case (action[taken])
          Write: begin
            reg_write <= 1'b1;
            reg_addr  <= 3'(address[taken]);
            reg_wdata <= 16'(data[taken]);
          end
          Disturb: disturb <= !disturb;
          Mark:    mark <= 1'b1;
          default: finish <= 1'b1;
        endcase
        last_step = now_ns;
        taken++;
      end
    end
  end

endmodule
