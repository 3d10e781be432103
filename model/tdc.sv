// Vernier TDC

`timescale 1ps/1fs

// The word counts the stages at which DIV came before REF: 20 ones when DIV
// lands at tdc_middle after REF at the pins, one more for each tdc_step
// earlier. It is all set below tdc_range_high and all clear above
// tdc_range_low or when no DIV edge comes. The lines restart on CKR.
//
// The dither code delays REF into the lines by the fitted cell's delay at
// that code less the mean of the eight (dither_delays), so the fitted middle,
// which is at the mean code, holds on average. A parameter file without
// dither_delays spreads REF uniformly over one fitted step instead, by
// (code - 3.5) / 8 steps. delay stays the phase at the pins. With dither_on
// low the lines see REF at the mean code every cycle.
module tdc (
  input  logic        ref_clk,
  input  logic        div,
  input  logic        ckr,
  input  logic [2:0]  dither,
  input  logic        dither_on,
  output logic [39:0] t,
  output logic        refr,
  output real         delay,
  output logic        landed
);

  import model_params::*;

  real  ref_time;
  real  div_time;
  logic ref_seen;
  logic div_seen;
  real  dither_delay;

  function automatic int ones(real div_delay_ps);
    int count;
    if (div_delay_ps >= tdc_range_low * 1e12)
      return 0;
    if (div_delay_ps <= tdc_range_high * 1e12)
      return 40;
    count = 20 + int'($floor((tdc_middle * 1e12 - div_delay_ps) / (tdc_step * 1e12) + 0.5));
    return count < 0 ? 0 : count > 40 ? 40 : count;
  endfunction

  function automatic logic [39:0] thermometer(int count);
    return count == 0 ? 40'd0 : ~40'd0 >> (40 - count);
  endfunction

  initial begin
    t = '0;
    refr = 1'b0;
    delay = 0.0;
    landed = 1'b0;
    ref_seen = 1'b0;
    div_seen = 1'b0;
    dither_delay = 0.0;
  end

  task automatic decide();
    delay = div_time - ref_time;
    landed = 1'b1;
    t = thermometer(ones(delay - dither_delay));
  endtask

  always @(posedge ref_clk) begin
    ref_time = $realtime;
    ref_seen = 1'b1;
    if (!dither_on)
      dither_delay = 0.0;
    else if (dither_given)
      dither_delay = dither_delays[dither] * 1e12;
    else
      dither_delay = (real'(dither) - 3.5) / 8.0 * tdc_step * 1e12;
    if (div_seen)
      decide();
  end

  always @(posedge div)
    if (!div_seen) begin
      div_time = $realtime;
      div_seen = 1'b1;
      if (ref_seen)
        decide();
    end

  always @(posedge ckr) begin
    ref_seen <= 1'b0;
    div_seen <= 1'b0;
    landed <= 1'b0;
    t <= '0;
  end

  // REF through the release replica
  always @(posedge ref_clk) refr <= #(refr_delay * 1e12) 1'b1;
  always @(negedge ref_clk) refr <= #(refr_delay * 1e12) 1'b0;

endmodule
