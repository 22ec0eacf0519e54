// Self-test testbench
`timescale 1ps/1fs

module self_test_tb;

  localparam real REF_PERIOD = 4000.0;

  logic ref_clk = 1'b0;
  logic div8_clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [7:0] window = 8'd64;
  logic dcd_flag = 1'b0;
  logic busy, test_done, test_pass, count_error;
  int count_errors = 0;
  logic [11:0] count;

  int passed = 0;
  int failed = 0;
  real div8_half = REF_PERIOD / 4.0;

  logic allowed = 1'b1;
  logic count_start, count_done;
  logic [9:0] count_cycles;
  logic [11:0] counted;

  self_test dut (.*);

  // the edge counter that the controller shares with the band search
  edge_count counter (
      .ref_clk, .div8_clk, .rst_n, .start(count_start), .cycles(count_cycles), .both_edges(1'b0),
      .falling(1'b1), .busy(), .done(count_done), .count(counted)
  );

  always @(posedge ref_clk) if (count_error) count_errors++;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  initial begin
    #311;
    forever #(div8_half) div8_clk = ~div8_clk;
  end

  // run one test with div8 at a ratio of the lock frequency
  task automatic run(input real ratio, input bit expect_pass, input string name);
    int errors_before;
    errors_before = count_errors;
    div8_half = REF_PERIOD / 4.0 / ratio;
    repeat (4) @(posedge ref_clk);
    start <= 1'b1;
    @(posedge ref_clk);
    start <= 1'b0;
    @(negedge busy);
    #1;
    $display("self_test_tb: %s: count %0d of %0d, pass %0d", name, count, 8 * window, test_pass);
    check(test_done, {name, ": no result"});
    check(test_pass == expect_pass, {name, ": wrong verdict"});
    repeat (2) @(posedge ref_clk);
    check((count_errors - errors_before == 1) == (count > 8 * window + 1 || count + 1 < 8 * window),
          {name, ": count error pulse wrong"});
  endtask

  initial begin
    $display("self_test_tb: reset");
    #1 rst_n = 1'b0;
    #100;
    check((^{busy, test_done, test_pass, count}) !== 1'bx, "outputs unknown in reset");
    check(!test_pass && !test_done && !busy, "flags raised in reset");
    repeat (3) @(posedge ref_clk);
    rst_n = 1'b1;

    $display("self_test_tb: default window of 256 cycles");
    run(1.0, 1, "locked divider");
    run(1.0 + 0.9 / 512.0, 1, "0.9 count high");
    run(1.0 + 2.5 / 512.0, 0, "2.5 counts high");
    run(1.0 - 2.5 / 512.0, 0, "2.5 counts low");
    run(17.0 / 16.0, 0, "divide by 15 in place of 16");

    $display("self_test_tb: duty-cycle flag");
    fork
      run(1.0, 0, "flag raised in the window");
      begin
        repeat (100) @(posedge ref_clk);
        dcd_flag = 1'b1;
        repeat (3) @(posedge ref_clk);
        dcd_flag = 1'b0;
      end
    join
    run(1.0, 1, "flag low again");

    $display("self_test_tb: short window of 16 cycles");
    window = 8'd4;
    run(1.0, 1, "locked divider, short window");
    run(1.0 + 2.5 / 32.0, 0, "2.5 counts high, short window");

    $display("self_test_tb: reset in operation");
    rst_n = 1'b0;
    #10;
    check(!test_pass && !test_done, "reset does not clear the result");

    $display("self_test_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "self_test_tb failed");
    $finish;
  end

  initial begin
    #100_000_000;
    $fatal(1, "self_test_tb ran out of time");
  end

endmodule
