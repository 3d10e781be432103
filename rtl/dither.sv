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
  logic [2:0]  count;
  logic [2:0]  mask;

  // Step the register three times a block, so that each mask holds three new bits
  assign stepped = {state[11:0], state[14] ^ state[13], state[13] ^ state[12], state[12] ^ state[11]};

  // Count and block mask
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
      count <= '0;
      mask  <= SEED[2:0];
    end else begin
      count <= count + 3'd1;
      if (count == 3'd7) begin
        state <= stepped;
        mask  <= stepped[2:0];
      end
    end
  end

  // Hold each code once in every aligned block of eight cycles, since the loop
  // follows the dither's low-frequency content
  assign code = {count[0], count[1], count[2]} ^ mask;

endmodule
