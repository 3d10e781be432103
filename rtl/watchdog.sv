// Loss-of-reference watchdog

`timescale 1ps/1ps

module watchdog #(
  parameter int MISSED_CYCLES = 4,
  parameter int ARM_CYCLES = 2
) (
  input  logic wdclk,
  input  logic rst_n,
  input  logic ref_toggle,
  output logic lor,
  output logic arm,
  output logic hold_toggle
);

  // Count the two cycles of the synchroniser as well, so that the first CKR
  // edge after reset is seen before LOR can set
  localparam int SYNC_CYCLES = 2;
  localparam int MISSED_BITS = $clog2(MISSED_CYCLES + SYNC_CYCLES + 1);
  localparam int ARM_BITS = $clog2(ARM_CYCLES + 1);
  localparam logic [MISSED_BITS - 1:0] MISSED_LAST = MISSED_BITS'(MISSED_CYCLES + SYNC_CYCLES - 1);

  logic [2:0]               toggle_sync;
  logic                     ref_edge;
  logic [MISSED_BITS - 1:0] missed;
  logic                     lost;
  logic [ARM_BITS - 1:0]    arm_left;

  // Synchronise the CKR toggle and look for a change
  assign ref_edge = toggle_sync[2] != toggle_sync[1];
  assign lost = !ref_edge && missed >= MISSED_LAST;

  // Count wdclk cycles without a REF edge. The arm pulse must set
  // phase_reset while CKR is stopped, so it comes from this clock, and the
  // CKR domain learns of the dropout from hold_toggle on its first edge back.
  always_ff @(posedge wdclk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_sync <= '0;
      missed <= '0;
      lor <= 1'b0;
      arm <= 1'b0;
      arm_left <= '0;
      hold_toggle <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], ref_toggle};

      if (ref_edge)
        missed <= '0;
      else if (!lost)
        missed <= missed + 1'b1;

      lor <= lost;
      if (lost && !lor) begin
        hold_toggle <= !hold_toggle;
        arm <= 1'b1;
        arm_left <= ARM_BITS'(ARM_CYCLES - 1);
      end else if (arm_left != '0) begin
        arm_left <= arm_left - 1'b1;
      end else begin
        arm <= 1'b0;
      end
    end
  end

endmodule
