// Lock detector testbench
`timescale 1ps/1ps

module lock_detect_tb;

  localparam real PERIOD = 3333.0;

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n = 1'b1;
  logic running = 1'b0;
  logic signed [5:0] error = 6'sd5;
  logic [7:0] window = 8'd16;
  logic hold = 1'b0;
  logic watch_loss = 1'b1;
  logic lock, lol;
  int passed = 0;
  int failed = 0;

  lock_detect dut (.*);

  always #(PERIOD / 2) if (running) ref_clk = ~ref_clk;

  // fb trails ref by 40 ps
  always @(ref_clk) fb_clk <= #40 ref_clk;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // hold an error for a number of fb cycles, changed just after fb rises
  task automatic hold_error(input int value, input int cycles);
    repeat (cycles) begin
      @(posedge fb_clk);
      #100 error = 6'(value);
    end
  endtask

  task automatic settle;
    hold_error(5, 1);
    repeat (6) @(posedge ref_clk);
  endtask

  initial begin
    $display("lock_detect_tb: reset without a clock");
    #1 rst_n = 1'b0;
    #100;
    check((^{lock, lol}) !== 1'bx, "flags unknown in reset");
    check(!lock && !lol, "flags raised in reset");

    running = 1'b1;
    repeat (3) @(posedge ref_clk);
    #500 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    $display("lock_detect_tb: one cycle short of the window");
    hold_error(2, 8);
    hold_error(-2, 7);
    settle;
    check(!lock, "lock after 15 cycles of a 16-cycle window");

    $display("lock_detect_tb: an error of 3 breaks the count");
    hold_error(0, 10);
    hold_error(3, 1);
    hold_error(1, 10);
    settle;
    check(!lock, "lock across an error of 3");

    $display("lock_detect_tb: the whole window");
    hold_error(-1, 16);
    settle;
    check(lock, "no lock after 16 cycles");
    hold_error(4, 3);
    settle;
    check(lock, "lock dropped on a short excursion");

    $display("lock_detect_tb: loss of lock on a saturated code");
    hold_error(8, 7);
    settle;
    check(!lol && lock, "loss of lock after 7 saturated cycles");
    hold_error(-8, 8);
    settle;
    check(lol && !lock, "no loss of lock after 8 saturated cycles");

    $display("lock_detect_tb: a hold clears lock and counts but keeps loss of lock");
    hold = 1'b1;
    hold_error(0, 20);
    settle;
    check(!lock && lol, "hold cleared loss of lock or kept lock");
    hold = 1'b0;
    hold_error(0, 16);
    settle;
    check(lock, "no lock after a hold");

    $display("lock_detect_tb: no loss of lock while it is not watched");
    hold_error(8, 7);
    watch_loss = 1'b0;
    hold_error(8, 4);
    watch_loss = 1'b1;
    hold_error(8, 4);
    settle;
    check(lock, "span-end count kept across an unwatched stretch");

    $display("lock_detect_tb: default window of 64");
    rst_n = 1'b0;
    #10;
    check(!lock && !lol, "reset does not clear the flags");
    window = 8'd0;
    #500 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    hold_error(0, 63);
    settle;
    check(!lock, "lock after 63 cycles of the default window");
    hold_error(0, 64);
    settle;
    check(lock, "no lock after 64 cycles of the default window");

    $display("lock_detect_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lock_detect_tb failed");
    $finish;
  end

endmodule
