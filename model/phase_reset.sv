// Divider phase reset

`timescale 1ps/1fs

// Static flop: arm sets it at once, and the next REF edge clocks in a zero.
// The release reaches the prescaler release_delay after that REF edge, so a
// DCO edge counts when it comes at least release_delay after it.
module phase_reset (
  input  logic ref_clk,
  input  logic arm,
  output logic rst
);

  import model_params::*;

  logic held;
  logic release_pending;

  initial begin
    held = 1'b1;
    release_pending = 1'b1;
  end

  always @(posedge ref_clk or posedge arm)
    if (arm)
      held <= 1'b1;
    else
      held <= 1'b0;

  // Delay the release alone
  always @(posedge held) release_pending = 1'b1;
  always @(negedge held) release_pending <= #(release_delay * 1e12) 1'b0;

  assign rst = held || release_pending;

endmodule
