// Serial unsigned divider
`timescale 1ps/1ps

module serial_divide #(
    parameter int WIDTH = 20,
    parameter int DIVISOR = 12
) (
    input  logic               clock,
    input  logic               rst_n,
    input  logic               start,
    input  logic [WIDTH-1:0]   numerator,
    input  logic [DIVISOR-1:0] denominator,
    output logic               busy,
    output logic               done,
    output logic [WIDTH-1:0]   quotient
);

  logic [DIVISOR:0] partial;
  logic [DIVISOR:0] trial;
  logic [WIDTH-1:0] shifted;
  logic [DIVISOR-1:0] divisor;
  logic [$clog2(WIDTH+1)-1:0] steps;

  // restore-free form: subtract where the partial remainder allows
  assign trial = {partial[DIVISOR-1:0], shifted[WIDTH-1]} - {1'b0, divisor};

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
        partial <= '0;
        shifted <= numerator;
        divisor <= denominator;
        quotient <= '0;
        steps <= '0;
        busy <= 1'b1;
      end else if (busy) begin
        if (!trial[DIVISOR]) partial <= trial;
        else partial <= {partial[DIVISOR-1:0], shifted[WIDTH-1]};
        shifted <= {shifted[WIDTH-2:0], 1'b0};
        quotient <= {quotient[WIDTH-2:0], ~trial[DIVISOR]};
        steps <= steps + 1'b1;
        if (steps == ($clog2(WIDTH+1))'(WIDTH - 1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
