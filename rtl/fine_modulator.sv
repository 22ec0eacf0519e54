// Fine-code modulator
`timescale 1ps/1ps

module fine_modulator #(
    parameter int FRAC = 16
) (
    input  logic            div8_clk,
    input  logic            rst_n,
    input  logic [7+FRAC:0] level,
    input  logic [7:0]      stepped,
    input  logic [5:0]      band,
    input  logic [5:0]      preset_coarse,
    input  logic [7:0]      preset_fine,
    output logic [5:0]      coarse,
    output logic [7:0]      fine,
    output logic            carry
);

  logic rst_div8_n;
  logic running;
  logic [FRAC-1:0] residue;
  logic [FRAC-1:0] fraction;
  logic [FRAC:0] sum;
  logic [13:0] codes;

  reset_sync reset_div8 (
      .clock(div8_clk), .rst_n(rst_n), .rst_sync_n(rst_div8_n)
  );

  // Add the fraction taken on the previous edge to the residue, and carry
  // into the fine code. The carry then leaves registers only, so the div8
  // register does not wait for a 16-bit add after the filter's sum. The
  // filter adds the carry to the level's whole part beside its clamp and
  // returns the stepped code.
  assign sum = {1'b0, fraction} + {1'b0, residue};
  assign carry = sum[FRAC];

  always_ff @(posedge div8_clk or negedge rst_div8_n)
    if (!rst_div8_n) running <= 1'b0;
    else running <= 1'b1;

  always_ff @(posedge div8_clk or negedge rst_div8_n)
    if (!rst_div8_n) begin
      residue <= '0;
      fraction <= '0;
    end else if (running) begin
      residue <= sum[FRAC-1:0];
      fraction <= level[FRAC-1:0];
    end

  // keep band and fine code in one register so both move on the same edge
  always_ff @(posedge div8_clk)
    if (!running) codes <= {preset_coarse, preset_fine};
    else codes <= {band, stepped};

  // The presets bypass the register while in reset, so the codes are defined
  // before div8 runs. The register already holds the presets when the bypass
  // ends, so the hand-over cannot glitch.
  assign {coarse, fine} = running ? codes : {preset_coarse, preset_fine};

endmodule

