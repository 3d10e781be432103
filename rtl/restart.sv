// Divider restart and word discard

`timescale 1ps/1ps

module restart (
  input  logic ckr,
  input  logic rst_n,
  input  logic request,
  output logic arm,
  output logic hold
);

  logic [1:0] discard;

  // Hold arm through reset or a request and drop it on the next CKR edge.
  // The following REF edge releases the divider. The word captured at the
  // drop comes from a held cycle and the next one lacks the DIV edge that
  // the reset swallowed, so both are discarded.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      arm <= 1'b1;
      discard <= 2'd0;
    end else begin
      arm <= request;
      if (arm && !request)
        discard <= 2'd2;
      else if (discard != 0)
        discard <= discard - 2'd1;
    end
  end

  assign hold = arm || discard != 0;

endmodule
