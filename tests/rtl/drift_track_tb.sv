// Drift tracking testbench
`timescale 1ps/1ps

module drift_track_tb;

  localparam real DIV8_PERIOD = 2000.0;
  localparam int SETTLE = 128;

  logic div8_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n = 1'b1;
  logic track = 1'b0;
  logic band_load = 1'b0;
  logic [5:0] load_band = 6'd32;
  logic steps_load = 1'b0;
  logic [15:0] step_up_in = 16'h0;
  logic [15:0] step_down_in = 16'h0;
  logic level_load = 1'b0;
  logic [23:0] load_value = 24'h0;
  logic [23:0] level, integral;
  logic [7:0] stepped;
  logic carry;
  logic signed [5:0] error;
  logic [5:0] band;
  logic signed [24:0] shift;
  logic at_limit;
  logic [15:0] step_up, step_down;
  logic settling;
  logic [5:0] coarse;
  logic [7:0] fine;

  int passed = 0;
  int failed = 0;
  int split = 0;
  bit watch = 1'b1;
  logic [5:0] last_coarse;
  logic [7:0] last_fine;

  // The integrator is held, so that only loads and band switches move it.
  loop_filter filter (
      .fb_clk, .rst_n, .tdc(16'h00ff), .kp_mant(6'd40), .kp_shift(4'd6), .ki_mant(6'd3),
      .ki_shift(4'd5), .preset_fine(8'd128), .hold(1'b1), .boost(1'b0), .gear(1'b0), .dither(1'b0), .slip_step(6'd0),
      .offset(25'sd0), .load(level_load), .pull_in(1'b0), .load_value, .shift, .carry, .level, .stepped,
      .integral, .error
  );

  drift_track #(.SETTLE(SETTLE)) dut (
      .fb_clk, .rst_n, .track, .load(band_load), .load_band, .steps_load, .step_up_in,
      .step_down_in, .integral, .band, .shift, .at_limit, .settling, .step_up, .step_down
  );

  fine_modulator modulator (
      .div8_clk, .rst_n, .level, .stepped, .band, .preset_coarse(6'd32), .preset_fine(8'd128),
      .coarse, .fine, .carry
  );

  always #(DIV8_PERIOD / 2) div8_clk = ~div8_clk;
  always @(posedge div8_clk) fb_clk <= #25 ~fb_clk;

  // a band switch must move the fine code on the same div8 edge
  always @(posedge div8_clk) begin
    #100;
    if (watch && coarse != last_coarse && fine == last_fine) split++;
    last_coarse = coarse;
    last_fine = fine;
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // load the integrator on one fb falling edge
  task automatic set_level(input real value);
    @(posedge fb_clk);
    load_value = 24'($rtoi(value * 65536.0));
    level_load = 1'b1;
    @(negedge fb_clk);
    #10 level_load = 1'b0;
  endtask

  // a band load is no switch, so the monitor looks away for it
  task automatic set_band(input int value);
    watch = 1'b0;
    @(posedge fb_clk);
    load_band = 6'(value);
    band_load = 1'b1;
    @(negedge fb_clk);
    #10 band_load = 1'b0;
    repeat (2) @(posedge div8_clk);
    #200 watch = 1'b1;
  endtask

  task automatic wait_fb(input int cycles);
    repeat (cycles) @(negedge fb_clk);
    #10;
  endtask

  initial begin
    $display("drift_track_tb: reset");
    #1 rst_n = 1'b0;
    #100;
    check((^{band, shift, at_limit, step_up, step_down, coarse, fine}) !== 1'bx, "outputs unknown in reset");
    check(band == 6'd32 && shift == 0 && !at_limit, "outputs not at reset values");
    #2000 rst_n = 1'b1;
    wait_fb(4);

    $display("drift_track_tb: load the learned steps");
    @(posedge fb_clk);
    step_up_in = 16'h2800;
    step_down_in = 16'h2a00;
    steps_load = 1'b1;
    @(negedge fb_clk);
    #10 steps_load = 1'b0;
    check(step_up == 16'h2800 && step_down == 16'h2a00, "steps not loaded");
    track = 1'b1;

    $display("drift_track_tb: no switch at 224");
    set_level(224.9);
    wait_fb(3);
    check(band == 6'd32 && integral[23:16] == 8'd224, "switched at 224");

    $display("drift_track_tb: switch up above 224");
    set_level(225.0);
    wait_fb(1);
    check(band == 6'd33, $sformatf("band %0d after passing 224", band));
    check(integral == 24'($rtoi(185.0 * 65536.0)), $sformatf("integrator %h not shifted by 40", integral));
    check(settling, "no raised gains right after the switch");
    wait_fb(2);
    check(coarse == 6'd33 && fine == 8'd185, $sformatf("codes %0d/%0d at the DCO", coarse, fine));
    wait_fb(30);
    check(!settling, "raised gains held past 32 cycles after the switch");

    $display("drift_track_tb: the step is refreshed from the settled integrator");
    set_level(187.5);
    set_level(250.0);
    check(band == 6'd33, "switched again inside the settling time");
    set_level(187.5);
    wait_fb(SETTLE);
    check(step_up == 16'h2580, $sformatf("step up %h, expected 37.5 (2580)", step_up));
    check(step_down == 16'h2580, $sformatf("step down %h, expected the upward switch's 37.5 (2580)", step_down));

    $display("drift_track_tb: switch down below 32");
    set_level(31.5);
    wait_fb(1);
    check(band == 6'd32, $sformatf("band %0d after falling below 32", band));
    check(integral == 24'($rtoi(69.0 * 65536.0)), $sformatf("integrator %h not shifted by 37.5", integral));
    set_level(72.0);
    wait_fb(SETTLE);
    check(step_down == 16'h2880, $sformatf("step down %h, expected 40.5 (2880)", step_down));
    check(step_up == 16'h2880, $sformatf("step up %h, expected the downward switch's 40.5 (2880)", step_up));

    $display("drift_track_tb: hold at the top band");
    set_band(63);
    set_level(240.0);
    wait_fb(3);
    check(band == 6'd63 && integral[23:16] == 8'd240, "moved past band 63");
    check(at_limit, "limit not flagged at band 63");
    set_level(128.0);
    wait_fb(2);
    check(!at_limit, "limit flag stays after the code returns");

    $display("drift_track_tb: hold at the bottom band");
    set_band(0);
    set_level(10.0);
    wait_fb(3);
    check(band == 6'd0 && integral[23:16] == 8'd10, "moved past band 0");
    check(at_limit, "limit not flagged at band 0");

    $display("drift_track_tb: no switch while tracking is off");
    track = 1'b0;
    set_band(20);
    set_level(250.0);
    wait_fb(3);
    check(band == 6'd20 && !at_limit, "switched with tracking off");
    track = 1'b1;
    wait_fb(2);
    check(band == 6'd21, "no switch once tracking is on");
    check(split == 0, $sformatf("%0d band changes without their fine step", split));

    $display("drift_track_tb: reset in operation");
    rst_n = 1'b0;
    #10;
    check(band == 6'd32 && step_up == 0 && coarse == 6'd32 && fine == 8'd128, "reset does not restore the band");

    $display("drift_track_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "drift_track_tb failed");
    $finish;
  end

endmodule
