// Hatlo loop logic for d_cosim

`timescale 1ps/1ps

module hatlo_logic_cosim #(
  parameter int GEAR0_CYCLES = 24
) (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic              restart,
  input  logic              n31,
  input  logic [4:0]        preset_coarse,
  input  logic [7:0]        preset_fine,
  input  logic [39:32]      word_upper,
  input  logic [31:0]       word_lower,
  output logic [4:0]        coarse,
  output logic [7:0]        fine,
  output logic              s,
  output logic              arm,
  output logic              lock,
  output logic              lol,
  output logic              gear,
  output logic signed [5:0] e
);

  hatlo_logic #(.GEAR0_CYCLES(GEAR0_CYCLES)) logic_core (
    .ckr           (ckr),
    .rst_n         (rst_n),
    .restart       (restart),
    .n31           (n31),
    .preset_coarse (preset_coarse),
    .preset_fine   (preset_fine),
    .word          ({word_upper, word_lower}),
    .coarse        (coarse),
    .fine          (fine),
    .s             (s),
    .arm           (arm),
    .lock          (lock),
    .lol           (lol),
    .gear          (gear),
    .e             (e)
  );

endmodule
