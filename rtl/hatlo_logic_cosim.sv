// Hatlo loop logic for d_cosim

`timescale 1ps/1ps

module hatlo_logic_cosim #(
  parameter int GEAR0_CYCLES = 24,
  parameter int DIV_RISE_STATE = 0
) (
  input  logic              rst_n,
  input  logic              ckr,
  input  logic              refr,
  input  logic              div,
  input  logic [7:0]        ring,
  input  logic              wdclk,
  input  logic              amp_ok,
  input  logic [39:32]      word_upper,
  input  logic [31:0]       word_lower,
  input  logic              strap_n31,
  input  logic              preset_en,
  input  logic [4:0]        preset_coarse,
  input  logic [7:0]        preset_fine,
  input  logic [9:0]        preset_scale,
  input  logic              pclk,
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [3:0]        paddr,
  input  logic [15:0]       pwdata,
  output logic [15:0]       prdata,
  output logic [4:0]        coarse,
  output logic [7:0]        fine,
  output logic              s,
  output logic              arm,
  output logic              lock,
  output logic              lol,
  output logic              lor,
  output logic              cal_fail,
  output logic [2:0]        state,
  output logic              gear,
  output logic signed [5:0] e,
  output logic [2:0]        dither
);

  hatlo_logic #(.GEAR0_CYCLES(GEAR0_CYCLES), .DIV_RISE_STATE(DIV_RISE_STATE)) logic_core (
    .rst_n         (rst_n),
    .ckr           (ckr),
    .refr          (refr),
    .div           (div),
    .ring          (ring),
    .wdclk         (wdclk),
    .amp_ok        (amp_ok),
    .word          ({word_upper, word_lower}),
    .strap_n31     (strap_n31),
    .preset_en     (preset_en),
    .preset_coarse (preset_coarse),
    .preset_fine   (preset_fine),
    .preset_scale  (preset_scale),
    .pclk          (pclk),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .coarse        (coarse),
    .fine          (fine),
    .s             (s),
    .arm           (arm),
    .lock          (lock),
    .lol           (lol),
    .lor           (lor),
    .cal_fail      (cal_fail),
    .state         (state),
    .gear          (gear),
    .e             (e),
    .dither        (dither)
  );

endmodule
