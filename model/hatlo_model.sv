// Hatlo model harness

`timescale 1ps/1fs

module hatlo_model;

  import model_params::*;

  import "DPI-C" function int model_plusarg_count();
  import "DPI-C" function string model_plusarg(input int index);

  localparam int LOCKED = 5;

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] FLAGS = 4'h3;
  localparam logic [3:0] CODES = 4'h4;
  localparam logic [3:0] GAIN = 4'h5;
  localparam logic [3:0] SCALE = 4'h6;
  localparam logic [3:0] TRADE = 4'h7;

  // Power-up and reset release, in ps
  localparam real POWER_UP = 1000.0;
  localparam real RESET_RELEASE = 20000.0;

  // Longest wait for LOCK before a disturbance that needs it, in REF cycles
  localparam int LOCK_WAIT = 2500;

  // Cycles for the loop to follow the offset that moves its lock before a
  // ramp, and the steps of that offset
  localparam int RAMP_MOVE_CYCLES = 3200;
  localparam int RAMP_MOVE_STEPS = 100;

  // pclk at about 50.8 MHz, unrelated to REF
  localparam real PCLK_HALF = 9850.0;

  string KNOWN[$] = {
    "params", "scenario", "seed", "n31", "out", "cycles", "phase_ps", "coarse", "fine",
    "fm_hz", "amp_ps", "ref_hz", "ref_start_ns", "ref_noise_ps", "amp_never", "fine_gain",
    "temp_c", "ramp_to_c", "ramp_us", "after_lock", "loss_ns", "loss_state", "loss_entry",
    "loss_delay", "offset_state", "offset_ppm", "kick_ppm", "n_write", "step_ps",
    "drift_ppm", "drift_us", "preset", "trade_scale", "dither_fixed", "ramp_fine", "scale"
  };
  string SCENARIOS[$] = {"cold_start", "relock", "phase_step", "modulation", "registers", "dropout_writes"};

  // Settings from the command line
  string params_path;
  string scenario;
  string out_path;
  int    seed = 1;
  int    n31 = 1;
  int    cycles;
  real   phase_ps = 0.0;
  int    preset = 0;
  int    preset_coarse_code = -1;
  int    preset_fine_code = -1;
  int    preset_scale_code = 256;
  real   fm_hz = 0.0;
  real   amp_ps = 0.0;
  real   ref_hz = 125e6;
  real   ref_start_ns = 10.0;
  real   ref_noise_ps = 0.0;
  int    amp_never = 0;
  real   fine_gain = 1.0;
  real   temp_start_c;
  real   ramp_to_c;
  real   ramp_us = 0.0;
  int    after_lock = 64;
  real   loss_ns = 2000.0;
  int    loss_state = -1;
  int    loss_entry = 1;
  int    loss_delay = 2;
  int    offset_state = -1;
  real   offset_ppm = 0.0;
  real   kick_ppm = 0.0;
  int    n_write = -1;
  real   step_ps = 0.0;
  real   drift_ppm = 0.0;
  real   drift_us = 0.0;
  real   trade_scale = 0.0;
  int    dither_fixed = 0;
  int    ramp_fine = -1;

  // Block connections
  logic        power = 1'b0;
  real         dco_start_phase;
  real         ref_period;
  logic        ref_enable = 1'b1;
  real         ref_offset = 0.0;
  real         modulation_amplitude = 0.0;
  real         modulation_frequency = 0.0;
  real         modulation_start = 0.0;
  real         temperature;
  real         dco_offset_ppm = 0.0;
  logic        ref_clk;
  real         ref_edge_time;
  real         ref_edge_ideal;
  int          ref_edge_index;
  logic        dco_clk;
  real         dco_frequency_hz;
  logic        amp_ok;
  logic        watchdog_clk;
  logic        divider_rst;
  logic        prescaler_out;
  real         prescaler_first_edge;
  logic        mc;
  logic [7:0]  ring;
  logic        div;
  logic [39:0] stages;
  logic        refr;
  real         tdc_delay;
  logic        tdc_landed;
  logic        ckr;
  logic [39:0] word;

  // Logic connections
  logic              rst_n = 1'b1;
  logic              preset_en = 1'b0;
  logic [4:0]        preset_coarse = 5'd16;
  logic [7:0]        preset_fine = 8'd128;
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

  ref_source reference (
    .power                (power),
    .start                (ref_start_ns * 1e3),
    .period               (ref_period),
    .enable               (ref_enable),
    .offset               (ref_offset),
    .modulation_amplitude (modulation_amplitude),
    .modulation_frequency (modulation_frequency),
    .modulation_start     (modulation_start),
    .noise                (ref_noise_ps),
    .seed                 (seed),
    .ref_clk              (ref_clk),
    .edge_time            (ref_edge_time),
    .edge_ideal           (ref_edge_ideal),
    .edge_index           (ref_edge_index)
  );

  dco oscillator (
    .power       (power),
    .start_phase (dco_start_phase),
    .coarse      (coarse),
    .fine        (fine),
    .temperature (temperature),
    .fine_gain   (fine_gain),
    .offset_ppm  (dco_offset_ppm),
    .clk         (dco_clk),
    .frequency   (dco_frequency_hz)
  );

  amplitude amplitude_loop (
    .power         (power),
    .never_settles (amp_never != 0),
    .amp_ok        (amp_ok)
  );

  wdclk watchdog_divider (
    .dco_clk (dco_clk),
    .wdclk   (watchdog_clk)
  );

  phase_reset release_flop (
    .ref_clk (ref_clk),
    .arm     (arm),
    .rst     (divider_rst)
  );

  prescaler dual_modulus (
    .dco_clk    (dco_clk),
    .rst        (divider_rst),
    .mc         (mc),
    .out        (prescaler_out),
    .first_edge (prescaler_first_edge)
  );

  counter swallow_counter (
    .clk  (prescaler_out),
    .rst  (divider_rst),
    .s    (s),
    .ring (ring),
    .div  (div),
    .mc   (mc)
  );

  // Switch the TDC's dither off with +dither_fixed=1, which holds REF into
  // the lines at the mean code
  tdc vernier (
    .ref_clk   (ref_clk),
    .div       (div),
    .ckr       (ckr),
    .dither    (dither),
    .dither_on (dither_fixed == 0),
    .t         (stages),
    .refr      (refr),
    .delay     (tdc_delay),
    .landed    (tdc_landed)
  );

  retime capture (
    .ref_clk (ref_clk),
    .t       (stages),
    .ckr     (ckr),
    .word    (word)
  );

  hatlo_logic logic_core (
    .rst_n         (rst_n),
    .ckr           (ckr),
    .refr          (refr),
    .div           (div),
    .ring          (ring),
    .wdclk         (watchdog_clk),
    .amp_ok        (amp_ok),
    .word          (word),
    .strap_n31     (n31 != 0),
    .preset_en     (preset_en),
    .preset_coarse (preset_coarse),
    .preset_fine   (preset_fine),
    .preset_scale  (preset_scale),
    .pclk          (pclk),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .coarse        (coarse),
    .fine          (fine),
    .s             (s),
    .arm           (arm),
    .lock          (lock),
    .lol           (lol),
    .lor           (lor),
    .cal_fail      (cal_fail),
    .state         (state),
    .gear          (gear),
    .e             (e),
    .dither        (dither)
  );

  // Records for the summary
  int    trace_file;
  int    traced = 0;
  bit    tracing = 1;
  real   lock_time = -1.0;
  real   lol_time = -1.0;
  real   lor_time = -1.0;
  real   cal_fail_time = -1.0;
  string register_log = "";
  real   disturbance_time = -1.0;
  int    disturbance_step = -1;
  int    path_length = 0;
  real   ref_return_time = -1.0;
  int    modulation_cycle = -1;
  int    trades = 0;
  bit    lol_seen = 0;
  bit    lor_seen = 0;
  bit    cal_fail_seen = 0;
  int    entries[8] = '{default: 0};
  string state_path = "";
  real   last_phase = 0.0;
  bit    last_phase_valid = 0;
  logic  [2:0] last_state = 3'd0;

  function automatic void fatal(string message);
    $display("hatlo_model: %s", message);
    $fatal(1, "hatlo_model: %s", message);
  endfunction

  function automatic bit listed(string name, string list[$]);
    foreach (list[i])
      if (list[i] == name)
        return 1;
    return 0;
  endfunction

  // N from the strap before the logic runs, and from its swallow output after
  function automatic int strap_ratio();
    return n31 != 0 ? 31 : 30;
  endfunction

  function automatic int divide_ratio();
    return s ? 31 : 30;
  endfunction

  // Read the command line and reject unknown names
  function automatic void read_plusargs();
    string argument;
    string name;
    int    equals;
    for (int i = 0; i < model_plusarg_count(); i++) begin
      argument = model_plusarg(i);
      equals = -1;
      for (int j = 1; j < argument.len() && equals < 0; j++)
        if (argument.getc(j) == "=")
          equals = j;
      name = equals < 0 ? argument.substr(1, argument.len() - 1) : argument.substr(1, equals - 1);
      if (!listed(name, KNOWN))
        fatal($sformatf("unknown plusarg +%s", name));
    end

    if (!$value$plusargs("params=%s", params_path))
      fatal("no +params=FILE given");
    if (!$value$plusargs("scenario=%s", scenario))
      fatal("no +scenario=NAME given");
    if (!listed(scenario, SCENARIOS))
      fatal($sformatf("unknown scenario %s", scenario));
    void'($value$plusargs("out=%s", out_path));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("n31=%d", n31));
    void'($value$plusargs("phase_ps=%f", phase_ps));
    void'($value$plusargs("preset=%d", preset));
    void'($value$plusargs("coarse=%d", preset_coarse_code));
    void'($value$plusargs("fine=%d", preset_fine_code));
    void'($value$plusargs("scale=%d", preset_scale_code));
    void'($value$plusargs("fm_hz=%f", fm_hz));
    void'($value$plusargs("amp_ps=%f", amp_ps));
    void'($value$plusargs("ref_hz=%f", ref_hz));
    void'($value$plusargs("ref_start_ns=%f", ref_start_ns));
    void'($value$plusargs("ref_noise_ps=%f", ref_noise_ps));
    void'($value$plusargs("amp_never=%d", amp_never));
    void'($value$plusargs("fine_gain=%f", fine_gain));
    void'($value$plusargs("ramp_us=%f", ramp_us));
    void'($value$plusargs("after_lock=%d", after_lock));
    void'($value$plusargs("loss_ns=%f", loss_ns));
    void'($value$plusargs("loss_state=%d", loss_state));
    void'($value$plusargs("loss_entry=%d", loss_entry));
    void'($value$plusargs("loss_delay=%d", loss_delay));
    void'($value$plusargs("offset_state=%d", offset_state));
    void'($value$plusargs("offset_ppm=%f", offset_ppm));
    void'($value$plusargs("kick_ppm=%f", kick_ppm));
    void'($value$plusargs("n_write=%d", n_write));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("drift_ppm=%f", drift_ppm));
    void'($value$plusargs("drift_us=%f", drift_us));
    void'($value$plusargs("trade_scale=%f", trade_scale));
    void'($value$plusargs("dither_fixed=%d", dither_fixed));
    void'($value$plusargs("ramp_fine=%d", ramp_fine));
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = scenario == "phase_step" ? 40 : scenario == "cold_start" ? 1500 : 2500;
    if (!(n31 inside {0, 1}))
      fatal("+n31 takes 0 or 1");
    if (!(preset inside {0, 1}))
      fatal("+preset takes 0 or 1");
    if (!(dither_fixed inside {0, 1}))
      fatal("+dither_fixed takes 0 or 1");
    if (ramp_fine >= 0 && (ramp_us <= 0.0 || ramp_fine < 32 || ramp_fine > 223))
      fatal("+ramp_fine takes 32 to 223, outside LOCKED's trade margin, and needs +ramp_us");
    if (cycles < 1 || cycles > 2000000)
      fatal("+cycles must be 1 to 2000000");
    if (ref_hz < 50e6 || ref_hz > 200e6)
      fatal("+ref_hz must be 50 to 200 MHz");
    if (scenario == "modulation" && (fm_hz <= 0.0 || fm_hz >= ref_hz / 2 || amp_ps <= 0.0))
      fatal("modulation needs +fm_hz below half the REF rate and +amp_ps");
    if (fine_gain < 0.1 || fine_gain > 10.0)
      fatal("+fine_gain must be 0.1 to 10");
    if (drift_ppm != 0.0 && drift_us <= 0.0)
      fatal("+drift_ppm needs +drift_us");
    if (trade_scale != 0.0 && (ramp_us <= 0.0 || trade_scale < 0.5 || trade_scale > 1.5))
      fatal("+trade_scale takes 0.5 to 1.5 and needs +ramp_us");
    if (loss_ns <= 0.0 || ramp_us < 0.0 || ref_noise_ps < 0.0 || ref_start_ns < 10.0)
      fatal("+loss_ns must be positive, +ramp_us and +ref_noise_ps not negative, +ref_start_ns at least 10");
    if (loss_state > 7 || offset_state > 7 || loss_entry < 1 || loss_delay < 0 || after_lock < 0)
      fatal("+loss_state and +offset_state take 0 to 7, +loss_entry at least 1");
  endfunction

  // Pick the preset codes nearest the target with the fine code nearest mid-range
  // Keep the fine code 48 steps from either rail. LOCKED trades a coarse step
  // within 32 steps of a rail, and a preset run has no measured trade value.
  function automatic void pick_preset();
    real target;
    real best;
    real error;
    target = ref_hz * strap_ratio();
    best = 1e30;
    for (int band = 0; band < 32; band++)
      for (int code = 48; code < 208; code++) begin
        error = (dco_frequency(band, code, temp_start_c, fine_gain) - target) / target;
        error = (error < 0.0 ? -error : error) + 1e-7 * (code < 128 ? 128 - code : code - 128);
        if (error < best) begin
          best = error;
          preset_coarse_code = band;
          preset_fine_code = code;
        end
      end
  endfunction

  // DCO frequency as the dco block sets it now, for any codes
  function automatic real tank_frequency(int band, int code);
    return dco_frequency(band, code, temperature, fine_gain) * (1.0 + dco_offset_ppm * 1e-6);
  endfunction

  // Fine-code gain in TDC codes per fine step per cycle, from the DCO's own law
  function automatic real true_gain(int band, int code);
    int  low;
    int  high;
    real slope;
    low = code < 8 ? 0 : code - 8;
    high = code > 247 ? 255 : code + 8;
    slope = (tank_frequency(band, low) - tank_frequency(band, high)) / (high - low);
    return slope / (divide_ratio() * ref_hz * ref_hz * tdc_step);
  endfunction

  // Fine change that keeps the frequency when the coarse code steps from one
  // band to the next at a fine code, from the DCO's own law. This is what a
  // trade needs, including the fine bank's own steps on the way.
  function automatic real needed_trade(int from, int to, int code);
    real target;
    real upper;
    real lower;
    real landing;
    target = tank_frequency(from, code);
    for (int other = 0; other < 255; other++) begin
      upper = tank_frequency(to, other);
      lower = tank_frequency(to, other + 1);
      if (upper >= target && target >= lower) begin
        landing = other + (upper - target) / (upper - lower);
        return landing > code ? landing - code : code - landing;
      end
    end
    return -1.0;
  endfunction

  // Fine steps that one coarse step is worth in a band: the mean of the
  // trades that LOCKED makes down from fine 16 and up from fine 239
  function automatic real true_trade(int band);
    real down;
    real up;
    down = band > 0 ? needed_trade(band, band - 1, 16) : -1.0;
    up = band < 31 ? needed_trade(band, band + 1, 239) : -1.0;
    if (down < 0.0)
      return up;
    if (up < 0.0)
      return down;
    return (down + up) / 2.0;
  endfunction

  // Trace one line per CKR edge
  always @(posedge ckr) begin : trace_line
    int  cycle;
    real when;
    real offset;
    real phase;
    bit  valid;
    cycle = ref_edge_index;
    when = ref_edge_time;
    offset = ref_edge_time - ref_edge_ideal;
    valid = tdc_landed;
    phase = tdc_delay - tdc_middle * 1e12;
    #1;
    if (!tracing)
      disable trace_line;
    if (trace_file != 0) begin
      if (valid)
        $fdisplay(trace_file, "%0d %.12e %0d %0d %0d %0d %0d %0d %0d %0d %0d %.6e %.6e %.6e",
                  cycle, when * 1e-12, state, coarse, fine, e, gear, lock, lol, lor, cal_fail,
                  phase * 1e-12, offset * 1e-12, (phase + offset) * 1e-12);
      else
        $fdisplay(trace_file, "%0d %.12e %0d %0d %0d %0d %0d %0d %0d %0d %0d nan %.6e nan",
                  cycle, when * 1e-12, state, coarse, fine, e, gear, lock, lol, lor, cal_fail,
                  offset * 1e-12);
    end
    traced++;
    last_phase_valid = valid;
    if (valid)
      last_phase = phase;
  end

  // Follow the flags and the state
  always @(posedge lock) if (lock_time < 0.0) lock_time = $realtime;
  always @(posedge lol) begin
    lol_seen = 1;
    if (lol_time < 0.0)
      lol_time = $realtime;
  end

  always @(posedge lor) begin
    lor_seen = 1;
    if (lor_time < 0.0)
      lor_time = $realtime;
  end

  always @(posedge cal_fail) begin
    cal_fail_seen = 1;
    if (cal_fail_time < 0.0)
      cal_fail_time = $realtime;
  end

  always #(PCLK_HALF) pclk = !pclk;

  // Bus cycles change on the falling pclk edge, so the logic samples settled signals
  task automatic bus_write(logic [3:0] address, logic [15:0] data);
    @(negedge pclk);
    paddr = address;
    pwdata = data;
    pwrite = 1'b1;
    psel = 1'b1;
    @(negedge pclk);
    penable = 1'b1;
    @(negedge pclk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic bus_read(logic [3:0] address, output logic [15:0] data);
    @(negedge pclk);
    paddr = address;
    pwrite = 1'b0;
    psel = 1'b1;
    @(negedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    data = prdata;
    @(negedge pclk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  function automatic void put(ref string text, input string line);
    text = {text, line, "\n"};
  endfunction

  // Read a register into the summary
  task automatic show_register(string name, logic [3:0] address);
    logic [15:0] value;
    bus_read(address, value);
    put(register_log, $sformatf("%s = %0d", name, value));
  endtask

  event entered;

  always @(state) begin
    entries[state]++;
    -> entered;
    state_path = state_path == "" ? $sformatf("%0d", state) : $sformatf("%s>%0d", state_path, state);
    path_length++;
  end

  // Count coarse/fine trades made while locked
  always @(coarse)
    if (state == 3'(LOCKED) && last_state == 3'(LOCKED))
      trades++;

  always @(posedge ckr) last_state <= state;

  task automatic wait_cycles(int count);
    repeat (count) @(posedge ckr);
  endtask

  task automatic wait_entry(int target, int entry);
    while (entries[target] < entry)
      @(entered);
  endtask

  // Wait for LOCK and then extra cycles, or give up after LOCK_WAIT cycles
  task automatic wait_lock(int extra, output bit locked);
    for (int cycle = 0; cycle < LOCK_WAIT && !lock; cycle++)
      @(posedge ckr);
    locked = lock;
    if (locked)
      wait_cycles(extra);
  endtask

  // Note when and where in the state path a disturbance starts
  function automatic void mark_disturbance();
    disturbance_time = $realtime;
    disturbance_step = path_length;
  endfunction

  // Stop REF for loss_ns and mark its first edge back
  task automatic drop_reference();
    mark_disturbance();
    ref_enable = 1'b0;
    #(loss_ns * 1e3);
    ref_enable = 1'b1;
    @(posedge ref_clk);
    ref_return_time = $realtime;
  endtask

  // Disturbances started by the state sequence
  task automatic disturb();
    bit locked;
    fork
      if (loss_state >= 0) begin
        wait_entry(loss_state, loss_entry);
        wait_cycles(loss_delay);
        drop_reference();
      end
      if (offset_state >= 0) begin
        wait_entry(offset_state, 1);
        dco_offset_ppm = offset_ppm;
      end
      if (kick_ppm != 0.0) begin
        wait_lock(after_lock, locked);
        if (locked) begin
          mark_disturbance();
          dco_offset_ppm = kick_ppm;
        end
      end
      if (step_ps != 0.0) begin
        wait_lock(after_lock, locked);
        if (locked) begin
          mark_disturbance();
          ref_offset += step_ps;
        end
      end
      if (n_write >= 0) begin
        wait_lock(after_lock, locked);
        if (locked) begin
          mark_disturbance();
          bus_write(CONTROL, 16'(n_write != 0 ? 3 : 1));
        end
      end
      if (drift_ppm != 0.0) begin
        wait_lock(after_lock, locked);
        if (locked) begin
          mark_disturbance();
          for (int step = 1; step <= 1000; step++) begin
            #(drift_us * 1e3);
            dco_offset_ppm = drift_ppm * step / 1000.0;
          end
        end
      end
      if (ramp_us > 0.0) begin
        wait_lock(after_lock, locked);
        if (locked) begin
          plant_trade();
          move_lock();
          mark_disturbance();
          for (int step = 1; step <= 1000; step++) begin
            #(ramp_us * 1e3);
            temperature = temp_start_c + (ramp_to_c - temp_start_c) * step / 1000.0;
          end
        end
      end
    join_none
  endtask

  // Offset the DCO so that the lock moves to fine ramp_fine before a ramp.
  // A ramp drifts the code only a few steps at some corners, so a lock a
  // few steps inside the trade margin is what makes the ramp trade.
  task automatic move_lock();
    real now;
    real wanted;
    real start;
    real offset;
    if (ramp_fine < 0)
      return;
    now = tank_frequency(int'(coarse), int'(fine));
    wanted = dco_frequency(int'(coarse), ramp_fine, temperature, fine_gain);
    start = dco_offset_ppm;
    offset = (now / wanted - 1.0) * 1e6;

    // Step the offset in small steps, so the code follows without
    // overshooting into the trade margin
    for (int step = 1; step <= RAMP_MOVE_STEPS; step++) begin
      dco_offset_ppm = start + (offset - start) * step / RAMP_MOVE_STEPS;
      wait_cycles(RAMP_MOVE_CYCLES / RAMP_MOVE_STEPS);
    end
    wait_cycles(RAMP_MOVE_CYCLES / 4);
    put(register_log, $sformatf("ramp_lock_offset_ppm = %.1f", dco_offset_ppm));
  endtask

  // Place the first DIV landing phase_ps from the middle code
  task automatic place_landing();
    real landing;
    @(negedge release_flop.held);
    while (prescaler_first_edge < 0.0)
      @(posedge dco_clk);
    landing = prescaler_first_edge + (divide_ratio() - 1) * 1e12 / dco_frequency_hz + div_delay * 1e12;
    ref_offset = landing - (ref_edge_ideal + ref_period) - tdc_middle * 1e12 - phase_ps;
    mark_disturbance();
  endtask

  // Write and read back every control, and clear the sticky flags
  task automatic exercise_registers();
    int strap;
    bit locked;
    strap = n31 != 0 ? 2 : 0;

    // Reset values, then the sticky LOCK flag
    show_register("reg_control_reset", CONTROL);
    wait_lock(after_lock, locked);
    show_register("reg_flags_locked", FLAGS);

    // Force each gear while locked, then hand it back
    bus_write(CONTROL, 16'(strap + 1 + 8));
    wait_cycles(16);
    put(register_log, $sformatf("gear_forced_low = %0d", gear));
    show_register("reg_control_gear", CONTROL);
    bus_write(CONTROL, 16'(strap + 1 + 8 + 16));
    wait_cycles(16);
    put(register_log, $sformatf("gear_forced_high = %0d", gear));
    bus_write(CONTROL, 16'(strap + 1));
    wait_cycles(16);
    put(register_log, $sformatf("gear_released = %0d", gear));

    // A short dropout sets the sticky LOR flag, and writing 1 clears it alone
    ref_enable = 1'b0;
    #(1e6);
    ref_enable = 1'b1;
    wait_lock(after_lock, locked);
    show_register("reg_flags_dropout", FLAGS);
    bus_write(FLAGS, 16'h0004);
    show_register("reg_flags_lor_cleared", FLAGS);
    bus_write(FLAGS, 16'h000F);
    show_register("reg_flags_cleared", FLAGS);

    // Select the other N and follow it to lock
    bus_write(CONTROL, 16'(strap == 0 ? 3 : 1));
    show_register("reg_control_n", CONTROL);
    mark_disturbance();
    wait_cycles(cycles);
    show_register("reg_status_n", STATUS);
  endtask

  // Writes during a dropout and trade records

  localparam logic [3:0] SCALE_OVERRIDE = 4'h1;
  localparam logic [3:0] TRADE_OVERRIDE = 4'hA;
  localparam logic [15:0] CONTROL_ENABLE = 16'h0001;
  localparam logic [15:0] CONTROL_N31 = 16'h0002;
  localparam logic [15:0] CONTROL_RESTART = 16'h0004;
  localparam logic [15:0] CONTROL_SCALE = 16'h0020;
  localparam logic [15:0] CONTROL_TRADE = 16'h0040;
  localparam logic [15:0] DROPOUT_SCALE = 16'd300;

  // Wait after REF stops before the writes, in ps, well past the watchdog
  localparam real DROPOUT_WRITE_DELAY = 300000.0;

  int    trade_event_count = 0;
  string trade_event_list = "";
  int    cycle_before;
  int    coarse_before;
  int    fine_before;
  int    trade_before;

  // Take the codes and the trade in use ahead of each CKR edge's update
  always @(posedge ckr) begin
    cycle_before = ref_edge_index;
    coarse_before = int'(coarse);
    fine_before = int'(fine);
    trade_before = int'(logic_core.control.trade_step);
  end

  // Record each trade made in LOCKED with the fine change that it needs,
  // from the codes before it
  always @(coarse)
    if (tracing && state == 3'(LOCKED) && last_state == 3'(LOCKED)) begin
      trade_event_count++;
      trade_event_list = $sformatf("%s %0d:%0d:%.3f", trade_event_list, cycle_before, trade_before,
                                   needed_trade(coarse_before, int'(coarse), fine_before));
    end

  // Force a trade off by trade_scale from the one measured
  task automatic plant_trade();
    logic [15:0] measured;
    int          planted;
    if (trade_scale == 0.0)
      return;
    bus_read(TRADE, measured);
    planted = int'($floor(trade_scale * measured + 0.5));
    bus_write(TRADE_OVERRIDE, 16'(planted));
    bus_write(CONTROL, CONTROL_ENABLE | (n31 != 0 ? CONTROL_N31 : 16'd0) | CONTROL_TRADE);
    put(register_log, $sformatf("trade_measured = %0d", measured));
    put(register_log, $sformatf("trade_planted = %0d", planted));
  endtask

  // Lock at the strap's N, then write N = 30, the scale override and a
  // restart while REF is absent
  task automatic dropout_writes();
    bit locked;
    wait_lock(after_lock, locked);
    if (!locked)
      return;
    fork
      drop_reference();
      begin
        #(DROPOUT_WRITE_DELAY);

        // Make four writes, an even count, which a toggle crossing cancels
        bus_write(CONTROL, CONTROL_ENABLE);
        bus_write(SCALE_OVERRIDE, DROPOUT_SCALE);
        bus_write(CONTROL, CONTROL_ENABLE | CONTROL_SCALE);
        bus_write(CONTROL, CONTROL_ENABLE | CONTROL_SCALE | CONTROL_RESTART);
        put(register_log, $sformatf("writes_done_s = %.9e", $realtime * 1e-12));
      end
    join
    wait_cycles(cycles);
    show_register("reg_scale_override", SCALE_OVERRIDE);
    put(register_log, $sformatf("scale_in_use = %0d", logic_core.control.scale_in_use));
  endtask

  task automatic run_scenario();
    bit locked;
    case (scenario)
      "cold_start":
        wait_cycles(cycles);
      "relock": begin
        fork
          begin
            wait_lock(after_lock, locked);
            if (locked)
              drop_reference();
          end
        join_none
        wait_cycles(cycles);
      end
      "phase_step": begin
        place_landing();
        wait_cycles(cycles);
      end
      "registers":
        exercise_registers();
      "dropout_writes":
        dropout_writes();
      "modulation": begin
        wait_lock(after_lock, locked);
        modulation_frequency = fm_hz;
        modulation_start = ref_edge_ideal + 2 * ref_period;
        modulation_amplitude = amp_ps;
        modulation_cycle = ref_edge_index + 2;
        wait_cycles(cycles);
      end
      default:
        fatal($sformatf("unknown scenario %s", scenario));
    endcase
  endtask

  // Record the run as it stands when the trace ends
  function automatic string end_record();
    string text;
    text = "";
    put(text, $sformatf("scenario = %s", scenario));
    put(text, $sformatf("corner = %s", corner));
    put(text, $sformatf("fit_error_dco = %.3e", fit_error_dco));
    put(text, $sformatf("seed = %0d", seed));
    put(text, $sformatf("n = %0d", divide_ratio()));
    put(text, $sformatf("cycles = %0d", traced));
    put(text, $sformatf("end_time_s = %.9e", $realtime * 1e-12));
    put(text, $sformatf("end_state = %0d", state));
    put(text, $sformatf("end_coarse = %0d", coarse));
    put(text, $sformatf("end_fine = %0d", fine));
    put(text, $sformatf("end_lock = %0d", lock));
    put(text, $sformatf("end_lol = %0d", lol));
    put(text, $sformatf("end_lor = %0d", lor));
    put(text, $sformatf("end_cal_fail = %0d", cal_fail));
    if (last_phase_valid)
      put(text, $sformatf("end_phase_s = %.6e", last_phase * 1e-12));
    else
      put(text, "end_phase_s = nan");
    put(text, $sformatf("lock_time_s = %.9e", lock_time < 0.0 ? -1.0 : lock_time * 1e-12));
    put(text, $sformatf("lol_time_s = %.9e", lol_time < 0.0 ? -1.0 : lol_time * 1e-12));
    put(text, $sformatf("lor_time_s = %.9e", lor_time < 0.0 ? -1.0 : lor_time * 1e-12));
    put(text, $sformatf("cal_fail_time_s = %.9e", cal_fail_time < 0.0 ? -1.0 : cal_fail_time * 1e-12));
    put(text, $sformatf("ref_start_s = %.9e", ref_start_ns * 1e-9));
    put(text, $sformatf("reset_release_s = %.9e", RESET_RELEASE * 1e-12));
    put(text, $sformatf("disturbance_s = %.9e", disturbance_time < 0.0 ? -1.0 : disturbance_time * 1e-12));
    put(text, $sformatf("disturbance_step = %0d", disturbance_step));
    put(text, $sformatf("ref_return_s = %.9e", ref_return_time < 0.0 ? -1.0 : ref_return_time * 1e-12));
    put(text, $sformatf("modulation_cycle = %0d", modulation_cycle));
    put(text, $sformatf("lol_seen = %0d", lol_seen));
    put(text, $sformatf("lor_seen = %0d", lor_seen));
    put(text, $sformatf("cal_fail_seen = %0d", cal_fail_seen));
    put(text, $sformatf("trades = %0d", trades));
    put(text, $sformatf("state_path = %s", state_path));
    put(text, $sformatf("preset_coarse = %0d", preset_coarse));
    put(text, $sformatf("preset_fine = %0d", preset_fine));
    put(text, $sformatf("preset_scale = %0d", preset_scale));
    put(text, $sformatf("dco_hz = %.6e", dco_frequency_hz));
    put(text, $sformatf("dco_ratio = %.6f", dco_frequency_hz / ref_hz));
    put(text, $sformatf("k_true = %.6e", true_gain(int'(coarse), int'(fine))));
    put(text, $sformatf("trade_true = %.3f", true_trade(int'(coarse))));
    put(text, $sformatf("temperature_c = %.2f", temperature));
    put(text, $sformatf("trade_events = %0d%s", trade_event_count, trade_event_list));
    return text;
  endfunction

  // Read the registers and print the summary
  task automatic summarise(string record);
    show_register("reg_control", CONTROL);
    show_register("reg_status", STATUS);
    show_register("reg_flags", FLAGS);
    show_register("reg_codes", CODES);
    show_register("reg_gain", GAIN);
    show_register("reg_scale", SCALE);
    show_register("reg_trade", TRADE);
    $write("%s%s", record, register_log);
    $display("errors = 0");
  endtask

  initial begin
    longint unsigned phase_state;

    read_plusargs();
    load(params_path);
    foreach (errors[i])
      $display("hatlo_model: %s", errors[i]);
    if (errors.size() > 0)
      fatal($sformatf("%0d errors in %s", errors.size(), params_path));
    if (!dither_given && dither_fixed == 0)
      $display("hatlo_model: %s gives no dither_delays, so the TDC dither spreads REF uniformly over one fitted step",
               params_path);
    temp_start_c = temp_c;
    void'($value$plusargs("temp_c=%f", temp_start_c));
    ramp_to_c = temp_start_c;
    void'($value$plusargs("ramp_to_c=%f", ramp_to_c));
    if (!tempco_given && (temp_start_c != temp_c || ramp_to_c != temp_c))
      fatal($sformatf("%s gives no dco_tempco, so the model runs only at its %.1f C", params_path, temp_c));
    temperature = temp_start_c;
    ref_period = 1e12 / ref_hz;

    // Draw the DCO phase at power-up
    phase_state = seed_state(seed, 0);
    dco_start_phase = uniform(phase_state);

    // Start from preset codes and gain scale on phase_step or +preset=1
    if (scenario == "phase_step" || preset == 1) begin
      if (preset_coarse_code < 0 || preset_fine_code < 0)
        pick_preset();
      if (preset_coarse_code > 31 || preset_fine_code > 255)
        fatal("+coarse takes 0 to 31 and +fine 0 to 255");
      preset_coarse = 5'(preset_coarse_code);
      preset_fine = 8'(preset_fine_code);
      if (preset_scale_code < 128 || preset_scale_code > 512)
        fatal("+scale takes 128 to 512");
      preset_scale = 10'(preset_scale_code);
      preset_en = 1'b1;
    end

    if (out_path != "") begin
      trace_file = $fopen(out_path, "w");
      if (trace_file == 0)
        fatal($sformatf("cannot write the trace %s", out_path));
      $fdisplay(trace_file, "cycle time_s state coarse fine e gear lock lol lor cal_fail phase_s ref_phase_s div_phase_s");
    end

    // Power up and release the reset. rst_n falls after time zero, so that
    // flops with an asynchronous reset see its edge even while CKR is still.
    #(POWER_UP / 2) rst_n = 1'b0;
    #(POWER_UP / 2) power = 1'b1;
    #(RESET_RELEASE - POWER_UP) rst_n = 1'b1;

    disturb();
    run_scenario();

    tracing = 0;
    if (trace_file != 0)
      $fclose(trace_file);
    summarise(end_record());
    $finish;
  end

endmodule
