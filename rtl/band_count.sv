// Band-search edge count

`timescale 1ps/1ps

module band_count #(
  parameter int WINDOW = 32
) (
  input  logic       arm,
  input  logic       refr,
  input  logic       div,
  input  logic [7:0] ring,
  output logic       done,
  output logic [7:0] ring_held,
  output logic [5:0] rises_held,
  output logic [5:0] falls_held
);

  localparam logic [4:0] LAST = 5'(WINDOW - 1);

  logic [5:0] rises;
  logic [5:0] falls;
  logic       held;
  logic [4:0] periods;

  // Count DIV edges from the release. Both counts are kept so that one of
  // them is still whenever the window closes.
  always_ff @(posedge div or posedge arm) begin
    if (arm)
      rises <= '0;
    else if (rises != '1)
      rises <= rises + 6'd1;
  end

  always_ff @(negedge div or posedge arm) begin
    if (arm)
      falls <= '0;
    else if (falls != '1)
      falls <= falls + 6'd1;
  end

  // Follow phase_reset on refr, which is REF through the release replica,
  // and close the window on the 32nd refr edge after the releasing one
  always_ff @(posedge refr or posedge arm) begin
    if (arm) begin
      held <= 1'b1;
      periods <= '0;
      done <= 1'b0;
      ring_held <= '0;
      rises_held <= '0;
      falls_held <= '0;
    end else begin
      held <= 1'b0;
      if (!held && !done) begin
        periods <= periods + 5'd1;
        if (periods == LAST) begin
          done <= 1'b1;
          ring_held <= ring;
          rises_held <= rises;
          falls_held <= falls;
        end
      end
    end
  end

endmodule
