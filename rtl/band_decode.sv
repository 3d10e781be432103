// Band-search count decode

`timescale 1ps/1ps

module band_decode #(
  // Ring state entered on the prescaler pulse on which DIV rises (0 to 6).
  // The counter's div flop samples j6, so DIV rises as the ring returns to
  // its reset state.
  parameter int DIV_RISE_STATE = 0
) (
  input  logic [7:0] ring,
  input  logic [5:0] rises,
  input  logic [5:0] falls,
  output logic       valid,
  output logic [9:0] count
);

  localparam logic [4:0] RISE = 5'(DIV_RISE_STATE);

  logic [4:0] index;
  logic [4:0] shifted;
  logic [3:0] phase;
  logic [6:0] periods;

  // Number the ring states from the reset state, ring[7] = j7 first. j0 takes
  // not(j7 and j6), so zeros shift in from the reset state and ones after
  // 10000000, where j7 falls and j0 rises together. A capture during that
  // two-bit step holds one of the two bits changed and counts as the
  // earlier state.
  function automatic logic [4:0] ring_state(input logic [7:0] value);
    case (value)
      8'b1111_1111: ring_state = 5'd0;
      8'b1111_1110: ring_state = 5'd1;
      8'b1111_1100: ring_state = 5'd2;
      8'b1111_1000: ring_state = 5'd3;
      8'b1111_0000: ring_state = 5'd4;
      8'b1110_0000: ring_state = 5'd5;
      8'b1100_0000: ring_state = 5'd6;
      8'b1000_0000: ring_state = 5'd7;
      8'b0000_0000: ring_state = 5'd7;
      8'b1000_0001: ring_state = 5'd7;
      8'b0000_0001: ring_state = 5'd8;
      8'b0000_0011: ring_state = 5'd9;
      8'b0000_0111: ring_state = 5'd10;
      8'b0000_1111: ring_state = 5'd11;
      8'b0001_1111: ring_state = 5'd12;
      8'b0011_1111: ring_state = 5'd13;
      8'b0111_1111: ring_state = 5'd14;
      default:      ring_state = 5'd15;
    endcase
  endfunction

  // Pulses since the last DIV rise, then whole DIV periods from whichever
  // edge count was still when the window closed. DIV falls 8 pulses after
  // it rises, and the first edge after the release is a rise.
  always_comb begin
    index = ring_state(ring);
    valid = index != 5'd15;
    shifted = index + 5'd15 - RISE;
    phase = shifted >= 5'd15 ? 4'(shifted - 5'd15) : 4'(shifted);
    if (phase >= 4'd4 && phase <= 4'd11)
      periods = 7'(rises);
    else if (phase >= 4'd12)
      periods = 7'(falls);
    else
      periods = 7'(falls) + 7'd1;
    count = 10'(periods) * 10'd15 + 10'(RISE) + 10'(phase);
  end

endmodule
