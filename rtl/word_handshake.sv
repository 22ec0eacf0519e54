// Command and reply handshake from ref to fb
`timescale 1ps/1ps

module word_handshake #(
    parameter int REQUEST = 8,
    parameter int REPLY = 8
) (
    input  logic               ref_clk,
    input  logic               fb_clk,
    input  logic               rst_n,
    input  logic               send,
    input  logic [REQUEST-1:0] request,
    output logic               busy,
    output logic               done,
    output logic [REPLY-1:0]   reply,
    output logic               valid,
    output logic [REQUEST-1:0] command,
    input  logic               respond,
    input  logic [REPLY-1:0]   answer
);

  logic rst_ref_n;
  logic rst_fb_n;
  logic req;
  logic req_fb;
  logic req_seen;
  logic ack;
  logic ack_ref;
  logic ack_seen;
  logic [REQUEST-1:0] held;
  logic [REPLY-1:0] returned;

  reset_sync reset_ref (
      .clock(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n)
  );
  reset_sync #(.FALLING(1'b1)) reset_fb (
      .clock(fb_clk), .rst_n(rst_n), .rst_sync_n(rst_fb_n)
  );

  // hold the request word and toggle the request
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      held <= '0;
      req <= 1'b0;
      ack_seen <= 1'b0;
    end else begin
      if (send && !busy) begin
        held <= request;
        req <= ~req;
      end
      ack_seen <= ack_ref;
    end

  sync_bit sync_ack (
      .clock(ref_clk), .rst_n(rst_ref_n), .d(ack), .q(ack_ref)
  );

  assign busy = req != ack_seen;
  assign done = ack_ref != ack_seen;
  assign reply = returned;

  // The word is held from before the request toggles until the reply
  // returns, so fb may read it while the synchronised request differs.
  sync_bit #(.FALLING(1'b1)) sync_req (
      .clock(fb_clk), .rst_n(rst_fb_n), .d(req), .q(req_fb)
  );

  assign valid = req_fb != req_seen;
  assign command = held;

  // accept the command and toggle the acknowledge with the reply
  always_ff @(negedge fb_clk or negedge rst_fb_n)
    if (!rst_fb_n) begin
      req_seen <= 1'b0;
      ack <= 1'b0;
      returned <= '0;
    end else begin
      req_seen <= req_fb;
      if (respond) begin
        ack <= ~ack;
        returned <= answer;
      end
    end

endmodule
