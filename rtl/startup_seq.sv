// Start-up sequencer
`timescale 1ps/1ps

module startup_seq #(
    parameter int ACQUIRE_WINDOW = 8,
    parameter int LEARN_WINDOW = 16,
    parameter int ACQUIRE_DEADLINE = 256,
    parameter int LEARN_DEADLINE = 96,
    parameter int CAL_TRIANGLES = 4,
    parameter logic [5:0] RESET_BAND = 6'd32,
    parameter logic [7:0] RESET_FINE = 8'd128,
    parameter logic [7:0] FINE_GUARD = 8'd8,
    parameter logic [7:0] CARRY_ROOM = 8'd16
) (
    input  logic        ref_clk,
    input  logic        div8_clk,
    input  logic        rst_n,
    input  logic [5:0]  kp_mant,
    input  logic [3:0]  kp_shift,
    input  logic [5:0]  ki_mant,
    input  logic [3:0]  ki_shift,
    input  logic [5:0]  op_kp_mant,
    input  logic [3:0]  op_kp_shift,
    input  logic [5:0]  op_ki_mant,
    input  logic [3:0]  op_ki_shift,
    input  logic [7:0]  lock_window,
    input  logic [7:0]  fine_per_count,
    input  logic [6:0]  band_step,
    input  logic [7:0]  loop_gain,
    input  logic [5:0]  slip_step,
    input  logic [7:0]  bias_wait,
    input  logic        track_enable,
    input  logic        calibrate_enable,
    input  logic        clear_lol,
    input  logic        count_error,
    output logic        send,
    output logic [50:0] request,
    input  logic        done,
    input  logic [31:0] reply,
    input  logic        detect_lock,
    input  logic        detect_lol,
    output logic        detect_hold,
    output logic        detect_watch,
    output logic        detect_clear,
    output logic [7:0]  detect_window,
    output logic        dco_en,
    output logic        div_rst,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic        operating,
    output logic [5:0]  lock_band,
    output logic [4:0]  state_code,
    output logic [19:0] operate_gains,
    output logic [19:0] acquire_gains,
    output logic [12:0] ratio_held,
    output logic [7:0]  step_up_codes,
    output logic [7:0]  step_down_codes,
    output logic        searching,
    output logic        count_start,
    output logic [9:0]  count_cycles,
    input  logic        count_done,
    input  logic [11:0] count
);

  localparam logic [2:0] OP_LOAD = 3'd1;
  localparam logic [2:0] OP_MOVE = 3'd2;
  localparam logic [2:0] OP_STEPS = 3'd3;
  localparam logic [2:0] OP_CAL = 3'd4;
  localparam logic [2:0] OP_MODE = 3'd5;

  localparam logic [15:0] PULL_IN = 16'd1;

  localparam logic [2:0] OPEN = 3'b000;
  localparam logic [2:0] CLOSED = 3'b001;
  localparam logic [2:0] BOOST = 3'b010;
  localparam logic [2:0] TRACK = 3'b100;

  typedef enum logic [4:0] {
    BIAS, ENABLE, SEARCH, FAILED, HALTED, RESTART, CLOSE, ACQUIRE, CALIBRATE, RESCALE,
    LEARN_MOVE, LEARN_WAIT, RETURN, FINAL, OPERATE, PLACE
  } state_t;

  typedef enum logic [1:0] {AFTER_ACQUIRE, AFTER_NEIGHBOUR, AFTER_RETURN} resume_t;

  localparam logic [19:0] ACQUIRE_RESET = {6'd36, 4'd6, 6'd37, 4'd10};
  localparam logic [19:0] OPERATE_RESET = {6'd41, 4'd7, 6'd55, 4'd12};

  logic rst_ref_n;
  state_t state;
  logic issued;
  logic [9:0] timer;
  logic recovering;
  logic second;
  logic settled;
  logic away;
  logic refused;
  logic steps_sent;
  logic upward;
  logic [2:0] mode_now;
  logic [2:0] mode_wanted;
  logic [19:0] acquire;
  logic [19:0] operate;
  logic [6:0] step_held;
  logic [7:0] per_count_held;
  logic cal_pending;
  logic cal_upper;
  resume_t resume;
  state_t resume_state;
  logic resume_second;
  logic more_neighbours;
  logic scaling;
  logic [1:0] scale_index;
  logic [9:0] scale_in;
  logic [5:0] scale_mant;
  logic [9:0] scale_out;
  logic [7:0] here_code;
  logic [8:0] up_code;
  logic [8:0] down_code;
  logic up_ok;
  logic down_ok;
  logic [50:0] own_word;
  logic [2:0] mode_sent;
  logic own_send;
  logic [7:0] lock_fine;
  logic [15:0] anchor;
  logic [15:0] step_up, step_down;
  logic [15:0] nominal;
  logic [16:0] learned;
  logic [3:0] size;
  logic search_start, search_send, search_done, search_fail;
  logic [5:0] search_band, code_band;
  logic [7:0] search_fine, code_fine;
  logic divide_start, divide_done;
  logic search_divide_start;
  logic [21:0] search_numerator;
  logic [13:0] search_denominator;
  logic [13:0] search_product_a;
  logic [7:0] search_product_b;
  logic [15:0] product_a;
  logic [7:0] product_b;
  logic [23:0] product;
  logic [12:0] ratio;
  logic signed [11:0] measured;
  logic [15:0] weight;

  reset_sync reset_ref (
      .clock(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n)
  );

  band_search search (
      .ref_clk, .div8_clk, .rst_n, .start(search_start), .fine_per_count(per_count_held),
      .band_step(step_held),
      .code_send(search_send), .code_band, .code_fine, .code_done(state == SEARCH && done),
      .done(search_done), .fail(search_fail), .band(search_band), .fine(search_fine),
      .divide_start(search_divide_start), .divide_numerator(search_numerator),
      .divide_denominator(search_denominator), .divide_done, .quotient(ratio),
      .product_a(search_product_a), .product_b(search_product_b), .product(product[21:0]),
      .count_start, .count_cycles, .count_done, .count
  );

  // The search has the edge counter until it ends, the self-test from then on.
  assign searching = state == BIAS || state == ENABLE || state == SEARCH;

  // One multiplier serves the start-up: the search's steps, the nominal gain
  // times the calibration's code sum, and the gains times the ratio.
  always_comb
    if (state == SEARCH) begin
      product_a = {2'b0, search_product_a};
      product_b = search_product_b;
    end else if (scaling) begin
      product_a = {3'b0, ratio};
      product_b = {2'b0, scale_mant};
    end else begin
      product_a = weight;
      product_b = loop_gain;
    end
  assign product = product_a * product_b;

  // One serial divider serves the search's interpolation and the
  // calibration: nominal over measured loop gain, with 10 fractional bits.
  // The measured gain is the phase sum over the level sum (16ths of a code),
  // and the nominal gain is the register in units of 1/256.
  serial_divide #(.WIDTH(24), .DIVISOR(14), .QUOTIENT(13)) divider (
      .clock(ref_clk), .rst_n(rst_ref_n), .start(divide_start || search_divide_start),
      .numerator((state == SEARCH) ? {2'b0, search_numerator} : product),
      .denominator((state == SEARCH) ? search_denominator : {measured, 2'b00}),
      .busy(), .done(divide_done), .quotient(ratio)
  );

  // Round a product times 2^-exponent to a 6-bit mantissa and a 4-bit shift.
  // The leading one sets the drop, which keeps the shift within 15, so one
  // shifter and one rounding serve every gain.
  function automatic logic [9:0] normalise(input logic [18:0] value, input logic [4:0] exponent);
    logic [4:0] lead;
    logic [4:0] drop;
    logic [19:0] rounded;
    logic signed [6:0] shift;
    lead = '0;
    for (int i = 1; i < 19; i++) if (value[i]) lead = 5'(i);
    drop = (lead > 5'd5) ? lead - 5'd5 : 5'd0;
    if (exponent > 5'd15 && exponent - 5'd15 > drop) drop = exponent - 5'd15;
    rounded = (drop == 0) ? 20'(value) : (20'(value) + (20'd1 << (drop - 5'd1))) >> drop;
    if (rounded == 20'd64) begin
      rounded = 20'd32;
      drop = drop + 5'd1;
    end
    shift = $signed({2'b0, exponent}) - $signed({2'b0, drop});
    if (shift < 0) return {6'd63, 4'd0};
    return {(rounded == 0) ? 6'd1 : rounded[5:0], shift[3:0]};
  endfunction

  // distance of a fine code from the nearest major carry or array end
  function automatic logic [7:0] carry_room(input logic [8:0] code);
    return code[5] ? 8'(7'd64 - {1'b0, code[5:0]}) : 8'(code[5:0]);
  endfunction

  // check that the lower neighbour's shifted code keeps FINE_GUARD from the top
  function automatic logic lower_fits(input logic [15:0] from, input logic [15:0] by);
    logic [16:0] total;
    total = {1'b0, from} + {1'b0, by};
    return !total[16] && total[15:8] <= 8'd255 - FINE_GUARD;
  endfunction

  // Every command carries the choice of gain pair, the slip step and the
  // loop mode, so that fb takes them with the command that needs them. The
  // pairs change only while no command is out, so fb reads the chosen one
  // from here as it reads the word.
  function automatic logic [50:0] word(input logic [2:0] op, input logic [5:0] band,
                                       input logic [15:0] value, input logic [15:0] extra,
                                       input logic [2:0] mode);
    return {op, band, value, extra, state == FINAL || state == OPERATE, slip_step, mode};
  endfunction

  assign nominal = {1'b0, step_held, 8'd0};
  assign measured = $signed(reply[27:16]);
  assign refused = reply[16];
  assign weight = reply[15:0];
  // Rescale the four gains one a cycle: acquisition kp and ki, then
  // operation kp and ki.
  assign scale_in = (scale_index == 2'd0) ? acquire[19:10]
                  : (scale_index == 2'd1) ? acquire[9:0]
                  : (scale_index == 2'd2) ? operate[19:10] : operate[9:0];
  assign scale_mant = scale_in[9:4];
  assign scale_out = normalise(product[18:0], 5'(scale_in[3:0]) + 5'd10);

  // Place the calibration away from a major carry. The triangles span about
  // 15 codes either side of the lock code, so a lock code within CARRY_ROOM
  // of 64, 128 or 192 is measured in the neighbour band whose shifted code
  // lies farther from a carry, where the learning relocks anyway.
  assign here_code = reply[15:8];
  assign up_code = {1'b0, here_code} - {2'b0, step_held};
  assign down_code = {1'b0, here_code} + {2'b0, step_held};
  assign up_ok = lock_band != 6'd63 && !up_code[8] && up_code[7:0] >= FINE_GUARD;
  assign down_ok = lock_band != 6'd0 && down_code <= 9'(8'd255 - FINE_GUARD);

  // go on from where the calibration was placed
  assign more_neighbours = !second && lock_band != 6'd63 && lock_band != 6'd0
                           && lower_fits(anchor, nominal);
  always_comb begin
    resume_second = 1'b0;
    case (resume)
      AFTER_ACQUIRE: resume_state = LEARN_MOVE;
      AFTER_NEIGHBOUR: begin
        if (more_neighbours) resume_state = LEARN_MOVE;
        else resume_state = RETURN;
        resume_second = more_neighbours;
      end
      default: resume_state = FINAL;
    endcase
  end

  assign operate_gains = operate;
  assign acquire_gains = acquire;
  assign step_up_codes = step_up[15:8];
  assign step_down_codes = step_down[15:8];
  assign learned = upward ? {1'b0, anchor} - {1'b0, reply[15:0]}
                          : {1'b0, reply[15:0]} - {1'b0, anchor};
  assign mode_wanted = track_enable ? CLOSED | TRACK : CLOSED;

  // pass the search's codes straight to fb
  assign send = own_send || (state == SEARCH && search_send);
  assign request = (state == SEARCH) ? word(OP_LOAD, code_band, {code_fine, 8'd0}, 16'd0, OPEN)
                                     : own_word;

  // Make each state's command from registers that hold still until its
  // answer returns, so that the word needs no register of its own.
  always_comb
    case (state)
      FAILED:     own_word = word(OP_LOAD, RESET_BAND, {RESET_FINE, 8'd0}, 16'd0, OPEN);
      CLOSE:      own_word = recovering ? word(OP_MODE, 6'd0, 16'd0, PULL_IN, CLOSED | BOOST)
                                        : word(OP_LOAD, lock_band, {lock_fine, 8'd0}, PULL_IN,
                                               CLOSED | BOOST);
      CALIBRATE:  own_word = word(OP_CAL, 6'd0, 16'd0, 16'(CAL_TRIANGLES), CLOSED);
      LEARN_MOVE: own_word = !second ? word(OP_MOVE, (lock_band == 6'd63) ? 6'h3f : 6'h01,
                                            (lock_band == 6'd63) ? nominal : -nominal, 16'd0,
                                            CLOSED | BOOST)
                                     : word(OP_LOAD, lock_band - 6'd1, anchor + nominal, 16'd0,
                                            CLOSED | BOOST);
      RETURN:     own_word = word(OP_LOAD, lock_band, anchor, 16'd0, CLOSED | BOOST);
      FINAL:      own_word = recovering ? word(OP_MODE, 6'd0, 16'd0, 16'd0, CLOSED | BOOST)
                                        : word(OP_STEPS, 6'd0, step_up, step_down, CLOSED | BOOST);
      OPERATE:    own_word = word(OP_MODE, 6'd0, 16'd0, 16'd0, mode_wanted);
      default:    own_word = word(OP_MODE, 6'd0, 16'd0, 16'd0, CLOSED | BOOST);
    endcase

  // set the detector for each state
  always_comb begin
    detect_hold = !(state == ACQUIRE || state == LEARN_WAIT || state == FINAL || state == OPERATE);
    detect_watch = state == OPERATE;
    case (state)
      ACQUIRE:    detect_window = 8'(ACQUIRE_WINDOW);
      LEARN_WAIT: detect_window = 8'(LEARN_WINDOW);
      default:    detect_window = lock_window;
    endcase
  end

  assign operating = state == OPERATE;
  assign lock = operating && detect_lock;
  assign state_code = state;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state <= BIAS;
      issued <= 1'b0;
      timer <= '0;
      own_send <= 1'b0;
      mode_sent <= OPEN;
      dco_en <= 1'b0;
      div_rst <= 1'b1;
      search_start <= 1'b0;
      divide_start <= 1'b0;
      detect_clear <= 1'b0;
      recovering <= 1'b0;
      second <= 1'b0;
      settled <= 1'b0;
      away <= 1'b0;
      steps_sent <= 1'b0;
      upward <= 1'b1;
      mode_now <= OPEN;
      acquire <= ACQUIRE_RESET;
      operate <= OPERATE_RESET;
      step_held <= 7'd85;
      per_count_held <= 8'd125;
      cal_pending <= 1'b0;
      cal_upper <= 1'b0;
      resume <= AFTER_ACQUIRE;
      scaling <= 1'b0;
      scale_index <= '0;
      ratio_held <= '0;
      lock_fine <= RESET_FINE;
      anchor <= '0;
      step_up <= '0;
      step_down <= '0;
      size <= 4'd1;
      lol <= 1'b0;
      cal_fail <= 1'b0;
      lock_band <= RESET_BAND;
    end else begin
      own_send <= 1'b0;
      search_start <= 1'b0;
      divide_start <= 1'b0;
      detect_clear <= 1'b0;
      timer <= timer + 10'd1;
      if (clear_lol) lol <= 1'b0;
      else if (count_error && state == OPERATE) lol <= 1'b1;
      if (send) mode_sent <= request[2:0];
      if (done) mode_now <= mode_sent;

      case (state)
        // wait for the bias with the DCO off and the divider held
        BIAS:
          if (timer >= 10'(bias_wait) - 10'd1) begin
            dco_en <= 1'b1;
            acquire <= {kp_mant, kp_shift, ki_mant, ki_shift};
            operate <= {op_kp_mant, op_kp_shift, op_ki_mant, op_ki_shift};
            step_held <= band_step;
            per_count_held <= fine_per_count;
            timer <= '0;
            state <= ENABLE;
          end

        // let the DCO start at the reset band, then release the divider
        ENABLE: begin
          if (timer == 10'd1) div_rst <= 1'b0;
          if (timer == 10'd3) begin
            search_start <= 1'b1;
            state <= SEARCH;
          end
        end

        SEARCH:
          if (search_done) begin
            lock_band <= search_band;
            lock_fine <= search_fine;
            if (search_fail) begin
              cal_fail <= 1'b1;
              state <= FAILED;
            end else begin
              timer <= '0;
              div_rst <= 1'b1;
              state <= RESTART;
            end
          end

        // leave a reference out of reach at the reset band
        FAILED:
          if (!issued) begin
            own_send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            lock_band <= RESET_BAND;
            state <= HALTED;
          end
        HALTED: ;

        // restart the divider on a ref edge, then close with raised gains
        RESTART:
          if (timer == 10'd1) begin
            div_rst <= 1'b0;
            state <= CLOSE;
          end
        CLOSE:
          if (!issued) begin
            own_send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            timer <= '0;
            state <= ACQUIRE;
          end

        // end the acquisition after a short window inside +-2 LSB
        ACQUIRE:
          if (detect_lock) begin
            // Take the operating pair again here, so that a write during the search still acts.
            if (!recovering) operate <= {op_kp_mant, op_kp_shift, op_ki_mant, op_ki_shift};
            if (recovering) state <= FINAL;
            else if (calibrate_enable) state <= PLACE;
            else state <= LEARN_MOVE;
          end else if (timer == 10'(ACQUIRE_DEADLINE)) begin
            cal_fail <= 1'b1;
            step_up <= nominal;
            step_down <= nominal;
            state <= FINAL;
          end

        // read the lock code, and calibrate here unless it sits near a carry
        PLACE:
          if (!issued) begin
            own_send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            resume <= AFTER_ACQUIRE;
            if (carry_room({1'b0, here_code}) >= CARRY_ROOM || !(up_ok || down_ok)) begin
              state <= CALIBRATE;
            end else begin
              cal_pending <= 1'b1;
              cal_upper <= up_ok && (!down_ok || carry_room(up_code) >= carry_room(down_code));
              state <= LEARN_MOVE;
            end
          end

        // measure the loop gain on fb, then rescale both gain pairs
        CALIBRATE:
          if (!issued) begin
            own_send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            size <= reply[31:28];
            if (measured <= 0 || $signed(weight) <= 0) begin
              cal_fail <= 1'b1;
              state <= resume_state;
              if (resume_second) second <= 1'b1;
            end else begin
              divide_start <= 1'b1;
              state <= RESCALE;
            end
          end
        RESCALE:
          if (scaling) begin
            case (scale_index)
              2'd0:    acquire[19:10] <= scale_out;
              2'd1:    acquire[9:0] <= scale_out;
              2'd2:    operate[19:10] <= scale_out;
              default: operate[9:0] <= scale_out;
            endcase
            scale_index <= scale_index + 2'd1;
            if (scale_index == 2'd3) begin
              scaling <= 1'b0;
              state <= resume_state;
              if (resume_second) second <= 1'b1;
            end
          end else if (divide_done) begin
            ratio_held <= ratio;
            scale_index <= '0;
            if (ratio < 13'd256 || ratio > 13'd4096) begin
              cal_fail <= 1'b1;
              state <= resume_state;
              if (resume_second) second <= 1'b1;
            end else begin
              scaling <= 1'b1;
            end
          end

        // Relock in each neighbour band from the nominal step, with the raised
        // gain for a pull-in from a span end. Each load answers with the
        // integrator it replaced, which is the settled value of the band just
        // left. A neighbour whose shifted code would come within FINE_GUARD of
        // an end is skipped and keeps the nominal step: fb refuses the first
        // move, and the second load is not sent.
        LEARN_MOVE:
          if (!issued) begin
            own_send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            timer <= '0;
            if (!second) begin
              anchor <= reply[15:0];
              upward <= lock_band != 6'd63;
              step_up <= nominal;
              step_down <= nominal;
              away <= !refused;
              if (!refused) state <= LEARN_WAIT;
              else if (lock_band != 6'd63 && lock_band != 6'd0 && lower_fits(reply[15:0], nominal))
                second <= 1'b1;
              else state <= RETURN;
            end else begin
              if (away) begin
                if (settled && !learned[16] && !learned[15]) step_up <= learned[15:0];
                else cal_fail <= 1'b1;
              end
              upward <= 1'b0;
              away <= 1'b1;
              state <= LEARN_WAIT;
            end
          end
        LEARN_WAIT:
          if (detect_lock || timer == 10'(LEARN_DEADLINE)) begin
            settled <= detect_lock;
            if (cal_pending && detect_lock && upward == cal_upper) begin
              cal_pending <= 1'b0;
              resume <= AFTER_NEIGHBOUR;
              state <= CALIBRATE;
            end else if (more_neighbours) begin
              second <= 1'b1;
              state <= LEARN_MOVE;
            end else begin
              state <= RETURN;
            end
          end

        // return to the lock band, which answers with the last neighbour's value
        RETURN:
          if (!away) begin
            steps_sent <= 1'b0;
            if (cal_pending) begin
              cal_pending <= 1'b0;
              resume <= AFTER_RETURN;
              state <= CALIBRATE;
            end else begin
              state <= FINAL;
            end
          end else if (!issued) begin
            own_send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            away <= 1'b0;
            if (settled && !learned[16] && !learned[15]) begin
              if (upward) step_up <= learned[15:0];
              else step_down <= learned[15:0];
            end else begin
              cal_fail <= 1'b1;
            end
            steps_sent <= 1'b0;
            if (cal_pending) begin
              cal_pending <= 1'b0;
              resume <= AFTER_RETURN;
              state <= CALIBRATE;
            end else begin
              state <= FINAL;
            end
          end

        // Load the operating gains with the steps, or alone after a recovery,
        // so that the lock window runs on the operating loop, then declare lock.
        FINAL: begin
          if (!issued && !steps_sent) begin
            own_send <= 1'b1;
            issued <= 1'b1;
          end else if (issued && done) begin
            issued <= 1'b0;
            steps_sent <= 1'b1;
          end
          if (detect_lock && !issued && steps_sent) state <= OPERATE;
        end

        // follow drift, and reacquire after a loss of lock
        OPERATE: begin
          if (!issued && mode_now != mode_wanted && !detect_lol) begin
            own_send <= 1'b1;
            issued <= 1'b1;
          end else if (issued && done) begin
            issued <= 1'b0;
          end
          if (detect_lol && !issued) begin
            steps_sent <= 1'b0;
            lol <= 1'b1;
            detect_clear <= 1'b1;
            recovering <= 1'b1;
            timer <= '0;
            div_rst <= 1'b1;
            state <= RESTART;
          end
        end

        default: ;
      endcase
    end

endmodule
