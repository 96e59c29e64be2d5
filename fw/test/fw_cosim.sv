// d_cosim wrapper of the firmware master and the register-file fake, for ngspice.
// One input vector and one output vector, since vlnggen reorders ports:
//   inputs  [clk_ref rst_n]
//   outputs [fw_done rate_write fw_step[3:0] fw_failures[7:0]]
`timescale 1ps / 1fs

module fw_cosim (
  input  logic [1:0]  ana_in,
  output logic [13:0] fw_out
);

`ifdef CORVALE_SHORT_LINE
  localparam bit SHORT_LINE = 1'b1;
`else
  localparam bit SHORT_LINE = 1'b0;
`endif

  logic        reg_write, rate_write, fw_done;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic [7:0]  fw_failures;
  logic [3:0]  fw_step;

  corvale_fw_master #(.TIMEOUT(200)) u_master (
    .clk_ref(ana_in[1]), .rst_n(ana_in[0]), .reg_rdata, .reg_write, .reg_addr, .reg_wdata,
    .fw_done, .fw_failures, .fw_step, .rate_write
  );

  corvale_regs_fake #(.SHORT_LINE(SHORT_LINE)) u_regs (
    .clk_ref(ana_in[1]), .rst_n(ana_in[0]), .lock_cycles(16'd40), .reg_write, .reg_addr,
    .reg_wdata, .reg_rdata
  );

  assign fw_out = {fw_done, rate_write, fw_step, fw_failures};

endmodule
