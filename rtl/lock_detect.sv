// Lock and loss-of-lock flags

`timescale 1ps/1ps

module lock_detect #(
  parameter int LOCK_CYCLES = 32,
  parameter int LOSS_CYCLES = 8,
  parameter int WINDOW = 2
) (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              update,
  input  logic              lock_enable,
  input  logic signed [5:0] error,
  input  logic              word_saturated,
  output logic              lock,
  output logic              lol
);

  localparam int STEADY_BITS = $clog2(LOCK_CYCLES + 1);
  localparam int PINNED_BITS = $clog2(LOSS_CYCLES + 1);
  localparam logic [STEADY_BITS - 1:0] STEADY_LAST = STEADY_BITS'(LOCK_CYCLES - 1);
  localparam logic [PINNED_BITS - 1:0] PINNED_LAST = PINNED_BITS'(LOSS_CYCLES - 1);
  localparam logic signed [5:0] LIMIT = 6'(WINDOW);

  logic [STEADY_BITS - 1:0] steady;
  logic [PINNED_BITS - 1:0] pinned;
  logic                     in_window;

  assign in_window = error >= -LIMIT && error <= LIMIT;

  // Count consecutive updates in the window and at the TDC's ends
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      steady <= '0;
      pinned <= '0;
      lock <= 1'b0;
      lol <= 1'b0;
    end else if (clear) begin
      steady <= '0;
      pinned <= '0;
      lock <= 1'b0;
      lol <= 1'b0;
    end else if (update) begin
      if (!in_window || !lock_enable)
        steady <= '0;
      else if (steady != STEADY_LAST + 1'b1)
        steady <= steady + 1'b1;

      if (!word_saturated)
        pinned <= '0;
      else if (pinned != PINNED_LAST + 1'b1)
        pinned <= pinned + 1'b1;

      // Keep LOCK until LOL or a restart clears it
      if (word_saturated && pinned == PINNED_LAST) begin
        lol <= 1'b1;
        lock <= 1'b0;
      end else if (lock_enable && in_window && steady == STEADY_LAST && !lol) begin
        lock <= 1'b1;
      end
    end
  end

endmodule
