// Register block testbench
`timescale 1ps/1ps

module regs_tb;

  localparam real PERIOD = 4000.0;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic [4:0] reg_addr = 5'h00;
  logic [7:0] reg_wdata = 8'h00;
  logic reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic test_start, clear_lol, track_enable, calibrate_enable, dither_off;
  logic [5:0] kp_mant, ki_mant, slip_step;
  logic [3:0] kp_shift, ki_shift;
  logic [5:0] op_kp_mant, op_ki_mant;
  logic [3:0] op_kp_shift, op_ki_shift;
  logic [19:0] operate_gains = {6'd44, 4'd7, 6'd59, 4'd12};
  logic [19:0] acquire_gains = {6'd39, 4'd6, 6'd40, 4'd11};
  logic [12:0] ratio = 13'h144d;
  logic [7:0] step_up = 8'd84;
  logic [7:0] step_down = 8'd87;
  logic [7:0] lock_window, fine_per_count, loop_gain, test_window, bias_wait;
  logic [6:0] band_step;
  logic [7:0] status = 8'ha5;
  logic [5:0] band = 6'd41;
  logic [4:0] state = 5'd19;

  int passed = 0;
  int failed = 0;
  int starts = 0;
  int clears = 0;

  // writable addresses with their reset values, lowest and highest legal
  // values, and one refused value
  localparam int WRITABLE = 16;
  int address[WRITABLE]     = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 16, 17, 18, 19};
  int reset_value[WRITABLE] = '{8'h06, 36, 6, 37, 10, 32, 125, 85, 85, 8, 64, 25, 41, 7, 55, 12};
  int lowest[WRITABLE]      = '{0, 1, 0, 1, 0, 8, 16, 8, 16, 0, 1, 4, 1, 0, 1, 0};
  int highest[WRITABLE]     = '{8'h1f, 63, 15, 63, 15, 255, 255, 96, 255, 63, 255, 255, 63, 15, 63, 15};
  int refused[WRITABLE]     = '{8'h20, 0, 16, 64, 16, 7, 15, 97, 15, 64, 0, 3, 0, 16, 64, 16};

  // read-only addresses from 0x14 on and what they show of the inputs
  int shown[12] = '{44, 7, 59, 12, 39, 6, 40, 11, 8'h4d, 8'h14, 84, 87};

  regs dut (.*);

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  always @(posedge ref_clk) begin
    if (test_start) starts++;
    if (clear_lol) clears++;
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  task automatic write(input int addr, input int value);
    @(negedge ref_clk);
    reg_addr = 5'(addr);
    reg_wdata = 8'(value);
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read(input int addr, output int value);
    @(negedge ref_clk);
    reg_addr = 5'(addr);
    @(negedge ref_clk);
    value = reg_rdata;
  endtask

  // the read-back of CONTROL shows the two enables and the dither switch only
  function automatic int control_view(input int value);
    return value & 8'h16;
  endfunction

  int value, refusals;

  initial begin
    $display("regs_tb: reset");
    #1 rst_n = 1'b0;
    #100;
    check((^{reg_rdata, test_start, clear_lol, track_enable, calibrate_enable, kp_mant, kp_shift,
             ki_mant, ki_shift, lock_window, fine_per_count, band_step, loop_gain, slip_step,
             test_window, bias_wait}) !== 1'bx, "outputs unknown in reset");
    repeat (3) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);

    $display("regs_tb: reset values");
    for (int i = 0; i < WRITABLE; i++) begin
      read(address[i], value);
      check(value == (i == 0 ? control_view(reset_value[i]) : reset_value[i]),
            $sformatf("address %0d reads %0d after reset", address[i], value));
    end
    check(kp_mant == 36 && kp_shift == 6 && ki_mant == 37 && ki_shift == 10 && lock_window == 32
          && test_window == 64 && track_enable && calibrate_enable && op_kp_mant == 41
          && op_kp_shift == 7 && op_ki_mant == 55 && op_ki_shift == 12, "reset outputs wrong");

    $display("regs_tb: legal writes at both ends of each range");
    for (int i = 1; i < WRITABLE; i++) begin
      write(address[i], lowest[i]);
      read(address[i], value);
      check(value == lowest[i], $sformatf("address %0d keeps %0d for lowest %0d", address[i], value,
                                          lowest[i]));
      write(address[i], highest[i]);
      read(address[i], value);
      check(value == highest[i], $sformatf("address %0d keeps %0d for highest %0d", address[i], value,
                                           highest[i]));
    end

    $display("regs_tb: refused writes leave every register as it was");
    for (int i = 1; i < WRITABLE; i++) write(address[i], reset_value[i]);
    for (int i = 1; i < WRITABLE; i++) begin
      write(address[i], refused[i]);
      for (int j = 1; j < WRITABLE; j++) begin
        read(address[j], value);
        check(value == reset_value[j], $sformatf("refused write to %0d changed %0d to %0d",
                                                 address[i], address[j], value));
      end
    end
    write(0, refused[0]);
    read(0, value);
    check(value == control_view(reset_value[0]), "refused control write changed it");
    for (int a = 12; a < 16; a++) write(a, 8'h3c);
    for (int a = 20; a < 32; a++) write(a, 8'h01);
    for (int a = 20; a < 32; a++) begin
      read(a, value);
      check(value == shown[a - 20], $sformatf("address %0d reads %0d, not %0d", a, value, shown[a - 20]));
    end
    read(15, refusals);
    check(refusals == 32, $sformatf("%0d refusals counted, expected 32", refusals));
    read(12, value);
    check(value == 8'ha5, "status not read through");
    read(13, value);
    check(value == 41, "band not read through");
    read(14, value);
    check(value == 19, "state not read through");

    $display("regs_tb: control pulses and enables");
    write(0, 8'h09);
    repeat (2) @(posedge ref_clk);
    check(starts == 1 && clears == 1, $sformatf("%0d starts and %0d clears for one write", starts, clears));
    check(!track_enable && !calibrate_enable, "enables not cleared");
    read(0, value);
    check(value == 0, "control pulses read back");
    write(0, 8'h06);
    check(track_enable && calibrate_enable, "enables not set");
    check(!dither_off, "dither off after a write of 06");
    write(0, 8'h16);
    check(dither_off && track_enable, "dither not switched off by bit 4");
    read(0, value);
    check(value == 8'h16, $sformatf("control read back %h, not 16", value));
    write(0, 8'h06);
    check(starts == 1 && clears == 1, "pulse repeated");

    $display("regs_tb: reset in operation");
    write(1, 20);
    rst_n = 1'b0;
    #10;
    check(kp_mant == 36 && reg_rdata == 0, "reset does not restore the defaults");

    $display("regs_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "regs_tb failed");
    $finish;
  end

endmodule
