// Register block testbench

`timescale 1ps/1ps

module tb_registers;

  localparam real CKR_HALF = 4000.0;
  localparam real PCLK_HALF = 9850.0;
  localparam real FAST_PCLK_HALF = 1500.0;
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] SCALE_OVERRIDE = 4'h1;
  localparam logic [3:0] TRADE_OVERRIDE = 4'hA;

  // CONTROL fields
  localparam logic [15:0] ENABLE = 16'h0001;
  localparam logic [15:0] SELECT_N31 = 16'h0002;
  localparam logic [15:0] RESTART = 16'h0004;
  localparam logic [15:0] SCALE_ON = 16'h0020;
  localparam logic [15:0] TRADE_ON = 16'h0040;

  // Bus
  logic        pclk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        strap_n31 = 1'b1;
  logic        amp_ok = 1'b1;

  // Controls in the CKR domain
  logic        ckr = 1'b0;
  logic        enable;
  logic        n31;
  logic        restart;
  logic        gear_override;
  logic        gear_forced;
  logic        scale_override;
  logic [9:0]  scale_forced;
  logic        trade_override;
  logic [7:0]  trade_forced;

  // Read-back, held still
  logic [2:0]  state = 3'd5;
  logic        gear = 1'b1;
  logic        lock = 1'b1;
  logic        lol = 1'b0;
  logic        cal_fail = 1'b0;
  logic        calibrated = 1'b1;
  logic [4:0]  coarse = 5'd11;
  logic [7:0]  fine = 8'd130;
  logic [15:0] gain = 16'd1966;
  logic [9:0]  scale = 10'd256;
  logic [7:0]  trade = 8'd136;
  logic [9:0]  band_count = 10'd480;
  logic [7:0]  cycles_up = 8'd20;
  logic [7:0]  cycles_down = 8'd21;
  logic        lock_toggle = 1'b0;
  logic        lol_toggle = 1'b0;
  logic        cal_fail_toggle = 1'b0;
  logic        lor = 1'b0;
  logic        lor_toggle = 1'b0;
  logic        hold = 1'b0;

  real         pclk_half = PCLK_HALF;
  bit          ckr_on = 1'b1;
  int          restart_cycles = 0;
  realtime     ckr_rise = 0.0;
  int          checks = 0;
  int          failures = 0;
  string       test_case;
  logic [15:0] value;

  registers dut (.*);

  // Clocks. CKR finishes its high phase before it stops.
  initial forever #(pclk_half) pclk = !pclk;

  initial forever begin
    #(CKR_HALF);
    if (ckr_on || ckr)
      ckr = !ckr;
  end

  // Count the CKR cycles with restart high
  always @(posedge ckr) begin
    ckr_rise = $realtime;
    if (restart === 1'b1)
      restart_cycles++;
  end

  // Checks
  task automatic expect_value(input string what, input int got, input int want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, want %0d at %0t ps", what, got, want, $time);
    end
  endtask

  // Bus cycles change on the falling pclk edge and may follow each other
  // with no idle cycle
  task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
    psel = 1'b1;
    pwrite = 1'b1;
    penable = 1'b0;
    paddr = address;
    pwdata = data;
    @(negedge pclk);
    penable = 1'b1;
    @(negedge pclk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] address, output logic [15:0] data);
    psel = 1'b1;
    pwrite = 1'b0;
    penable = 1'b0;
    paddr = address;
    @(negedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    data = prdata;
    @(negedge pclk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  // Time from the last CKR edge to the strobe of a write started now
  function automatic real strobe_phase();
    real phase;
    phase = $realtime + 3 * pclk_half - ckr_rise;
    return phase - 2 * CKR_HALF * $floor(phase / (2 * CKR_HALF));
  endfunction

  task automatic wait_ckr(input int cycles);
    repeat (cycles) @(posedge ckr);
  endtask

  // Let a transfer pass both ways at the slower bus clock
  task automatic settle();
    wait_ckr(12);
    repeat (12) @(posedge pclk);
    @(negedge pclk);
  endtask

  task automatic reset_block();
    rst_n = 1'b0;
    #(20000);
    rst_n = 1'b1;
    settle();
  endtask

  // Two writes and a restart while CKR is stopped, taken when it returns
  task automatic writes_while_stopped();
    reset_block();
    @(negedge ckr);
    ckr_on = 1'b0;
    #(50000);
    restart_cycles = 0;

    // write N = 30 with the scale override and a restart, then the scale
    @(negedge pclk);
    bus_write(CONTROL, ENABLE | SCALE_ON | RESTART);
    bus_write(SCALE_OVERRIDE, 16'd300);
    repeat (40) @(negedge pclk);
    bus_read(CONTROL, value);
    expect_value("CONTROL reads the write at once", value, ENABLE | SCALE_ON);
    bus_read(SCALE_OVERRIDE, value);
    expect_value("SCALE_OVERRIDE reads the write at once", value, 300);
    expect_value("N kept while CKR is stopped", n31, 1);
    expect_value("scale override kept while CKR is stopped", scale_override, 0);

    // start CKR and look at the controls
    ckr_on = 1'b1;
    settle();
    settle();
    expect_value("N = 30 taken when CKR returns", n31, 0);
    expect_value("scale override taken when CKR returns", scale_override, 1);
    expect_value("scale taken when CKR returns", scale_forced, 300);
    expect_value("enable kept", enable, 1);
    expect_value("one restart cycle", restart_cycles, 1);
  endtask

  // A write with CKR running, then two writes from a fast bus with no idle
  // cycle between them, both inside one CKR cycle
  task automatic writes_while_running();
    reset_block();
    restart_cycles = 0;

    // write N = 30 alone
    @(negedge pclk);
    bus_write(CONTROL, ENABLE);
    settle();
    expect_value("N = 30 reaches the CKR side", n31, 0);
    expect_value("no restart without the bit", restart_cycles, 0);

    // write N = 31 with the scale override and a restart, then the scale.
    // Start where the first strobe, three half cycles on, comes 0.3 to
    // 1.9 ns after a CKR edge, so the second comes before the next edge.
    pclk_half = FAST_PCLK_HALF;
    do
      @(negedge pclk);
    while (strobe_phase() < 300.0 || strobe_phase() > 1900.0);
    bus_write(CONTROL, ENABLE | SELECT_N31 | SCALE_ON | RESTART);
    bus_write(SCALE_OVERRIDE, 16'd300);
    pclk_half = PCLK_HALF;
    settle();
    settle();
    expect_value("N = 31 from the fast bus", n31, 1);
    expect_value("scale override from the fast bus", scale_override, 1);
    expect_value("scale from the fast bus", scale_forced, 300);
    expect_value("one restart cycle from the fast bus", restart_cycles, 1);
  endtask

  // Trade override reset values, write, read-back and release
  task automatic trade_override_path();
    reset_block();
    bus_read(TRADE_OVERRIDE, value);
    expect_value("TRADE_OVERRIDE reset value", value, 136);
    expect_value("trade_forced reset value", trade_forced, 136);
    expect_value("trade_override reset value", trade_override, 0);

    // write the trade, then the override bit
    bus_write(TRADE_OVERRIDE, 16'd110);
    bus_write(CONTROL, ENABLE | SELECT_N31 | TRADE_ON);
    bus_read(TRADE_OVERRIDE, value);
    expect_value("TRADE_OVERRIDE reads the write", value, 110);
    bus_read(CONTROL, value);
    expect_value("CONTROL reads the trade override bit", value, ENABLE | SELECT_N31 | TRADE_ON);
    settle();
    expect_value("trade_override on the CKR side", trade_override, 1);
    expect_value("trade_forced on the CKR side", trade_forced, 110);
    expect_value("scale untouched by the trade", scale_forced, 256);

    // clear the bit
    bus_write(CONTROL, ENABLE | SELECT_N31);
    settle();
    expect_value("trade_override cleared", trade_override, 0);
    expect_value("trade_forced kept", trade_forced, 110);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", test_case))
      $fatal(1, "no +case=NAME given");
    $display("registers testbench: case %s", test_case);
    if (test_case == "stopped")
      writes_while_stopped();
    else if (test_case == "running")
      writes_while_running();
    else if (test_case == "trade")
      trade_override_path();
    else
      $fatal(1, "unknown case %s", test_case);
    $display("registers testbench, %s: %0d checks, %0d failures", test_case, checks, failures);
    if (failures != 0)
      $fatal(1, "registers testbench failed");
    $finish;
  end

endmodule
