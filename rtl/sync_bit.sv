// Two-flop synchroniser
`timescale 1ps/1ps

module sync_bit #(
    parameter bit FALLING = 1'b0
) (
    input  logic clock,
    input  logic rst_n,
    input  logic d,
    output logic q
);

  logic meta;

  // sample on the chosen edge of the destination clock
  generate
    if (FALLING) begin : on_fall
      always_ff @(negedge clock or negedge rst_n)
        if (!rst_n) {q, meta} <= 2'b00;
        else {q, meta} <= {meta, d};
    end else begin : on_rise
      always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) {q, meta} <= 2'b00;
        else {q, meta} <= {meta, d};
    end
  endgenerate

endmodule
