// Loop logic reset testbench

`timescale 1ps/1ps

module tb_reset;

  localparam int PERIOD = 8000;
  localparam int OUTPUTS = 48;
  localparam int HELD_EDGES = 3;
  localparam int RELEASED_EDGES = 4;

  // The clocks stay unknown and without an edge until they start
  logic ckr;
  logic refr;
  logic div;
  logic wdclk;
  logic pclk;
  logic clock_on = 1'b0;

  // Known case, tied as in the loop decks
  logic              rst_n = 1'b0;
  logic [7:0]        ring = 8'hFF;
  logic              amp_ok = 1'b1;
  logic [39:0]       word = {40{1'b1}} >> 14;
  logic              strap_n31 = 1'b1;
  logic              preset_en = 1'b1;
  logic [4:0]        preset_coarse = 5'd17;
  logic [7:0]        preset_fine = 8'd100;
  logic [9:0]        preset_scale = 10'd256;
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

  // Random case
  logic              random_rst_n = 1'b0;
  logic [7:0]        random_ring = '0;
  logic              random_amp_ok = 1'b0;
  logic [39:0]       random_word = '0;
  logic              random_strap_n31 = 1'b0;
  logic              random_preset_en = 1'b0;
  logic [4:0]        random_preset_coarse = '0;
  logic [7:0]        random_preset_fine = '0;
  logic [9:0]        random_preset_scale = '0;
  logic              random_psel = 1'b0;
  logic              random_penable = 1'b0;
  logic              random_pwrite = 1'b0;
  logic [3:0]        random_paddr = '0;
  logic [15:0]       random_pwdata = '0;
  logic [15:0]       random_prdata;
  logic [4:0]        random_coarse;
  logic [7:0]        random_fine;
  logic              random_s;
  logic              random_arm;
  logic              random_lock;
  logic              random_lol;
  logic              random_lor;
  logic              random_cal_fail;
  logic [2:0]        random_state;
  logic              random_gear;
  logic signed [5:0] random_e;
  logic [2:0]        random_dither;

  int seed = 31;
  int checkpoints = 0;
  int unknowns = 0;
  bit flagged [OUTPUTS];
  string names [OUTPUTS];

  hatlo_logic known_case (.*);

  hatlo_logic random_case (
    .rst_n         (random_rst_n),
    .ckr           (ckr),
    .refr          (refr),
    .div           (div),
    .ring          (random_ring),
    .wdclk         (wdclk),
    .amp_ok        (random_amp_ok),
    .word          (random_word),
    .strap_n31     (random_strap_n31),
    .preset_en     (random_preset_en),
    .preset_coarse (random_preset_coarse),
    .preset_fine   (random_preset_fine),
    .preset_scale  (random_preset_scale),
    .pclk          (pclk),
    .psel          (random_psel),
    .penable       (random_penable),
    .pwrite        (random_pwrite),
    .paddr         (random_paddr),
    .pwdata        (random_pwdata),
    .prdata        (random_prdata),
    .coarse        (random_coarse),
    .fine          (random_fine),
    .s             (random_s),
    .arm           (random_arm),
    .lock          (random_lock),
    .lol           (random_lol),
    .lor           (random_lor),
    .cal_fail      (random_cal_fail),
    .state         (random_state),
    .gear          (random_gear),
    .e             (random_e),
    .dither        (random_dither)
  );

  // Run REF, refr and CKR from one edge, and the other clocks apart
  initial begin : reference
    wait (clock_on);
    ckr = 1'b0;
    refr = 1'b0;
    forever begin
      #(PERIOD / 8) refr = 1'b1;
      #(PERIOD / 8) ckr = 1'b1;
      #(PERIOD / 4) refr = 1'b0;
      #(PERIOD / 4) ckr = 1'b0;
      #(PERIOD / 4);
    end
  end

  initial begin : feedback
    wait (clock_on);
    div = 1'b0;
    forever #(PERIOD / 3) div = ~div;
  end

  initial begin : watchdog_clock
    wait (clock_on);
    wdclk = 1'b0;
    forever #4150 wdclk = ~wdclk;
  end

  initial begin : bus_clock
    wait (clock_on);
    pclk = 1'b0;
    forever #4850 pclk = ~pclk;
  end

  // Name the output bits in pin order
  task automatic name_outputs();
    int index = 0;
    for (int bit_index = 15; bit_index >= 0; bit_index--) names[index++] = $sformatf("prdata[%0d]", bit_index);
    for (int bit_index = 4; bit_index >= 0; bit_index--) names[index++] = $sformatf("coarse[%0d]", bit_index);
    for (int bit_index = 7; bit_index >= 0; bit_index--) names[index++] = $sformatf("fine[%0d]", bit_index);
    names[index++] = "s";
    names[index++] = "arm";
    names[index++] = "lock";
    names[index++] = "lol";
    names[index++] = "lor";
    names[index++] = "cal_fail";
    for (int bit_index = 2; bit_index >= 0; bit_index--) names[index++] = $sformatf("state[%0d]", bit_index);
    names[index++] = "gear";
    for (int bit_index = 5; bit_index >= 0; bit_index--) names[index++] = $sformatf("e[%0d]", bit_index);
    for (int bit_index = 2; bit_index >= 0; bit_index--) names[index++] = $sformatf("dither[%0d]", bit_index);
  endtask

  // Report every output bit that is x or z
  task automatic check_outputs(input string case_name, input string step,
                               input logic [OUTPUTS - 1:0] value);
    int found = 0;
    checkpoints++;
    for (int index = 0; index < OUTPUTS; index++) begin
      if (value[OUTPUTS - 1 - index] !== 1'b0 && value[OUTPUTS - 1 - index] !== 1'b1) begin
        found++;
        $display("UNKNOWN %s %s %s = %b at %0t ps", case_name, step, names[index],
                 value[OUTPUTS - 1 - index], $time);
        if (!flagged[index]) begin
          flagged[index] = 1'b1;
          unknowns++;
        end
      end
    end
    $display("checked %s case, %s: %0d unknown at %0t ps", case_name, step, found, $time);
  endtask

  task automatic check_random(input string step);
    check_outputs("random", step, {random_prdata, random_coarse, random_fine, random_s, random_arm,
                                   random_lock, random_lol, random_lor, random_cal_fail,
                                   random_state, random_gear, random_e, random_dither});
  endtask

  task automatic check_both(input string step);
    check_outputs("known", step, {prdata, coarse, fine, s, arm, lock, lol, lor, cal_fail, state,
                                  gear, e, dither});
    check_random(step);
  endtask

  task automatic randomize_inputs();
    random_ring = 8'($random(seed));
    random_amp_ok = 1'($random(seed));
    random_word = {8'($random(seed)), 32'($random(seed))};
    random_strap_n31 = 1'($random(seed));
    random_preset_en = 1'($random(seed));
    random_preset_coarse = 5'($random(seed));
    random_preset_fine = 8'($random(seed));
    random_preset_scale = 10'($random(seed));
    random_psel = 1'($random(seed));
    random_penable = 1'($random(seed));
    random_pwrite = 1'($random(seed));
    random_paddr = 4'($random(seed));
    random_pwdata = 16'($random(seed));
  endtask

  initial begin
    name_outputs();

    // Hold reset with no clock edge
    randomize_inputs();
    #1000;
    check_both("reset without clock");
    for (int step = 1; step <= 3; step++) begin
      randomize_inputs();
      #1000;
      check_random($sformatf("reset without clock, inputs %0d", step + 1));
    end

    // Clock with reset held
    clock_on = 1'b1;
    for (int edge_count = 1; edge_count <= HELD_EDGES; edge_count++) begin
      @(posedge ckr);
      #1;
      check_both($sformatf("reset held, edge %0d", edge_count));
      @(negedge ckr);
      randomize_inputs();
    end

    // Release in the low phase with the lock-point word
    #(PERIOD / 8);
    word = {40{1'b1}} >> 20;
    rst_n = 1'b1;
    random_rst_n = 1'b1;
    #1;
    check_both("released");
    for (int edge_count = 1; edge_count <= RELEASED_EDGES; edge_count++) begin
      @(posedge ckr);
      #1;
      check_both($sformatf("released, edge %0d", edge_count));
      @(negedge ckr);
      randomize_inputs();
    end

    $display("reset test: %0d checkpoints, %0d unknown outputs", checkpoints, unknowns);
    $finish;
  end

endmodule
