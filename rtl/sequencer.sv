// Loop sequencer

`timescale 1ps/1ps

module sequencer #(
  parameter int GEAR0_CYCLES = 24,
  parameter int DIV_RISE_STATE = 0
) (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic signed [5:0] error,
  input  logic              word_saturated,
  input  logic              amp_ok,
  input  logic              preset_en,
  input  logic [4:0]        preset_coarse,
  input  logic [7:0]        preset_fine,
  input  logic [9:0]        preset_scale,

  // Register controls
  input  logic              enable,
  input  logic              n31,
  input  logic              restart,
  input  logic              gear_override,
  input  logic              gear_forced,
  input  logic              scale_override,
  input  logic [9:0]        scale_forced,
  input  logic              trade_override,
  input  logic [7:0]        trade_forced,

  // Band count, held on refr
  input  logic              band_done,
  input  logic [7:0]        band_ring,
  input  logic [5:0]        band_rises,
  input  logic [5:0]        band_falls,

  // Watchdog
  input  logic              hold_toggle,

  output logic [2:0]        state,
  output logic              holding,
  output logic              arm,
  output logic [4:0]        coarse,
  output logic [7:0]        fine,
  output logic              gear,
  output logic              lock,
  output logic              lol,
  output logic              cal_fail,

  // Read-back
  output logic              calibrated,
  output logic [15:0]       gain,
  output logic [9:0]        scale,
  output logic [7:0]        trade,
  output logic [9:0]        band_count,
  output logic [7:0]        cycles_up,
  output logic [7:0]        cycles_down,
  output logic              ref_toggle,
  output logic              lock_toggle,
  output logic              lol_toggle,
  output logic              cal_fail_toggle
);

  typedef enum logic [2:0] {
    START = 3'd0,
    BAND = 3'd1,
    ACQUIRE = 3'd2,
    NORMALISE = 3'd3,
    TRACK = 3'd4,
    LOCKED = 3'd5,
    HOLD = 3'd6,
    CAL_FAIL = 3'd7
  } state_t;

  typedef enum logic [3:0] {
    FIRST_WAIT,
    FIRST_RUN,
    SECOND_WAIT,
    SECOND_RUN,
    CLIMB,
    LEG_WAIT,
    LEG_RUN,
    BACK,
    MIDDLE
  } run_t;

  // Start and band search
  localparam logic [8:0] START_CYCLES = 9'd32;
  localparam logic [8:0] AMP_CYCLES = 9'd250;
  localparam logic [9:0] BAND_TARGET = 10'd480;
  localparam logic [7:0] BAND_FINE = 8'd64;
  localparam logic [8:0] BAND_SETTLE = 9'd8;
  localparam logic [8:0] BAND_TIMEOUT = 9'd63;

  // ACQUIRE starts in the middle of the fine codes that the search leaves
  // (64 to 64 plus one coarse step), so its word does not sit at the TDC's
  // end long enough to raise LOL.
  localparam logic [7:0] ACQUIRE_FINE = 8'd128;

  // ACQUIRE leaves after 16 words within one code. Eight let a phase still
  // drifting 6 ps a cycle through at ss, and NORMALISE then timed out.
  localparam logic [3:0] SETTLE_LAST = 4'd15;
  localparam logic [8:0] ACQUIRE_CYCLES = 9'd256;

  // Normalisation runs, in codes of the word and fine steps
  localparam logic [7:0] RUN_STEP = 8'd16;
  localparam logic signed [6:0] RUN_CODES = 7'sd12;
  localparam logic signed [5:0] CLIMB_WORD = 6'sd16;
  localparam logic signed [5:0] TOP_LOW_WORD = 6'sd12;
  localparam logic [8:0] LEG_BIAS = 9'd24;
  localparam logic signed [6:0] LEG_CODES = 7'sd24;
  localparam logic [7:0] WAIT_TIMEOUT = 8'd127;
  localparam logic [7:0] RUN_TIMEOUT = 8'd254;

  // Expected trade of the coarse leg, 38 + 87 x scale / 256 fine steps. The
  // fits put a coarse step at 151, 125 and 103 fine steps at ss, tt and ff,
  // where the scale reads 1.30, 0.99 and 0.80 on average, and this line
  // follows them within 5 steps. 124 x scale / 256 alone left the leg no
  // leftover at ss with N = 30.
  localparam logic [15:0] TRADE_FIXED = 16'd38;
  localparam logic [15:0] TRADE_SCALED = 16'd87;

  // Scale in 1/256, taken from the register within the range that the
  // normalisation accepts
  localparam logic [9:0] SCALE_UNITY = 10'd256;
  localparam logic [9:0] SCALE_LOW = 10'd128;
  localparam logic [9:0] SCALE_HIGH = 10'd512;

  function automatic logic [9:0] clamp_scale(input logic [9:0] value);
    if (value < SCALE_LOW)
      clamp_scale = SCALE_LOW;
    else if (value > SCALE_HIGH)
      clamp_scale = SCALE_HIGH;
    else
      clamp_scale = value;
  endfunction

  // Trades of a coarse step
  localparam logic [7:0] TRADE_MARGIN = 8'd32;
  localparam logic [7:0] ACQUIRE_RAIL = 8'd31;
  localparam logic [5:0] TRADE_HOLDOFF = 6'd32;
  localparam logic [5:0] ACQUIRE_HOLDOFF = 6'd4;

  localparam logic [2:0] RELOCK_TRIES = 3'd4;
  localparam int TRACKED_BITS = $clog2(GEAR0_CYCLES + 1);
  localparam logic [TRACKED_BITS - 1:0] GEAR0_LAST = TRACKED_BITS'(GEAR0_CYCLES - 1);

  state_t                    current;
  state_t                    next;
  logic                      entering;
  logic                      fresh;
  logic                      in_reset;
  logic [1:0]                arm_history;
  logic                      word_valid;
  logic [1:0]                hold_sync;
  logic                      hold_seen;
  logic                      hold;
  logic                      restart_pending;
  logic                      n31_seen;
  logic                      n_changed;
  logic [1:0]                amp_sync;
  logic                      amp_seen;
  logic [1:0]                ready_sync;
  logic                      tracking;
  logic [8:0]                cycles;
  logic                      finished;
  logic                      failed;
  logic [2:0]                relocks;

  // Codes and filter
  logic [4:0]                coarse_code;
  logic [7:0]                fine_code;
  logic [20:0]               integral;
  logic [7:0]                whole;
  logic                      gear_code;
  logic                      gear_next;
  logic [9:0]                scale_in_use;
  logic [7:0]                filter_fine;
  logic [20:0]               filter_integral;
  logic [12:0]               residue;
  logic [12:0]               filter_residue;
  logic [TRACKED_BITS - 1:0] tracked;
  logic [46:0]               codes_before;
  logic [46:0]               codes_held;
  logic [3:0]                settle;
  logic                      settled;
  logic                      error_small;

  // Band search
  logic [2:0]                band_bit;
  logic [4:0]                band_result;
  logic [4:0]                band_trial;
  logic [4:0]                band_final;
  logic [4:0]                band_next_trial;
  logic                      band_checking;
  logic                      band_armed;
  logic [1:0]                band_retries;
  logic                      band_ready;
  logic                      band_valid;
  logic [9:0]                band_decoded;
  logic                      band_fast;

  // Normalisation
  run_t                      run_phase;
  logic                      upward;
  logic                      upward_next;
  logic [9:0]                scaled_trade;
  logic signed [5:0]         offset;
  logic [9:0]                expected_change;
  logic [9:0]                leg_room;
  logic [7:0]                compensation_next;
  logic [7:0]                compensation;
  logic signed [5:0]         level;
  logic signed [5:0]         level_next;
  logic signed [5:0]         mark;
  logic [7:0]                run;
  logic [7:0]                first_cycles;
  logic [7:0]                second_cycles;
  logic [7:0]                leg_cycles;
  logic                      runs_measured;
  logic                      leg_measured;
  logic [7:0]                first_fine;
  logic [7:0]                second_fine;
  logic [7:0]                leg_fine;
  logic                      leg_ready;
  logic                      arithmetic_done;
  logic                      arithmetic_failed;

  // Trades
  logic [5:0]                trade_wait;
  logic                      trade_down;
  logic                      trade_up;
  logic                      trading;
  logic [7:0]                rail_start;
  logic [20:0]               trade_integral;
  logic [7:0]                trade_fine;
  logic [7:0]                trade_step;
  logic [20:0]               integral_raised;
  logic [20:0]               integral_lowered;

  logic                      locked;
  logic                      lost;
  logic                      lock_seen;
  logic                      lol_seen;

  // Decode the band count
  band_decode #(.DIV_RISE_STATE(DIV_RISE_STATE)) decode (
    .ring  (band_ring),
    .rises (band_rises),
    .falls (band_falls),
    .valid (band_valid),
    .count (band_decoded)
  );

  pi_filter filter (
    .integral      (integral),
    .error         (error),
    .gear          (gear_code),
    .gear_next     (gear_next),
    .scale         (scale_in_use),
    .residue       (residue),
    .fine          (filter_fine),
    .integral_next (filter_integral),
    .residue_next  (filter_residue)
  );

  lock_detect flags (
    .ckr            (ckr),
    .rst_n          (rst_n),
    .clear          (!tracking || !word_valid || hold),
    .update         (tracking && word_valid),
    .lock_enable    (current == TRACK || current == LOCKED),
    .error          (error),
    .word_saturated (word_saturated),
    .lock           (locked),
    .lol            (lost)
  );

  calibration arithmetic (
    .ckr           (ckr),
    .rst_n         (rst_n),
    .clear         (entering && next == NORMALISE),
    .runs_measured (runs_measured),
    .leg_measured  (leg_measured),
    .first_cycles  (first_cycles),
    .second_cycles (second_cycles),
    .leg_cycles    (leg_cycles),
    .compensation  (compensation),
    .gain          (gain),
    .scale         (scale),
    .trade         (trade),
    .offset        (offset),
    .leg_ready     (leg_ready),
    .done          (arithmetic_done),
    .failed        (arithmetic_failed)
  );

  // Words from the arm cycle and the two after it are stale or lack the
  // DIV edge that the divider reset swallowed
  assign word_valid = !arm && arm_history == 2'b00;
  assign hold = hold_sync[1] != hold_seen;
  assign n_changed = n31 != n31_seen;
  assign amp_seen = amp_sync[1];
  assign tracking = current == ACQUIRE || current == NORMALISE || current == TRACK
                    || current == LOCKED;
  assign whole = integral[20:13];
  assign error_small = error >= -6'sd1 && error <= 6'sd1;
  assign settled = word_valid && error_small && settle == SETTLE_LAST;
  assign band_ready = ready_sync[1] && cycles >= BAND_SETTLE;
  assign band_fast = band_decoded > BAND_TARGET;

  // Choose the gains
  always_comb begin
    if (current == ACQUIRE || current == NORMALISE) begin
      gear_next = 1'b0;
      scale_in_use = SCALE_UNITY;
    end else begin
      if (gear_override)
        gear_next = gear_forced;
      else if (current == TRACK)
        gear_next = tracked >= GEAR0_LAST;
      else
        gear_next = 1'b1;
      if (scale_override)
        scale_in_use = clamp_scale(scale_forced);
      else if (calibrated)
        scale_in_use = scale;
      else if (preset_en)
        scale_in_use = clamp_scale(preset_scale);
      else
        scale_in_use = SCALE_UNITY;
    end
  end

  // Step the band search
  always_comb begin
    band_final = band_fast ? band_trial : band_result;
    band_next_trial = band_final | (5'd1 << (band_bit - 3'd1));
  end

  // Set up the normalisation. Its coarse step goes up from a fine code in
  // the upper half and down from the lower half, so that the fine change
  // made against it stays in range, unless the band is the first or the
  // last. level is the word with its sign chosen so that the first run and
  // the coarse step move it down.
  always_comb begin
    upward_next = coarse_code == 5'd0 || (whole >= 8'd128 && coarse_code != 5'd31);
    level_next = upward_next ? error : -error;
    level = upward ? error : -error;
    first_fine = upward ? whole + RUN_STEP : whole - RUN_STEP;
    second_fine = upward ? whole - RUN_STEP : whole + RUN_STEP;

    // Take back the expected trade at the measured gain with the coarse
    // step, and the leftover frequency error that the runs found, as far as
    // the fine code has room. The 24 steps of bias left keep the word falling.
    scaled_trade = 10'(TRADE_FIXED + ((TRADE_SCALED * 16'(scale) + 16'd128) >> 8));
    expected_change = scaled_trade + 10'(offset);
    leg_room = upward ? 10'(whole) + 10'(LEG_BIAS) : 10'd255 + 10'(LEG_BIAS) - 10'(whole);
    compensation_next = expected_change < leg_room ? 8'(expected_change) : 8'(leg_room);
    leg_fine = upward ? 8'(10'(whole) + 10'(LEG_BIAS) - 10'(compensation_next))
               : 8'(10'(whole) + 10'(compensation_next) - 10'(LEG_BIAS));
  end

  // Trade a coarse step when the fine code nears a rail. ACQUIRE also steps
  // the coarse code when its code reaches a rail with the word at the same
  // end of the TDC, because the count resolution of the search (0.21%, up
  // to 66 fine steps at a low fine gain) can leave the target just beyond
  // the fine codes of the band it found. Each such step restarts the
  // divider, since the phase has left the TDC by an unknown amount, and
  // starts the new band one trade from the rail. ACQUIRE's rail is 32 steps
  // wide and its holdoff 4 words, so that a further step comes before eight
  // saturated words raise LOL.
  always_comb begin
    if (current == ACQUIRE) begin
      trade_down = filter_fine <= ACQUIRE_RAIL && error <= -6'sd20 && coarse_code != 5'd0;
      trade_up = filter_fine >= 8'd255 - ACQUIRE_RAIL && error >= 6'sd20 && coarse_code != 5'd31;
    end else begin
      trade_down = fine_code < TRADE_MARGIN && coarse_code != 5'd0;
      trade_up = fine_code > 8'd255 - TRADE_MARGIN && coarse_code != 5'd31;
    end
    trading = word_valid && trade_wait == '0 && (trade_down || trade_up)
              && (current == LOCKED || current == ACQUIRE);
    trade_step = trade_override && current == LOCKED ? trade_forced : trade;
    integral_raised = 21'(integral) + {trade_step, 13'd0} < integral
                      ? '1 : integral + {trade_step, 13'd0};
    integral_lowered = integral < {trade_step, 13'd0} ? '0 : integral - {trade_step, 13'd0};
    trade_integral = trade_down ? integral_raised : integral_lowered;
    trade_fine = trade_down ? (9'(fine_code) + 9'(trade_step) > 9'd255 ? 8'd255 : fine_code + trade_step)
                 : (fine_code < trade_step ? 8'd0 : fine_code - trade_step);
    rail_start = trade_down ? trade : 8'd255 - trade;
  end

  // Choose the next state
  always_comb begin
    next = current;
    entering = 1'b0;
    if (fresh) begin
      if (preset_en)
        next = TRACK;
      else
        next = START;
      entering = 1'b1;
    end else if (hold && current != CAL_FAIL) begin
      next = HOLD;
      entering = 1'b1;
    end else if ((restart || restart_pending) && current != HOLD) begin
      next = START;
      entering = 1'b1;
    end else if (!enable && current != START && current != CAL_FAIL) begin
      next = START;
      entering = 1'b1;
    end else begin
      case (current)
        START: begin
          if (enable && amp_seen && cycles >= START_CYCLES - 9'd1) begin
            next = BAND;
            entering = 1'b1;
          end else if (enable && cycles >= AMP_CYCLES - 9'd1) begin
            next = CAL_FAIL;
            entering = 1'b1;
          end
        end
        BAND: begin
          if (n_changed) begin
            next = BAND;
            entering = 1'b1;
          end else if (failed) begin
            next = CAL_FAIL;
            entering = 1'b1;
          end else if (finished) begin
            next = ACQUIRE;
            entering = 1'b1;
          end
        end
        ACQUIRE, NORMALISE, TRACK, LOCKED: begin
          if (lost || n_changed) begin
            if (lost && relocks == RELOCK_TRIES - 3'd1)
              next = CAL_FAIL;
            else
              next = BAND;
            entering = 1'b1;
          end else if (current == ACQUIRE) begin
            if (cycles >= ACQUIRE_CYCLES - 9'd1) begin
              next = CAL_FAIL;
              entering = 1'b1;
            end else if (settled) begin
              if (whole < RUN_STEP || whole > 8'd255 - RUN_STEP)
                next = CAL_FAIL;
              else
                next = NORMALISE;
              entering = 1'b1;
            end
          end else if (current == NORMALISE) begin
            if (failed) begin
              next = CAL_FAIL;
              entering = 1'b1;
            end else if (finished) begin
              next = TRACK;
              entering = 1'b1;
            end
          end else if (current == TRACK && locked) begin
            next = LOCKED;
            entering = 1'b1;
          end
        end
        HOLD: begin
          if (calibrated)
            next = TRACK;
          else
            next = START;
          entering = 1'b1;
        end
        default: ;
      endcase
    end
  end

  // Run the states
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      current <= START;
      fresh <= 1'b1;
      arm <= 1'b1;
      arm_history <= '0;
      hold_sync <= '0;
      hold_seen <= 1'b0;
      restart_pending <= 1'b0;
      n31_seen <= 1'b0;
      amp_sync <= '0;
      ready_sync <= '0;
      cycles <= '0;
      finished <= 1'b0;
      failed <= 1'b0;
      relocks <= '0;
      coarse_code <= 5'd16;
      fine_code <= 8'd128;
      integral <= {8'd128, 13'd0};
      residue <= '0;
      codes_before <= {5'd16, 8'd128, 8'd128, 13'd0, 13'd0};
      codes_held <= {5'd16, 8'd128, 8'd128, 13'd0, 13'd0};
      gear_code <= 1'b0;
      tracked <= '0;
      settle <= '0;
      calibrated <= 1'b0;
      band_bit <= '0;
      band_result <= '0;
      band_trial <= '0;
      band_checking <= 1'b0;
      band_armed <= 1'b0;
      band_retries <= '0;
      band_count <= '0;
      run_phase <= FIRST_WAIT;
      upward <= 1'b1;
      compensation <= '0;
      mark <= '0;
      run <= '0;
      first_cycles <= '0;
      second_cycles <= '0;
      leg_cycles <= '0;
      runs_measured <= 1'b0;
      leg_measured <= 1'b0;
      trade_wait <= '0;
      ref_toggle <= 1'b0;
      lock_seen <= 1'b0;
      lol_seen <= 1'b0;
      lock_toggle <= 1'b0;
      lol_toggle <= 1'b0;
      cal_fail_toggle <= 1'b0;
    end else begin
      fresh <= 1'b0;
      arm <= 1'b0;
      arm_history <= {arm_history[0], arm};
      hold_sync <= {hold_sync[0], hold_toggle};
      hold_seen <= hold_sync[1];

      // Drop a dropout that came before the first edge, since the states
      // start afresh on it. The watchdog toggles at this edge only when REF
      // starts right at its limit, and either outcome starts afresh.
      if (fresh) begin
        hold_sync <= {2{hold_toggle}};
        hold_seen <= hold_toggle;
      end

      // Keep a change of N made around HOLD for the state after it
      if (current != HOLD && next != HOLD)
        n31_seen <= n31;

      amp_sync <= {amp_sync[0], amp_ok};
      ready_sync <= {ready_sync[0], band_done};
      ref_toggle <= !ref_toggle;
      if (cycles != '1)
        cycles <= cycles + 9'd1;

      // Keep a restart that HOLD delays until the state can act on it
      if (entering && next == START)
        restart_pending <= 1'b0;
      else if (restart)
        restart_pending <= 1'b1;

      // Keep the codes of two edges back and restore them in HOLD. The two
      // edges that hold spends in its synchroniser after a dropout run on
      // words of the restarted divider, and with CKR stopped the copy is
      // the code held through the dropout.
      codes_before <= {coarse_code, fine_code, integral, residue};
      codes_held <= codes_before;

      // Mark flag events for the sticky register bits
      lock_seen <= locked;
      lol_seen <= lost;
      if (locked && !lock_seen)
        lock_toggle <= !lock_toggle;
      if (lost && !lol_seen)
        lol_toggle <= !lol_toggle;

      if (entering) begin
        current <= next;
        cycles <= '0;
        finished <= 1'b0;
        failed <= 1'b0;
        gear_code <= 1'b0;
        case (next)
          START: begin
            arm <= 1'b1;
            coarse_code <= 5'd16;
            fine_code <= 8'd128;
            calibrated <= 1'b0;
            relocks <= '0;
          end

          // Search from the middle band. arm stays low for this cycle and
          // rises on the next, so that each count starts on a rising edge
          // of arm even after START.
          BAND: begin
            calibrated <= 1'b0;
            if (lost)
              relocks <= relocks + 3'd1;
            band_bit <= 3'd4;
            band_result <= '0;
            band_trial <= 5'd16;
            band_checking <= 1'b0;
            band_retries <= '0;
            band_armed <= 1'b0;
            coarse_code <= 5'd16;
            fine_code <= BAND_FINE;
          end

          ACQUIRE: begin
            arm <= 1'b1;
            coarse_code <= band_result;
            fine_code <= ACQUIRE_FINE;
            integral <= {ACQUIRE_FINE, 13'd0};
            residue <= '0;
            settle <= '0;
            trade_wait <= '0;
          end

          // Hold the integrator and step the fine code down the word first
          NORMALISE: begin
            upward <= upward_next;
            mark <= level_next;
            run <= '0;
            run_phase <= FIRST_WAIT;
            runs_measured <= 1'b0;
            leg_measured <= 1'b0;
            fine_code <= upward_next ? whole + RUN_STEP : whole - RUN_STEP;
          end

          TRACK: begin
            tracked <= '0;
            if (fresh) begin
              coarse_code <= preset_coarse;
              fine_code <= preset_fine;
              integral <= {preset_fine, 13'd0};
              calibrated <= 1'b0;
            end else if (current == NORMALISE) begin
              calibrated <= 1'b1;
            end
          end

          LOCKED: begin
            relocks <= '0;
            trade_wait <= TRADE_HOLDOFF;
            gear_code <= gear_code;
          end

          CAL_FAIL: begin
            coarse_code <= 5'd16;
            fine_code <= 8'd128;
            calibrated <= 1'b0;
            cal_fail_toggle <= !cal_fail_toggle;
          end

          HOLD:
            {coarse_code, fine_code, integral, residue} <= codes_held;

          default: ;
        endcase
      end else begin
        case (current)
          START: begin
            arm <= 1'b1;
            if (!enable)
              cycles <= '0;
          end

          // Decide one bit a count, then check a search that ends on a
          // rail once more at that rail's far fine code
          BAND: begin
            if (!band_armed) begin
              band_armed <= 1'b1;
              arm <= 1'b1;
              cycles <= '0;
            end else if (band_ready) begin
              cycles <= '0;
              arm <= 1'b1;
              if (!band_valid) begin
                if (band_retries == 2'd2)
                  failed <= 1'b1;
                band_retries <= band_retries + 2'd1;
              end else begin
                band_count <= band_decoded;
                band_retries <= '0;
                if (band_checking) begin
                  arm <= 1'b0;
                  if (band_result == 5'd0 ? band_decoded < BAND_TARGET : band_fast)
                    failed <= 1'b1;
                  else
                    finished <= 1'b1;
                end else begin
                  band_result <= band_final;
                  if (band_bit != 3'd0) begin
                    band_bit <= band_bit - 3'd1;
                    band_trial <= band_next_trial;
                    coarse_code <= band_next_trial;
                  end else if (band_final == 5'd0 || band_final == 5'd31) begin
                    band_checking <= 1'b1;
                    coarse_code <= band_final;
                    fine_code <= band_final == 5'd0 ? 8'd0 : 8'd255;
                  end else begin
                    arm <= 1'b0;
                    finished <= 1'b1;
                  end
                end
              end
            end else if (cycles >= BAND_TIMEOUT) begin
              failed <= 1'b1;
            end
          end

          ACQUIRE: begin
            if (trading) begin
              arm <= 1'b1;
              coarse_code <= trade_down ? coarse_code - 5'd1 : coarse_code + 5'd1;
              integral <= {rail_start, 13'd0};
              fine_code <= rail_start;
              trade_wait <= ACQUIRE_HOLDOFF;
              settle <= '0;
            end else if (word_valid) begin
              integral <= filter_integral;
              residue <= filter_residue;
              fine_code <= filter_fine;
              settle <= error_small ? settle + 4'd1 : 4'd0;
              if (trade_wait != '0)
                trade_wait <= trade_wait - 6'd1;
            end
          end

          NORMALISE: begin
            run <= run + 8'd1;
            case (run_phase)
              FIRST_WAIT: begin
                if (level < mark) begin
                  mark <= level;
                  run <= '0;
                  run_phase <= FIRST_RUN;
                end else if (run >= WAIT_TIMEOUT) begin
                  failed <= 1'b1;
                end
              end
              FIRST_RUN: begin
                if (7'(level) <= 7'(mark) - RUN_CODES) begin
                  first_cycles <= run + 8'd1;
                  fine_code <= second_fine;
                  mark <= level;
                  run <= '0;
                  run_phase <= SECOND_WAIT;
                end else if (run >= RUN_TIMEOUT) begin
                  failed <= 1'b1;
                end
              end
              SECOND_WAIT: begin
                if (level > mark) begin
                  mark <= level;
                  run <= '0;
                  run_phase <= SECOND_RUN;
                end else begin
                  mark <= level < mark ? level : mark;
                  if (run >= WAIT_TIMEOUT)
                    failed <= 1'b1;
                end
              end
              SECOND_RUN: begin
                if (7'(level) >= 7'(mark) + RUN_CODES) begin
                  second_cycles <= run + 8'd1;
                  runs_measured <= 1'b1;
                  run <= '0;
                  run_phase <= CLIMB;
                end else if (run >= RUN_TIMEOUT) begin
                  failed <= 1'b1;
                end
              end

              // Climb to the top of the TDC and step the coarse code there
              // once the scale and the offset are known. Until then, hold
              // the word between 12 and 16 with the two run codes.
              CLIMB: begin
                if (level >= CLIMB_WORD && leg_ready) begin
                  coarse_code <= upward ? coarse_code + 5'd1 : coarse_code - 5'd1;
                  fine_code <= leg_fine;
                  compensation <= compensation_next;
                  run <= '0;
                  run_phase <= LEG_WAIT;
                end else begin
                  if (level >= CLIMB_WORD)
                    fine_code <= first_fine;
                  else if (level <= TOP_LOW_WORD)
                    fine_code <= second_fine;
                  if (run >= RUN_TIMEOUT)
                    failed <= 1'b1;
                end
              end

              // Discard the first word after the step, which is from before
              // it, follow the word up until it falls, and time the fall
              // from there as in the fine runs
              LEG_WAIT: begin
                if (run == 8'd0) begin
                  mark <= level;
                end else if (level < mark) begin
                  mark <= level;
                  run <= '0;
                  run_phase <= LEG_RUN;
                end else begin
                  mark <= level;
                  if (run >= WAIT_TIMEOUT)
                    failed <= 1'b1;
                end
              end
              LEG_RUN: begin
                if (7'(level) <= 7'(mark) - LEG_CODES) begin
                  leg_cycles <= run + 8'd1;
                  coarse_code <= upward ? coarse_code - 5'd1 : coarse_code + 5'd1;
                  fine_code <= second_fine;
                  leg_measured <= 1'b1;
                  run <= '0;
                  run_phase <= BACK;
                end else if (run >= RUN_TIMEOUT) begin
                  failed <= 1'b1;
                end
              end

              BACK: begin
                if (level >= 6'sd0) begin
                  run <= '0;
                  run_phase <= MIDDLE;
                end else if (run >= RUN_TIMEOUT) begin
                  failed <= 1'b1;
                end
              end

              // Hold the phase at the middle with the filter running until
              // the division is done
              MIDDLE: begin
                if (word_valid) begin
                  integral <= filter_integral;
                  residue <= filter_residue;
                  fine_code <= filter_fine;
                end
                if (arithmetic_done)
                  finished <= 1'b1;
                else if (run >= RUN_TIMEOUT)
                  failed <= 1'b1;
              end

              default: ;
            endcase

            if (arithmetic_failed)
              failed <= 1'b1;
          end

          TRACK: begin
            if (word_valid) begin
              integral <= filter_integral;
              residue <= filter_residue;
              fine_code <= filter_fine;
              gear_code <= gear_next;
              if (tracked != GEAR0_LAST + 1'b1)
                tracked <= tracked + 1'b1;
            end
          end

          LOCKED: begin
            if (word_valid) begin
              if (trading) begin
                coarse_code <= trade_down ? coarse_code - 5'd1 : coarse_code + 5'd1;
                integral <= trade_integral;
                fine_code <= trade_fine;
                trade_wait <= TRADE_HOLDOFF;
              end else begin
                integral <= filter_integral;
                residue <= filter_residue;
                fine_code <= filter_fine;
                gear_code <= gear_next;
                if (trade_wait != '0)
                  trade_wait <= trade_wait - 6'd1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  // Show HOLD and drop LOCK from the watchdog's toggle until HOLD is
  // entered. The toggle changes only while CKR is stopped.
  assign holding = hold_toggle != hold_seen;

  // Set the outputs from the level of rst_n as well as from its edge.
  // d_cosim starts Icarus with rst_n already low, so the flops see no
  // reset edge before the first CKR edge.
  assign in_reset = !rst_n || fresh;
  assign state = !rst_n ? (preset_en ? TRACK : START)
                 : holding && current != CAL_FAIL ? HOLD
                 : fresh ? (preset_en ? TRACK : START) : current;
  assign coarse = in_reset ? (preset_en ? preset_coarse : 5'd16) : coarse_code;
  assign fine = in_reset ? (preset_en ? preset_fine : 8'd128) : fine_code;
  assign gear = gear_code && rst_n;
  assign lock = locked && rst_n && !holding;
  assign lol = lost && rst_n;
  assign cal_fail = current == CAL_FAIL && rst_n;
  assign cycles_up = upward ? first_cycles : second_cycles;
  assign cycles_down = upward ? second_cycles : first_cycles;

endmodule
