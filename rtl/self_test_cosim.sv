// Locked loop with self-test for co-simulation
`timescale 1ps/1ps

module self_test_cosim (
    input  logic [30:0] din_high,
    input  logic [30:0] din_low,
    input  logic [13:0] port_in,
    output logic [15:0] dout,
    output logic [23:0] test_out
);

  logic ref_clk, div8_clk, rst_n;
  logic lock, lol;
  logic dcd_flag, reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic test_start, test_busy, test_done, test_pass, count_error;
  logic [7:0] test_window;
  logic [11:0] count;
  logic [7:0] status;

  assign ref_clk = din_high[30];
  assign div8_clk = din_high[28];
  assign rst_n = din_high[27];
  assign {dcd_flag, reg_we, reg_addr, reg_wdata} = port_in;

  // loop path exactly as the loop bench runs it
  loop_cosim loop (
      .din_high, .din_low, .dout
  );

  assign {lock, lol} = dout[15:14];

  // The deck holds the loop settings, so the gain and start-up registers
  // drive nothing here. Without a sequencer, the calibration, end-band and
  // operation bits of STATUS and the STATE register read zero. The deck's
  // port reaches addresses 0x0 to 0xf only.
  assign status = {lock, lol, 1'b0, test_pass, test_done, test_busy, 1'b0, 1'b0};

  regs registers (
      .ref_clk, .rst_n, .reg_addr({1'b0, reg_addr}), .reg_wdata, .reg_we, .reg_rdata,
      .test_start, .clear_lol(), .track_enable(), .calibrate_enable(), .dither_off(), .kp_mant(),
      .kp_shift(), .ki_mant(), .ki_shift(), .op_kp_mant(), .op_kp_shift(), .op_ki_mant(),
      .op_ki_shift(), .lock_window(), .fine_per_count(), .band_step(), .loop_gain(),
      .slip_step(), .test_window, .bias_wait(), .status, .band(dout[13:8]), .state(5'd0),
      .operate_gains('0), .acquire_gains('0), .ratio('0), .step_up('0), .step_down('0)
  );

  self_test test (
      .ref_clk, .div8_clk, .rst_n, .start(test_start), .window(test_window), .dcd_flag,
      .busy(test_busy), .test_done, .test_pass, .count_error, .count
  );

  assign test_out = {test_pass, test_done, test_busy, count_error, count, reg_rdata};

endmodule
