// Sievephase controller
`timescale 1ps/1ps

module sievephase_ctrl (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        div8_clk,
    input  logic        rst_n,
    input  logic [15:0] tdc,
    input  logic        dcd_flag,
    output logic        div_rst,
    output logic        dco_en,
    output logic [5:0]  coarse,
    output logic [7:0]  fine,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic        test_pass,
    input  logic [4:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata
);

  localparam logic [2:0] OP_LOAD = 3'd1;
  localparam logic [2:0] OP_MOVE = 3'd2;
  localparam logic [2:0] OP_STEPS = 3'd3;
  localparam logic [2:0] OP_CAL = 3'd4;
  localparam logic [2:0] OP_MODE = 3'd5;
  localparam logic [5:0] RESET_BAND = 6'd32;
  localparam logic [7:0] RESET_FINE = 8'd128;
  localparam logic [7:0] FINE_GUARD = 8'd8;

  // registers
  logic test_start, clear_lol, track_enable, calibrate_enable, dither_off, dither_off_fb;
  logic [5:0] kp_mant, ki_mant, slip_step;
  logic [3:0] kp_shift, ki_shift;
  logic [5:0] op_kp_mant, op_ki_mant;
  logic [3:0] op_kp_shift, op_ki_shift;
  logic [19:0] operate_gains, acquire_gains;
  logic [12:0] ratio;
  logic [7:0] step_up_codes, step_down_codes;
  logic [7:0] lock_window, fine_per_count, loop_gain, test_window, bias_wait;
  logic [6:0] band_step;
  logic [7:0] status;
  logic [5:0] lock_band;
  logic [4:0] state_code;

  // sequencer and crossing
  logic send, done, valid, respond;
  logic [50:0] request, command;
  logic operating;
  logic [31:0] reply, answer;
  logic detect_hold, detect_watch, detect_clear;
  logic [7:0] detect_window;
  logic detect_lock, detect_lol;
  logic detect_rst_n;

  // fb side
  logic rst_fb_n;
  logic [2:0] op;
  logic closed, boost, track;
  logic [5:0] kp_mant_fb, ki_mant_fb, slip_fb;
  logic [3:0] kp_shift_fb, ki_shift_fb;
  logic [23:0] level, integral;
  logic [7:0] fine_stepped;
  logic fine_carry;
  logic signed [5:0] error;
  logic signed [24:0] shift, offset;
  logic calibrating, cal_done;
  logic [3:0] cal_size;
  logic signed [11:0] cal_sum;
  logic signed [15:0] cal_weight;
  logic moving, refused, pull_in;
  logic [23:0] load_value;
  logic [5:0] load_band;
  logic [24:0] move_sum;
  logic [15:0] move_value;
  logic [5:0] band;
  logic at_limit_fb, at_limit;
  logic settling;

  // self-test and the shared edge counter
  logic test_busy, test_done, count_error;
  logic searching, search_count_start, test_count_start, count_done;
  logic [9:0] search_count_cycles, test_count_cycles;
  logic [11:0] count;
  logic rst_ref_n;

  reset_sync reset_ref (
      .clock(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n)
  );

  regs registers (
      .ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .test_start, .clear_lol,
      .track_enable, .calibrate_enable, .dither_off, .kp_mant, .kp_shift, .ki_mant, .ki_shift,
      .op_kp_mant, .op_kp_shift, .op_ki_mant, .op_ki_shift, .lock_window, .fine_per_count,
      .band_step, .loop_gain, .slip_step, .test_window, .bias_wait, .status, .band(lock_band),
      .state(state_code), .operate_gains, .acquire_gains, .ratio, .step_up(step_up_codes),
      .step_down(step_down_codes)
  );

  startup_seq #(.FINE_GUARD(FINE_GUARD)) sequencer (
      .ref_clk, .div8_clk, .rst_n, .kp_mant, .kp_shift, .ki_mant, .ki_shift, .op_kp_mant,
      .op_kp_shift, .op_ki_mant, .op_ki_shift, .lock_window,
      .fine_per_count, .band_step, .loop_gain, .slip_step, .bias_wait, .track_enable,
      .calibrate_enable, .clear_lol, .count_error, .send, .request, .done, .reply, .detect_lock,
      .detect_lol, .detect_hold, .detect_watch, .detect_clear, .detect_window, .dco_en, .div_rst,
      .lock, .lol, .cal_fail, .operating, .lock_band, .state_code, .operate_gains, .acquire_gains,
      .ratio_held(ratio), .step_up_codes, .step_down_codes, .searching,
      .count_start(search_count_start), .count_cycles(search_count_cycles), .count_done, .count
  );

  word_handshake #(.REQUEST(51), .REPLY(32)) crossing (
      .ref_clk, .fb_clk, .rst_n, .send, .request, .busy(), .done, .reply, .valid, .command,
      .respond, .answer
  );

  // decode the commands on fb
  reset_sync #(.FALLING(1'b1)) reset_fb (
      .clock(fb_clk), .rst_n(rst_n), .rst_sync_n(rst_fb_n)
  );

  assign op = valid ? command[50:48] : 3'd0;

  // Take the gain pair that every command names, with its slip step and
  // mode. The sequencer changes a pair only while no command is out.
  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) begin
      closed <= 1'b0;
      boost <= 1'b0;
      track <= 1'b0;
      kp_mant_fb <= 6'd36;
      kp_shift_fb <= 4'd6;
      ki_mant_fb <= 6'd37;
      ki_shift_fb <= 4'd10;
      slip_fb <= 6'd0;
    end else if (valid) begin
      {kp_mant_fb, kp_shift_fb, ki_mant_fb, ki_shift_fb} <= command[9] ? operate_gains
                                                                          : acquire_gains;
      slip_fb <= command[8:3];
      {track, boost, closed} <= command[2:0];
    end

  // the dither switch is static, so a synchroniser is enough
  sync_bit #(.FALLING(1'b1)) sync_dither (
      .clock(fb_clk), .rst_n(rst_n), .d(dither_off), .q(dither_off_fb)
  );

  // A load sets band and integrator, a move shifts both from where they are.
  assign moving = op == OP_MOVE;
  assign move_value = command[41:26];
  assign move_sum = {1'b0, integral} + 25'($signed(move_value)) * 25'sd256;
  assign load_value = !moving ? {move_value, 8'd0}
                    : !move_sum[24] ? move_sum[23:0]
                    : move_value[15] ? 24'd0 : 24'hffffff;
  assign load_band = moving ? band + command[47:42] : command[47:42];

  // Refuse a move that would leave the fine code within FINE_GUARD of an
  // end, so that learning skips a neighbour band that the array cannot reach.
  assign refused = moving && (move_sum[24] || move_sum[23:16] < FINE_GUARD
                              || move_sum[23:16] > 8'd255 - FINE_GUARD);

  // close after a restart on a load or mode change with bit 10 set
  assign pull_in = (op == OP_LOAD || op == OP_MODE) && command[10];

  // Answer at once, except a calibration, which answers when it ends.
  assign respond = (valid && op != OP_CAL) || cal_done;
  assign answer = cal_done ? {cal_size, cal_sum, cal_weight} : {15'd0, refused, integral[23:8]};

  loop_filter #(.FRAC(16)) filter (
      .fb_clk, .rst_n, .tdc, .kp_mant(kp_mant_fb), .kp_shift(kp_shift_fb), .ki_mant(ki_mant_fb),
      .ki_shift(ki_shift_fb), .preset_fine(RESET_FINE), .hold(!closed),
      .boost, .gear(settling), .dither(!dither_off_fb && !settling), .slip_step(slip_fb), .offset,
      .load(op == OP_LOAD || (moving && !refused)), .pull_in, .load_value,
      .shift, .carry(fine_carry), .level, .stepped(fine_stepped), .integral, .error
  );

  gain_cal #(.FRAC(16)) calibration (
      .fb_clk, .rst_n, .start(op == OP_CAL), .triangles(command[12:10]), .error, .level,
      .active(calibrating), .offset, .done(cal_done), .size(cal_size), .sum(cal_sum),
      .weight(cal_weight)
  );

  drift_track #(.FRAC(16), .RESET_BAND(RESET_BAND)) drift (
      .fb_clk, .rst_n, .track(track && closed && !calibrating), .load(op == OP_LOAD || (moving && !refused)),
      .load_band, .steps_load(op == OP_STEPS), .step_up_in(command[41:26]),
      .step_down_in(command[25:10]), .integral, .band, .shift, .at_limit(at_limit_fb), .settling,
      .step_up(), .step_down()
  );

  fine_modulator #(.FRAC(16)) modulator (
      .div8_clk, .rst_n, .level, .stepped(fine_stepped), .band, .preset_coarse(RESET_BAND),
      .preset_fine(RESET_FINE), .coarse, .fine, .carry(fine_carry)
  );

  // The sequencer restarts the detector after a latched loss of lock.
  assign detect_rst_n = rst_n && !detect_clear;

  lock_detect detector (
      .ref_clk, .fb_clk, .rst_n(detect_rst_n), .error, .window(detect_window),
      .hold(detect_hold), .watch_loss(detect_watch), .lock(detect_lock), .lol(detect_lol)
  );

  self_test test (
      .ref_clk, .div8_clk, .rst_n, .start(test_start), .allowed(!searching), .window(test_window),
      .dcd_flag, .busy(test_busy), .test_done, .test_pass, .count_error, .count(),
      .count_start(test_count_start), .count_cycles(test_count_cycles), .count_done,
      .counted(count)
  );

  // The band search counts both div8 edges, and the self-test, which runs
  // once the search has ended, counts the falling ones.
  edge_count counter (
      .ref_clk, .div8_clk, .rst_n, .start(searching ? search_count_start : test_count_start),
      .cycles(searching ? search_count_cycles : test_count_cycles), .both_edges(searching),
      .falling(!searching), .busy(), .done(count_done), .count
  );

  // read back the status
  sync_bit sync_limit (
      .clock(ref_clk), .rst_n(rst_ref_n), .d(at_limit_fb), .q(at_limit)
  );

  assign status = {lock, lol, cal_fail, test_pass, test_done, test_busy, at_limit, operating};

endmodule
