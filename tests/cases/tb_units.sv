// Loop logic block testbench

`timescale 1ps/1fs

module tb_units;

  localparam int PERIOD = 8000;
  localparam real FRACTION = 8192.0;

  int failures = 0;
  int checks = 0;

  task automatic expect_value(input string what, input longint got, input longint want);
    checks++;
    if (got != want) begin
      failures++;
      $display("FAIL %s: got %0d, want %0d", what, got, want);
    end
  endtask

  // PI filter
  logic [20:0]       integral;
  logic signed [5:0] error;
  logic              gear;
  logic              gear_next;
  logic [9:0]        scale;
  logic [7:0]        fine;
  logic [20:0]       integral_next;
  logic [12:0]       residue = '0;
  logic [12:0]       residue_next;

  pi_filter filter (.*);

  // Apply one update and compare with alpha and rho given in fine steps
  task automatic filter_case(input string what, input int start, input int value,
                             input bit high_gear, input int scale_256,
                             input real alpha, input real rho, input int want_fine);
    real want_integral;
    integral = 21'(start << 13);
    error = 6'(value);
    gear = high_gear;
    gear_next = high_gear;
    scale = 10'(scale_256);
    #1;
    want_integral = start + rho * value;
    expect_value({what, ": fine"}, fine, want_fine);
    expect_value({what, ": fine from alpha"}, fine, $rtoi($floor(start + alpha * value)));
    expect_value({what, ": integrator"}, integral_next, $rtoi(want_integral * FRACTION));
  endtask

  // Band decode, with DIV rising on the reset state and two states later
  logic [7:0] ring;
  logic [5:0] rises;
  logic [5:0] falls;
  logic       valid;
  logic [9:0] count;
  logic       shifted_valid;
  logic [9:0] shifted_count;

  band_decode decode (.*);
  band_decode #(.DIV_RISE_STATE(2)) shifted_decode (
    .ring  (ring),
    .rises (rises),
    .falls (falls),
    .valid (shifted_valid),
    .count (shifted_count)
  );

  // Ring state after a number of prescaler pulses, built from the counter's
  // own rule: j0 takes not(j7 and j6), every other flop its neighbour
  function automatic logic [7:0] ring_after(input int pulses);
    logic [7:0] state = 8'hFF;
    for (int pulse = 0; pulse < pulses; pulse++)
      state = {state[6:0], !(state[7] && state[6])};
    return state;
  endfunction

  // DIV edges up to a pulse count, DIV rising on pulses 15 k + rise and
  // falling eight pulses later
  function automatic int rises_after(input int pulses, input int rise);
    return pulses < 15 + rise ? 0 : (pulses - rise) / 15;
  endfunction

  function automatic int falls_after(input int pulses, input int rise);
    return pulses < 23 + rise ? 0 : (pulses - rise - 8) / 15;
  endfunction

  task automatic decode_case(input string what, input logic [7:0] ring_value,
                             input int rise_count, input int fall_count, input int want);
    ring = ring_value;
    rises = 6'(rise_count);
    falls = 6'(fall_count);
    #1;
    expect_value({what, ": valid"}, valid, 1);
    expect_value({what, ": count"}, count, want);
  endtask

  // Band window with its clocks
  logic arm = 1'b0;
  logic refr = 1'b0;
  logic div = 1'b0;
  logic done;
  logic [7:0] ring_held;
  logic [5:0] rises_held;
  logic [5:0] falls_held;
  logic       held_valid;
  logic [9:0] held_count;
  logic [7:0] window_ring = 8'hFF;
  int         pulse_count;
  int         pulse_generation = 0;
  bit         pulses_on = 1'b0;

  band_count window (
    .arm        (arm),
    .refr       (refr),
    .div        (div),
    .ring       (window_ring),
    .done       (done),
    .ring_held  (ring_held),
    .rises_held (rises_held),
    .falls_held (falls_held)
  );

  band_decode window_decode (
    .ring  (ring_held),
    .rises (rises_held),
    .falls (falls_held),
    .valid (held_valid),
    .count (held_count)
  );

  // Run the prescaler pulses from a start time at a fixed period, with DIV
  // a little behind the ring as in the counter
  task automatic run_pulses(input real start, input real period, input real div_delay);
    int generation;
    pulse_generation++;
    generation = pulse_generation;
    pulse_count = 0;
    window_ring = 8'hFF;
    div = 1'b0;
    fork
      begin
        #(start);
        while (generation == pulse_generation && pulses_on) begin
          pulse_count++;
          window_ring = ring_after(pulse_count % 15);
          if (pulse_count % 15 == 0)
            fork begin #(div_delay) div = 1'b1; end join_none
          if (pulse_count % 15 == 8 && pulse_count > 15)
            fork begin #(div_delay) div = 1'b0; end join_none
          #(period);
        end
      end
    join_none
  endtask

  // Release on a refr edge, count for 32 refr periods and compare with the
  // pulses seen before the closing edge
  task automatic window_case(input string what, input real period, input real offset,
                             input real div_delay);
    int want;
    arm = 1'b1;
    pulses_on = 1'b0;
    div = 1'b0;
    window_ring = 8'hFF;
    #(PERIOD);
    arm = 1'b0;
    #(PERIOD / 2);
    refr = 1'b1;
    pulses_on = 1'b1;
    run_pulses(offset, period, div_delay);
    #(PERIOD / 2) refr = 1'b0;
    for (int edge_count = 1; edge_count <= 32; edge_count++) begin
      #(PERIOD / 2);
      if (edge_count == 32)
        want = pulse_count;
      refr = 1'b1;
      #(PERIOD / 2) refr = 1'b0;
      if (edge_count < 32)
        expect_value({what, ": not done early"}, done, 0);
    end
    expect_value({what, ": done"}, done, 1);
    expect_value({what, ": ring state valid"}, held_valid, 1);
    expect_value({what, ": count"}, held_count, want);
    $display("  %s: %0d pulses, decoded %0d", what, want, held_count);
    pulses_on = 1'b0;
  endtask

  // Calibration arithmetic
  logic        ckr = 1'b0;
  logic        rst_n = 1'b0;
  logic        clear = 1'b0;
  logic        runs_measured = 1'b0;
  logic        leg_measured = 1'b0;
  logic [7:0]  first_cycles;
  logic [7:0]  second_cycles;
  logic [7:0]  leg_cycles;
  logic [7:0]  compensation;
  logic [15:0] gain;
  logic [9:0]  calibrated_scale;
  logic [7:0]  trade;
  logic signed [5:0] offset;
  logic        leg_ready;
  logic        arithmetic_done;
  logic        arithmetic_failed;

  calibration arithmetic (
    .ckr           (ckr),
    .rst_n         (rst_n),
    .clear         (clear),
    .runs_measured (runs_measured),
    .leg_measured  (leg_measured),
    .first_cycles  (first_cycles),
    .second_cycles (second_cycles),
    .leg_cycles    (leg_cycles),
    .compensation  (compensation),
    .gain          (gain),
    .scale         (calibrated_scale),
    .trade         (trade),
    .offset        (offset),
    .leg_ready     (leg_ready),
    .done          (arithmetic_done),
    .failed        (arithmetic_failed)
  );

  always #(PERIOD / 2) ckr = ~ckr;

  // Trade from the runs and the coarse leg, with the fraction rounded away
  // from zero
  function automatic int trade_formula(input int first, input int second, input int leg,
                                       input int change);
    real fraction;
    fraction = (64.0 * first * second - leg * (8.0 * first + 40.0 * second))
               / (leg * (first + second));
    return fraction < 0.0 ? change - $rtoi($floor(-fraction + 0.5))
                          : change + $rtoi($floor(fraction + 0.5));
  endfunction

  // Run the arithmetic on the fine runs, check the scale and the offset
  // before the coarse leg is given, then give the leg and compare with the
  // formulas
  task automatic calibration_case(input string what, input int first, input int second,
                                  input int leg, input int change, input bit want_fail);
    real k;
    real leftover;
    int want_gain;
    int want_scale;
    int want_offset;
    int want_trade;
    @(negedge ckr);
    clear = 1'b1;
    runs_measured = 1'b0;
    leg_measured = 1'b0;
    @(negedge ckr);
    clear = 1'b0;
    first_cycles = 8'(first);
    second_cycles = 8'(second);
    leg_cycles = 8'hxx;
    compensation = 8'hxx;
    runs_measured = 1'b1;
    k = 0.375 * (1.0 / first + 1.0 / second);
    want_gain = $rtoi($floor(k * 65536.0 + 0.5));
    want_scale = $rtoi($floor(503316.0 / want_gain + 0.5));
    want_trade = trade_formula(first, second, leg, change);
    leftover = 16.0 * (second - first) / (first + second);
    want_offset = leftover < 0.0 ? -$rtoi($floor(-leftover + 0.5)) : $rtoi($floor(leftover + 0.5));
    for (int cycle = 0; cycle < 200 && !leg_ready && !arithmetic_failed; cycle++)
      @(negedge ckr);
    expect_value({what, ": K"}, gain, want_gain);
    if (!arithmetic_failed) begin
      expect_value({what, ": scale and offset ready before the leg"}, leg_ready, 1);
      expect_value({what, ": scale"}, calibrated_scale, want_scale);
      expect_value({what, ": offset"}, offset, want_offset);
      repeat (40) @(negedge ckr);
      expect_value({what, ": not done without the leg"}, arithmetic_done, 0);
      leg_cycles = 8'(leg);
      compensation = 8'(change);
      leg_measured = 1'b1;
      for (int cycle = 0; cycle < 200 && !arithmetic_done && !arithmetic_failed; cycle++)
        @(negedge ckr);
    end
    expect_value({what, ": failed"}, arithmetic_failed, want_fail);
    if (!want_fail) begin
      expect_value({what, ": done"}, arithmetic_done, 1);
      expect_value({what, ": trade"}, trade, want_trade);
      $display("  %s: K %0d/65536, scale %0d/256, offset %0d, trade %0d", what, gain,
               calibrated_scale, offset, trade);
    end else begin
      $display("  %s: failed", what);
    end
  endtask

  initial begin
    // Gains in both gears, with the sign and size of each path
    $display("unit testbench: PI gains");
    filter_case("gear 0, e = +6", 100, 6, 1'b0, 256, 5.0, 0.125, 130);
    filter_case("gear 0, e = -6", 100, -6, 1'b0, 256, 5.0, 0.125, 70);
    filter_case("gear 1, e = +6", 100, 6, 1'b1, 256, 2.5, 0.03125, 115);
    filter_case("gear 1, e = -6", 100, -6, 1'b1, 256, 2.5, 0.03125, 85);
    filter_case("gear 1, e = +1", 100, 1, 1'b1, 256, 2.5, 0.03125, 102);
    filter_case("gear 1, scale 2, e = +4", 100, 4, 1'b1, 512, 5.0, 0.0625, 120);
    filter_case("gear 0, scale 1/2, e = +4", 100, 4, 1'b0, 128, 2.5, 0.0625, 110);
    filter_case("gear 1, scale 1/2, e = -3", 100, -3, 1'b1, 128, 1.25, 0.015625, 96);

    // A gear change moves the change of the proportional term into the
    // integrator, so the same error gives the same code after it
    $display("unit testbench: bumpless gear change");
    integral = 21'(100 << 13);
    error = 6'sd6;
    scale = 10'd256;
    gear = 1'b0;
    gear_next = 1'b1;
    #1;
    expect_value("last update in gear 0: fine", fine, 130);
    expect_value("last update in gear 0: integrator", integral_next,
                 $rtoi((100.0 + 0.75 + 15.0) * FRACTION));
    integral = integral_next;
    gear = 1'b1;
    gear_next = 1'b1;
    #1;
    expect_value("first update in gear 1: fine", fine, 130);
    integral = 21'(100 << 13);
    gear = 1'b1;
    gear_next = 1'b0;
    error = -6'sd6;
    #1;
    expect_value("last update in gear 1: fine", fine, 85);
    integral = integral_next;
    gear = 1'b0;
    gear_next = 1'b0;
    #1;
    expect_value("first update in gear 0: fine, 6/32 lower from the integrator", fine, 84);

    // The fraction below the code comes out as a carry in the right share
    // of cycles, and a code at a rail drops it
    $display("unit testbench: sigma-delta fine code");
    for (int quarter = 1; quarter <= 3; quarter++) begin
      int total;
      total = 0;
      integral = 21'((100 << 13) + quarter * 2048);
      error = 6'sd0;
      gear = 1'b1;
      gear_next = 1'b1;
      scale = 10'd256;
      residue = '0;
      for (int cycle = 0; cycle < 8; cycle++) begin
        #1;
        total += int'(fine);
        residue = residue_next;
      end
      expect_value($sformatf("codes over 8 cycles at 100 + %0d/4", quarter), total, 800 + 2 * quarter);
    end
    integral = 21'((255 << 13) + 6000);
    residue = 13'd4000;
    #1;
    expect_value("fraction dropped at the top rail", residue_next, 0);
    residue = '0;

    // Clamps of the code and the integrator
    $display("unit testbench: filter clamps");
    integral = 21'(250 << 13);
    error = 6'sd20;
    gear = 1'b0;
    gear_next = 1'b0;
    scale = 10'd512;
    #1;
    expect_value("code clamped high", fine, 255);
    integral = 21'((256 << 13) - 100);
    #1;
    expect_value("integrator clamped high", integral_next, (256 << 13) - 1);
    integral = 21'(3 << 13);
    error = -6'sd20;
    #1;
    expect_value("code clamped low", fine, 0);
    integral = 21'(100);
    #1;
    expect_value("integrator clamped low", integral_next, 0);

    // Every ring state on both sides of the DIV edges, DIV at its reset
    // state and two states later
    $display("unit testbench: band count decode");
    for (int pulses = 465; pulses <= 495; pulses++) begin
      decode_case($sformatf("%0d pulses", pulses), ring_after(pulses % 15),
                  rises_after(pulses, 0), falls_after(pulses, 0), pulses);
      rises = 6'(rises_after(pulses, 2));
      falls = 6'(falls_after(pulses, 2));
      #1;
      expect_value($sformatf("%0d pulses, DIV two states late: valid", pulses), shifted_valid, 1);
      expect_value($sformatf("%0d pulses, DIV two states late: count", pulses), shifted_count, pulses);
    end

    // Counts caught mid-change. Just after a DIV rise the rise count may
    // still be the old one, and just after a fall the fall count.
    for (int phase = 0; phase <= 2; phase++)
      decode_case($sformatf("rise count stale %0d pulses after the wrap", phase),
                  ring_after(phase), 31, 31, 480 + phase);
    for (int phase = 8; phase <= 10; phase++)
      decode_case($sformatf("fall count stale %0d pulses after the wrap", phase),
                  ring_after(phase), 32, 31, 480 + phase);
    decode_case("just before the wrap", ring_after(14), 31, 31, 479);
    decode_case("two-bit step caught with j0 old and j7 new", 8'b0000_0000, 32, 31, 487);
    decode_case("two-bit step caught with j0 new and j7 old", 8'b1000_0001, 32, 31, 487);
    ring = 8'b0101_0101;
    #1;
    expect_value("broken ring state", valid, 0);
    ring = 8'b1111_1101;
    #1;
    expect_value("ring state off the sequence", valid, 0);

    // Window from release to the 32nd refr edge after it
    $display("unit testbench: band window");
    window_case("on target, DIV edge at the close", 16000.0 / 30.0, 300.0, 40.0);
    window_case("0.6% fast", 16000.0 / 30.0 / 1.006, 300.0, 40.0);
    window_case("0.6% slow", 16000.0 / 30.0 / 0.994, 300.0, 40.0);
    window_case("close after the DIV edge", 16000.0 / 30.0, 280.0, 150.0);
    window_case("close after the ring wraps, before DIV rises", 16000.0 / 30.0, 433.0, 150.0);
    window_case("close before the ring wraps", 16000.0 / 30.0, 600.0, 150.0);
    window_case("close after the DIV fall", 16000.0 / 30.0 * 480.0 / 488.5, 300.0, 150.0);

    // K from unequal runs in both orders, its range, and the trade value.
    // Equal runs of 25 and a leg of 33 cycles put the trade at C, and
    // unequal runs in the two orders move it by different amounts.
    $display("unit testbench: calibration arithmetic");
    #(PERIOD);
    rst_n = 1'b1;
    calibration_case("equal runs, leg at the nominal slope", 25, 25, 33, 124, 1'b0);
    expect_value("trade at C with equal runs", trade, 124);
    calibration_case("equal runs of 24, exact", 24, 24, 32, 130, 1'b0);
    expect_value("trade at C with an exact leg", trade, 130);
    calibration_case("n+ long, n- short", 39, 19, 30, 100, 1'b0);
    expect_value("trade with n+ long", trade, 109);
    expect_value("offset with the first run long", offset, -6);
    calibration_case("n+ short, n- long", 19, 39, 30, 100, 1'b0);
    expect_value("trade with n+ short", trade, 98);
    expect_value("offset with the first run short", offset, 6);
    calibration_case("fast leg", 25, 25, 20, 100, 1'b0);
    expect_value("trade above C", trade, 116);
    calibration_case("slow leg", 25, 25, 60, 150, 1'b0);
    expect_value("trade below C", trade, 139);
    calibration_case("very unequal runs", 200, 14, 24, 120, 1'b0);
    calibration_case("K at twice nominal", 13, 13, 10, 62, 1'b0);
    calibration_case("K at half nominal", 50, 50, 80, 248, 1'b0);
    calibration_case("K over twice nominal", 12, 12, 10, 62, 1'b1);
    calibration_case("K under half nominal", 51, 51, 80, 248, 1'b1);
    calibration_case("trade over range", 25, 25, 10, 240, 1'b1);
    calibration_case("trade under range", 25, 25, 100, 62, 1'b1);
    calibration_case("no leg cycles", 25, 25, 0, 124, 1'b1);

    $display("unit testbench: %0d checks, %0d failures", checks, failures);
    if (failures != 0)
      $fatal(1, "unit testbench failed");
    $finish;
  end

endmodule
