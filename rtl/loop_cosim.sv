// Locked-loop logic for co-simulation
`timescale 1ps/1ps

module loop_cosim (
    input  logic [30:0] din_high,
    input  logic [30:0] din_low,
    output logic [15:0] dout
);

  // ivlng carries at most 32 bits a port, so the one input vector of the
  // deck arrives as two halves, high half first.
  logic [61:0] din;
  assign din = {din_high, din_low};

  logic ref_clk, fb_clk, div8_clk, rst_n;
  logic [15:0] tdc;
  logic [5:0] kp_mant, ki_mant;
  logic [3:0] kp_shift, ki_shift;
  logic [7:0] window;
  logic [5:0] preset_coarse;
  logic [7:0] preset_fine;

  assign {ref_clk, fb_clk, div8_clk, rst_n, tdc, kp_mant, kp_shift, ki_mant, ki_shift,
          window, preset_coarse, preset_fine} = din;

  logic [23:0] level;
  logic [7:0] stepped;
  logic carry;
  logic signed [5:0] error;
  logic [5:0] coarse;
  logic [7:0] fine;
  logic lock, lol;

  // the start-up and calibration inputs are idle in the locked loop
  loop_filter #(.FRAC(16)) filter (
      .fb_clk, .rst_n, .tdc, .kp_mant, .kp_shift, .ki_mant, .ki_shift, .preset_fine,
      .hold(1'b0), .boost(1'b0), .gear(1'b0), .dither(1'b1), .slip_step(6'd0), .offset(25'sd0), .load(1'b0), .pull_in(1'b0),
      .load_value(24'd0), .shift(25'sd0), .carry, .level, .stepped, .integral(), .error
  );

  fine_modulator #(.FRAC(16)) modulator (
      .div8_clk, .rst_n, .level, .stepped, .band(preset_coarse), .preset_coarse, .preset_fine,
      .coarse, .fine, .carry
  );

  lock_detect detector (
      .ref_clk, .fb_clk, .rst_n, .error, .window, .hold(1'b0), .watch_loss(1'b1), .lock, .lol
  );

  assign dout = {lock, lol, coarse, fine};

endmodule
