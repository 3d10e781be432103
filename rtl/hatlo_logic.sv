// Hatlo loop logic

`timescale 1ps/1ps

// d_cosim lists the pins as the inputs and then the outputs, each group in
// declaration order with every bus MSB first (ckr ... word[0], coarse[4] ...
// e[0]). Its Icarus shim mishandles ports wider than 32 bits, so ngspice
// loads hatlo_logic_cosim, which splits word and keeps the same pin order.
module hatlo_logic #(
  parameter int GEAR0_CYCLES = 24
) (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic              restart,
  input  logic              n31,
  input  logic [4:0]        preset_coarse,
  input  logic [7:0]        preset_fine,
  input  logic [39:0]       word,
  output logic [4:0]        coarse,
  output logic [7:0]        fine,
  output logic              s,
  output logic              arm,
  output logic              lock,
  output logic              lol,
  output logic              gear,
  output logic signed [5:0] e
);

  localparam int TRACKED_BITS = $clog2(GEAR0_CYCLES + 1);
  localparam logic [TRACKED_BITS - 1:0] GEAR0_LAST = TRACKED_BITS'(GEAR0_CYCLES - 1);

  logic                      hold;
  logic                      update;
  logic                      preset_active;
  logic                      use_presets;
  logic                      armed;
  logic                      locked;
  logic                      lost;
  logic                      high_gear;
  logic                      gear_request;
  logic                      word_saturated;
  logic [4:0]                coarse_code;
  logic [TRACKED_BITS - 1:0] tracked;

  // Decode the TDC word
  assign e = 6'($countones(word)) - 6'sd20;
  assign word_saturated = word == '0 || word == '1;

  assign s = n31;

  // Restart the divider and discard stale words
  restart restart_arm (
    .ckr     (ckr),
    .rst_n   (rst_n),
    .request (restart),
    .arm     (armed),
    .hold    (hold)
  );

  assign update = !hold;

  // Count updates since the restart for the gear change
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      tracked <= '0;
    else if (hold)
      tracked <= '0;
    else if (tracked != GEAR0_LAST + 1'b1)
      tracked <= tracked + 1'b1;
  end

  assign gear_request = tracked >= GEAR0_LAST;

  // Take the presets until the first update
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      preset_active <= 1'b1;
      coarse_code <= '0;
    end else if (preset_active) begin
      coarse_code <= preset_coarse;
      if (update)
        preset_active <= 1'b0;
    end
  end

  assign coarse = use_presets ? preset_coarse : coarse_code;

  pi_filter filter (
    .ckr           (ckr),
    .rst_n         (rst_n),
    .preset_active (use_presets),
    .update        (update),
    .hold          (hold),
    .gear_request  (gear_request),
    .error         (e),
    .preset        (preset_fine),
    .fine          (fine),
    .gear          (high_gear),
    .saturated     ()
  );

  lock_detect flags (
    .ckr            (ckr),
    .rst_n          (rst_n),
    .clear          (hold),
    .update         (update),
    .error          (e),
    .word_saturated (word_saturated),
    .lock           (locked),
    .lol            (lost)
  );

  // Set the outputs from the level of rst_n as well as from its edge.
  // d_cosim starts Icarus with rst_n already low, so the flops see no
  // reset edge before the first CKR edge.
  assign use_presets = preset_active || !rst_n;
  assign arm = armed || !rst_n;
  assign gear = high_gear && rst_n;
  assign lock = locked && rst_n;
  assign lol = lost && rst_n;

endmodule
