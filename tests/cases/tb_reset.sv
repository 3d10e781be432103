// Loop logic reset testbench

`timescale 1ps/1ps

module tb_reset;

  localparam int PERIOD = 8000;
  localparam int OUTPUTS = 24;
  localparam int HELD_EDGES = 3;
  localparam int RELEASED_EDGES = 4;

  // ckr stays unknown and without an edge until the clock starts
  logic ckr;
  logic clock_on = 1'b0;

  // Known case
  logic              rst_n = 1'b0;
  logic              restart = 1'b0;
  logic              n31 = 1'b1;
  logic [4:0]        preset_coarse = 5'd17;
  logic [7:0]        preset_fine = 8'd100;
  logic [39:0]       word = {40{1'b1}} >> 14;
  logic [4:0]        coarse;
  logic [7:0]        fine;
  logic              s;
  logic              arm;
  logic              lock;
  logic              lol;
  logic              gear;
  logic signed [5:0] e;

  // Random case
  logic              random_rst_n = 1'b0;
  logic              random_restart = 1'b0;
  logic              random_n31 = 1'b0;
  logic [4:0]        random_preset_coarse = '0;
  logic [7:0]        random_preset_fine = '0;
  logic [39:0]       random_word = '0;
  logic [4:0]        random_coarse;
  logic [7:0]        random_fine;
  logic              random_s;
  logic              random_arm;
  logic              random_lock;
  logic              random_lol;
  logic              random_gear;
  logic signed [5:0] random_e;

  int seed = 31;
  int checkpoints = 0;
  int unknowns = 0;
  bit flagged [OUTPUTS];
  string names [OUTPUTS];

  hatlo_logic known_case (
    .ckr           (ckr),
    .rst_n         (rst_n),
    .restart       (restart),
    .n31           (n31),
    .preset_coarse (preset_coarse),
    .preset_fine   (preset_fine),
    .word          (word),
    .coarse        (coarse),
    .fine          (fine),
    .s             (s),
    .arm           (arm),
    .lock          (lock),
    .lol           (lol),
    .gear          (gear),
    .e             (e)
  );

  hatlo_logic random_case (
    .ckr           (ckr),
    .rst_n         (random_rst_n),
    .restart       (random_restart),
    .n31           (random_n31),
    .preset_coarse (random_preset_coarse),
    .preset_fine   (random_preset_fine),
    .word          (random_word),
    .coarse        (random_coarse),
    .fine          (random_fine),
    .s             (random_s),
    .arm           (random_arm),
    .lock          (random_lock),
    .lol           (random_lol),
    .gear          (random_gear),
    .e             (random_e)
  );

  initial begin : clock
    wait (clock_on);
    ckr = 1'b0;
    forever #(PERIOD / 2) ckr = ~ckr;
  end

  // Name the output bits in pin order
  task automatic name_outputs();
    int index = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) names[index++] = $sformatf("coarse[%0d]", bit_index);
    for (int bit_index = 7; bit_index >= 0; bit_index--) names[index++] = $sformatf("fine[%0d]", bit_index);
    names[index++] = "s";
    names[index++] = "arm";
    names[index++] = "lock";
    names[index++] = "lol";
    names[index++] = "gear";
    for (int bit_index = 5; bit_index >= 0; bit_index--) names[index++] = $sformatf("e[%0d]", bit_index);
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

  task automatic check_both(input string step);
    check_outputs("known", step, {coarse, fine, s, arm, lock, lol, gear, e});
    check_outputs("random", step, {random_coarse, random_fine, random_s, random_arm,
                                   random_lock, random_lol, random_gear, random_e});
  endtask

  task automatic randomize_inputs();
    random_restart = 1'($random(seed));
    random_n31 = 1'($random(seed));
    random_preset_coarse = 5'($random(seed));
    random_preset_fine = 8'($random(seed));
    random_word = {8'($random(seed)), 32'($random(seed))};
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
      check_outputs("random", $sformatf("reset without clock, inputs %0d", step + 1),
                    {random_coarse, random_fine, random_s, random_arm,
                     random_lock, random_lol, random_gear, random_e});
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
    #(PERIOD / 4);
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
