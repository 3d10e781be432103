// LC DCO

`timescale 1ps/1fs

// The frequency is taken from the codes, the temperature and the offset at
// each rising edge and holds for that period.
module dco (
  input  logic       power,
  input  real        start_phase,
  input  logic [4:0] coarse,
  input  logic [7:0] fine,
  input  real        temperature,
  input  real        fine_gain,
  input  real        offset_ppm,
  output logic       clk,
  output real        frequency
);

  import model_params::*;

  real when;
  real period;

  initial begin
    clk = 1'b0;
    frequency = 0.0;
    @(posedge power);

    // Start at a random point of the first period
    frequency = dco_frequency(int'(coarse), int'(fine), temperature, fine_gain) * (1.0 + offset_ppm * 1e-6);
    when = $realtime + start_phase * 1e12 / frequency;

    forever begin
      #(when - $realtime);
      frequency = dco_frequency(int'(coarse), int'(fine), temperature, fine_gain) * (1.0 + offset_ppm * 1e-6);
      period = 1e12 / frequency;
      clk = 1'b1;
      #(period / 2) clk = 1'b0;
      when += period;
    end
  end

endmodule
