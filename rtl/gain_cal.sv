// Closed-loop gain calibration
`timescale 1ps/1ps

module gain_cal #(
    parameter int FRAC = 16
) (
    input  logic                   fb_clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [3:0]             step,
    input  logic [2:0]             triangles,
    input  logic signed [5:0]      error,
    output logic                   active,
    output logic signed [8+FRAC:0] offset,
    output logic                   done,
    output logic signed [11:0]     sum
);

  logic rst_fb_n;
  logic [7:0] cycle;
  logic [7:0] length;
  logic signed [5:0] last_error;
  logic signed [6:0] change;
  logic upward;
  logic lagged_upward;
  logic [3:0] size;

  reset_sync #(.FALLING(1'b1)) reset_fb (
      .clock(fb_clk), .rst_n(rst_n), .rst_sync_n(rst_fb_n)
  );

  // Each triangle is +D for 4 cycles, -D for 8 and +D for 4, so the phase
  // returns to its start. A small extra offset of 3D/512 walks the start
  // phase by about one TDC LSB over the run, so that the quantisation of the
  // turning points averages out. A constant drift cancels in the sum.
  function automatic logic rising_part(input logic [7:0] index);
    return index[3:0] < 4'd4 || index[3:0] >= 4'd12;
  endfunction

  assign length = {1'b0, triangles, 4'b0000};
  assign upward = rising_part(cycle);
  assign lagged_upward = rising_part(cycle - 8'd3);
  assign change = 7'(last_error) - 7'(error);

  // The code seen on edge k left the TDC on edge k-1, and its change since
  // the edge before answers the offset set on edge k-3.
  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) begin
      active <= 1'b0;
      cycle <= '0;
      size <= '0;
      offset <= '0;
      last_error <= '0;
      done <= 1'b0;
      sum <= '0;
    end else begin
      last_error <= error;
      done <= 1'b0;
      if (!active) begin
        if (start) begin
          active <= 1'b1;
          size <= step;
          cycle <= 8'd1;
          sum <= '0;
          offset <= $signed({1'b0, step, {FRAC{1'b0}}}) + $signed(25'(3 * step) <<< (FRAC - 9));
        end
      end else begin
        cycle <= cycle + 8'd1;
        if (cycle < length)
          offset <= (upward ? $signed({1'b0, size, {FRAC{1'b0}}}) : -$signed({1'b0, size, {FRAC{1'b0}}}))
                    + $signed(25'(3 * size) <<< (FRAC - 9));
        else offset <= '0;
        if (cycle >= 8'd3) sum <= lagged_upward ? sum + 12'(change) : sum - 12'(change);
        if (cycle == length + 8'd2) begin
          active <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
