// Pulse-swallow counter

`timescale 1ps/1fs

// The eight-flop Johnson ring j0..j7 counts prescaler pulses mod 15 from its
// reset state 11111111, with j0 taking not(j7 and j6). DIV follows j7, held
// low after reset until j7 first falls, so it rises as the ring returns to
// its reset state: on the Nth counted DCO edge, plus div_delay.
module counter (
  input  logic       clk,
  input  logic       rst,
  input  logic       s,
  output logic [7:0] ring,
  output logic       div,
  output logic       mc
);

  import model_params::*;

  // The pulse that leaves state 00000011 swallows a DCO period
  localparam int SWALLOW_STATE = 9;

  int   state;
  int   state_late;
  logic clk_late;
  logic div_enable;

  function automatic logic [7:0] ring_of(int index);
    return index <= 7 ? 8'hFF << index : 8'((1 << (index - 7)) - 1);
  endfunction

  initial begin
    state = 0;
    state_late = 0;
    clk_late = 1'b0;
    div_enable = 1'b0;
  end

  // Count at the prescaler, which mc must follow within the pulse
  always @(posedge clk or posedge rst)
    if (rst)
      state <= 0;
    else
      state <= state == 14 ? 0 : state + 1;

  assign mc = s && state == SWALLOW_STATE;

  // Outputs settle div_delay after the prescaler edge
  always @(posedge clk) clk_late <= #(div_delay * 1e12) 1'b1;
  always @(negedge clk) clk_late <= #(div_delay * 1e12) 1'b0;

  always @(posedge clk_late or posedge rst)
    if (rst) begin
      state_late <= 0;
      div_enable <= 1'b0;
    end else begin
      state_late <= state_late == 14 ? 0 : state_late + 1;
      if (state_late == 7)
        div_enable <= 1'b1;
    end

  assign ring = ring_of(state_late);
  assign div = ring[7] && div_enable;

endmodule
