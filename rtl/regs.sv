// Register block
`timescale 1ps/1ps

module regs (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [4:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       test_start,
    output logic       clear_lol,
    output logic       track_enable,
    output logic       calibrate_enable,
    output logic       dither_off,
    output logic [5:0] kp_mant,
    output logic [3:0] kp_shift,
    output logic [5:0] ki_mant,
    output logic [3:0] ki_shift,
    output logic [5:0] op_kp_mant,
    output logic [3:0] op_kp_shift,
    output logic [5:0] op_ki_mant,
    output logic [3:0] op_ki_shift,
    output logic [7:0] lock_window,
    output logic [7:0] fine_per_count,
    output logic [6:0] band_step,
    output logic [7:0] loop_gain,
    output logic [5:0] slip_step,
    output logic [7:0] test_window,
    output logic [7:0] bias_wait,
    input  logic [7:0] status,
    input  logic [5:0] band,
    input  logic [4:0] state,
    input  logic [19:0] operate_gains,
    input  logic [19:0] acquire_gains,
    input  logic [12:0] ratio,
    input  logic [7:0] step_up,
    input  logic [7:0] step_down
);

  localparam logic [4:0] CONTROL = 5'h00;
  localparam logic [4:0] KP_MANT = 5'h01;
  localparam logic [4:0] KP_SHIFT = 5'h02;
  localparam logic [4:0] KI_MANT = 5'h03;
  localparam logic [4:0] KI_SHIFT = 5'h04;
  localparam logic [4:0] LOCK_WINDOW = 5'h05;
  localparam logic [4:0] FINE_PER_COUNT = 5'h06;
  localparam logic [4:0] BAND_STEP = 5'h07;
  localparam logic [4:0] LOOP_GAIN = 5'h08;
  localparam logic [4:0] SLIP_STEP = 5'h09;
  localparam logic [4:0] TEST_WINDOW = 5'h0a;
  localparam logic [4:0] BIAS_WAIT = 5'h0b;
  localparam logic [4:0] STATUS = 5'h0c;
  localparam logic [4:0] BAND = 5'h0d;
  localparam logic [4:0] STATE = 5'h0e;
  localparam logic [4:0] REFUSALS = 5'h0f;
  localparam logic [4:0] OP_KP_MANT = 5'h10;
  localparam logic [4:0] OP_KP_SHIFT = 5'h11;
  localparam logic [4:0] OP_KI_MANT = 5'h12;
  localparam logic [4:0] OP_KI_SHIFT = 5'h13;
  localparam logic [4:0] CAL_KP_MANT = 5'h14;
  localparam logic [4:0] CAL_KP_SHIFT = 5'h15;
  localparam logic [4:0] CAL_KI_MANT = 5'h16;
  localparam logic [4:0] CAL_KI_SHIFT = 5'h17;
  localparam logic [4:0] ACQ_KP_MANT = 5'h18;
  localparam logic [4:0] ACQ_KP_SHIFT = 5'h19;
  localparam logic [4:0] ACQ_KI_MANT = 5'h1a;
  localparam logic [4:0] ACQ_KI_SHIFT = 5'h1b;
  localparam logic [4:0] RATIO_LOW = 5'h1c;
  localparam logic [4:0] RATIO_HIGH = 5'h1d;
  localparam logic [4:0] STEP_UP = 5'h1e;
  localparam logic [4:0] STEP_DOWN = 5'h1f;

  logic rst_ref_n;
  logic legal;
  logic [7:0] refusals;

  reset_sync reset_ref (
      .clock(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n)
  );

  // check a write against the address and the legal range
  always_comb
    case (reg_addr)
      CONTROL:        legal = reg_wdata < 8'h20;
      KP_MANT:        legal = reg_wdata >= 8'd1 && reg_wdata <= 8'd63;
      KP_SHIFT:       legal = reg_wdata <= 8'd15;
      KI_MANT:        legal = reg_wdata >= 8'd1 && reg_wdata <= 8'd63;
      KI_SHIFT:       legal = reg_wdata <= 8'd15;
      LOCK_WINDOW:    legal = reg_wdata >= 8'd8;
      FINE_PER_COUNT: legal = reg_wdata >= 8'd16;
      BAND_STEP:      legal = reg_wdata >= 8'd8 && reg_wdata <= 8'd96;
      LOOP_GAIN:      legal = reg_wdata >= 8'd16;
      SLIP_STEP:      legal = reg_wdata <= 8'd63;
      TEST_WINDOW:    legal = reg_wdata >= 8'd1;
      BIAS_WAIT:      legal = reg_wdata >= 8'd4;
      OP_KP_MANT:     legal = reg_wdata >= 8'd1 && reg_wdata <= 8'd63;
      OP_KP_SHIFT:    legal = reg_wdata <= 8'd15;
      OP_KI_MANT:     legal = reg_wdata >= 8'd1 && reg_wdata <= 8'd63;
      OP_KI_SHIFT:    legal = reg_wdata <= 8'd15;
      default:        legal = 1'b0;
    endcase

  // store an accepted write, count a refused one
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      test_start <= 1'b0;
      clear_lol <= 1'b0;
      track_enable <= 1'b1;
      calibrate_enable <= 1'b1;
      dither_off <= 1'b0;
      kp_mant <= 6'd36;
      kp_shift <= 4'd6;
      ki_mant <= 6'd37;
      ki_shift <= 4'd10;
      op_kp_mant <= 6'd41;
      op_kp_shift <= 4'd7;
      op_ki_mant <= 6'd55;
      op_ki_shift <= 4'd12;
      lock_window <= 8'd32;
      fine_per_count <= 8'd125;
      band_step <= 7'd85;
      loop_gain <= 8'd85;
      slip_step <= 6'd8;
      test_window <= 8'd64;
      bias_wait <= 8'd25;
      refusals <= '0;
    end else begin
      test_start <= 1'b0;
      clear_lol <= 1'b0;
      if (reg_we && !legal) begin
        if (refusals != 8'hff) refusals <= refusals + 8'd1;
      end else if (reg_we) begin
        case (reg_addr)
          CONTROL: begin
            test_start <= reg_wdata[0];
            track_enable <= reg_wdata[1];
            calibrate_enable <= reg_wdata[2];
            clear_lol <= reg_wdata[3];
            dither_off <= reg_wdata[4];
          end
          KP_MANT:        kp_mant <= reg_wdata[5:0];
          KP_SHIFT:       kp_shift <= reg_wdata[3:0];
          KI_MANT:        ki_mant <= reg_wdata[5:0];
          KI_SHIFT:       ki_shift <= reg_wdata[3:0];
          LOCK_WINDOW:    lock_window <= reg_wdata;
          FINE_PER_COUNT: fine_per_count <= reg_wdata;
          BAND_STEP:      band_step <= reg_wdata[6:0];
          LOOP_GAIN:      loop_gain <= reg_wdata;
          SLIP_STEP:      slip_step <= reg_wdata[5:0];
          TEST_WINDOW:    test_window <= reg_wdata;
          BIAS_WAIT:      bias_wait <= reg_wdata;
          OP_KP_MANT:     op_kp_mant <= reg_wdata[5:0];
          OP_KP_SHIFT:    op_kp_shift <= reg_wdata[3:0];
          OP_KI_MANT:     op_ki_mant <= reg_wdata[5:0];
          OP_KI_SHIFT:    op_ki_shift <= reg_wdata[3:0];
          default:        ;
        endcase
      end
    end

  // read back one ref cycle after the address
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) reg_rdata <= '0;
    else
      case (reg_addr)
        CONTROL:        reg_rdata <= {3'd0, dither_off, 1'b0, calibrate_enable, track_enable, 1'b0};
        KP_MANT:        reg_rdata <= {2'd0, kp_mant};
        KP_SHIFT:       reg_rdata <= {4'd0, kp_shift};
        KI_MANT:        reg_rdata <= {2'd0, ki_mant};
        KI_SHIFT:       reg_rdata <= {4'd0, ki_shift};
        LOCK_WINDOW:    reg_rdata <= lock_window;
        FINE_PER_COUNT: reg_rdata <= fine_per_count;
        BAND_STEP:      reg_rdata <= {1'b0, band_step};
        LOOP_GAIN:      reg_rdata <= loop_gain;
        SLIP_STEP:      reg_rdata <= {2'd0, slip_step};
        TEST_WINDOW:    reg_rdata <= test_window;
        BIAS_WAIT:      reg_rdata <= bias_wait;
        STATUS:         reg_rdata <= status;
        BAND:           reg_rdata <= {2'd0, band};
        STATE:          reg_rdata <= {3'd0, state};
        REFUSALS:       reg_rdata <= refusals;
        OP_KP_MANT:     reg_rdata <= {2'd0, op_kp_mant};
        OP_KP_SHIFT:    reg_rdata <= {4'd0, op_kp_shift};
        OP_KI_MANT:     reg_rdata <= {2'd0, op_ki_mant};
        OP_KI_SHIFT:    reg_rdata <= {4'd0, op_ki_shift};
        CAL_KP_MANT:    reg_rdata <= {2'd0, operate_gains[19:14]};
        CAL_KP_SHIFT:   reg_rdata <= {4'd0, operate_gains[13:10]};
        CAL_KI_MANT:    reg_rdata <= {2'd0, operate_gains[9:4]};
        CAL_KI_SHIFT:   reg_rdata <= {4'd0, operate_gains[3:0]};
        ACQ_KP_MANT:    reg_rdata <= {2'd0, acquire_gains[19:14]};
        ACQ_KP_SHIFT:   reg_rdata <= {4'd0, acquire_gains[13:10]};
        ACQ_KI_MANT:    reg_rdata <= {2'd0, acquire_gains[9:4]};
        ACQ_KI_SHIFT:   reg_rdata <= {4'd0, acquire_gains[3:0]};
        RATIO_LOW:      reg_rdata <= ratio[7:0];
        RATIO_HIGH:     reg_rdata <= {3'd0, ratio[12:8]};
        STEP_UP:        reg_rdata <= step_up;
        default:        reg_rdata <= step_down;
      endcase

endmodule
