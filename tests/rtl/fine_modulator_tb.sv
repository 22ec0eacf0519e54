// Fine modulator testbench
`timescale 1ps/1ps

module fine_modulator_tb;

  localparam real PERIOD = 1667.0;

  logic div8_clk = 1'b0;
  logic rst_n = 1'b1;
  logic running = 1'b0;
  logic [23:0] level = {8'd100, 16'h0};
  logic [5:0] band = 6'd20;
  logic [5:0] preset_coarse = 6'd10;
  logic [7:0] preset_fine = 8'd90;
  logic [5:0] coarse;
  logic [7:0] fine;
  logic carry;
  logic [7:0] stepped;
  int passed = 0;
  int failed = 0;
  time last_edge = 0;
  int stray = 0;

  fine_modulator dut (.*);

  // the loop filter's step of the whole part by the carry
  assign stepped = (carry && level[23:16] != 8'hff) ? level[23:16] + 8'd1 : level[23:16];

  always #(PERIOD / 2) if (running) div8_clk = ~div8_clk;

  always @(posedge div8_clk) last_edge = $time;

  // outputs may move only on a div8 edge once the register drives them
  always @(coarse or fine)
    if (dut.running && $time != last_edge) stray++;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // count the cycles in which the fine code is one above the whole part
  task automatic mean_over(input int cycles, output int raised, output int other);
    raised = 0;
    other = 0;
    repeat (cycles) begin
      @(posedge div8_clk);
      #10;
      if (fine == level[23:16] + 8'd1) raised++;
      else if (fine != level[23:16]) other++;
    end
  endtask

  int raised, other;

  initial begin
    $display("fine_modulator_tb: reset without a clock");
    #1 rst_n = 1'b0;
    #100;
    check((^{coarse, fine}) !== 1'bx, "outputs unknown in reset");
    check(coarse == preset_coarse && fine == preset_fine, "outputs are not the presets");

    $display("fine_modulator_tb: release");
    running = 1'b1;
    repeat (4) @(posedge div8_clk);
    #200 rst_n = 1'b1;
    wait (dut.running);
    @(posedge div8_clk);
    #10;
    check(coarse == band, "band not taken after release");
    check(fine == 8'd100, "whole part not taken after release");

    $display("fine_modulator_tb: dither averages to the fraction");
    level = {8'd100, 16'h4000};
    @(posedge div8_clk);
    mean_over(64, raised, other);
    check(raised == 16 && other == 0, $sformatf("0.25 gave %0d of 64 raised, %0d other", raised, other));
    // the carry follows the fraction taken on the previous edge
    level = {8'd100, 16'hc000};
    @(posedge div8_clk);
    mean_over(64, raised, other);
    check(raised == 48 && other == 0, $sformatf("0.75 gave %0d of 64 raised, %0d other", raised, other));
    level = {8'd100, 16'h0000};
    @(posedge div8_clk);
    mean_over(64, raised, other);
    check(raised == 0 && other == 0, $sformatf("0 gave %0d of 64 raised, %0d other", raised, other));

    $display("fine_modulator_tb: band and fine move on one edge");
    #300;
    band = 6'd33;
    level = {8'd17, 16'h0};
    @(posedge div8_clk);
    #10;
    check(coarse == 6'd33 && fine == 8'd17, "band and fine did not move together");
    check(stray == 0, $sformatf("%0d output changes away from a div8 edge", stray));

    $display("fine_modulator_tb: no wrap at the top");
    level = {8'd255, 16'hf000};
    mean_over(32, raised, other);
    check(raised == 0 && other == 0, "fine code left 255");

    $display("fine_modulator_tb: reset in operation");
    rst_n = 1'b0;
    #10;
    check(coarse == preset_coarse && fine == preset_fine, "reset does not restore the presets");

    $display("fine_modulator_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "fine_modulator_tb failed");
    $finish;
  end

endmodule
