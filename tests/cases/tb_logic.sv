// Loop logic testbench

`timescale 1ps/1fs

module tb_logic;

  localparam int PERIOD = 8000;
  localparam real CKR_DELAY = 1800.0;
  localparam real REFR_DELAY = 375.0;
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] SCALE_OVERRIDE = 4'h1;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] FLAGS = 4'h3;
  localparam logic [3:0] CODES = 4'h4;
  localparam logic [3:0] GAIN = 4'h5;
  localparam logic [3:0] TRADE = 4'h7;
  localparam logic [3:0] BAND_COUNT = 4'h8;
  localparam int START = 0;
  localparam int BAND = 1;
  localparam int ACQUIRE = 2;
  localparam int NORMALISE = 3;
  localparam int TRACK = 4;
  localparam int LOCKED = 5;
  localparam int HOLD = 6;
  localparam int CAL_FAIL = 7;

  logic              rst_n = 1'b0;
  logic              ckr = 1'b0;
  logic              refr = 1'b0;
  logic              div = 1'b0;
  logic [7:0]        ring = 8'hFF;
  logic              wdclk = 1'b0;
  logic              amp_ok = 1'b1;
  logic [39:0]       word = '0;
  logic              strap_n31 = 1'b1;
  logic              preset_en = 1'b1;
  logic [4:0]        preset_coarse = 5'd17;
  logic [7:0]        preset_fine = 8'd100;
  logic [9:0]        preset_scale = 10'd256;
  logic              pclk = 1'b0;
  logic              psel = 1'b0;
  logic              penable = 1'b0;
  logic              pwrite = 1'b0;
  logic [3:0]        paddr = '0;
  logic [15:0]       pwdata = '0;
  logic [15:0]       prdata;
  logic [4:0]        coarse;
  logic [7:0]        fine;
  logic              s;
  logic              arm;
  logic              lock;
  logic              lol;
  logic              lor;
  logic              cal_fail;
  logic [2:0]        state;
  logic              gear;
  logic signed [5:0] e;
  logic [2:0]        dither;

  int failures = 0;
  int checks = 0;
  bit ref_on = 1'b1;
  real wdclk_half = 4225.0;
  real wdclk_half_list [3] = '{3820.0, 4225.0, 4590.0};
  logic [15:0] value;
  bit          seen;

  hatlo_logic dut (.*);

  // Clocks
  initial forever begin
    #(PERIOD);
    if (ref_on) begin
      reference_edge();
      fork
        begin #(REFR_DELAY) refr = 1'b1; #(PERIOD / 2) refr = 1'b0; end
        begin #(CKR_DELAY) ckr = 1'b1; #(PERIOD / 2) ckr = 1'b0; end
      join_none
    end
  end

  initial forever #(wdclk_half) wdclk = ~wdclk;
  initial forever #9650 pclk = ~pclk;

  // Divider: arm holds it and the next REF edge releases it. Its prescaler
  // pulses come at a rate set by the codes, 480 in the count window when
  // the coarse code equals band_target.
  real band_target = 13.4;
  bit  divider_held = 1'b1;

  function automatic real pulse_period();
    real ratio;
    ratio = 1.0 + 0.0055 * (band_target - coarse) + 0.0055 / 135.0 * (64.0 - fine);
    return 16000.0 / 30.0 / ratio;
  endfunction

  always @(posedge arm) begin
    divider_held = 1'b1;
    ring = 8'hFF;
    div = 1'b0;
  end

  task automatic reference_edge();
    if (arm)
      divider_held = 1'b1;
    else if (divider_held)
      divider_held = 1'b0;
  endtask

  always begin : divider
    int count;
    wait (!divider_held);
    count = 0;
    #(REFR_DELAY + 50.0);
    while (!divider_held) begin
      count++;
      ring = {ring[6:0], !(ring[7] && ring[6])};
      if (count % 15 == 0)
        div = 1'b1;
      if (count % 15 == 8 && count > 15)
        div = 1'b0;
      #(pulse_period());
    end
    ring = 8'hFF;
    div = 1'b0;
  end

  // Loop around the codes: the phase in TDC codes moves by K times the
  // DCO's frequency error in fine steps each cycle, and a restart lands it
  // in the middle. target_fine is where the DCO is on frequency in band
  // target_coarse.
  real loop_phase = 0.0;
  real loop_gain = 0.03;
  real loop_trade = 125.0;
  real target_fine = 160.0;
  int  target_coarse = 11;
  int  loop_largest = 0;

  function automatic int loop_word_error();
    int code;
    code = $rtoi($floor(loop_phase + 0.5));
    return code > 20 ? 20 : code < -20 ? -20 : code;
  endfunction

  task automatic loop_cycle();
    int code;
    code = loop_word_error();
    if (code > loop_largest || -code > loop_largest)
      loop_largest = code < 0 ? -code : code;
    word = thermometer(20 + code);
    @(posedge ckr);
    #1000;
    if (arm)
      loop_phase = 0.0;
    else
      loop_phase += loop_gain * (target_fine - fine + loop_trade * (target_coarse - int'(coarse)));
  endtask

  // Checks
  task automatic expect_value(input string what, input int got, input int want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, want %0d at %0t ps", what, got, want, $time / 1000);
    end
  endtask

  // The fine code carries its fraction, so a code difference may read one
  // step either way of its exact value
  task automatic expect_near(input string what, input int got, input int want);
    checks++;
    if (got < want - 1 || got > want + 1) begin
      failures++;
      $display("FAIL %s: got %0d, want %0d within 1 at %0t ps", what, got, want, $time / 1000);
    end
  endtask

  // Code of a first-order sigma-delta of the filter's output, as the logic
  // makes it
  real carried = 0.0;

  function automatic int carry_code(input real value);
    real total;
    int  code;
    total = value + carried;
    code = $rtoi($floor(total));
    carried = total - code;
    return code;
  endfunction

  function automatic logic [39:0] thermometer(input int ones);
    return ones <= 0 ? '0 : {40{1'b1}} >> (40 - ones);
  endfunction

  // Present a word for the next CKR edge and step past that edge
  task automatic run(input int error);
    word = thermometer(20 + error);
    @(posedge ckr);
    #1000;
  endtask

  task automatic run_word(input logic [39:0] value);
    word = value;
    @(posedge ckr);
    #1000;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge ckr);
    #1000;
  endtask

  // Bus accesses
  task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
    @(posedge pclk);
    #1000;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge pclk);
    #1000;
    penable = 1'b1;
    @(posedge pclk);
    #1000;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] address, output logic [15:0] data);
    @(posedge pclk);
    #1000;
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(posedge pclk);
    #1000;
    penable = 1'b1;
    data = prdata;
    @(posedge pclk);
    #1000;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  // Let a write reach the CKR domain and a new snapshot come back
  task automatic bus_settle();
    wait_cycles(6);
    repeat (6) @(posedge pclk);
  endtask

  // Reset, release in the low phase of CKR, and step past the first edge
  task automatic reset_logic(input bit presets);
    ref_on = 1'b1;
    preset_en = presets;
    rst_n = 1'b0;
    word = thermometer(20);
    wait_cycles(3);
    @(negedge ckr);
    rst_n = 1'b1;
    @(posedge ckr);
    #1000;
  endtask

  // Reset into TRACK from the presets and step to the first update
  task automatic reset_to_track(input int fine_preset);
    preset_fine = 8'(fine_preset);
    reset_logic(1'b1);
    expect_value("arm after the release edge", arm, 0);
    expect_value("TRACK from the presets", state, TRACK);
    run(20);
    expect_value("fine held in the restart", fine, fine_preset);
    run(-20);
    expect_value("fine held for the discarded word", fine, fine_preset);
    word = thermometer(20);
  endtask

  // Stop REF and check the watchdog and HOLD
  task automatic drop_reference(input string what);
    bit armed = 1'b0;
    @(negedge ckr);
    ref_on = 1'b0;
    for (int cycle = 0; cycle < 12; cycle++) begin
      @(posedge wdclk);
      armed |= arm;
    end
    expect_value({what, ": LOR set with REF stopped"}, lor, 1);
    expect_value({what, ": arm pulsed with REF stopped"}, armed, 1);
    expect_value({what, ": divider held"}, divider_held, 1);
    expect_value({what, ": state HOLD with REF stopped"}, state, HOLD);
    expect_value({what, ": LOCK cleared"}, lock, 0);
  endtask

  initial begin
    // Outputs in reset
    $display("logic testbench: reset");
    rst_n = 1'b0;
    #(PERIOD / 4);
    expect_value("coarse preset in reset", coarse, 17);
    expect_value("fine preset in reset", fine, 100);
    expect_value("TRACK in reset with presets", state, TRACK);
    expect_value("arm in reset", arm, 1);
    expect_value("s from the strap", s, 1);
    expect_value("prdata in reset", prdata, 0);
    expect_value("lock in reset", lock, 0);
    expect_value("lor in reset", lor, 0);
    preset_fine = 8'd101;
    #1;
    expect_value("fine follows the preset in reset", fine, 101);
    preset_en = 1'b0;
    strap_n31 = 1'b0;
    #1;
    expect_value("START in reset without presets", state, START);
    expect_value("mid coarse code in reset", coarse, 16);
    expect_value("mid fine code in reset", fine, 128);
    expect_value("s from the strap at N = 30", s, 0);
    strap_n31 = 1'b1;

    // Constant error through both gears. Gear 0 is alpha = 5, rho = 1/8,
    // gear 1 alpha = 2.5, rho = 1/32, and the change after the 24th update
    // moves 15 steps into the integrator.
    $display("logic testbench: preset path through both gears");
    reset_to_track(100);
    carried = 0.0;
    for (int update = 1; update <= 30; update++) begin
      run(6);
      if (update <= 24)
        expect_value($sformatf("fine at update %0d, e = +6", update), fine,
                     carry_code(130.0 + 0.75 * (update - 1)));
      else
        expect_value($sformatf("fine at update %0d, e = +6", update), fine,
                     carry_code(148.0 + 0.1875 * (update - 25)));
      expect_value($sformatf("gear after update %0d", update), gear, update >= 24);
    end
    expect_value("coarse kept", coarse, 17);
    run(0);
    expect_value("gear 1 proportional step back", fine, carry_code(134.125));
    run(-4);
    expect_value("gear 1, e = -4", fine, carry_code(124.125));

    // Scale the gains from the preset strap, clamped to 0.5 to 2
    $display("logic testbench: preset gain scale");
    preset_scale = 10'd384;
    reset_to_track(100);
    run(6);
    expect_value("fine at the first update, e = +6, scale 1.5", fine, carry_code(145.0));
    preset_scale = 10'd1000;
    reset_to_track(100);
    run(6);
    expect_value("fine at the first update, e = +6, scale clamped to 2", fine, carry_code(160.0));
    preset_scale = 10'd256;

    // Register read-back and N select
    $display("logic testbench: registers");
    word = thermometer(20);
    bus_settle();
    bus_read(CONTROL, value);
    expect_value("CONTROL after reset", value, 16'h0003);
    bus_read(STATUS, value);
    expect_value("STATUS state", value[2:0], TRACK);
    expect_value("STATUS gear", value[3], 1);
    expect_value("STATUS amp_ok", value[9], 1);
    expect_value("STATUS N = 31", value[10], 1);
    bus_read(CODES, value);
    expect_value("CODES coarse", value[12:8], coarse);
    expect_value("CODES fine", value[7:0], fine);
    bus_write(CONTROL, 16'h0001);
    bus_settle();
    expect_value("s after the write of N = 30", s, 0);
    expect_value("BAND after a change of N", state, BAND);
    bus_read(CONTROL, value);
    expect_value("CONTROL after the write", value, 16'h0001);
    bus_read(STATUS, value);
    expect_value("STATUS state in BAND", value[2:0], BAND);

    // Band search to a known band
    $display("logic testbench: band search");
    band_target = 13.4;
    for (int cycle = 0; cycle < 400 && state == BAND; cycle++)
      run(4);
    expect_value("ACQUIRE after the search", state, ACQUIRE);
    expect_value("band found", coarse, 13);
    expect_value("ACQUIRE start code", fine, 128);
    bus_settle();
    bus_read(BAND_COUNT, value);
    $display("  last count %0d", value);
    expect_value("last count above 480 at band 13", value > 480 && value < 484, 1);

    // ACQUIRE ends after 16 words within one code
    $display("logic testbench: ACQUIRE exit");
    expect_value("ACQUIRE kept with the word 4 off", state, ACQUIRE);
    for (int update = 1; update <= 15; update++)
      run(update % 2 ? 1 : -1);
    run(2);
    expect_value("ACQUIRE kept after a word 2 off", state, ACQUIRE);
    for (int update = 1; update <= 15; update++)
      run(0);
    expect_value("ACQUIRE after 15 settled words", state, ACQUIRE);
    run(-1);
    expect_value("NORMALISE after 16 settled words", state, NORMALISE);

    // A word that never moves ends NORMALISE in CAL_FAIL
    $display("logic testbench: NORMALISE timeout and CAL_FAIL");
    for (int cycle = 0; cycle < 300 && state == NORMALISE; cycle++)
      run(0);
    expect_value("CAL_FAIL after a stuck word", state, CAL_FAIL);
    expect_value("cal_fail flag", cal_fail, 1);
    expect_value("coarse parked", coarse, 16);
    expect_value("fine parked", fine, 128);
    bus_write(CONTROL, 16'h0000);
    bus_settle();
    expect_value("CAL_FAIL kept with enable low", state, CAL_FAIL);
    bus_read(FLAGS, value);
    expect_value("sticky CAL_FAIL", value[3], 1);
    bus_write(FLAGS, 16'h0008);
    bus_settle();
    bus_read(FLAGS, value);
    expect_value("sticky CAL_FAIL cleared", value[3], 0);

    // Restart by register, with amp_ok missing for 2 us
    $display("logic testbench: START");
    amp_ok = 1'b0;
    bus_write(CONTROL, 16'h0005);
    bus_settle();
    expect_value("START after a restart", state, START);
    expect_value("divider held in START", arm, 1);
    for (int cycle = 0; cycle < 300 && state == START; cycle++)
      run(0);
    expect_value("CAL_FAIL without amp_ok", state, CAL_FAIL);
    bus_write(CONTROL, 16'h0004);
    bus_settle();
    expect_value("START held with enable low", state, START);
    amp_ok = 1'b1;
    wait_cycles(40);
    expect_value("START kept with enable low", state, START);
    bus_write(CONTROL, 16'h0001);
    @(posedge dut.enable);
    #1000;
    for (int cycle = 1; cycle <= 40 && state == START; cycle++) begin
      @(posedge ckr);
      #1000;
      if (state != START)
        expect_value("cycles in START before BAND", cycle, 32);
    end
    expect_value("BAND after START", state, BAND);

    // Targets beyond the DCO's range
    $display("logic testbench: band search out of range");
    band_target = -5.0;
    for (int cycle = 0; cycle < 400 && state == BAND; cycle++)
      run(0);
    expect_value("CAL_FAIL below code 0", state, CAL_FAIL);
    band_target = 40.0;
    bus_write(CONTROL, 16'h0005);
    bus_settle();
    for (int cycle = 0; cycle < 500 && state != CAL_FAIL; cycle++)
      run(0);
    expect_value("CAL_FAIL above code 31", state, CAL_FAIL);
    expect_value("last band checked at code 31", dut.control.band_result, 31);

    // ACQUIRE limit and LOL in ACQUIRE
    $display("logic testbench: ACQUIRE limit and LOL");
    band_target = 13.4;
    bus_write(CONTROL, 16'h0005);
    for (int cycle = 0; cycle < 500 && state != ACQUIRE; cycle++)
      run(0);
    for (int cycle = 0; cycle < 300 && state == ACQUIRE; cycle++)
      run(cycle % 2 ? 3 : -3);
    expect_value("CAL_FAIL after 256 cycles of ACQUIRE", state, CAL_FAIL);
    bus_write(CONTROL, 16'h0005);
    for (int cycle = 0; cycle < 500 && state != ACQUIRE; cycle++)
      run(0);
    wait_cycles(3);

    // A word pinned low steps the band down one at a time, each step with a
    // restart, until band 0 leaves no step and LOL ends ACQUIRE
    value = 13;
    seen = 1'b0;
    for (int cycle = 0; cycle < 300 && state == ACQUIRE; cycle++) begin
      run_word('0);
      if (state == ACQUIRE && coarse != value) begin
        seen |= coarse != value - 1 || arm !== 1'b1;
        value = coarse;
      end
    end
    expect_value("bands stepped one at a time with a restart", seen, 0);
    expect_value("last band stepped to in ACQUIRE", value, 0);
    expect_value("BAND after LOL in ACQUIRE", state, BAND);
    word = thermometer(20);
    bus_settle();
    bus_read(FLAGS, value);
    expect_value("sticky LOL", value[1], 1);
    bus_write(FLAGS, 16'h0002);
    bus_settle();
    bus_read(FLAGS, value);
    expect_value("sticky LOL cleared", value[1], 0);

    // Targets two bands from the one found, one upward and one downward
    // leg. The second has a low K, a trade about 13 steps below the one
    // expected at that K, and a frequency error of 12 steps at the held code
    // that slows the leg by 12 more, which the leg must take back to keep its
    // word falling.
    $display("logic testbench: ACQUIRE steps and NORMALISE's coarse leg");
    for (int index = 0; index < 2; index++) begin
      int  trades;
      int  last_coarse;
      string what;
      what = index == 0 ? "upward leg" : "downward leg, low K";
      target_coarse = index == 0 ? 15 : 11;
      target_fine = index == 0 ? 200.0 : 100.0;
      loop_gain = index == 0 ? 0.03 : 0.022;
      loop_trade = index == 0 ? 125.0 : 142.0;
      band_target = 13.4;
      bus_write(CONTROL, 16'h0005);
      bus_settle();
      for (int cycle = 0; cycle < 500 && state != ACQUIRE; cycle++)
        run(0);
      expect_value({what, ": ACQUIRE from band 13"}, coarse, 13);

      // step the bands in ACQUIRE
      loop_phase = 0.0;
      trades = 0;
      last_coarse = coarse;
      for (int cycle = 0; cycle < 256 && state == ACQUIRE; cycle++) begin
        loop_cycle();
        if (coarse != last_coarse) begin
          trades++;
          last_coarse = coarse;
        end
      end
      expect_value({what, ": bands stepped in ACQUIRE"}, trades, 2);
      expect_value({what, ": NORMALISE after ACQUIRE"}, state, NORMALISE);
      expect_value({what, ": band of the target"}, coarse, target_coarse);

      // measure K and the trade, the second with the DCO 12 steps slow at
      // the held code
      if (index == 1)
        target_fine = dut.control.whole - 12.0;
      loop_largest = 0;
      for (int cycle = 0; cycle < 800 && state == NORMALISE; cycle++)
        loop_cycle();
      expect_value({what, ": TRACK after NORMALISE"}, state, TRACK);
      expect_value({what, ": word inside the TDC through NORMALISE"}, loop_largest < 20, 1);
      expect_value({what, ": band back after the leg"}, coarse, target_coarse);
      bus_settle();
      bus_read(GAIN, value);
      $display("  %s: K %0d/65536 against %0.0f, largest word %0d", what, value,
               loop_gain * 65536.0, loop_largest);
      expect_value({what, ": K within 4%"}, value > loop_gain * 65536.0 * 0.96
                   && value < loop_gain * 65536.0 * 1.04, 1);
      bus_read(TRADE, value);
      $display("  %s: trade %0d against %0.0f", what, value, loop_trade);
      expect_value({what, ": trade within 2 steps"}, value >= loop_trade - 2.0
                   && value <= loop_trade + 2.0, 1);
      for (int cycle = 0; cycle < 200 && state == TRACK; cycle++)
        loop_cycle();
      expect_value({what, ": LOCKED after TRACK"}, state, LOCKED);
    end

    // Gains from the register, clamped to 0.5 to 2
    $display("logic testbench: gain and gear overrides");
    bus_write(CONTROL, 16'h0003);
    reset_to_track(100);
    bus_write(SCALE_OVERRIDE, 16'd512);
    bus_write(CONTROL, 16'h002B);
    bus_settle();
    run(0);
    value = fine;
    run(2);
    expect_near("gear 0 at scale 2, e = +2", fine - value, 20);
    bus_write(SCALE_OVERRIDE, 16'd1000);
    bus_settle();
    run(0);
    value = fine;
    run(2);
    expect_near("scale 1000/256 clamped to 2", fine - value, 20);
    bus_write(SCALE_OVERRIDE, 16'd50);
    bus_settle();
    run(0);
    value = fine;
    run(4);
    expect_near("scale 50/256 clamped to 1/2", fine - value, 10);
    bus_write(CONTROL, 16'h003B);
    bus_settle();
    run(0);
    expect_value("gear forced to 1", gear, 1);
    value = fine;
    run(4);
    expect_near("gear 1 at scale 1/2, e = +4", fine - value, 5);
    bus_write(CONTROL, 16'h000B);
    bus_settle();
    run(0);
    expect_value("gear forced to 0", gear, 0);

    // A coarse step traded for its fine equivalent near the low rail
    $display("logic testbench: trade while locked");
    reset_to_track(40);
    for (int cycle = 0; cycle < 80 && state != LOCKED; cycle++)
      run(0);
    expect_value("LOCKED after 32 words within 2 codes", state, LOCKED);
    wait_cycles(32);
    run(-4);
    expect_value("fine code near the low rail", fine, 30);
    run(-4);
    expect_value("coarse step down at the trade", coarse, 16);
    expect_value("fine up by the default trade of 136", fine, 166);
    expect_value("LOCK kept through the trade", lock, 1);
    run(0);
    expect_value("filter running after the trade", fine, 175);

    // LOR with REF present and absent, and the HOLD exits
    $display("logic testbench: watchdog and HOLD");
    bus_write(CONTROL, 16'h0003);
    reset_to_track(120);
    foreach (wdclk_half_list[index]) begin
      seen = 1'b0;
      wdclk_half = wdclk_half_list[index];
      for (int cycle = 0; cycle < 300; cycle++) begin
        run(0);
        seen |= lor !== 1'b0 || arm !== 1'b0;
      end
      expect_value($sformatf("no LOR or arm with REF present, wdclk %0.1f MHz",
                             1e6 / (2.0 * wdclk_half)), seen, 0);
    end

    // No LOR right after reset, whatever the phase of wdclk at the release
    wdclk_half = 3820.0;
    seen = 1'b0;
    for (int offset = 0; offset < 16; offset++) begin
      rst_n = 1'b0;
      wait_cycles(2);
      @(negedge ckr);
      #(offset * 480);
      rst_n = 1'b1;
      for (int cycle = 0; cycle < 12; cycle++) begin
        @(posedge wdclk);
        seen |= lor !== 1'b0;
      end
    end
    expect_value("no LOR after reset with REF present, wdclk 130.9 MHz", seen, 0);
    wdclk_half = 4225.0;
    reset_to_track(120);
    drop_reference("uncalibrated TRACK");
    ref_on = 1'b1;
    @(posedge ckr);
    #1000;
    expect_value("HOLD on the first CKR edge back", state, HOLD);
    expect_value("divider released by the first REF edge", divider_held, 0);
    run(0);
    expect_value("HOLD shown on the second CKR edge back", state, HOLD);
    run(0);
    expect_value("HOLD entered on the third CKR edge back", dut.control.current, HOLD);
    run(0);
    expect_value("START after HOLD without the calibrated flag", state, START);
    wait_cycles(6);
    expect_value("LOR cleared with REF back", lor, 0);

    reset_to_track(120);
    force dut.control.calibrated = 1'b1;
    run(0);
    release dut.control.calibrated;
    for (int update = 0; update < 30; update++)
      run(0);
    value = fine;
    drop_reference("calibrated TRACK");
    expect_value("codes held in HOLD", fine, value);
    ref_on = 1'b1;
    run(5);
    expect_value("HOLD on the first CKR edge back", state, HOLD);
    run(5);
    expect_value("HOLD shown on the second CKR edge back", state, HOLD);
    expect_value("fine moved by the words before HOLD", fine != value, 1);
    run(5);
    expect_value("HOLD entered on the third CKR edge back", dut.control.current, HOLD);
    expect_value("codes of the dropout restored in HOLD", fine, value);
    run(5);
    expect_value("TRACK after HOLD with the calibrated flag", state, TRACK);
    expect_value("fine held for the stale words", fine, value);
    run(2);
    expect_value("first update after the return, gear 0", fine, value + 10);
    bus_settle();
    bus_read(FLAGS, value);
    expect_value("sticky LOR", value[2], 1);

    // A restart on the edge that enters HOLD acts after HOLD's exit
    reset_to_track(120);
    force dut.control.calibrated = 1'b1;
    run(0);
    release dut.control.calibrated;
    wait_cycles(4);
    drop_reference("restart at HOLD");
    ref_on = 1'b1;
    run(0);
    run(0);
    force dut.control.restart = 1'b1;
    run(0);
    release dut.control.restart;
    expect_value("HOLD entered with the restart", dut.control.current, HOLD);
    run(0);
    expect_value("TRACK after HOLD with the restart kept", state, TRACK);
    run(0);
    expect_value("START from the restart kept through HOLD", state, START);
    expect_value("restart no longer pending", dut.control.restart_pending, 0);

    // No REF at power-up
    $display("logic testbench: no REF at power-up");
    ref_on = 1'b0;
    rst_n = 1'b0;
    #(PERIOD * 3);
    rst_n = 1'b1;
    repeat (12) @(posedge wdclk);
    expect_value("LOR without REF at power-up", lor, 1);
    expect_value("HOLD without REF at power-up", state, HOLD);
    ref_on = 1'b1;
    wait_cycles(4);
    expect_value("TRACK from the presets once REF comes", state, TRACK);

    // Step the TDC dither through every code
    $display("logic testbench: TDC dither");
    begin
      logic [2:0] codes[64];
      int seen;
      int repeats;
      int balanced;
      int alternations;
      int orders;
      rst_n = 1'b0;
      wait_cycles(3);
      expect_value("dither code at 0 in reset", dither, 0);
      @(negedge ckr);
      rst_n = 1'b1;
      #1000;
      codes[0] = dither;
      for (int cycle = 1; cycle < 64; cycle++) begin
        run(0);
        codes[cycle] = dither;
      end

      // Count codes and repeats
      seen = 0;
      repeats = 0;
      for (int cycle = 0; cycle < 64; cycle++) begin
        seen |= 1 << codes[cycle];
        if (cycle > 0)
          repeats += codes[cycle] == codes[cycle - 1];
      end
      expect_value("first dither code from the seed", codes[0], 5);
      expect_value("dither codes seen in 64 cycles", seen, 255);
      expect_value("dither codes held from one cycle to the next, fewer than 16", repeats < 16, 1);

      // Check each block of eight
      balanced = 0;
      alternations = 0;
      orders = 0;
      for (int block = 0; block < 8; block++) begin
        int block_seen;
        bit repeated_order;
        block_seen = 0;
        for (int index = 0; index < 8; index++) begin
          block_seen |= 1 << codes[8 * block + index];
          if (index > 0)
            alternations += codes[8 * block + index][2] != codes[8 * block + index - 1][2];
        end
        balanced += block_seen == 255;
        repeated_order = 1'b0;
        for (int earlier = 0; earlier < block; earlier++) begin
          bit same;
          same = 1'b1;
          for (int index = 0; index < 8; index++)
            same &= codes[8 * block + index] == codes[8 * earlier + index];
          repeated_order |= same;
        end
        orders += !repeated_order;
      end
      expect_value("dither blocks of eight holding each code once", balanced, 8);
      // Check the top bit within blocks only, since a new mask may flip its phase
      expect_value("dither top bit changes within blocks", alternations, 56);
      expect_value("dither orders in eight blocks, at least two", orders >= 2, 1);
    end

    $display("logic testbench: %0d checks, %0d failures", checks, failures);
    if (failures != 0)
      $fatal(1, "logic testbench failed");
    $finish;
  end

endmodule
