// Watchdog clock

`timescale 1ps/1fs

// div2 halves the DCO and a TSPC chain divides by 16, so wdclk toggles every
// 16 DCO periods.
module wdclk (
  input  logic dco_clk,
  output logic wdclk
);

  int count = 0;

  initial wdclk = 1'b0;

  always @(posedge dco_clk) begin
    count <= count == 15 ? 0 : count + 1;
    if (count == 15)
      wdclk <= !wdclk;
  end

endmodule
