// Serial unsigned divider
`timescale 1ps/1ps

module serial_divide #(
    parameter int WIDTH = 20,
    parameter int DIVISOR = 12,
    parameter int QUOTIENT = 12
) (
    input  logic                clock,
    input  logic                rst_n,
    input  logic                start,
    input  logic [WIDTH-1:0]    numerator,
    input  logic [DIVISOR-1:0]  denominator,
    output logic                busy,
    output logic                done,
    output logic [QUOTIENT-1:0] quotient
);

  logic [DIVISOR:0] partial;
  logic [DIVISOR:0] trial;
  logic [QUOTIENT-1:0] shifted;
  logic [DIVISOR-1:0] divisor;
  logic [$clog2(QUOTIENT+1)-1:0] steps;
  logic [WIDTH-1:0] upper;

  // Only QUOTIENT bits are worked out, one a cycle. A quotient that would
  // not fit saturates at once.
  assign upper = numerator >> QUOTIENT;
  assign trial = {partial[DIVISOR-1:0], shifted[QUOTIENT-1]} - {1'b0, divisor};

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      partial <= '0;
      shifted <= '0;
      divisor <= '0;
      quotient <= '0;
      steps <= '0;
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        if (upper >= WIDTH'(denominator)) begin
          quotient <= '1;
          done <= 1'b1;
        end else begin
          partial <= (DIVISOR + 1)'(upper);
          shifted <= numerator[QUOTIENT-1:0];
          divisor <= denominator;
          quotient <= '0;
          steps <= '0;
          busy <= 1'b1;
        end
      end else if (busy) begin
        if (!trial[DIVISOR]) partial <= trial;
        else partial <= {partial[DIVISOR-1:0], shifted[QUOTIENT-1]};
        shifted <= shifted << 1;
        quotient <= {quotient[QUOTIENT-2:0], ~trial[DIVISOR]};
        steps <= steps + 1'b1;
        if (steps == ($clog2(QUOTIENT+1))'(QUOTIENT - 1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
