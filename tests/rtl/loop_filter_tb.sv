// Loop filter testbench
`timescale 1ps/1ps

module loop_filter_tb;

  localparam real PERIOD = 3333.0;
  localparam real UNIT = 65536.0;
  localparam real TOP = 256.0 - 1.0 / 65536.0;

  logic fb_clk = 1'b0;
  logic rst_n = 1'b1;
  logic running = 1'b0;
  logic [15:0] tdc = 16'h00ff;
  logic [5:0] kp_mant = 6'd40;
  logic [3:0] kp_shift = 4'd6;
  logic [5:0] ki_mant = 6'd3;
  logic [3:0] ki_shift = 4'd5;
  logic [7:0] preset_fine = 8'd100;
  logic hold = 1'b0;
  logic boost = 1'b0;
  logic gear = 1'b0;
  logic dither = 1'b0;
  logic [5:0] slip_step = 6'd0;
  logic signed [24:0] offset = 25'sd0;
  logic load = 1'b0;
  logic pull_in = 1'b0;
  logic [23:0] load_value = 24'd0;
  logic signed [24:0] shift = 25'sd0;
  logic carry = 1'b0;
  logic [7:0] stepped;
  logic [23:0] integral;
  logic [23:0] level;
  logic signed [5:0] error;
  int passed = 0;
  int failed = 0;
  real model;
  logic [23:0] previous;
  int above, below;

  loop_filter dut (.*);

  always #(PERIOD / 2) if (running) fb_clk = ~fb_clk;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  function automatic real clamp(input real value);
    if (value < 0.0) return 0.0;
    if (value > TOP) return TOP;
    return value;
  endfunction

  function automatic logic [15:0] thermometer(input int count);
    return 16'((32'd1 << count) - 1);
  endfunction

  // The stepped code must be the level's whole part plus the modulator's
  // carry, held at 255.
  task automatic check_stepped(input string where);
    logic [7:0] whole;
    whole = level[23:16];
    carry = 1'b0;
    #1;
    check(stepped == whole, $sformatf("%s: stepped %0d without a carry, whole part %0d", where, stepped, whole));
    carry = 1'b1;
    #1;
    check(stepped == (whole == 8'hff ? whole : whole + 8'd1),
          $sformatf("%s: stepped %0d with a carry, whole part %0d", where, stepped, whole));
    carry = 1'b0;
  endtask

  // Apply one code after the rising edge, then compare the level after the
  // falling edge with a real-valued model of the PI filter.
  task automatic step(input logic [15:0] code);
    real kp, ki, e, expected;
    @(posedge fb_clk);
    #500 tdc = code;
    @(negedge fb_clk);
    #10;
    kp = kp_mant * 2.0 ** (-real'(kp_shift));
    ki = ki_mant * 2.0 ** (-real'(ki_shift));
    e = $countones(code) - 8;
    model = clamp(model + ki * e);
    expected = clamp(model + kp * e);
    check(error == $countones(code) - 8, $sformatf("error %0d for code %h", error, code));
    check(level / UNIT == expected,
          $sformatf("level %f, expected %f, code %h", level / UNIT, expected, code));
  endtask

  // apply a code after the rising edge and look after the falling edge
  task automatic edge_with(input logic [15:0] code);
    @(posedge fb_clk);
    #500 tdc = code;
    @(negedge fb_clk);
    #10;
  endtask

  initial begin
    $display("loop_filter_tb: reset without a clock");
    #1 rst_n = 1'b0;
    #100;
    check((^{level, error}) !== 1'bx, "outputs unknown in reset");
    check(level == {preset_fine, 16'h0}, "level is not the preset in reset");
    check(error == 0, "error is not zero in reset");
    check_stepped("preset");

    $display("loop_filter_tb: release and load the preset");
    running = 1'b1;
    repeat (3) @(negedge fb_clk);
    #300 rst_n = 1'b1;
    wait (dut.primed);
    model = preset_fine;
    #10;
    check(level == {preset_fine, 16'h0}, "level is not the preset after release");

    $display("loop_filter_tb: proportional and integral paths");
    step(thermometer(14));
    step(thermometer(10));
    step(thermometer(3));
    step(thermometer(8));
    step(16'b0000_0000_1011_0111);
    step(thermometer(16));
    step(thermometer(0));
    repeat (5) step(thermometer(9));
    check_stepped("inside the range");

    // change gains only after a zero error, which leaves nothing pending
    step(thermometer(8));
    kp_mant = 6'd63;
    kp_shift = 4'd0;
    ki_mant = 6'd1;
    ki_shift = 4'd15;
    repeat (3) step(thermometer(7));
    step(thermometer(8));

    $display("loop_filter_tb: saturation at both ends");
    ki_mant = 6'd63;
    ki_shift = 4'd0;
    repeat (3) step(thermometer(16));
    check(level == 24'hffffff, "level does not hold at the top");
    step(thermometer(16));
    check(level == 24'hffffff, "level wrapped past the top");
    check_stepped("above the top");
    repeat (3) step(thermometer(0));
    check(level == 24'h0, "level does not hold at zero");
    step(thermometer(0));
    check(level == 24'h0, "level wrapped below zero");
    check_stepped("below zero");

    $display("loop_filter_tb: load, hold and offset");
    kp_mant = 6'd40;
    kp_shift = 4'd6;
    ki_mant = 6'd3;
    ki_shift = 4'd5;
    load = 1'b1;
    load_value = {8'd90, 16'h8000};
    edge_with(thermometer(8));
    load = 1'b0;
    check(integral == {8'd90, 16'h8000}, "load not taken");
    hold = 1'b1;
    offset = 25'sd3 <<< 16;
    edge_with(thermometer(13));
    check(level == {8'd93, 16'h8000}, $sformatf("held level %h is not the integrator plus offset", level));
    edge_with(thermometer(8));
    check(integral == {8'd90, 16'h8000}, $sformatf("hold moved the integrator to %h", integral));
    hold = 1'b0;
    offset = 25'sd0;

    // The level answers a new code at once, the integrator one edge later.
    $display("loop_filter_tb: raised gains only at a span end");
    boost = 1'b1;
    edge_with(thermometer(12));
    check(level == {8'd90, 16'h8000} + 24'(4 * 3 * 2048) + 24'(4 * 40 * 1024),
          $sformatf("boost acted inside the span: %h", level));
    edge_with(thermometer(16));
    check(integral == {8'd90, 16'h8000} + 24'(4 * 3 * 2048), "integrator missed the error of 4");
    check(level == integral + 24'(4 * 8 * 3 * 2048) + 24'(2 * 8 * 40 * 1024),
          $sformatf("boost did not double the proportional and quadruple the integral gain at the span end: %h", level));
    boost = 1'b0;
    edge_with(thermometer(8));

    $display("loop_filter_tb: cycle-slip step");
    slip_step = 6'd5;
    ki_mant = 6'd1;
    ki_shift = 4'd15;
    load = 1'b1;
    load_value = {8'd100, 16'h0};
    edge_with(thermometer(16));
    load = 1'b0;
    edge_with(thermometer(0));
    check(level == {8'd105, 16'h0} - 24'(8 * 40 * 1024),
          $sformatf("slip from the top end did not step up: %h", level));
    edge_with(thermometer(16));
    check(level == {8'd105, 16'h0} + 24'(8 * 2) - {8'd5, 16'h0} + 24'(8 * 40 * 1024),
          $sformatf("slip from the bottom end did not step down: %h", level));
    edge_with(thermometer(8));
    slip_step = 6'd0;

    $display("loop_filter_tb: shift by a band step");
    edge_with(thermometer(8));
    previous = integral;
    shift = -(25'sd37 <<< 16);
    edge_with(thermometer(8));
    shift = 25'sd0;
    check(integral == previous - {8'd37, 16'h0}, $sformatf("shift not applied: %h", integral));

    $display("loop_filter_tb: dither of the error, 4 cycles at +2 LSB and 4 at -2 LSB");
    kp_mant = 6'd40;
    kp_shift = 4'd6;
    ki_mant = 6'd3;
    ki_shift = 4'd5;
    load = 1'b1;
    load_value = {8'd120, 16'h0};
    edge_with(thermometer(8));
    load = 1'b0;
    edge_with(thermometer(8));
    check(level == integral, $sformatf("level %h moved off the integrator with the dither off", level));
    dither = 1'b1;
    previous = integral;
    above = 0;
    below = 0;
    repeat (8) begin
      edge_with(thermometer(8));
      if (level == integral + 24'(2 * 40 * 1024 + 2 * 3 * 2048)) above++;
      if (level == integral - 24'(2 * 40 * 1024 + 2 * 3 * 2048)) below++;
    end
    check(above == 4 && below == 4, $sformatf("dither of the level %0d times up and %0d down", above, below));
    check(integral == previous, $sformatf("integrator %h did not return to %h after one period", integral, previous));
    dither = 1'b0;

    // The raised integral gain of 8 x 3/32 ramps 6 codes an edge at a span end.
    $display("loop_filter_tb: pull-in after a restart");
    boost = 1'b1;
    load = 1'b1;
    pull_in = 1'b1;
    load_value = {8'd100, 16'h0};
    edge_with(thermometer(16));
    load = 1'b0;
    pull_in = 1'b0;
    repeat (3) edge_with(thermometer(16));
    check(integral == {8'd118, 16'h0}, $sformatf("pull-in ramp reached %h, not 118", integral));
    edge_with(thermometer(10));
    check(level == {8'd100, 16'h0} + 24'(2 * 40 * 1024),
          $sformatf("level %h did not return to 100 on leaving the span end", level));
    edge_with(thermometer(8));
    check(integral == {8'd100, 16'h0}, $sformatf("integrator %h did not return to 100", integral));
    repeat (2) edge_with(thermometer(16));
    edge_with(thermometer(8));
    check(integral == {8'd106, 16'h0}, $sformatf("a second run returned or ramped wrongly: %h", integral));

    $display("loop_filter_tb: pull-in that starts inside the span");
    load = 1'b1;
    pull_in = 1'b1;
    edge_with(thermometer(8));
    load = 1'b0;
    pull_in = 1'b0;
    edge_with(thermometer(9));
    repeat (2) edge_with(thermometer(16));
    edge_with(thermometer(8));
    check(integral == {8'd106, 16'h1800}, $sformatf("integrator %h, not 106.09 with the pull-in dropped", integral));
    boost = 1'b0;

    $display("loop_filter_tb: reset in operation");
    rst_n = 1'b0;
    #10;
    check(level == {preset_fine, 16'h0}, "reset does not restore the preset");
    check((^{level, error}) !== 1'bx, "outputs unknown after reset");

    $display("loop_filter_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "loop_filter_tb failed");
    $finish;
  end

endmodule
