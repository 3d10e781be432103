// TDC dither code

`timescale 1ps/1ps

module dither (
  input  logic       ckr,
  input  logic       rst_n,
  output logic [2:0] code
);

  // x^15 + x^14 + 1 is maximal, so no state but zero is missed
  localparam logic [14:0] SEED = 15'h4A5D;

  logic [14:0] state;
  logic [14:0] stepped;

  // Step the register three times a cycle, so that each code holds three
  // new bits rather than one new bit and two of the last code's
  assign stepped = {state[11:0], state[14] ^ state[13], state[13] ^ state[12], state[12] ^ state[11]};

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      state <= SEED;
    else
      state <= stepped;
  end

  assign code = state[2:0];

endmodule
