// Band search and counted fine step
`timescale 1ps/1ps

module band_search #(
    parameter int SEARCH_CYCLES = 32,
    parameter int HIGH_CYCLES = 16,
    parameter int HIGH_BITS = 3,
    parameter int FIRST_CYCLES = 64,
    parameter int SECOND_CYCLES = 128,
    parameter int SETTLE = 1,
    parameter int MIN_STEP = 24
) (
    input  logic       ref_clk,
    input  logic       div8_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] fine_per_count,
    input  logic [6:0] band_step,
    output logic       code_send,
    output logic [5:0] code_band,
    output logic [7:0] code_fine,
    input  logic       code_done,
    output logic       done,
    output logic       fail,
    output logic [5:0] band,
    output logic [7:0] fine,
    output logic        divide_start,
    output logic [21:0] divide_numerator,
    output logic [13:0] divide_denominator,
    input  logic        divide_done,
    input  logic [12:0] quotient,
    output logic        count_start,
    output logic [9:0]  count_cycles,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic [13:0] product_a,
    output logic [7:0]  product_b,
    input  logic [21:0] product
);

  typedef enum logic [3:0] {
    IDLE, APPLY, WAIT_CODE, SETTLING, WAIT_COUNT, DIVIDE, WAIT_DIVIDE, CENTRE, FINISH
  } state_t;
  typedef enum logic [2:0] {SEARCH, COMPARE, END_CHECK, FIRST, SECOND} stage_t;

  localparam logic [11:0] SEARCH_TARGET = 12'(4 * SEARCH_CYCLES);
  localparam logic signed [13:0] SCALE = 14'(SECOND_CYCLES / FIRST_CYCLES);
  localparam logic signed [13:0] SECOND_GOAL = 14'(4 * SECOND_CYCLES);

  logic rst_ref_n;
  state_t state;
  stage_t stage;
  logic [2:0] bit_index;
  logic [5:0] result;
  logic [5:0] trial;
  logic [5:0] low_band;
  logic [11:0] low_count;
  logic [11:0] high_count;
  logic [5:0] kept;
  logic [11:0] kept_count;
  logic [2:0] settle_count;
  logic [9:0] window;
  logic signed [13:0] first_error;
  logic signed [8:0] first_step;
  logic [7:0] second_fine;
  logic signed [13:0] spread;
  logic [11:0] step_target;
  logic usable;
  logic signed [13:0] step_error;
  logic [8:0] offset;
  logic negative;
  logic unchanged;
  logic [7:0] found;
  logic [8:0] half_step;
  logic [5:0] applied_band;
  logic [7:0] applied_fine;
  logic signed [13:0] count_signed;
  logic signed [13:0] kept_signed;
  logic [13:0] error_size;
  logic [7:0] step_size;
  logic [13:0] spread_size;

  reset_sync reset_ref (
      .clock(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n)
  );

  // both div8 edges over the window, on the counter that the self-test shares
  assign count_cycles = window;

  // Scale a count error to fine codes with the register (4.4 fixed point).
  // The magnitude product comes from the sequencer's shared multiplier.
  function automatic logic signed [8:0] nominal_step(input logic negative,
                                                     input logic [21:0] magnitude);
    logic signed [23:0] scaled;
    scaled = (negative ? -$signed({2'b0, magnitude}) : $signed({2'b0, magnitude})) + 24'sd8;
    scaled = scaled >>> 4;
    if (scaled > 24'sd127) return 9'sd127;
    if (scaled < -24'sd127) return -9'sd127;
    return 9'(scaled);
  endfunction

  // Step at least MIN_STEP codes towards the target, so that the two counts
  // lie far enough apart for the interpolation.
  function automatic logic signed [8:0] lever(input logic signed [13:0] error,
                                              input logic [21:0] magnitude);
    logic signed [8:0] step;
    step = nominal_step(error < 0, magnitude);
    if (error > 0 && step < 9'(MIN_STEP)) return 9'(MIN_STEP);
    if (error < 0 && step > -9'(MIN_STEP)) return -9'(MIN_STEP);
    return step;
  endfunction

  function automatic logic [13:0] size_of(input logic signed [13:0] value);
    return value < 0 ? 14'(-value) : 14'(value);
  endfunction

  function automatic logic [7:0] fine_clamp(input logic signed [11:0] value);
    if (value < 0) return 8'd0;
    if (value > 12'sd255) return 8'd255;
    return value[7:0];
  endfunction

  function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  assign trial = result | (6'd1 << bit_index);
  assign half_step = 9'(band_step) >> 1;

  // request codes and start counts in the cycle that decides them
  assign unchanged = code_band == applied_band && code_fine == applied_fine;
  assign code_send = state == APPLY && !unchanged;
  assign count_start = (state == APPLY && unchanged)
                       || (state == SETTLING && settle_count == 3'(SETTLE - 1));
  assign count_signed = $signed({2'b0, count});
  assign kept_signed = $signed({2'b0, kept_count});
  assign first_error = SECOND_GOAL - SCALE * kept_signed;
  assign spread = count_signed - SCALE * kept_signed;
  assign error_size = first_error < 0 ? 14'(-first_error) : 14'(first_error);
  assign step_size = first_step < 0 ? 8'(-first_step) : 8'(first_step);
  assign spread_size = spread < 0 ? 14'(-spread) : 14'(spread);
  assign offset = (quotient > 13'd255) ? 9'd255 : 9'(quotient);

  // The high bits count over a shorter window against their own target. A
  // wrong bit needs the band within one count of its threshold, and the
  // compare and the fine step then take up that count.
  assign step_target = {window, 2'b00};

  // One product a state: the first step's error in FIRST, the interpolation
  // or the fallback step in DIVIDE.
  assign usable = (first_step > 0 && spread > 14'sd1) || (first_step < 0 && spread < -14'sd1);
  assign step_error = (state == DIVIDE) ? SECOND_GOAL - count_signed : SECOND_GOAL - SCALE * count_signed;
  assign product_a = (state == DIVIDE && usable) ? error_size : size_of(step_error);
  assign product_b = (state == DIVIDE && usable) ? step_size : fine_per_count;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state <= IDLE;
      stage <= SEARCH;
      bit_index <= 3'd5;
      result <= '0;
      low_band <= '0;
      low_count <= '0;
      high_count <= '0;
      kept <= 6'd32;
      kept_count <= '0;
      settle_count <= '0;
      window <= (HIGH_BITS > 0) ? 10'(HIGH_CYCLES) : 10'(SEARCH_CYCLES);
      code_band <= 6'd32;
      code_fine <= 8'd128;
      first_step <= '0;
      second_fine <= 8'd128;
      divide_start <= 1'b0;
      divide_numerator <= '0;
      divide_denominator <= '0;
      negative <= 1'b0;
      applied_band <= 6'd32;
      applied_fine <= 8'd128;
      found <= 8'd128;
      done <= 1'b0;
      fail <= 1'b0;
      band <= 6'd32;
      fine <= 8'd128;
    end else begin
      divide_start <= 1'b0;
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            stage <= SEARCH;
            bit_index <= 3'd5;
            result <= '0;
            fail <= 1'b0;
            code_band <= 6'd32;
            code_fine <= 8'd128;
            window <= (HIGH_BITS > 0) ? 10'(HIGH_CYCLES) : 10'(SEARCH_CYCLES);
            state <= APPLY;
          end

        // Put new codes out and wait for the acknowledge. Codes already at
        // the DCO need no settling, so their count starts at once.
        APPLY:
          if (unchanged) begin
            state <= WAIT_COUNT;
          end else begin
            applied_band <= code_band;
            applied_fine <= code_fine;
            state <= WAIT_CODE;
          end
        WAIT_CODE:
          if (code_done) begin
            settle_count <= '0;
            state <= SETTLING;
          end

        // wait for the plates to bleed, then count
        SETTLING:
          if (settle_count == 3'(SETTLE - 1)) begin
            state <= WAIT_COUNT;
          end else begin
            settle_count <= settle_count + 3'd1;
          end

        WAIT_COUNT:
          if (count_done) begin
            case (stage)
              // keep the bit while the band is still too slow
              SEARCH: begin
                if (bit_index != 3'd0) begin
                  if (count < step_target) result <= trial;
                  bit_index <= bit_index - 3'd1;
                  code_band <= (count < step_target) ? trial | (6'd1 << (bit_index - 3'd1))
                                                     : result | (6'd1 << (bit_index - 3'd1));
                  window <= (32'(bit_index) - 1 >= 6 - HIGH_BITS) ? 10'(HIGH_CYCLES)
                                                                   : 10'(SEARCH_CYCLES);
                  state <= APPLY;
                end else if (count < SEARCH_TARGET) begin
                  low_band <= trial;
                  low_count <= count;
                  if (trial == 6'd63) begin
                    kept <= trial;
                    kept_count <= count;
                    state <= FINISH;
                  end else begin
                    code_band <= trial + 6'd1;
                    stage <= COMPARE;
                    state <= APPLY;
                  end
                end else begin
                  low_band <= result;
                  high_count <= count;
                  code_band <= result;
                  stage <= COMPARE;
                  state <= APPLY;
                end
              end

              // keep the band of the two whose count is nearer the target
              COMPARE: begin
                if (code_band == low_band) begin
                  if (distance(count, SEARCH_TARGET) <= distance(high_count, SEARCH_TARGET)) begin
                    kept <= low_band;
                    kept_count <= count;
                  end else begin
                    kept <= low_band + 6'd1;
                    kept_count <= high_count;
                  end
                end else begin
                  if (distance(low_count, SEARCH_TARGET) <= distance(count, SEARCH_TARGET)) begin
                    kept <= low_band;
                    kept_count <= low_count;
                  end else begin
                    kept <= code_band;
                    kept_count <= count;
                  end
                end
                state <= FINISH;
              end

              // fail an end band out of reach even at its end fine code
              END_CHECK:
                if ((kept == 6'd63 && count + 12'd1 < SEARCH_TARGET)
                    || (kept == 6'd0 && count > SEARCH_TARGET + 12'd1)) begin
                  fail <= 1'b1;
                  done <= 1'b1;
                  band <= 6'd32;
                  fine <= 8'd128;
                  state <= IDLE;
                end else begin
                  code_band <= kept;
                  code_fine <= 8'd128;
                  window <= 10'(FIRST_CYCLES);
                  stage <= FIRST;
                  state <= APPLY;
                end

              // step the fine code by the register's gain
              FIRST: begin
                kept_count <= count;
                code_fine <= fine_clamp(12'sd128 + 12'(lever(step_error, product)));
                first_step <= lever(step_error, product);
                window <= 10'(SECOND_CYCLES);
                stage <= SECOND;
                state <= APPLY;
              end

              default: begin
                second_fine <= code_fine;
                state <= DIVIDE;
              end
            endcase
          end

        // interpolate between the two points of the kept band
        DIVIDE: begin
          if (usable) begin
            negative <= first_error < 0;
            divide_numerator <= {product[20:0], 1'b0} + 22'(spread_size);
            divide_denominator <= {spread_size[12:0], 1'b0};
            divide_start <= 1'b1;
            state <= WAIT_DIVIDE;
          end else begin
            // Without a usable spread, step again from the longer count.
            found <= fine_clamp($signed({4'b0, second_fine})
                                + 12'(nominal_step(step_error < 0, product)));
            state <= CENTRE;
          end
        end
        WAIT_DIVIDE:
          if (divide_done) begin
            found <= fine_clamp(negative ? 12'sd128 - $signed({3'b0, offset})
                                         : 12'sd128 + $signed({3'b0, offset}));
            state <= CENTRE;
          end

        // Move to the neighbour band by the nominal step when that leaves the
        // fine code nearer the middle, so that drift and learning have room on
        // both sides.
        CENTRE: begin
          if (9'(found) > 9'd128 + half_step && kept != 6'd63) begin
            band <= kept + 6'd1;
            fine <= found - 8'(band_step);
          end else if (9'(found) + half_step < 9'd128 && kept != 6'd0) begin
            band <= kept - 6'd1;
            fine <= found + 8'(band_step);
          end else begin
            band <= kept;
            fine <= found;
          end
          done <= 1'b1;
          state <= IDLE;
        end

        // check an end band, or go on to the fine step
        default: begin
          if (kept == 6'd63 && kept_count < SEARCH_TARGET) begin
            code_band <= 6'd63;
            code_fine <= 8'd255;
            stage <= END_CHECK;
            state <= APPLY;
          end else if (kept == 6'd0 && kept_count > SEARCH_TARGET) begin
            code_band <= 6'd0;
            code_fine <= 8'd0;
            stage <= END_CHECK;
            state <= APPLY;
          end else begin
            code_band <= kept;
            code_fine <= 8'd128;
            window <= 10'(FIRST_CYCLES);
            stage <= FIRST;
            state <= APPLY;
          end
        end
      endcase
    end

endmodule
