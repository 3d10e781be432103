// DCO amplitude loop

`timescale 1ps/1fs

module amplitude (
  input  logic power,
  input  logic never_settles,
  output logic amp_ok
);

  import model_params::*;

  initial begin
    amp_ok = 1'b0;
    @(posedge power);
    #(amp_settle * 1e12);
    if (!never_settles)
      amp_ok = 1'b1;
  end

endmodule
