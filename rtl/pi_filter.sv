// PI loop filter with gears

`timescale 1ps/1ps

module pi_filter (
  input  logic [20:0]       integral,
  input  logic signed [5:0] error,
  input  logic              gear,
  input  logic              gear_next,
  input  logic [9:0]        scale,
  input  logic [12:0]       residue,
  output logic [7:0]        fine,
  output logic [20:0]       integral_next,
  output logic [12:0]       residue_next
);

  // The integrator counts in 1/8192 of a fine step. With the scale in 1/256,
  // rho = 1/32 then adds exactly e * scale, where six fractional bits would
  // round it to a few LSB at the low end of the scale. alpha = 2.5 is
  // 80 * e * scale and alpha = 5 is 160 * e * scale.
  localparam int FRACTION = 13;
  localparam logic signed [25:0] INTEGRAL_MAX = 26'((256 << FRACTION) - 1);

  logic signed [16:0] product;
  logic signed [25:0] wide;
  logic signed [25:0] base;
  logic signed [25:0] proportional;
  logic signed [25:0] proportional_next;
  logic signed [25:0] step;
  logic signed [25:0] sum;
  logic signed [25:0] raw;
  logic signed [25:0] integral_sum;

  function automatic logic signed [25:0] gain(input logic signed [25:0] value,
                                              input logic high_gear);
    gain = high_gear ? (value <<< 6) + (value <<< 4) : (value <<< 7) + (value <<< 5);
  endfunction

  // Sum the paths
  always_comb begin
    product = 17'(error) * 17'(signed'({1'b0, scale}));
    wide = 26'(product);
    base = signed'({5'b0, integral});
    proportional = gain(wide, gear);
    proportional_next = gain(wide, gear_next);
    step = gear ? wide : wide <<< 2;
    sum = base + proportional + signed'({13'b0, residue});
    raw = sum >>> FRACTION;

    // Fold the change of the proportional term into the integrator at a
    // gear change, so the code carries on from where it was
    integral_sum = base + step + proportional - proportional_next;

    // Carry the fraction, and drop it at a rail
    if (raw < 0) begin
      fine = 8'd0;
      residue_next = '0;
    end else if (raw > 255) begin
      fine = 8'd255;
      residue_next = '0;
    end else begin
      fine = 8'(raw);
      residue_next = 13'(sum);
    end

    if (integral_sum < 0)
      integral_next = '0;
    else if (integral_sum > INTEGRAL_MAX)
      integral_next = INTEGRAL_MAX[20:0];
    else
      integral_next = 21'(integral_sum);
  end

endmodule
