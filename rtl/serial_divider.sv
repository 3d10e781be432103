// Serial divider for the calibration

`timescale 1ps/1ps

module serial_divider #(
  parameter int DIVIDEND_BITS = 26,
  parameter int DIVISOR_BITS = 18
) (
  input  logic                       ckr,
  input  logic                       rst_n,
  input  logic                       start,
  input  logic [DIVIDEND_BITS - 1:0] dividend,
  input  logic [DIVISOR_BITS - 1:0]  divisor,
  output logic                       busy,
  output logic [DIVIDEND_BITS - 1:0] quotient
);

  localparam int COUNT_BITS = $clog2(DIVIDEND_BITS + 1);

  logic [DIVISOR_BITS - 1:0] remainder;
  logic [DIVISOR_BITS - 1:0] held_divisor;
  logic [DIVISOR_BITS:0]     shifted;
  logic [COUNT_BITS - 1:0]   remaining;

  assign shifted = {remainder, quotient[DIVIDEND_BITS - 1]};
  assign busy = remaining != '0;

  // Restoring division, one quotient bit per cycle, from the inputs at start
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      held_divisor <= '0;
      quotient <= '0;
      remaining <= '0;
    end else if (start) begin
      remainder <= '0;
      held_divisor <= divisor;
      quotient <= dividend;
      remaining <= COUNT_BITS'(DIVIDEND_BITS);
    end else if (busy) begin
      remaining <= remaining - 1'b1;
      if (shifted >= {1'b0, held_divisor}) begin
        remainder <= DIVISOR_BITS'(shifted - {1'b0, held_divisor});
        quotient <= {quotient[DIVIDEND_BITS - 2:0], 1'b1};
      end else begin
        remainder <= DIVISOR_BITS'(shifted);
        quotient <= {quotient[DIVIDEND_BITS - 2:0], 1'b0};
      end
    end
  end

endmodule
