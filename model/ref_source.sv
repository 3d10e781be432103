// Reference source

`timescale 1ps/1fs

// Times are in ps. Edges follow the grid start + index * period, and a
// positive offset, modulation or noise sample makes an edge late. Edges due
// while enable is low are left out, and the grid runs on.
module ref_source (
  input  logic power,
  input  real  start,
  input  real  period,
  input  logic enable,
  input  real  offset,
  input  real  modulation_amplitude,
  input  real  modulation_frequency,
  input  real  modulation_start,
  input  real  noise,
  input  int   seed,
  output logic ref_clk,
  output real  edge_time,
  output real  edge_ideal,
  output int   edge_index
);

  import model_params::*;

  longint unsigned noise_state;
  real             ideal;
  real             shift;
  real             when;
  int              index;

  initial begin
    ref_clk = 1'b0;
    edge_time = 0.0;
    edge_ideal = 0.0;
    edge_index = -1;
    @(posedge power);
    noise_state = seed_state(seed, 1);

    for (index = 0; ; index++) begin
      ideal = start + index * period;

      // Settle the edge half a period ahead, so a late change of offset still lands
      if (ideal - period / 2 > $realtime)
        #(ideal - period / 2 - $realtime);
      shift = offset + noise * normal(noise_state);
      if (modulation_amplitude > 0.0 && ideal >= modulation_start)
        shift += modulation_amplitude
                 * $sin(6.283185307179586 * modulation_frequency * (ideal - modulation_start) * 1e-12);
      when = ideal + shift;

      // Drive the edge
      if (when > $realtime)
        #(when - $realtime);
      if (enable) begin
        edge_time = when;
        edge_ideal = ideal;
        edge_index = index;
        ref_clk = 1'b1;
        #(period / 2) ref_clk = 1'b0;
      end
    end
  end

endmodule
