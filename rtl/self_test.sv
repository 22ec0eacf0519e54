// Divider self-test
`timescale 1ps/1ps

module self_test (
    input  logic        ref_clk,
    input  logic        div8_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  window,
    input  logic        dcd_flag,
    output logic        busy,
    output logic        test_done,
    output logic        test_pass,
    output logic        count_error,
    output logic [11:0] count
);

  logic rst_ref_n;
  logic dcd;
  logic flagged;
  logic running;
  logic count_done;
  logic [7:0] quarter;
  logic [7:0] held_quarter;
  logic [11:0] expected;
  logic count_ok;

  reset_sync reset_ref (
      .clock(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n)
  );

  sync_bit sync_dcd (
      .clock(ref_clk), .rst_n(rst_ref_n), .d(dcd_flag), .q(dcd)
  );

  // read the window in units of 4 ref cycles, and 0 as the default of 64
  assign quarter = (window == 8'd0) ? 8'd64 : window;
  assign expected = {1'b0, held_quarter, 3'b000};

  // Count the falling edges. In lock the rising edges of div8 sit on the ref
  // edges that open and close the window, so their count gains or loses one
  // with the sign of the phase error, and a divider two edges off could pass.
  edge_count #(.FALLING(1'b1)) counter (
      .ref_clk, .div8_clk, .rst_n, .start(start && !running),
      .cycles({quarter, 2'b00}), .both_edges(1'b0),
      .busy(), .done(count_done), .count
  );

  assign count_ok = count + 12'd1 >= expected && count <= expected + 12'd1;

  // judge the rising-edge count and any duty-cycle flag in the window
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      running <= 1'b0;
      flagged <= 1'b0;
      test_done <= 1'b0;
      test_pass <= 1'b0;
      count_error <= 1'b0;
      held_quarter <= 8'd64;
    end else if (!running) begin
      count_error <= 1'b0;
      // keep the window of the test that runs, whatever is written meanwhile
      if (start) begin
        held_quarter <= quarter;
        running <= 1'b1;
        flagged <= dcd;
      end
    end else begin
      if (dcd) flagged <= 1'b1;
      if (count_done) begin
        running <= 1'b0;
        test_done <= 1'b1;
        test_pass <= !flagged && !dcd && count_ok;
        count_error <= !count_ok;
      end
    end

  assign busy = running;

endmodule
