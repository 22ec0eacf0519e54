// Band search testbench
`timescale 1ps/1fs

module band_search_tb;

  logic ref_clk = 1'b0;
  logic div8_clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [7:0] fine_per_count = 8'd125;
  logic [6:0] band_step = 7'd56;
  logic code_send;
  logic [5:0] code_band;
  logic [7:0] code_fine;
  logic code_done = 1'b0;
  logic done, fail;
  logic [5:0] band;
  logic [7:0] fine;

  int passed = 0;
  int failed = 0;
  real ref_period = 4000.0;
  real low_hz = 2.9e9;
  real step_codes = 56.0;
  real fine_relative = 2.5e-4;
  int dco_band = 32;
  int dco_fine = 128;
  int started_at;
  int cycles;

  logic divide_start, divide_done;
  logic [21:0] divide_numerator;
  logic [13:0] divide_denominator;
  logic [12:0] quotient;
  logic [13:0] product_a;
  logic [7:0] product_b;
  logic [21:0] product;
  logic count_start, count_done;
  logic [9:0] count_cycles;
  logic [11:0] count;

  band_search dut (.*);

  // the sequencer's shared divider and multiplier
  serial_divide #(.WIDTH(24), .DIVISOR(14), .QUOTIENT(13)) divider (
      .clock(ref_clk), .rst_n, .start(divide_start), .numerator({2'b0, divide_numerator}),
      .denominator(divide_denominator), .busy(), .done(divide_done), .quotient
  );
  assign product = product_a * product_b;

  // the shared edge counter
  edge_count counter (
      .ref_clk, .div8_clk, .rst_n, .start(count_start), .cycles(count_cycles), .both_edges(1'b1),
      .falling(1'b0), .busy(), .done(count_done), .count
  );

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // DCO frequency of a band and fine code
  function automatic real dco_hz(input int b, input int c);
    return low_hz * $exp(step_codes * fine_relative * b) * (1.0 + fine_relative * (c - 128));
  endfunction

  always #(ref_period / 2) ref_clk = ~ref_clk;

  // divide-by-8 of the DCO at its present codes
  initial begin
    #777;
    forever #(4.0e12 / dco_hz(dco_band, dco_fine)) div8_clk = ~div8_clk;
  end

  // apply the codes three ref cycles after the request
  always @(posedge ref_clk)
    if (code_send) begin
      repeat (3) @(posedge ref_clk);
      dco_band <= code_band;
      dco_fine <= code_fine;
      code_done <= 1'b1;
      @(posedge ref_clk);
      code_done <= 1'b0;
    end

  int ref_cycles = 0;
  always @(posedge ref_clk) ref_cycles++;

  // search for a reference and compare the result with the plant
  task automatic search(input real ref_hz, input bit expect_fail, input string name);
    real target, error, best;
    int best_band;
    ref_period = 1.0e12 / ref_hz;
    target = 16.0 * ref_hz;
    @(posedge ref_clk);
    start <= 1'b1;
    started_at = ref_cycles;
    @(posedge ref_clk);
    start <= 1'b0;
    @(posedge done);
    cycles = ref_cycles - started_at;
    #1;
    if (expect_fail) begin
      $display("band_search_tb: %s: fail %0d, band %0d, fine %0d after %0d cycles",
               name, fail, band, fine, cycles);
      check(fail, {name, ": no failure for a reference out of reach"});
      check(band == 6'd32 && fine == 8'd128, {name, ": failure does not leave the reset band"});
      return;
    end
    error = dco_hz(band, fine) - target;
    best = 1.0e12;
    best_band = 0;
    for (int b = 0; b < 64; b++)
      if ((dco_hz(b, 128) - target) ** 2 < best ** 2) begin
        best = dco_hz(b, 128) - target;
        best_band = b;
      end
    $display("band_search_tb: %s: band %0d (nearest %0d), fine %0d, residual %0.2f MHz after %0d cycles",
             name, band, best_band, fine, error / 1.0e6, cycles);
    check(!fail, {name, ": failure raised"});
    check(band == best_band || band == best_band - 1 || band == best_band + 1,
          {name, ": band not next to the nearest"});
    check(error < 10.0e6 && error > -10.0e6, {name, ": residual of 10 MHz or more"});
    if (band != 0 && band != 63)
      check(fine >= 128 - 28 - 4 && fine <= 128 + 28 + 4, {name, ": fine code not centred"});
  endtask

  // place the bands so that the reference falls between two of them
  task automatic centre_plant(input real ref_hz, input real relative);
    fine_relative = relative;
    low_hz = 16.0 * ref_hz / $exp(step_codes * relative * 30.4);
  endtask

  initial begin
    $display("band_search_tb: reset");
    #1 rst_n = 1'b0;
    #100;
    check((^{code_send, code_band, code_fine, done, fail, band, fine}) !== 1'bx,
          "outputs unknown in reset");
    check(band == 6'd32 && fine == 8'd128 && !done && !fail, "outputs not at the reset band");
    repeat (3) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    $display("band_search_tb: both-edge count of an exact frequency");
    dco_band = 0;
    low_hz = 4.0e9;
    dut.window = 10'd32;
    @(posedge ref_clk);
    force dut.count_start = 1'b1;
    @(posedge ref_clk);
    release dut.count_start;
    @(posedge dut.count_done);
    #1;
    $display("band_search_tb: 32 cycles at 4 GHz count %0d", dut.count);
    check(dut.count >= 127 && dut.count <= 129, "count of 32 cycles at 4 GHz not 128 +- 1");
    low_hz = 2.9e9;
    dco_band = 32;

    $display("band_search_tb: references inside the range");
    search(250.0e6, 0, "250 MHz");
    search(300.0e6, 0, "300 MHz");
    search(271.3e6, 0, "271.3 MHz");
    centre_plant(250.0e6, 1.0e-4);
    search(250.0e6, 0, "250 MHz, fine gain 0.4x");
    centre_plant(300.0e6, 1.0e-4);
    search(300.0e6, 0, "300 MHz, fine gain 0.4x");
    centre_plant(262.0e6, 4.5e-4);
    search(262.0e6, 0, "262 MHz, fine gain 1.8x");
    for (int k = 0; k < 6; k++) begin
      centre_plant(250.0e6 + 10.0e6 * k, 1.6e-4 + 0.6e-4 * k);
      low_hz = low_hz * (1.0 + 0.37 * k * 56.0 * fine_relative);
      search(250.0e6 + 10.0e6 * k, 0, $sformatf("%0d MHz, fine gain %0.2fx, offset %0.2f band",
             250 + 10 * k, (1.6 + 0.6 * k) / 2.5, 0.37 * k));
    end
    fine_relative = 2.5e-4;
    low_hz = 2.9e9;

    $display("band_search_tb: end bands");
    low_hz = 1.65e9;
    search(250.0e6, 0, "band 63 in reach");
    check(band == 6'd63, "band 63 not kept");
    low_hz = 4.02e9;
    search(250.0e6, 0, "band 0 in reach");
    check(band == 6'd0, "band 0 not kept");
    low_hz = 1.5e9;
    search(250.0e6, 1, "above band 63");
    low_hz = 4.3e9;
    search(250.0e6, 1, "below band 0");

    $display("band_search_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "band_search_tb failed");
    $finish;
  end

  initial begin
    #200_000_000;
    $fatal(1, "band_search_tb ran out of time");
  end

endmodule
