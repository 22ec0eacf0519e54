// PI loop filter
`timescale 1ps/1ps

// A dithered error from -10 to 10 as a multiple of a gain word, given by
// its sign and two shifted copies of the word (7 is 8 - 1, 6 is 4 + 2).
typedef struct packed {
  logic       negative;
  logic       major_on;
  logic [1:0] major_shift;
  logic       minor_on;
  logic       minor_subtract;
  logic       minor_double;
} multiple_t;

module loop_filter #(
    parameter int FRAC = 16,
    parameter logic [15:0] DITHER_UP = 16'hf0f0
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
    input  logic                   carry,
    output logic [7+FRAC:0]        level,
    output logic [7:0]             stepped,
    output logic [7+FRAC:0]        integral,
    output logic signed [5:0]      error
);

  localparam int WIDTH = 8 + FRAC;
  localparam int WIDE = WIDTH + 6;
  localparam logic [WIDTH-1:0] TOP = '1;

  logic rst_fb_n;
  logic primed;
  logic [4:0] count, count_next;
  logic [3:0] dither_index;
  logic dither_up;
  multiple_t plain_multiple, dither_multiple, plain_next, dither_next;
  logic saturated, saturated_next;
  logic left_end, left_end_next;
  logic slip_up, slip_down, slip_up_next, slip_down_next;
  logic raised;
  logic pulling;
  logic [FRAC+5:0] kp_word, ki_word;
  logic [FRAC+6:0] sum_normal;
  logic [FRAC+8:0] sum_raised;
  logic [FRAC+9:0] sum_pull, sum_raised_pull;
  logic [WIDE-1:0] ki_raised;
  logic [WIDE-1:0] slip;
  logic [WIDE-1:0] integral_sum;
  logic [WIDTH-1:0] integral_next;
  logic armed;
  logic started;
  logic arrive;
  logic [WIDTH-1:0] resume;

  reset_sync #(.FALLING(1'b1)) reset_fb (
      .clock(fb_clk), .rst_n(rst_n), .rst_sync_n(rst_fb_n)
  );

  // a gain of mantissa times 2^-shift in fine LSB per TDC LSB, in 2^-FRAC
  function automatic logic [FRAC+5:0] gain_word(input logic [5:0] mant, input logic [3:0] shift_by);
    return {mant, {FRAC{1'b0}}} >> shift_by;
  endfunction

  // hold a sum inside the fine code range
  function automatic logic [WIDTH-1:0] clamp(input logic signed [WIDE-1:0] value);
    if (value < 0) return '0;
    if (value > $signed({6'b0, TOP})) return TOP;
    return value[WIDTH-1:0];
  endfunction

  // Add a periodic offset of 2 TDC LSB to the captured error. It moves the
  // phase across a code edge every period, so that the code changes in lock
  // and a short window holds the limit cycle's excursion. Both multiples are
  // taken, and the dither switch picks one after the capture.
  assign dither_up = DITHER_UP[4'(dither_index + 4'd1)];

  // Count the TDC code's ones and flag its span ends in the half period
  // between fb's rising edge, where the TDC samples, and the falling edge
  // that captures it, so that the filter sum starts from registers.
  code_count ones_count (
      .tdc, .error, .dither_up, .count(count_next), .plain(plain_next),
      .dithered(dither_next), .saturated(saturated_next), .slip_up(slip_up_next),
      .slip_down(slip_down_next), .left_end(left_end_next)
  );

  // capture on the falling edge, half a period after the TDC samples
  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) begin
      count <= 5'd8;
      plain_multiple <= '0;
      dither_multiple <= '0;
      saturated <= 1'b0;
      left_end <= 1'b0;
      slip_up <= 1'b0;
      slip_down <= 1'b0;
      dither_index <= '0;
    end else begin
      count <= count_next;
      plain_multiple <= plain_next;
      dither_multiple <= dither_next;
      saturated <= saturated_next;
      left_end <= left_end_next;
      slip_up <= slip_up_next;
      slip_down <= slip_down_next;
      dither_index <= dither_index + 4'd1;
    end

  assign error = $signed({1'b0, count}) - 6'sd8;

  // Hold each gain as a word, and the sum of the proportional and integral
  // words for every raised setting, so that the filter sum needs neither a
  // multiplier nor a variable shifter. The words follow the gain inputs one
  // edge later.
  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) begin
      kp_word <= '0;
      ki_word <= '0;
      sum_normal <= '0;
      sum_raised <= '0;
      sum_pull <= '0;
      sum_raised_pull <= '0;
    end else begin
      kp_word <= gain_word(kp_mant, kp_shift);
      ki_word <= gain_word(ki_mant, ki_shift);
      sum_normal <= (FRAC + 7)'(gain_word(kp_mant, kp_shift)) + (FRAC + 7)'(gain_word(ki_mant, ki_shift));
      sum_raised <= ((FRAC + 9)'(gain_word(kp_mant, kp_shift)) << 1)
                    + ((FRAC + 9)'(gain_word(ki_mant, ki_shift)) << 2);
      sum_pull <= (FRAC + 10)'(gain_word(kp_mant, kp_shift))
                  + ((FRAC + 10)'(gain_word(ki_mant, ki_shift)) << 3);
      sum_raised_pull <= ((FRAC + 10)'(gain_word(kp_mant, kp_shift)) << 1)
                         + ((FRAC + 10)'(gain_word(ki_mant, ki_shift)) << 3);
    end

  // step the integrator when the code jumps from one span end to the other
  assign slip = (slip_up || slip_down) ? WIDE'({slip_step, {FRAC{1'b0}}}) ^ {WIDE{slip_down}} : '0;

  // integrate, for the integrator register on the next edge
  assign ki_raised = hold ? '0 : WIDE'(ki_word) << (pulling ? 2'd3 : raised ? 2'd2 : 2'd0);

  filter_sum #(.WIDE(WIDE)) integrator_sum (
      .plain(plain_multiple), .dithered(dither_multiple), .dither, .word(ki_raised), .base(WIDE'(integral)),
      .step(hold ? '0 : slip), .extra('0), .step_carry(slip_down && !hold), .sum(integral_sum)
  );
  assign integral_next = arrive ? resume : clamp($signed(integral_sum));

  // sum the level, and form the gain settings that the integrator shares
  level_sum #(.FRAC(FRAC)) level_adder (
      .plain(plain_multiple), .dithered(dither_multiple), .dither, .hold, .boost, .gear, .saturated, .armed,
      .started, .left_end, .kp_word, .sum_normal, .sum_raised, .sum_pull, .sum_raised_pull, .integral, .resume,
      .slip, .slip_down, .offset, .primed, .preset_fine, .carry, .raised, .pulling, .arrive, .level, .stepped
  );

  // load the preset on the first edge after reset, then integrate
  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) primed <= 1'b0;
    else primed <= 1'b1;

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

endmodule

// TDC code count

// The flow synthesises this module on its own (SYNTH_KEEP_MODULES), so that
// ABC maps it for delay between the TDC's sample and its capture.
module code_count (
    input  logic [15:0]       tdc,
    input  logic signed [5:0] error,
    input  logic              dither_up,
    output logic [4:0]        count,
    output multiple_t         plain,
    output multiple_t         dithered,
    output logic              saturated,
    output logic              slip_up,
    output logic              slip_down,
    output logic              left_end
);

  logic full, empty;

  // encode an error as a multiple of a gain word
  function automatic multiple_t encoded(input int value);
    multiple_t m;
    int size;
    size = value < 0 ? -value : value;
    m = '0;
    m.negative = value < 0;
    m.major_on = size != 0;
    m.major_shift = size <= 2 ? 2'(size - 1) : size <= 6 ? 2'd2 : 2'd3;
    m.minor_on = size == 3 || size == 5 || size == 6 || size == 7 || size == 9 || size == 10;
    m.minor_subtract = size == 3 || size == 7;
    m.minor_double = size == 6 || size == 10;
    return m;
  endfunction

  // Encode a ones count and the dither's offset of 0 or +-2 TDC LSB as a
  // table of constants.
  function automatic multiple_t count_multiple(input logic [4:0] ones_count, input logic on, input logic up);
    multiple_t m;
    m = '0;
    for (int c = 0; c <= 16; c++)
      if (ones_count == 5'(c)) m = encoded(c - 8 + (!on ? 0 : up ? 2 : -2));
    return m;
  endfunction

  // count the ones of the thermometer code in a tree
  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [1:0] pairs [8];
    logic [2:0] quads [4];
    logic [3:0] octets [2];
    for (int i = 0; i < 8; i++) pairs[i] = 2'(bits[2*i]) + 2'(bits[2*i+1]);
    for (int i = 0; i < 4; i++) quads[i] = 3'(pairs[2*i]) + 3'(pairs[2*i+1]);
    for (int i = 0; i < 2; i++) octets[i] = 4'(quads[2*i]) + 4'(quads[2*i+1]);
    return 5'(octets[0]) + 5'(octets[1]);
  endfunction

  assign count = ones(tdc);
  assign plain = count_multiple(count, 1'b0, dither_up);
  assign dithered = count_multiple(count, 1'b1, dither_up);
  assign full = &tdc;
  assign empty = ~|tdc;
  assign saturated = full || empty;
  assign slip_up = error == 6'sd8 && empty;
  assign slip_down = error == -6'sd8 && full;

  // While the pull-in is armed and started, the last code sat at a span end,
  // so a change of the code is a move off that end.
  assign left_end = (error == 6'sd8 && !full) || (error == -6'sd8 && !empty);

endmodule

// Filter level

// The flow synthesises this module on its own (SYNTH_KEEP_MODULES), so that
// ABC maps the level's sum for delay. Flattened into the controller, the sum
// was mapped as ripple chains of majority gates, because ABC recovers area on
// every path shorter than the design's longest.
module level_sum #(
    parameter int FRAC = 16
) (
    input  multiple_t              plain,
    input  multiple_t              dithered,
    input  logic                   dither,
    input  logic                   hold,
    input  logic                   boost,
    input  logic                   gear,
    input  logic                   saturated,
    input  logic                   armed,
    input  logic                   started,
    input  logic                   left_end,
    input  logic [FRAC+5:0]        kp_word,
    input  logic [FRAC+6:0]        sum_normal,
    input  logic [FRAC+8:0]        sum_raised,
    input  logic [FRAC+9:0]        sum_pull,
    input  logic [FRAC+9:0]        sum_raised_pull,
    input  logic [7+FRAC:0]        integral,
    input  logic [7+FRAC:0]        resume,
    input  logic [FRAC+13:0]       slip,
    input  logic                   slip_down,
    input  logic signed [8+FRAC:0] offset,
    input  logic                   primed,
    input  logic [7:0]             preset_fine,
    input  logic                   carry,
    output logic                   raised,
    output logic                   pulling,
    output logic                   arrive,
    output logic [7+FRAC:0]        level,
    output logic [7:0]             stepped
);

  localparam int WIDTH = 8 + FRAC;
  localparam int WIDE = WIDTH + 6;

  logic [FRAC+9:0] level_word;
  logic [WIDTH-1:0] base;
  logic [WIDE-1:0] level_slip;
  logic [WIDE-1:0] sum;
  logic below, above;
  logic [7:0] whole;

  // Raise the gains only while the code sits at a span end, the proportional
  // one by 2 and the integral one by 4. The loop gain is not yet calibrated
  // when the raised gains are in use, and a plant at a third of the nominal
  // gain needs the faster slew of the integrator to take up the search's
  // frequency residual before the phase crosses the span. Inside the span the
  // loop is back on its linear gains, except while gear is high after a band
  // switch.
  assign raised = (boost && saturated) || gear;
  assign pulling = armed && saturated;

  // A divider restart leaves fb up to about 1 ns late, far past the span.
  // While the code sits at that span end, the integral gain is raised
  // eightfold to slew the phase back, and the integrator then holds far more
  // than the frequency needs. Once the code first leaves that end, the
  // integrator returns to its value at the closing, so that the phase stops
  // near the span instead of overshooting by hundreds of picoseconds.
  assign arrive = armed && started && left_end;

  // Form the level from the integrator register and one word for both
  // gains, so that it waits for a single sum after the capture. The level
  // differs from the clamped integrator sum plus the proportional term only
  // where that integrator sum leaves the fine range and a slip step or an
  // offset acts against it.
  always_comb
    if (hold) level_word = '0;
    else if (arrive) level_word = raised ? (FRAC + 10)'(kp_word) << 1 : (FRAC + 10)'(kp_word);
    else if (pulling) level_word = raised ? sum_raised_pull : sum_pull;
    else level_word = raised ? (FRAC + 10)'(sum_raised) : (FRAC + 10)'(sum_normal);

  assign base = arrive ? resume : integral;
  assign level_slip = (hold || arrive) ? '0 : slip;

  filter_sum #(.WIDE(WIDE)) adder (
      .plain, .dithered, .dither, .word(WIDE'(level_word)), .base(WIDE'(base)), .step(level_slip),
      .extra(WIDE'(offset)), .step_carry(slip_down && !hold && !arrive), .sum
  );

  // Clamp the sum to the fine code range. The preset passes through until
  // the integrator holds it, so that the level is defined before fb runs.
  assign below = sum[WIDE-1];
  assign above = !below && |sum[WIDE-2:WIDTH];
  assign whole = sum[WIDTH-1:FRAC];
  assign level = !primed ? {preset_fine, {FRAC{1'b0}}} : below ? '0 : above ? '1 : sum[WIDTH-1:0];

  // Add the modulator's carry to the level's whole part, saturating at the
  // top code. It is taken from the sum beside the clamp, not from the
  // clamped level, so that the increment does not wait for the clamp.
  always_comb
    if (!primed) stepped = (carry && preset_fine != 8'hff) ? preset_fine + 8'd1 : preset_fine;
    else if (below) stepped = {7'd0, carry};
    else if (above || (carry && whole == 8'hff)) stepped = 8'hff;
    else stepped = whole + 8'(carry);

endmodule

// Sum of a gain word's multiple
module filter_sum #(
    parameter int WIDE = 30
) (
    input  multiple_t        plain,
    input  multiple_t        dithered,
    input  logic             dither,
    input  logic [WIDE-1:0]  word,
    input  logic [WIDE-1:0]  base,
    input  logic [WIDE-1:0]  step,
    input  logic [WIDE-1:0]  extra,
    input  logic             step_carry,
    output logic [WIDE-1:0]  sum
);

  multiple_t multiple;
  logic [WIDE-1:0] early_sum, early_carry;
  logic [WIDE-1:0] mixed_sum, mixed_carry, final_sum, final_carry;

  // Give the two copies of a word that make up its multiple, each inverted
  // when negative. The sums add the matching carry-in bits, so that every
  // term of a sum is one operand of a single carry-save tree.
  function automatic logic [WIDE-1:0] major_copy(input multiple_t m, input logic [WIDE-1:0] word);
    return (m.major_on ? word << m.major_shift : '0) ^ {WIDE{m.negative}};
  endfunction

  function automatic logic major_negate(input multiple_t m);
    return m.negative;
  endfunction

  function automatic logic [WIDE-1:0] minor_copy(input multiple_t m, input logic [WIDE-1:0] word);
    return (m.minor_on ? word << m.minor_double : '0) ^ {WIDE{minor_negate(m)}};
  endfunction

  function automatic logic minor_negate(input multiple_t m);
    return m.minor_on && (m.negative ^ m.minor_subtract);
  endfunction

  // Add three words into a sum word and a carry word. The carry word's
  // lowest bit is free and takes a carry-in.
  function automatic logic [2*WIDE-1:0] carry_save(input logic [WIDE-1:0] a, input logic [WIDE-1:0] b,
                                                   input logic [WIDE-1:0] c, input logic carry_in);
    logic [WIDE-1:0] majority;
    majority = (a & b) | (a & c) | (b & c);
    return {a ^ b ^ c, majority[WIDE-2:0], carry_in};
  endfunction

  assign multiple = dither ? dithered : plain;

  // Sum the terms that leave registers first, then the gain word's copies,
  // in a carry-save tree with a single carry-propagate add at its end. The
  // carry-in bits complete the inverted copies. The stock flow maps the add
  // as a Kogge-Stone prefix adder, which an explicit prefix network here
  // would only repeat at several times the simulation time.
  assign {early_sum, early_carry} = carry_save(base, step, extra, step_carry);
  assign {mixed_sum, mixed_carry} = carry_save(major_copy(multiple, word), minor_copy(multiple, word), early_sum,
                                               major_negate(multiple));
  assign {final_sum, final_carry} = carry_save(mixed_sum, mixed_carry, early_carry, minor_negate(multiple));
  assign sum = final_sum + final_carry;

endmodule
