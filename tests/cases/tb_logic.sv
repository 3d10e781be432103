// Loop logic testbench

`timescale 1ps/1ps

module tb_logic;

  localparam int PERIOD = 8000;

  logic              ckr = 1'b0;
  logic              rst_n;
  logic              restart = 1'b0;
  logic              n31 = 1'b1;
  logic [4:0]        preset_coarse = 5'd17;
  logic [7:0]        preset_fine = 8'd100;
  logic [39:0]       word = '0;
  logic [4:0]        coarse;
  logic [7:0]        fine;
  logic              s;
  logic              arm;
  logic              lock;
  logic              lol;
  logic              gear;
  logic signed [5:0] e;

  int failures = 0;
  int checks = 0;
  int code;

  hatlo_logic dut (.*);

  always #(PERIOD / 2) ckr = ~ckr;

  function automatic logic [39:0] thermometer(input int ones);
    return ones <= 0 ? '0 : {40{1'b1}} >> (40 - ones);
  endfunction

  task automatic expect_value(input string what, input int got, input int want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, want %0d at %0t ps", what, got, want, $time);
    end
  endtask

  task automatic expect_known(input string what);
    checks++;
    // Test each output on its own, because $isunknown in Icarus can flag
    // a concatenation of known values.
    if ($isunknown(coarse) || $isunknown(fine) || $isunknown(s) || $isunknown(arm)
        || $isunknown(lock) || $isunknown(lol) || $isunknown(gear) || $isunknown(e)) begin
      failures++;
      $display("FAIL %s: unknown output at %0t ps", what, $time);
    end
  endtask

  // Present a word for the next CKR edge and step past that edge
  task automatic run(input int error);
    word = thermometer(20 + error);
    @(posedge ckr);
    #1;
  endtask

  task automatic run_word(input logic [39:0] value);
    word = value;
    @(posedge ckr);
    #1;
  endtask

  // Reset with the given presets and step to the first update
  task automatic reset_to(input int fine_preset, input int garbage);
    rst_n = 1'b0;
    preset_fine = 8'(fine_preset);
    word = thermometer(20);
    #(PERIOD * 2);
    expect_value("fine preset in reset", fine, fine_preset);
    expect_value("arm in reset", arm, 1);
    @(negedge ckr);
    #(PERIOD / 4);
    rst_n = 1'b1;
    @(posedge ckr);
    #1;
    expect_value("arm after release edge", arm, 0);
    run(garbage);
    expect_value("fine held in restart", fine, fine_preset);
    run(garbage);
    expect_value("fine held for discarded word", fine, fine_preset);
    expect_value("gear after restart", gear, 0);
  endtask

  initial begin
    $display("logic testbench: reset");
    rst_n = 1'b1;
    #(PERIOD / 8);
    rst_n = 1'b0;
    #(PERIOD / 8);
    expect_known("reset");
    expect_value("coarse preset", coarse, 17);
    expect_value("fine preset", fine, 100);
    expect_value("arm in reset", arm, 1);
    expect_value("lock in reset", lock, 0);
    expect_value("lol in reset", lol, 0);
    expect_value("gear in reset", gear, 0);
    expect_value("s follows n31", s, 1);
    preset_fine = 8'd101;
    #1;
    expect_value("fine follows preset in reset", fine, 101);
    repeat (3) @(posedge ckr);
    #1;
    expect_known("reset with clock");
    expect_value("fine in reset with clock", fine, 101);
    expect_value("arm in reset with clock", arm, 1);

    // Constant error through both gears
    $display("logic testbench: constant error through both gears");
    reset_to(100, 20);
    for (int n = 1; n <= 30; n++) begin
      run(6);
      expect_value($sformatf("fine at update %0d, e = +6", n), fine, 130 + (6 * (n - 1)) / 32);
      expect_value($sformatf("gear after update %0d", n), gear, n >= 24);
      if (n == 24) expect_value("fine before gear change", fine, 134);
      if (n == 25) expect_value("fine after gear change", fine, 134);
    end
    expect_value("coarse kept", coarse, 17);
    run(0);
    expect_value("gear 1 proportional step", fine, 120);
    run(0);
    expect_value("integrator flat at e = 0", fine, 120);

    // Restart request discards words and keeps the integrator
    $display("logic testbench: restart request");
    restart = 1'b1;
    run(0);
    restart = 1'b0;
    expect_value("arm raised", arm, 1);
    expect_value("fine at arm edge", fine, 120);
    run_word('1);
    expect_value("arm dropped after one cycle", arm, 0);
    expect_value("fine held at arm drop", fine, 120);
    expect_value("gear back to 0", gear, 0);
    run_word('1);
    expect_value("fine held in restart", fine, 120);
    run_word('0);
    expect_value("fine held for discarded word", fine, 120);
    run(-6);
    expect_value("first update after restart, e = -6", fine, 90);
    run(-6);
    expect_value("second update after restart, e = -6", fine, 90);
    repeat (2) run(-6);
    expect_value("fourth update after restart, e = -6", fine, 90);
    run(-6);
    expect_value("fifth update after restart, e = -6", fine, 89);

    // Upper clamp of code and integrator
    $display("logic testbench: clamps");
    reset_to(250, -20);
    for (int n = 1; n <= 20; n++) begin
      run(19);
      expect_value($sformatf("fine clamped high at update %0d", n), fine, 255);
    end
    run(-19);
    expect_value("integrator clamped high", fine, 160);

    // Lower clamp of code and integrator
    reset_to(3, 20);
    for (int n = 1; n <= 20; n++) begin
      run(-19);
      expect_value($sformatf("fine clamped low at update %0d", n), fine, 0);
    end
    run(19);
    expect_value("integrator clamped low", fine, 95);

    // Lock after 32 updates in the window
    $display("logic testbench: lock and loss of lock");
    reset_to(128, 20);
    for (int n = 1; n <= 20; n++) run(1);
    run(3);
    expect_value("lock before window run", lock, 0);
    for (int n = 1; n <= 31; n++) run(-2);
    expect_value("lock after 31 updates", lock, 0);
    run(2);
    expect_value("lock after 32 updates", lock, 1);
    run(5);
    expect_value("lock held outside window", lock, 1);

    // Loss of lock after 8 saturated words
    for (int n = 1; n <= 7; n++) run_word('0);
    run(0);
    for (int n = 1; n <= 7; n++) run_word('1);
    expect_value("lol after 7 saturated words", lol, 0);
    expect_value("lock after 7 saturated words", lock, 1);
    run_word('1);
    expect_value("lol after 8 saturated words", lol, 1);
    expect_value("lock cleared by lol", lock, 0);
    restart = 1'b1;
    run(0);
    restart = 1'b0;
    run(0);
    expect_value("lol cleared by restart", lol, 0);

    // Report
    $display("logic testbench: %0d checks, %0d failures", checks, failures);
    if (failures != 0)
      $fatal(1, "logic testbench failed");
    $finish;
  end

endmodule
