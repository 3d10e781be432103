// Gain and trade arithmetic of the normalisation

`timescale 1ps/1ps

module calibration (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        runs_measured,
  input  logic        leg_measured,
  input  logic [7:0]  first_cycles,
  input  logic [7:0]  second_cycles,
  input  logic [7:0]  leg_cycles,
  input  logic [7:0]  compensation,
  output logic [15:0] gain,
  output logic [9:0]  scale,
  output logic [7:0]  trade,
  output logic signed [5:0] offset,
  output logic        leg_ready,
  output logic        done,
  output logic        failed
);

  typedef enum logic [3:0] {
    IDLE,
    GAIN_PENDING,
    GAIN_RUN,
    SCALE_PENDING,
    SCALE_RUN,
    SCALE_DONE,
    TRADE_PENDING,
    TRADE_RUN,
    FINISHED
  } step_t;

  // K in 1/65536 code per fine step per cycle, nominal 0.030, accepted from
  // 0.5 to 2 times nominal. The scale K_nominal / K is in 1/256, so it runs
  // from 128 to 512.
  localparam logic [15:0] GAIN_NOMINAL = 16'd1966;
  localparam logic [25:0] GAIN_LOW = 26'd983;
  localparam logic [25:0] GAIN_HIGH = 26'd3932;
  localparam logic [25:0] GAIN_NUMERATOR = 26'd24576;
  localparam logic [25:0] SCALE_NUMERATOR = 26'd503316;
  localparam logic [9:0]  SCALE_UNITY = 10'd256;
  localparam logic [25:0] SCALE_LOW = 26'd128;
  localparam logic [25:0] SCALE_HIGH = 26'd512;

  // Trade of one coarse step, in fine steps
  localparam logic [7:0]  TRADE_DEFAULT = 8'd136;
  localparam logic [8:0]  TRADE_LOW = 9'd64;
  localparam logic [8:0]  TRADE_HIGH = 9'd250;

  step_t              step;
  logic               start;
  logic               busy;
  logic [25:0]        dividend;
  logic [19:0]        divisor;
  logic [25:0]        quotient;
  logic [15:0]        runs_product;
  logic [8:0]         runs_sum;
  logic [19:0]        trade_divisor;
  logic signed [24:0] trade_numerator;
  logic [24:0]        trade_magnitude;
  logic               trade_negative;
  logic signed [10:0] trade_measured;
  logic               offset_busy;
  logic [12:0]        offset_dividend;
  logic [12:0]        offset_quotient;
  logic               first_longer;

  serial_divider #(.DIVIDEND_BITS(26), .DIVISOR_BITS(20)) divider (
    .ckr      (ckr),
    .rst_n    (rst_n),
    .start    (start),
    .dividend (dividend),
    .divisor  (divisor),
    .busy     (busy),
    .quotient (quotient)
  );

  // Leftover frequency error at the held code, f = 16 (n2 - n1) / (n1 + n2)
  // fine steps, divided beside the gain
  serial_divider #(.DIVIDEND_BITS(13), .DIVISOR_BITS(9)) offset_divider (
    .ckr      (ckr),
    .rst_n    (rst_n),
    .start    (step == GAIN_PENDING),
    .dividend (offset_dividend),
    .divisor  (runs_sum),
    .busy     (offset_busy),
    .quotient (offset_quotient)
  );

  // Feed the divider, rounding each quotient. K = (12/32)(1/n1 + 1/n2) and
  // the scale is 0.030 / K. A coarse step is T = C + (64 n1 n2 - nC (8 n1 +
  // 40 n2)) / (nC (n1 + n2)) fine steps, where n1 and n2 are the runs in the
  // order made, nC the cycles of the coarse leg's 24-code fall, and C the
  // fine steps taken back with the coarse step before its 24-step bias.
  always_comb begin
    runs_product = 16'(first_cycles) * 16'(second_cycles);
    runs_sum = 9'(first_cycles) + 9'(second_cycles);
    trade_divisor = 20'(leg_cycles) * 20'(runs_sum);

    // Divide the magnitude of the fraction and round it away from zero
    trade_numerator = 25'sd64 * signed'(25'(runs_product))
                      - signed'(25'(leg_cycles)) * (25'sd8 * signed'(25'(first_cycles))
                                                    + 25'sd40 * signed'(25'(second_cycles)));
    trade_negative = trade_numerator < 0;
    trade_magnitude = trade_negative ? 25'(-trade_numerator) : 25'(trade_numerator);
    case (step)
      GAIN_PENDING: begin
        dividend = GAIN_NUMERATOR * 26'(runs_sum) + 26'(runs_product >> 1);
        divisor = 20'(runs_product);
      end
      SCALE_PENDING: begin
        dividend = SCALE_NUMERATOR + 26'(gain >> 1);
        divisor = 20'(gain);
      end
      default: begin
        dividend = 26'(trade_magnitude) + 26'(trade_divisor >> 1);
        divisor = trade_divisor;
      end
    endcase
    start = step == GAIN_PENDING || step == SCALE_PENDING || step == TRADE_PENDING;

    // Round the offset's magnitude and give it the sign of n2 - n1
    first_longer = first_cycles > second_cycles;
    offset_dividend = 13'd16 * (first_longer ? 13'(first_cycles) - 13'(second_cycles)
                                             : 13'(second_cycles) - 13'(first_cycles))
                      + 13'(runs_sum >> 1);
    offset = first_longer ? -signed'(6'(offset_quotient)) : signed'(6'(offset_quotient));
    trade_measured = trade_negative ? 11'(compensation) - signed'(11'(quotient))
                     : 11'(compensation) + signed'(11'(quotient));
  end

  assign done = step == FINISHED;
  assign leg_ready = !offset_busy && (step == SCALE_DONE || step == TRADE_PENDING
                                        || step == TRADE_RUN || step == FINISHED);

  // Divide in the background of the runs
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      gain <= GAIN_NOMINAL;
      scale <= SCALE_UNITY;
      trade <= TRADE_DEFAULT;
      failed <= 1'b0;
    end else if (clear) begin
      step <= IDLE;
      failed <= 1'b0;
    end else begin
      case (step)
        IDLE: begin
          if (runs_measured)
            step <= GAIN_PENDING;
        end
        GAIN_PENDING: step <= GAIN_RUN;
        SCALE_PENDING: step <= SCALE_RUN;
        TRADE_PENDING: step <= TRADE_RUN;
        GAIN_RUN: begin
          if (!busy) begin
            gain <= quotient[15:0];
            if (quotient < GAIN_LOW || quotient > GAIN_HIGH)
              failed <= 1'b1;
            else
              step <= SCALE_PENDING;
          end
        end
        SCALE_RUN: begin
          if (!busy) begin
            if (quotient < SCALE_LOW)
              scale <= SCALE_LOW[9:0];
            else if (quotient > SCALE_HIGH)
              scale <= SCALE_HIGH[9:0];
            else
              scale <= quotient[9:0];
            step <= SCALE_DONE;
          end
        end
        SCALE_DONE: begin
          if (leg_measured)
            step <= TRADE_PENDING;
        end
        TRADE_RUN: begin
          if (!busy) begin
            if (quotient > 26'(TRADE_HIGH) || trade_measured < signed'(11'(TRADE_LOW))
                || trade_measured > signed'(11'(TRADE_HIGH))) begin
              failed <= 1'b1;
            end else begin
              trade <= trade_measured[7:0];
              step <= FINISHED;
            end
          end
        end
        default: ;
      endcase
    end
  end

endmodule
