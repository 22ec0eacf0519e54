// Closed-loop gain calibration
`timescale 1ps/1ps

module gain_cal #(
    parameter int FRAC = 16
) (
    input  logic                   fb_clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [2:0]             triangles,
    input  logic signed [5:0]      error,
    input  logic [7+FRAC:0]        level,
    output logic                   active,
    output logic signed [8+FRAC:0] offset,
    output logic                   done,
    output logic [3:0]             size,
    output logic signed [11:0]     sum,
    output logic signed [15:0]     weight
);

  logic rst_fb_n;
  logic sizing;
  logic [7:0] cycle;
  logic [7:0] length;
  logic measuring;
  logic saturated;
  logic upward;
  logic signed [5:0] last_error;
  logic signed [6:0] change;
  logic signed [11:0] sum_next;
  logic [11:0] applied;
  logic [11:0] applied_before;
  logic signed [12:0] deviation;
  logic [11:0] reference;

  reset_sync #(.FALLING(1'b1)) reset_fb (
      .clock(fb_clk), .rst_n(rst_n), .rst_sync_n(rst_fb_n)
  );

  // Each triangle is +D for 4 cycles, -D for 8 and +D for 4, so the phase
  // returns to its start.
  function automatic logic rising_part(input logic [7:0] index);
    logic [7:0] position;
    position = index & 8'h0f;
    return position < 8'd4 || position >= 8'd12;
  endfunction

  // Size the measuring triangles from a sizing triangle of height 2, whose
  // sum S1 is about 32 G. S1 + 1 bounds the quantised sum from above, and
  // the largest height D with (S1 + 1) D <= 48 keeps the peak 4 G D within
  // 6 TDC LSB.
  function automatic logic [3:0] sized(input logic signed [11:0] sizing_sum);
    if (sizing_sum <= 12'sd2) return 4'd15;
    if (sizing_sum <= 12'sd3) return 4'd12;
    if (sizing_sum <= 12'sd4) return 4'd9;
    if (sizing_sum <= 12'sd5) return 4'd8;
    if (sizing_sum <= 12'sd7) return 4'd6;
    if (sizing_sum <= 12'sd8) return 4'd5;
    if (sizing_sum <= 12'sd11) return 4'd4;
    if (sizing_sum <= 12'sd15) return 4'd3;
    if (sizing_sum <= 12'sd23) return 4'd2;
    return 4'd1;
  endfunction

  // The loop stays closed, so the code that reached the DCO is the filter
  // output, which holds the triangle and the loop's own answer to it. The
  // code change seen on edge k left the TDC on edge k-1 and answers the
  // level set on edge k-3, which is the level sampled on edge k-2. The gain
  // is the signed sum of phase changes over the signed sum of those levels.
  assign length = sizing ? 8'd16 : {1'b0, triangles, 4'b0000};
  // A code at a span end says nothing of the phase change, so its cycle
  // leaves both sums.
  assign measuring = cycle >= 8'd3 && cycle <= length + 8'd2 && !saturated;
  assign saturated = error == 6'sd8 || error == -6'sd8 || last_error == 6'sd8
                     || last_error == -6'sd8;
  assign upward = rising_part(cycle - 8'd3);
  assign change = 7'(last_error) - 7'(error);
  assign sum_next = !measuring ? sum : upward ? sum + 12'(change) : sum - 12'(change);
  assign deviation = $signed({1'b0, applied_before}) - $signed({1'b0, reference});

  // run one sizing triangle at height 2, then the measuring triangles
  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) begin
      active <= 1'b0;
      sizing <= 1'b0;
      cycle <= '0;
      size <= 4'd2;
      offset <= '0;
      last_error <= '0;
      applied <= '0;
      applied_before <= '0;
      reference <= '0;
      done <= 1'b0;
      sum <= '0;
      weight <= '0;
    end else begin
      last_error <= error;
      applied <= level[7+FRAC:FRAC-4];
      applied_before <= applied;
      done <= 1'b0;
      if (!active) begin
        if (start) begin
          active <= 1'b1;
          sizing <= 1'b1;
          size <= 4'd2;
          cycle <= '0;
          sum <= '0;
          weight <= '0;
          reference <= level[7+FRAC:FRAC-4];
        end
      end else begin
        cycle <= cycle + 8'd1;
        sum <= sum_next;
        if (measuring) weight <= upward ? weight + 16'(deviation) : weight - 16'(deviation);
        if (cycle < length)
          offset <= rising_part(cycle) ? $signed({1'b0, size, {FRAC{1'b0}}})
                                       : -$signed({1'b0, size, {FRAC{1'b0}}});
        else offset <= '0;
        if (cycle == length + 8'd2) begin
          if (sizing) begin
            sizing <= 1'b0;
            size <= sized(sum_next);
            cycle <= '0;
            sum <= '0;
            weight <= '0;
          end else begin
            active <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end

endmodule
