// Hatlo loop logic

`timescale 1ps/1ps

// d_cosim lists the pins as the inputs and then the outputs, each group in
// declaration order with every bus MSB first (rst_n ... pwdata[0],
// prdata[15] ... e[0]). Its Icarus shim mishandles ports wider than 32 bits,
// so ngspice loads hatlo_logic_cosim, which splits word and keeps the same
// pin order.
module hatlo_logic #(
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
  input  logic [39:0]       word,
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

  logic        word_saturated;
  logic        enable;
  logic        n31;
  logic        restart;
  logic        gear_override;
  logic        gear_forced;
  logic        scale_override;
  logic [9:0]  scale_forced;
  logic        trade_override;
  logic [7:0]  trade_forced;
  logic        band_done;
  logic [7:0]  band_ring;
  logic [5:0]  band_rises;
  logic [5:0]  band_falls;
  logic        hold_toggle;
  logic        holding;
  logic        sequencer_arm;
  logic        watchdog_arm;
  logic        watchdog_lor;
  logic        calibrated;
  logic [15:0] gain;
  logic [9:0]  scale;
  logic [7:0]  trade;
  logic [9:0]  band_count;
  logic [7:0]  cycles_up;
  logic [7:0]  cycles_down;
  logic        ref_toggle;
  logic        lock_toggle;
  logic        lol_toggle;
  logic        cal_fail_toggle;
  logic [2:0]  dither_code;

  // Decode the TDC word
  assign e = 6'($countones(word)) - 6'sd20;
  assign word_saturated = word == '0 || word == '1;

  sequencer #(.GEAR0_CYCLES(GEAR0_CYCLES), .DIV_RISE_STATE(DIV_RISE_STATE)) control (
    .ckr             (ckr),
    .rst_n           (rst_n),
    .error           (e),
    .word_saturated  (word_saturated),
    .amp_ok          (amp_ok),
    .preset_en       (preset_en),
    .preset_coarse   (preset_coarse),
    .preset_fine     (preset_fine),
    .preset_scale    (preset_scale),
    .enable          (enable),
    .n31             (n31),
    .restart         (restart),
    .gear_override   (gear_override),
    .gear_forced     (gear_forced),
    .scale_override  (scale_override),
    .scale_forced    (scale_forced),
    .trade_override  (trade_override),
    .trade_forced    (trade_forced),
    .band_done       (band_done),
    .band_ring       (band_ring),
    .band_rises      (band_rises),
    .band_falls      (band_falls),
    .hold_toggle     (hold_toggle),
    .state           (state),
    .holding         (holding),
    .arm             (sequencer_arm),
    .coarse          (coarse),
    .fine            (fine),
    .gear            (gear),
    .lock            (lock),
    .lol             (lol),
    .cal_fail        (cal_fail),
    .calibrated      (calibrated),
    .gain            (gain),
    .scale           (scale),
    .trade           (trade),
    .band_count      (band_count),
    .cycles_up       (cycles_up),
    .cycles_down     (cycles_down),
    .ref_toggle      (ref_toggle),
    .lock_toggle     (lock_toggle),
    .lol_toggle      (lol_toggle),
    .cal_fail_toggle (cal_fail_toggle)
  );

  band_count window (
    .arm        (arm),
    .refr       (refr),
    .div        (div),
    .ring       (ring),
    .done       (band_done),
    .ring_held  (band_ring),
    .rises_held (band_rises),
    .falls_held (band_falls)
  );

  watchdog reference_watch (
    .wdclk       (wdclk),
    .rst_n       (rst_n),
    .ref_toggle  (ref_toggle),
    .lor         (watchdog_lor),
    .arm         (watchdog_arm),
    .hold_toggle (hold_toggle)
  );

  dither tdc_dither (
    .ckr   (ckr),
    .rst_n (rst_n),
    .code  (dither_code)
  );

  registers bus (
    .pclk            (pclk),
    .rst_n           (rst_n),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .strap_n31       (strap_n31),
    .amp_ok          (amp_ok),
    .ckr             (ckr),
    .enable          (enable),
    .n31             (n31),
    .restart         (restart),
    .gear_override   (gear_override),
    .gear_forced     (gear_forced),
    .scale_override  (scale_override),
    .scale_forced    (scale_forced),
    .trade_override  (trade_override),
    .trade_forced    (trade_forced),
    .state           (state),
    .gear            (gear),
    .lock            (lock),
    .lol             (lol),
    .cal_fail        (cal_fail),
    .calibrated      (calibrated),
    .coarse          (coarse),
    .fine            (fine),
    .gain            (gain),
    .scale           (scale),
    .trade           (trade),
    .band_count      (band_count),
    .cycles_up       (cycles_up),
    .cycles_down     (cycles_down),
    .lock_toggle     (lock_toggle),
    .lol_toggle      (lol_toggle),
    .cal_fail_toggle (cal_fail_toggle),
    .lor             (watchdog_lor),
    .lor_toggle      (hold_toggle),
    .hold            (holding)
  );

  // Set the outputs from the level of rst_n as well as from its edge.
  // d_cosim starts Icarus with rst_n already low, so the flops see no
  // reset edge before the first CKR edge.
  assign s = rst_n ? n31 : strap_n31;
  assign arm = sequencer_arm || watchdog_arm || !rst_n;
  assign lor = watchdog_lor && rst_n;
  assign dither = rst_n ? dither_code : 3'd0;

endmodule
