// Start-up sequencer
`timescale 1ps/1ps

module startup_seq #(
    parameter int ACQUIRE_WINDOW = 8,
    parameter int LEARN_WINDOW = 16,
    parameter int ACQUIRE_DEADLINE = 160,
    parameter int LEARN_DEADLINE = 96,
    parameter int CAL_TRIANGLES = 4,
    parameter logic [5:0] RESET_BAND = 6'd32,
    parameter logic [7:0] RESET_FINE = 8'd128
) (
    input  logic        ref_clk,
    input  logic        div8_clk,
    input  logic        rst_n,
    input  logic [5:0]  kp_mant,
    input  logic [3:0]  kp_shift,
    input  logic [5:0]  ki_mant,
    input  logic [3:0]  ki_shift,
    input  logic [7:0]  lock_window,
    input  logic [7:0]  fine_per_count,
    input  logic [6:0]  band_step,
    input  logic [7:0]  loop_gain,
    input  logic [5:0]  slip_step,
    input  logic [7:0]  bias_wait,
    input  logic        track_enable,
    input  logic        calibrate_enable,
    input  logic        clear_lol,
    output logic        send,
    output logic [40:0] request,
    input  logic        done,
    input  logic [15:0] reply,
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
    output logic [5:0]  lock_band,
    output logic [4:0]  state_code
);

  localparam logic [2:0] OP_LOAD = 3'd1;
  localparam logic [2:0] OP_MODE = 3'd2;
  localparam logic [2:0] OP_GAINS = 3'd3;
  localparam logic [2:0] OP_SNAP = 3'd4;
  localparam logic [2:0] OP_STEPS = 3'd5;
  localparam logic [2:0] OP_CAL = 3'd6;

  // mode bits of OP_MODE
  localparam logic [15:0] CLOSED = 16'h0001;
  localparam logic [15:0] BOOST = 16'h0002;
  localparam logic [15:0] TRACK = 16'h0004;

  typedef enum logic [4:0] {
    BIAS, ENABLE, SEARCH, FAILED, HALTED, GAINS, PRESET, RESTART, CLOSE, ACQUIRE,
    CAL_MODE, CAL_SIZE, CAL_RUN, CAL_DIVIDE, CAL_GAINS, ANCHOR, LEARN_MOVE, LEARN_WAIT,
    LEARN_SNAP, STEPS, RETURN, FINAL, OPERATE
  } state_t;

  logic rst_ref_n;
  state_t state;
  logic issued;
  logic [9:0] timer;
  logic recovering;
  logic going_up;
  logic [2:0] mode_now;
  logic [2:0] mode_wanted;
  logic [5:0] kp_mant_now, ki_mant_now;
  logic [3:0] kp_shift_now, ki_shift_now;
  logic [3:0] size;
  logic [15:0] anchor;
  logic [15:0] step_up, step_down;
  logic [15:0] nominal;
  logic [16:0] learned;
  logic search_start, search_send, search_done, search_fail;
  logic [5:0] search_band, code_band;
  logic [7:0] search_fine, code_fine;
  logic divide_start, divide_done;
  logic [19:0] ratio;
  logic [9:0] kp_scaled, ki_scaled;
  logic signed [15:0] reply_signed;

  reset_sync reset_ref (
      .clock(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n)
  );

  band_search search (
      .ref_clk, .div8_clk, .rst_n, .start(search_start), .fine_per_count,
      .code_send(search_send), .code_band, .code_fine, .code_done(state == SEARCH && done),
      .done(search_done), .fail(search_fail), .band(search_band), .fine(search_fine)
  );

  serial_divide #(.WIDTH(20), .DIVISOR(12)) divider (
      .clock(ref_clk), .rst_n(rst_ref_n), .start(divide_start),
      .numerator(20'(loop_gain) * 20'(size) * 20'd256), .denominator(reply[11:0]),
      .busy(), .done(divide_done), .quotient(ratio)
  );

  // largest triangle height whose peak stays within 5 TDC LSB
  function automatic logic [3:0] height(input logic signed [15:0] sizing);
    logic [3:0] best;
    best = 4'd15;
    if (sizing > 16'sd1)
      for (int d = 15; d >= 1; d--)
        if (32'(d) * 32'(sizing) > 32'd20) best = 4'(d - 1);
    return best == 4'd0 ? 4'd1 : best;
  endfunction

  // round mantissa times 2^-exponent to a 6-bit mantissa and a 4-bit shift
  function automatic logic [9:0] normalise(input logic [18:0] product, input logic [4:0] exponent);
    logic [4:0] drop;
    logic [19:0] rounded;
    logic signed [6:0] shift;
    drop = '0;
    for (int i = 0; i < 14; i++) if ((product >> drop) > 19'd63) drop = drop + 5'd1;
    rounded = (drop == 0) ? 20'(product) : (20'(product) + (20'd1 << (drop - 5'd1))) >> drop;
    if (rounded == 20'd64) begin
      rounded = 20'd32;
      drop = drop + 5'd1;
    end
    shift = $signed({2'b0, exponent}) - $signed({2'b0, drop});
    if (shift < 0) return {6'd63, 4'd0};
    if (shift > 7'sd15) begin
      rounded = rounded >> (shift - 7'sd15);
      return {(rounded == 0) ? 6'd1 : rounded[5:0], 4'd15};
    end
    return {rounded[5:0], shift[3:0]};
  endfunction

  assign reply_signed = $signed(reply);
  assign nominal = {1'b0, band_step, 8'd0};
  assign kp_scaled = normalise(19'(kp_mant) * 19'(ratio[12:0]), 5'(kp_shift) + 5'd10);
  assign ki_scaled = normalise(19'(ki_mant) * 19'(ratio[12:0]), 5'(ki_shift) + 5'd10);
  assign learned = going_up ? {1'b0, anchor} - {1'b0, reply} : {1'b0, reply} - {1'b0, anchor};

  // clamp a shifted integrator preset to the fine range
  function automatic logic [15:0] moved(input logic [15:0] from, input logic [15:0] by,
                                        input logic up);
    logic [16:0] sum;
    sum = up ? {1'b0, from} - {1'b0, by} : {1'b0, from} + {1'b0, by};
    if (up && sum[16]) return 16'd0;
    if (!up && sum[16]) return 16'hffff;
    return sum[15:0];
  endfunction

  // detector settings of each state
  always_comb begin
    detect_hold = !(state == ACQUIRE || state == LEARN_WAIT || state == FINAL || state == OPERATE);
    detect_watch = state == OPERATE;
    case (state)
      ACQUIRE:    detect_window = 8'(ACQUIRE_WINDOW);
      LEARN_WAIT: detect_window = 8'(LEARN_WINDOW);
      default:    detect_window = lock_window;
    endcase
  end

  assign lock = state == OPERATE && detect_lock;
  assign mode_wanted = track_enable ? 3'(CLOSED | TRACK) : 3'(CLOSED);
  assign state_code = state;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state <= BIAS;
      issued <= 1'b0;
      timer <= '0;
      send <= 1'b0;
      request <= '0;
      dco_en <= 1'b0;
      div_rst <= 1'b1;
      search_start <= 1'b0;
      divide_start <= 1'b0;
      detect_clear <= 1'b0;
      recovering <= 1'b0;
      going_up <= 1'b0;
      mode_now <= '0;
      kp_mant_now <= '0;
      kp_shift_now <= '0;
      ki_mant_now <= '0;
      ki_shift_now <= '0;
      size <= 4'd1;
      anchor <= '0;
      step_up <= '0;
      step_down <= '0;
      lol <= 1'b0;
      cal_fail <= 1'b0;
      lock_band <= RESET_BAND;
    end else begin
      send <= 1'b0;
      search_start <= 1'b0;
      divide_start <= 1'b0;
      detect_clear <= 1'b0;
      timer <= timer + 10'd1;
      if (clear_lol) lol <= 1'b0;
      if (done && request[40:38] == OP_MODE) mode_now <= request[2:0];

      case (state)
        // wait for the bias with the DCO off and the divider held
        BIAS:
          if (timer >= 10'(bias_wait) - 10'd1) begin
            dco_en <= 1'b1;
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

        // pass the search's codes to fb
        SEARCH: begin
          if (search_send) begin
            request <= {OP_LOAD, code_band, code_fine, 8'd0, 16'd0};
            send <= 1'b1;
          end
          if (search_done) begin
            lock_band <= search_band;
            if (search_fail) begin
              cal_fail <= 1'b1;
              state <= FAILED;
            end else begin
              anchor <= {search_fine, 8'd0};
              state <= GAINS;
            end
          end
        end

        // leave a reference out of reach at the reset band
        FAILED:
          if (!issued) begin
            request <= {OP_LOAD, RESET_BAND, RESET_FINE, 8'd0, 16'd0};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            lock_band <= RESET_BAND;
            state <= HALTED;
          end
        HALTED: ;

        // nominal gains and the searched codes
        GAINS:
          if (!issued) begin
            request <= {OP_GAINS, 6'd0, kp_mant, kp_shift, ki_mant, 6'd0, slip_step, ki_shift};
            kp_mant_now <= kp_mant;
            kp_shift_now <= kp_shift;
            ki_mant_now <= ki_mant;
            ki_shift_now <= ki_shift;
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            state <= PRESET;
          end
        PRESET:
          if (!issued) begin
            request <= {OP_LOAD, lock_band, anchor, 16'd0};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            timer <= '0;
            div_rst <= 1'b1;
            state <= RESTART;
          end

        // restart the divider on a ref edge, then close with raised gains
        RESTART:
          if (timer == 10'd1) begin
            div_rst <= 1'b0;
            state <= CLOSE;
          end
        CLOSE:
          if (!issued) begin
            request <= {OP_MODE, 6'd0, 16'd0, CLOSED | BOOST};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            timer <= '0;
            state <= ACQUIRE;
          end

        // acquisition ends after a short window inside +-2 LSB
        ACQUIRE:
          if (detect_lock) begin
            timer <= '0;
            if (recovering) state <= FINAL;
            else state <= CAL_MODE;
          end else if (timer == 10'(ACQUIRE_DEADLINE)) begin
            cal_fail <= 1'b1;
            timer <= '0;
            state <= FINAL;
          end

        // drop the raised gains, then size and run the triangles
        CAL_MODE:
          if (!issued) begin
            request <= {OP_MODE, 6'd0, 16'd0, CLOSED};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            if (calibrate_enable) state <= CAL_SIZE;
            else state <= ANCHOR;
          end
        CAL_SIZE:
          if (!issued) begin
            request <= {OP_CAL, 6'd0, 16'd0, 9'd0, 3'd1, 4'd1};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            if (reply_signed < 0) begin
              cal_fail <= 1'b1;
              state <= ANCHOR;
            end else begin
              size <= height(reply_signed);
              state <= CAL_RUN;
            end
          end
        CAL_RUN:
          if (!issued) begin
            request <= {OP_CAL, 6'd0, 16'd0, 9'd0, 3'(CAL_TRIANGLES), size};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            if (reply_signed <= 0) begin
              cal_fail <= 1'b1;
              state <= ANCHOR;
            end else begin
              divide_start <= 1'b1;
              state <= CAL_DIVIDE;
            end
          end

        // rescale both gains by nominal over measured loop gain
        CAL_DIVIDE:
          if (divide_done) begin
            if (ratio < 20'd256 || ratio > 20'd4096) begin
              cal_fail <= 1'b1;
              state <= ANCHOR;
            end else begin
              {kp_mant_now, kp_shift_now} <= kp_scaled;
              {ki_mant_now, ki_shift_now} <= ki_scaled;
              state <= CAL_GAINS;
            end
          end
        CAL_GAINS:
          if (!issued) begin
            request <= {OP_GAINS, 6'd0, kp_mant_now, kp_shift_now, ki_mant_now, 6'd0, slip_step,
                        ki_shift_now};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            state <= ANCHOR;
          end

        // read the settled integrator in the lock band
        ANCHOR:
          if (!issued) begin
            request <= {OP_SNAP, 6'd0, 16'd0, 16'd0};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            anchor <= reply;
            step_up <= nominal;
            step_down <= nominal;
            going_up <= lock_band != 6'd63;
            state <= LEARN_MOVE;
          end

        // relock in each neighbour band from the nominal step
        LEARN_MOVE:
          if (!issued) begin
            request <= {OP_LOAD, going_up ? lock_band + 6'd1 : lock_band - 6'd1,
                        moved(anchor, nominal, going_up), 16'd0};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            timer <= '0;
            state <= LEARN_WAIT;
          end
        LEARN_WAIT:
          if (detect_lock) begin
            state <= LEARN_SNAP;
          end else if (timer == 10'(LEARN_DEADLINE)) begin
            cal_fail <= 1'b1;
            if (going_up && lock_band != 6'd0) state <= LEARN_MOVE;
            else state <= STEPS;
            going_up <= 1'b0;
          end
        LEARN_SNAP:
          if (!issued) begin
            request <= {OP_SNAP, 6'd0, 16'd0, 16'd0};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            if (learned[16] || learned[15]) cal_fail <= 1'b1;
            else if (going_up) step_up <= learned[15:0];
            else step_down <= learned[15:0];
            if (going_up && lock_band != 6'd0) state <= LEARN_MOVE;
            else state <= STEPS;
            going_up <= 1'b0;
          end

        // store the steps and return to the lock band
        STEPS:
          if (!issued) begin
            request <= {OP_STEPS, 6'd0, step_up, step_down};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            state <= RETURN;
          end
        RETURN:
          if (!issued) begin
            request <= {OP_LOAD, lock_band, anchor, 16'd0};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (done) begin
            issued <= 1'b0;
            state <= FINAL;
          end

        // declare lock after the programmed window
        FINAL:
          if (detect_lock) state <= OPERATE;

        // follow drift, and reacquire after a loss of lock
        default: begin
          if (!issued && mode_now != mode_wanted) begin
            request <= {OP_MODE, 6'd0, 16'd0, 13'd0, mode_wanted};
            send <= 1'b1;
            issued <= 1'b1;
          end else if (issued && done) begin
            issued <= 1'b0;
          end
          if (detect_lol && !issued) begin
            lol <= 1'b1;
            detect_clear <= 1'b1;
            recovering <= 1'b1;
            timer <= '0;
            div_rst <= 1'b1;
            state <= RESTART;
          end
        end
      endcase
    end

endmodule
