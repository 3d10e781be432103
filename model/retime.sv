// Word capture on CKR

`timescale 1ps/1fs

module retime (
  input  logic        ref_clk,
  input  logic [39:0] t,
  output logic        ckr,
  output logic [39:0] word
);

  import model_params::*;

  initial begin
    ckr = 1'b0;
    word = '0;
  end

  // CKR is REF through the slow-line replica
  always @(posedge ref_clk) ckr <= #(ckr_delay * 1e12) 1'b1;
  always @(negedge ref_clk) ckr <= #(ckr_delay * 1e12) 1'b0;

  always @(posedge ckr) word <= t;

endmodule
