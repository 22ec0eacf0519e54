// PI loop filter
`timescale 1ps/1ps

module loop_filter #(
    parameter int FRAC = 16,
    parameter logic [127:0] DITHER_TABLE = {{2{{4{8'sd32}}, {4{-8'sd32}}}}}
) (
    input  logic                   fb_clk,
    input  logic                   rst_n,
    input  logic [15:0]            tdc,
    input  logic [5:0]             kp_mant,
    input  logic [3:0]             kp_shift,
    input  logic [5:0]             ki_mant,
    input  logic [3:0]             ki_shift,
    input  logic [7:0]             preset_fine,
    input  logic                   hold,
    input  logic                   boost,
    input  logic                   gear,
    input  logic                   dither,
    input  logic [5:0]             slip_step,
    input  logic signed [8+FRAC:0] offset,
    input  logic                   load,
    input  logic                   pull_in,
    input  logic [7+FRAC:0]        load_value,
    input  logic signed [8+FRAC:0] shift,
    output logic [7+FRAC:0]        level,
    output logic [7+FRAC:0]        integral,
    output logic signed [5:0]      error
);

  localparam int WIDTH = 8 + FRAC;
  localparam int WIDE = WIDTH + 6;
  localparam logic [WIDTH-1:0] TOP = '1;

  logic rst_fb_n;
  logic [15:0] code;
  logic primed;
  logic signed [5:0] last_error;
  logic [3:0] dither_index;
  logic signed [9:0] dithered;
  logic saturated;
  logic raised;
  logic signed [WIDE-1:0] slip;
  logic signed [WIDE-1:0] integral_step;
  logic signed [WIDE-1:0] proportional;
  logic [WIDTH-1:0] integral_next;
  logic [WIDTH-1:0] filtered;
  logic armed;
  logic started;
  logic arrive;
  logic [WIDTH-1:0] resume;

  reset_sync #(.FALLING(1'b1)) reset_fb (
      .clock(fb_clk), .rst_n(rst_n), .rst_sync_n(rst_fb_n)
  );

  // count the ones of the thermometer code
  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < 16; i++) total = total + 5'(bits[i]);
    return total;
  endfunction

  // scale an error in 16ths of an LSB by mantissa times 2^-shift
  function automatic logic signed [WIDE-1:0] scaled(input logic signed [9:0] e,
                                                     input logic [5:0] mant,
                                                     input logic [3:0] shift_by,
                                                     input logic [1:0] raise_by);
    logic signed [16:0] product;
    logic signed [WIDE+3:0] wide;
    product = 17'(e) * $signed({11'b0, mant});
    wide = ((WIDE + 4)'(product) <<< (5'(FRAC) - 5'(shift_by))) <<< raise_by;
    return WIDE'(wide >>> 4);
  endfunction

  // hold a sum inside the fine code range
  function automatic logic [WIDTH-1:0] clamp(input logic signed [WIDE-1:0] value);
    if (value < 0) return '0;
    if (value > $signed({6'b0, TOP})) return TOP;
    return value[WIDTH-1:0];
  endfunction

  // capture the code on the falling edge, half a period after the TDC samples
  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) code <= 16'h00ff;
    else code <= tdc;

  assign error = $signed({1'b0, ones(code)}) - 6'sd8;

  // Raise the gains only while the code sits at a span end, the proportional
  // one by 2 and the integral one by 4. The loop gain is not yet calibrated
  // when the raised gains are in use, and a plant at a third of the nominal
  // gain needs the faster slew of the integrator to take up the search's
  // frequency residual before the phase crosses the span. Inside the span the
  // loop is back on its linear gains, except while gear is high after a band
  // switch.
  assign saturated = error == 6'sd8 || error == -6'sd8;
  assign raised = (boost && saturated) || gear;

  // step the integrator when the code jumps from one span end to the other
  always_comb
    if (last_error == 6'sd8 && error == -6'sd8) slip = WIDE'({slip_step, {FRAC{1'b0}}});
    else if (last_error == -6'sd8 && error == 6'sd8) slip = -WIDE'({slip_step, {FRAC{1'b0}}});
    else slip = '0;

  // Add a periodic offset in 16ths of an LSB to the captured error. It
  // moves the phase across a code edge every period, so that the code
  // changes in lock and a short window holds the limit cycle's excursion.
  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) dither_index <= '0;
    else dither_index <= dither_index + 4'd1;

  assign dithered = {error, 4'b0} + (dither ? 10'($signed(DITHER_TABLE[8*dither_index +: 8])) : 10'sd0);

  assign integral_step = hold ? '0
                       : scaled(dithered, ki_mant, ki_shift, (armed && saturated) ? 2'd3 : raised ? 2'd2 : 2'd0)
                         + slip;
  assign proportional = hold ? '0 : scaled(dithered, kp_mant, kp_shift, {1'b0, raised});

  // A divider restart leaves fb up to about 1 ns late, far past the span.
  // While the code sits at that span end, the integral gain is raised
  // eightfold to slew the phase back, and the integrator then holds far more
  // than the frequency needs. Once the code first leaves that end, the
  // integrator returns to its value at the closing, so that the phase stops
  // near the span instead of overshooting by hundreds of picoseconds.
  assign arrive = armed && started && error != last_error;
  assign integral_next = arrive ? resume : clamp($signed({6'b0, integral}) + integral_step);
  assign filtered = clamp($signed({6'b0, integral_next}) + proportional + WIDE'(offset));

  // load the preset on the first edge after reset, then integrate
  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) begin
      primed <= 1'b0;
      last_error <= '0;
    end else begin
      primed <= 1'b1;
      last_error <= error;
    end

  // arm the pull-in, and drop it if the code starts inside the span
  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) begin
      armed <= 1'b0;
      started <= 1'b0;
      resume <= '0;
    end else if (pull_in) begin
      armed <= 1'b1;
      started <= 1'b0;
      resume <= load ? load_value : integral;
    end else if (armed) begin
      if (arrive || (!started && !saturated)) armed <= 1'b0;
      if (saturated) started <= 1'b1;
    end

  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) integral <= '0;
    else if (!primed) integral <= {preset_fine, {FRAC{1'b0}}};
    else if (load) integral <= load_value;
    else integral <= clamp($signed({6'b0, integral_next}) + WIDE'(shift));

  // Pass the preset through until the integrator holds it, so that the level
  // is defined before fb runs.
  assign level = primed ? filtered : {preset_fine, {FRAC{1'b0}}};

endmodule
