// Gated div8 edge counter
`timescale 1ps/1ps

module edge_count #(
    parameter int WIDTH = 12,
    parameter int TIMEOUT = 15
) (
    input  logic             ref_clk,
    input  logic             div8_clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [9:0]       cycles,
    input  logic             both_edges,
    input  logic             falling,
    output logic             busy,
    output logic             done,
    output logic [WIDTH-1:0] count
);

  typedef enum logic [1:0] {IDLE, OPEN, CLOSE} phase_t;

  logic rst_ref_n;
  logic rst_rise_n;
  logic rst_fall_n;
  phase_t phase;
  logic gate;
  logic [9:0] remaining;
  logic [4:0] waited;
  logic seen;
  logic gate_rise, gate_fall;
  logic open_rise, open_fall;
  logic ack_rise, ack_fall;
  logic ack;
  logic [WIDTH-1:0] rises, falls;
  logic [WIDTH:0] total;
  logic answered;
  logic timed_out;
  logic [WIDTH-1:0] result;
  logic [WIDTH-1:0] held;

  reset_sync reset_ref (
      .clock(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n)
  );
  reset_sync reset_rise (
      .clock(div8_clk), .rst_n(rst_n), .rst_sync_n(rst_rise_n)
  );
  reset_sync #(.FALLING(1'b1)) reset_fall (
      .clock(div8_clk), .rst_n(rst_n), .rst_sync_n(rst_fall_n)
  );

  // Synchronise the gate separately on each div8 edge, so that the two
  // counts quantise the window independently and their sum resolves half a
  // div8 period.
  sync_bit sync_gate_rise (
      .clock(div8_clk), .rst_n(rst_rise_n), .d(gate), .q(gate_rise)
  );
  sync_bit #(.FALLING(1'b1)) sync_gate_fall (
      .clock(div8_clk), .rst_n(rst_fall_n), .d(gate), .q(gate_fall)
  );

  // count rising edges inside the window
  always_ff @(posedge div8_clk or negedge rst_rise_n)
    if (!rst_rise_n) begin
      open_rise <= 1'b0;
      rises <= '0;
    end else begin
      open_rise <= gate_rise;
      if (gate_rise && !open_rise) rises <= WIDTH'(1);
      else if (gate_rise && rises != '1) rises <= rises + 1'b1;
    end

  // count falling edges inside the window
  always_ff @(negedge div8_clk or negedge rst_fall_n)
    if (!rst_fall_n) begin
      open_fall <= 1'b0;
      falls <= '0;
    end else begin
      open_fall <= gate_fall;
      if (gate_fall && !open_fall) falls <= WIDTH'(1);
      else if (gate_fall && falls != '1) falls <= falls + 1'b1;
    end

  // return the open flags to ref
  sync_bit sync_ack_rise (
      .clock(ref_clk), .rst_n(rst_ref_n), .d(open_rise), .q(ack_rise)
  );
  sync_bit sync_ack_fall (
      .clock(ref_clk), .rst_n(rst_ref_n), .d(open_fall), .q(ack_fall)
  );
  assign ack = ack_rise | ack_fall;

  // one edge's count is the rising one unless falling is set
  assign total = both_edges ? {1'b0, rises} + {1'b0, falls} : falling ? {1'b0, falls} : {1'b0, rises};

  // Give the count in the cycle that sees the window closed, and hold it.
  // A div8 that never answered, or stopped with its gate open, reads as zero.
  assign answered = phase == CLOSE && seen && !ack;
  assign timed_out = phase == CLOSE && !answered && waited == 5'(TIMEOUT);
  assign result = total[WIDTH] ? '1 : total[WIDTH-1:0];
  assign done = answered || timed_out;
  assign count = answered ? result : timed_out ? '0 : held;

  // open the gate for a number of ref cycles, then read the held counts
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      phase <= IDLE;
      gate <= 1'b0;
      remaining <= '0;
      waited <= '0;
      seen <= 1'b0;
      held <= '0;
    end else begin
      case (phase)
        IDLE:
          if (start) begin
            phase <= OPEN;
            gate <= 1'b1;
            remaining <= cycles - 10'd1;
            seen <= 1'b0;
          end
        OPEN: begin
          if (ack) seen <= 1'b1;
          if (remaining == '0) begin
            phase <= CLOSE;
            gate <= 1'b0;
            waited <= '0;
          end else begin
            remaining <= remaining - 10'd1;
          end
        end
        default: begin
          if (ack) seen <= 1'b1;
          waited <= waited + 5'd1;
          if (done) begin
            phase <= IDLE;
            held <= count;
          end
        end
      endcase
    end

  assign busy = phase != IDLE;

endmodule
