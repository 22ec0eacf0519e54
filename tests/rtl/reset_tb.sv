// Reset test of the controller outputs
`timescale 1ps/1ps

module reset_tb;

  localparam real REF_PERIOD = 4000.0;
  localparam real DIV8_PERIOD = 1990.0;
  localparam time ASSERT_AT = 5000;
  localparam time RELEASE_AT = 45000;
  localparam time END_AT = 3000000;

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic div8_clk = 1'b0;
  logic rst_n = 1'b1;
  logic [15:0] tdc = 16'h00ff;
  logic dcd_flag = 1'b0;
  logic div_rst, dco_en;
  logic [5:0] coarse;
  logic [7:0] fine;
  logic lock, lol, cal_fail, test_pass;
  logic [4:0] reg_addr = 5'h0c;
  logic [7:0] reg_wdata = 8'h00;
  logic reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [27:0] outputs;
  logic [27:0] ever_unknown = '0;
  int samples = 0;
  int unknowns;

  sievephase_ctrl dut (.*);

  assign outputs = {div_rst, dco_en, coarse, fine, lock, lol, cal_fail, test_pass, reg_rdata};

  // clocks run from time zero, before and through the reset
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;
  always #(DIV8_PERIOD / 2) div8_clk = ~div8_clk;
  always @(posedge div8_clk) fb_clk <= #25 ~fb_clk;

  // mark every output bit that is X or Z from the reset edge on
  task automatic sample();
    samples++;
    for (int i = 0; i < 28; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) ever_unknown[i] = 1'b1;
  endtask

  always @(outputs) if ($time > ASSERT_AT) #0 sample();
  always @(posedge ref_clk or negedge ref_clk) if ($time > ASSERT_AT) sample();
  always @(posedge div8_clk or negedge fb_clk) if ($time > ASSERT_AT) sample();

  initial begin
    $display("reset_tb: clocks running, rst_n falls at %0t ps", ASSERT_AT);
    #(ASSERT_AT) rst_n = 1'b0;
    #1 sample();
    $display("reset_tb: rst_n held low until %0t ps", RELEASE_AT);
    #(RELEASE_AT - ASSERT_AT - 1) rst_n = 1'b1;
    $display("reset_tb: released, running to %0t ps", END_AT);
    #(END_AT - RELEASE_AT);
    unknowns = $countones(ever_unknown);
    $display("reset_tb: %0d samples of %0d output bits", samples, 28);
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0) begin
      $display("reset_tb: unknown bits %b (div_rst, dco_en, coarse, fine, lock, lol, cal_fail, test_pass, reg_rdata)",
               ever_unknown);
      $display("reset_tb: 0 passed, 1 failed");
      $fatal(1, "reset_tb failed");
    end
    $display("reset_tb: 1 passed, 0 failed");
    $finish;
  end

endmodule
