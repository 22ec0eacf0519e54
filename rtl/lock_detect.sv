// Lock detector
`timescale 1ps/1ps

module lock_detect #(
    parameter int DEFAULT_WINDOW = 64,
    parameter int LOSS_CYCLES = 8
) (
    input  logic              ref_clk,
    input  logic              fb_clk,
    input  logic              rst_n,
    input  logic signed [5:0] error,
    input  logic [7:0]        window,
    input  logic              hold,
    input  logic              watch_loss,
    output logic              lock,
    output logic              lol
);

  logic rst_fb_n;
  logic rst_ref_n;
  logic in_window_fb;
  logic saturated_fb;
  logic in_window;
  logic saturated;
  logic [7:0] target;
  logic [7:0] steady;
  logic [3:0] pinned;

  reset_sync #(.FALLING(1'b1)) reset_fb (
      .clock(fb_clk), .rst_n(rst_n), .rst_sync_n(rst_fb_n)
  );
  reset_sync reset_ref (
      .clock(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n)
  );

  // flag the captured code in the fb domain
  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) begin
      in_window_fb <= 1'b0;
      saturated_fb <= 1'b0;
    end else begin
      in_window_fb <= (error >= -6'sd2) && (error <= 6'sd2);
      saturated_fb <= (error == -6'sd8) || (error == 6'sd8);
    end

  // cross to ref
  sync_bit sync_window (
      .clock(ref_clk), .rst_n(rst_ref_n), .d(in_window_fb), .q(in_window)
  );
  sync_bit sync_saturated (
      .clock(ref_clk), .rst_n(rst_ref_n), .d(saturated_fb), .q(saturated)
  );

  assign target = (window == 8'd0) ? 8'(DEFAULT_WINDOW) : window;

  // Count consecutive cycles in the window and at the span ends. A hold
  // clears the in-window count and the lock but keeps a loss of lock, and the
  // span-end count runs only while loss of lock is watched.
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) steady <= '0;
    else if (hold || !in_window) steady <= '0;
    else if (steady != 8'hff) steady <= steady + 8'd1;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) pinned <= '0;
    else if (!watch_loss || !saturated) pinned <= '0;
    else if (pinned != 4'hf) pinned <= pinned + 4'd1;

  // declare lock and loss of lock
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      lock <= 1'b0;
      lol <= 1'b0;
    end else if (hold) begin
      lock <= 1'b0;
    end else if (saturated && pinned == 4'(LOSS_CYCLES - 1)) begin
      lock <= 1'b0;
      lol <= 1'b1;
    end else if (in_window && steady == target - 8'd1) begin
      lock <= 1'b1;
    end

endmodule
