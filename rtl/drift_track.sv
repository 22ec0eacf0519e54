// Drift tracking
`timescale 1ps/1ps

module drift_track #(
    parameter int FRAC = 16,
    parameter logic [5:0] RESET_BAND = 6'd32,
    parameter logic [7:0] UPPER = 8'd224,
    parameter logic [7:0] LOWER = 8'd32,
    parameter int SETTLE = 128,
    parameter int RAISED = 32
) (
    input  logic               fb_clk,
    input  logic               rst_n,
    input  logic               track,
    input  logic               load,
    input  logic [5:0]         load_band,
    input  logic               steps_load,
    input  logic [15:0]        step_up_in,
    input  logic [15:0]        step_down_in,
    input  logic [7+FRAC:0]    integral,
    output logic [5:0]         band,
    output logic signed [8+FRAC:0] shift,
    output logic               at_limit,
    output logic               settling,
    output logic [15:0]        step_up,
    output logic [15:0]        step_down
);

  localparam int WIDTH = 8 + FRAC;

  logic rst_fb_n;
  logic [7:0] whole;
  logic want_up, want_down;
  logic move_up, move_down;
  logic [7:0] quiet;
  logic went_up;
  logic [WIDTH-1:0] previous;
  logic signed [WIDTH:0] change;

  reset_sync #(.FALLING(1'b1)) reset_fb (
      .clock(fb_clk), .rst_n(rst_n), .rst_sync_n(rst_fb_n)
  );

  // watch the integrator's whole part against the thresholds
  assign whole = integral[WIDTH-1:FRAC];
  assign want_up = whole > UPPER;
  assign want_down = whole < LOWER;
  assign move_up = track && quiet == '0 && want_up && band != 6'd63;
  assign move_down = track && quiet == '0 && want_down && band != 6'd0;

  // shift the integrator by the stored step on the edge that moves the band
  always_comb
    if (move_up) shift = -$signed({1'b0, step_up, {(FRAC - 8){1'b0}}});
    else if (move_down) shift = $signed({1'b0, step_down, {(FRAC - 8){1'b0}}});
    else shift = '0;

  // measure the integrator's settled change since the last switch
  assign change = went_up ? $signed({1'b0, previous}) - $signed({1'b0, integral})
                          : $signed({1'b0, integral}) - $signed({1'b0, previous});

  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) begin
      band <= RESET_BAND;
      quiet <= '0;
      settling <= 1'b0;
      went_up <= 1'b0;
      previous <= '0;
      at_limit <= 1'b0;
      step_up <= '0;
      step_down <= '0;
    end else begin
      at_limit <= track && ((want_up && band == 6'd63) || (want_down && band == 6'd0));

      if (steps_load) begin
        step_up <= step_up_in;
        step_down <= step_down_in;
      end

      // Ask for the raised gains over the first cycles after a switch, so
      // that the loop takes up the error of the step before the phase leaves
      // the span. The flag is a register because it selects the filter's gain
      // word on the path to the modulator.
      if (load) begin
        band <= load_band;
        quiet <= '0;
        settling <= 1'b0;
      end else if (move_up || move_down) begin
        band <= move_up ? band + 6'd1 : band - 6'd1;
        went_up <= move_up;
        previous <= integral;
        quiet <= 8'(SETTLE);
        settling <= 1'b1;
      end else if (quiet != '0) begin
        quiet <= quiet - 8'd1;
        settling <= quiet > 8'(SETTLE - RAISED + 1);
        // Refresh both steps from the settled change, and keep the old ones
        // if it is not a plausible band step. The change is the step between
        // the two bands just joined, exact for the way back and the nearest
        // estimate onward; the step learned for the other direction belongs
        // to a band pair that is no longer a neighbour.
        if (quiet == 8'd1 && change > 0 && change < $signed({1'b0, 8'd128, {FRAC{1'b0}}})) begin
          step_up <= change[WIDTH-1:FRAC-8];
          step_down <= change[WIDTH-1:FRAC-8];
        end
      end
    end

endmodule
