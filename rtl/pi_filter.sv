// PI loop filter with gears

`timescale 1ps/1ps

module pi_filter (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic              preset_active,
  input  logic              update,
  input  logic              hold,
  input  logic              gear_request,
  input  logic signed [5:0] error,
  input  logic [7:0]        preset,
  output logic [7:0]        fine,
  output logic              gear,
  output logic              saturated
);

  // The integrator counts in 1/64 of a fine step, so alpha = 5 is 320 and
  // alpha = 2.5 is 160 in its units, and rho = 1/32 is 2.
  localparam int FRACTION = 6;
  localparam logic signed [17:0] INTEGRATOR_MAX = 18'((256 << FRACTION) - 1);

  logic [13:0]        integrator;
  logic [7:0]         fine_code;
  logic signed [17:0] base;
  logic signed [17:0] proportional;
  logic signed [17:0] proportional_next;
  logic signed [17:0] sum;
  logic signed [17:0] raw;
  logic signed [17:0] integrator_sum;

  function automatic logic signed [17:0] scaled(input logic signed [5:0] value,
                                                 input logic high_gear);
    logic signed [17:0] wide;
    wide = 18'(value);
    return high_gear ? (wide <<< 7) + (wide <<< 5) : (wide <<< 8) + (wide <<< 6);
  endfunction

  // Sum the paths
  always_comb begin
    base = preset_active ? 18'(preset) <<< FRACTION : 18'(integrator);
    proportional = scaled(error, gear);
    proportional_next = scaled(error, gear_request);
    sum = base + proportional;
    raw = sum >>> FRACTION;
    integrator_sum = base + (18'(error) <<< 1) + proportional - proportional_next;
  end

  // A gear change folds the difference of the proportional terms into the
  // integrator on the last update of the old gear, so the code carries on
  // from where it was.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= '0;
      fine_code <= '0;
      gear <= 1'b0;
      saturated <= 1'b0;
    end else if (hold) begin
      gear <= 1'b0;
    end else if (update) begin
      gear <= gear_request;
      saturated <= raw < 0 || raw > 255;
      if (raw < 0)
        fine_code <= 8'd0;
      else if (raw > 255)
        fine_code <= 8'd255;
      else
        fine_code <= raw[7:0];
      if (integrator_sum < 0)
        integrator <= '0;
      else if (integrator_sum > INTEGRATOR_MAX)
        integrator <= INTEGRATOR_MAX[13:0];
      else
        integrator <= integrator_sum[13:0];
    end
  end

  assign fine = preset_active ? preset : fine_code;

endmodule
