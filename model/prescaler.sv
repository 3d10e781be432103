// 2/3 prescaler

`timescale 1ps/1fs

// Each output pulse ends on the DCO edge that completes 2 periods, or 3 when
// mc is high at the pulse's first edge. rst is sampled on the DCO edge.
module prescaler (
  input  logic dco_clk,
  input  logic rst,
  input  logic mc,
  output logic out,
  output real  first_edge
);

  int count;
  int modulus;

  initial begin
    out = 1'b0;
    count = 0;
    modulus = 2;
    first_edge = -1.0;
  end

  always @(posedge dco_clk) begin
    if (rst) begin
      count = 0;
      out <= 1'b0;
    end else begin
      if (count == 0)
        modulus = mc ? 3 : 2;
      count++;
      if (count == 1 && first_edge < 0.0)
        first_edge = $realtime;
      if (count == modulus) begin
        count = 0;
        out <= 1'b1;
      end else begin
        out <= 1'b0;
      end
    end
  end

  // Mark the first counted edge after each reset
  always @(posedge rst) first_edge = -1.0;

endmodule
